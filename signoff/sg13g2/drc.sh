#!/usr/bin/env bash
# IHP SG13G2 DRC: the kit's run_drc.py, main + extra (maximal) decks, density off.
# Usage: drc.sh <abs gds> <cell> <abs rundir>. Prints "<rule>\t<n>" and "TOTAL\t<n>"; exit 2 on tool failure.
# run_drc.py exits 1 both on violations and on a crash, so the verdict comes from the report, not the exit code.
set -u
gds=$1; cell=$2; run=$3
script=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
[ -f "$script" ] || { echo "SIGNOFF-ERROR: $script not found" >&2; exit 2; }
[ -n "${PYTHON_EXE:-}" ] && [ -x "$PYTHON_EXE" ] || { echo "SIGNOFF-ERROR: PYTHON_EXE (python with klayout) not set" >&2; exit 2; }
d=$run/klayout_drc
rm -rf "$d"; mkdir -p "$d"
# --no_density: unfinished tile; --disable_extra_rules is never passed (LU.a/c/d live in the extra deck)
"$PYTHON_EXE" "$script" --path="$gds" --topcell="$cell" --run_dir="$d" --no_density \
    --density_thr="${SIGNOFF_THREADS:-2}" >"$run/klayout_drc.log" 2>&1
rc=$?
rep=$(ls "$d"/*_full.lyrdb 2>/dev/null | head -1)
if [ $rc -gt 1 ] || [ -z "$rep" ]; then
    echo "SIGNOFF-ERROR: run_drc.py failed (rc=$rc, no merged report); see $run/klayout_drc.log" >&2
    grep -m5 -i "error" "$run/klayout_drc.log" >&2
    exit 2
fi
grep -q "Completed running Sg13g2_maximal checks" "$run/klayout_drc.log" || {
    echo "SIGNOFF-ERROR: the extra (maximal) deck did not complete; see $run/klayout_drc.log" >&2; exit 2; }
out=$(python3 "$(dirname "$0")/../lyrdb_count.py" "$rep") || exit 2
echo "$out"
total=$(echo "$out" | awk -F'\t' '$1=="TOTAL"{print $2}')
# exit code and report must agree: rc 0 with items, or rc 1 with none, means something went wrong
if { [ $rc -eq 0 ] && [ "$total" -ne 0 ]; } || { [ $rc -eq 1 ] && [ "$total" -eq 0 ]; }; then
    echo "SIGNOFF-ERROR: run_drc.py rc=$rc disagrees with $total items in $rep" >&2
    exit 2
fi
