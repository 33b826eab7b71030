#!/usr/bin/env bash
# IHP SG13G2 antenna rules (7.1: Ant.a-Ant.i): the kit's run_drc.py with --antenna_only (rule_decks/antenna.drc),
# a run of its own beside the main + maximal decks (drc.sh), so that its report and its time stand apart.
# Usage: antenna.sh <abs gds> <cell> <abs rundir>. Prints "<rule>\t<n>", "TOTAL\t<n>" and one "MARKER\t<rule>\t<where>"
# per item; exit 2 on tool failure (no report, unreadable report, the log without the deck's completion line, or
# run_drc.py's exit code disagreeing with the report).
set -u
gds=$1; cell=$2; run=$3
script=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
[ -f "$script" ] || { echo "SIGNOFF-ERROR: $script not found" >&2; exit 2; }
[ -n "${PYTHON_EXE:-}" ] && [ -x "$PYTHON_EXE" ] || { echo "SIGNOFF-ERROR: PYTHON_EXE (python with klayout) not set" >&2; exit 2; }
d=$run/klayout_antenna
rm -rf "$d"; mkdir -p "$d"
"$PYTHON_EXE" "$script" --path="$gds" --topcell="$cell" --run_dir="$d" --antenna_only >"$run/klayout_antenna.log" 2>&1
rc=$?
rep=$(ls "$d"/*_antenna.lyrdb 2>/dev/null | head -1)
if [ $rc -gt 1 ] || [ -z "$rep" ]; then
    echo "SIGNOFF-ERROR: run_drc.py --antenna_only failed (rc=$rc, no antenna report); see $run/klayout_antenna.log" >&2
    grep -m5 -i "error" "$run/klayout_antenna.log" >&2
    exit 2
fi
grep -q "Completed running Antenna checks" "$run/klayout_antenna.log" || {
    echo "SIGNOFF-ERROR: the antenna deck did not complete; see $run/klayout_antenna.log" >&2; exit 2; }
out=$(python3 "$(dirname "$0")/../lyrdb_count.py" "$rep" --items) || exit 2
echo "$out"
total=$(echo "$out" | awk -F'\t' '$1=="TOTAL"{print $2}')
if { [ $rc -eq 0 ] && [ "$total" -ne 0 ]; } || { [ $rc -eq 1 ] && [ "$total" -eq 0 ]; }; then
    echo "SIGNOFF-ERROR: run_drc.py rc=$rc disagrees with $total items in $rep" >&2
    exit 2
fi
