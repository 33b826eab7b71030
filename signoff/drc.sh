#!/usr/bin/env bash
# DRC sign-off. Usage: signoff/drc.sh <sky130|sg13g2> <gds> <cell> <rundir>
# Every deck, and the kit's antenna rules: SKY130 Magic drc(full) + KLayout sky130A_mr + Magic antennacheck; SG13G2
# run_drc.py main + maximal decks, then run_drc.py --antenna_only.
# Exit 0: zero errors on every deck; 1: errors (per-rule counts and the antenna markers printed); 2: bad input or
# tool failure (a missing or unreadable report is a failure, never a clean result).
# SIGNOFF_DRC_ONLY=klayout|antenna: a planted-fault check that one deck must catch; sign-off itself always runs all.
set -u
here=$(cd "$(dirname "$0")" && pwd)
if [ $# -ne 4 ]; then echo "usage: $0 <sky130|sg13g2> <gds> <cell> <rundir>" >&2; exit 2; fi
kit=$1; cell=$3
[ -f "$2" ] || { echo "SIGNOFF-ERROR: GDS not found: $2" >&2; echo "SIGNOFF drc $kit $cell ERROR"; exit 2; }
[ -n "${PDK_ROOT:-}" ] || { echo "SIGNOFF-ERROR: PDK_ROOT not set" >&2; echo "SIGNOFF drc $kit $cell ERROR"; exit 2; }
gds=$(cd "$(dirname "$2")" && pwd)/$(basename "$2")
mkdir -p "$4" && run=$(cd "$4" && pwd)

fail=0; err=0
# report one tool's "<rule>\t<n>" / "TOTAL\t<n>" output as DRC lines; sets fail/err
tally() {  # tally <tool> <rc> <output>
    local tool=$1 rc=$2 out=$3 total
    total=$(printf '%s\n' "$out" | awk -F'\t' '$1=="TOTAL"{print $2}')
    if [ "$rc" -ne 0 ] || [ -z "$total" ]; then
        echo "DRC $kit $tool tool-failure rc=$rc"; err=1; return
    fi
    printf '%s\n' "$out" | awk -F'\t' -v k="$kit" -v t="$tool" '$1!="TOTAL" && NF==2 {printf "DRC %s %s %s %s\n", k, t, $1, $2}'
    # markers (where the kit's tool put them), the first SIGNOFF_MARKERS (default 40) of them
    printf '%s\n' "$out" | awk -F'\t' -v k="$kit" -v t="$tool" -v max="${SIGNOFF_MARKERS:-40}" '$1=="MARKER" {n++; if (n <= max) printf "DRC %s %s marker %s at %s\n", k, t, $2, $3}
        END {if (n > max) printf "DRC %s %s markers: %d more not printed (see the run folder)\n", k, t, n - max}'
    echo "DRC $kit $tool total $total"
    [ "$total" -eq 0 ] || fail=1
}

case ${SIGNOFF_DRC_ONLY:-} in
""|klayout|antenna) ;;
*) echo "SIGNOFF-ERROR: SIGNOFF_DRC_ONLY='$SIGNOFF_DRC_ONLY' (klayout|antenna)" >&2; echo "SIGNOFF drc $kit $cell ERROR"; exit 2 ;;
esac

case $kit in
sky130)
    # Magic's full deck (the longest step) runs beside the KLayout deck and the antenna check, which follow each
    # other; each writes its own files, and the verdicts are tallied in the same order as before, after all three
    t0=$(date +%s.%N)
    rm -f "$run/magic_drc.txt" "$run/magic_drc.time"
  if [ -z "${SIGNOFF_DRC_ONLY:-}" ]; then
    (cd "$run" && SIGNOFF_GDS=$gds SIGNOFF_CELL=$cell SIGNOFF_REPORT=$run/magic_drc.txt \
        magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
        "$here/sky130/drc_magic.tcl" >"$run/magic_drc.log" 2>&1 </dev/null; r=$?; date +%s.%N > "$run/magic_drc.time"; exit $r) &
    mpid=$!
  fi
    if [ "${SIGNOFF_DRC_ONLY:-klayout}" = klayout ]; then
        kout=$(bash "$here/sky130/drc_klayout.sh" "$gds" "$cell" "$run"); krc=$?
    fi
    t2=$(date +%s.%N)
    if [ "${SIGNOFF_DRC_ONLY:-antenna}" = antenna ]; then
        aout=$(bash "$here/sky130/antenna.sh" "$gds" "$cell" "$run"); arc=$?
    fi
    t3=$(date +%s.%N)
  if [ -n "${SIGNOFF_DRC_ONLY:-}" ]; then
    echo "DRC $kit magic skipped (SIGNOFF_DRC_ONLY=$SIGNOFF_DRC_ONLY)"
    t1=$t0
  else
    wait "$mpid"; mrc=$?
    t1=$(cat "$run/magic_drc.time" 2>/dev/null || date +%s.%N)
    if [ -f "$run/magic_drc.txt" ] && grep -q '^DONE$' "$run/magic_drc.txt"; then
        mout=$(grep -v '^DONE$' "$run/magic_drc.txt")
        mc=$(printf '%s\n' "$mout" | awk -F'\t' '$1=="MAGIC_COUNT"{print $2}')
        mout=$(printf '%s\n' "$mout" | grep -v '^MAGIC_COUNT')
        # Magic's own counter must agree that the cell is clean when listall finds nothing
        if [ "${mc:-0}" -ne 0 ] && printf '%s\n' "$mout" | grep -q "^TOTAL	0$"; then
            mout=$(printf '%s\n' "$mout" | sed "s/^TOTAL\t0$/magic-count-outside-box\t$mc\nTOTAL\t$mc/")
        fi
        tally magic 0 "$mout"
    else
        grep -m3 "SIGNOFF-ERROR\|rror" "$run/magic_drc.log" >&2
        tally magic "$((mrc == 0 ? 99 : mrc))" ""
    fi
  fi
    if [ "${SIGNOFF_DRC_ONLY:-klayout}" = klayout ]; then
        tally klayout "$krc" "$kout"
    else
        echo "DRC $kit klayout skipped (SIGNOFF_DRC_ONLY=$SIGNOFF_DRC_ONLY)"
    fi
    if [ "${SIGNOFF_DRC_ONLY:-antenna}" = antenna ]; then
        tally antenna "$arc" "$aout"
    else
        echo "DRC $kit antenna skipped (SIGNOFF_DRC_ONLY=$SIGNOFF_DRC_ONLY)"
    fi
    # magic's time is its own wall time; klayout's and the antenna check's ran beside it
    printf 'DRC %s time magic %.1fs klayout %.1fs antenna %.1fs (magic beside the other two)\n' "$kit" "$(echo "$t1 - $t0" | bc)" "$(echo "$t2 - $t0" | bc)" "$(echo "$t3 - $t2" | bc)"
    ;;
sg13g2)
    t0=$(date +%s.%N)
    if [ "${SIGNOFF_DRC_ONLY:-klayout}" = klayout ]; then
        kout=$(bash "$here/sg13g2/drc.sh" "$gds" "$cell" "$run"); krc=$?
        tally klayout "$krc" "$kout"
    else
        echo "DRC $kit klayout skipped (SIGNOFF_DRC_ONLY=$SIGNOFF_DRC_ONLY)"
    fi
    t1=$(date +%s.%N)
    if [ "${SIGNOFF_DRC_ONLY:-antenna}" = antenna ]; then
        aout=$(bash "$here/sg13g2/antenna.sh" "$gds" "$cell" "$run"); arc=$?
        tally antenna "$arc" "$aout"
    else
        echo "DRC $kit antenna skipped (SIGNOFF_DRC_ONLY=$SIGNOFF_DRC_ONLY)"
    fi
    t2=$(date +%s.%N)
    printf 'DRC %s time klayout %.1fs antenna %.1fs\n' "$kit" "$(echo "$t1 - $t0" | bc)" "$(echo "$t2 - $t1" | bc)"
    ;;
*)
    echo "SIGNOFF-ERROR: unknown kit '$kit' (sky130|sg13g2)" >&2; echo "SIGNOFF drc $kit $cell ERROR"; exit 2 ;;
esac

if [ $err -ne 0 ]; then echo "SIGNOFF drc $kit $cell ERROR"; exit 2; fi
if [ $fail -ne 0 ]; then echo "SIGNOFF drc $kit $cell FAIL"; exit 1; fi
echo "SIGNOFF drc $kit $cell PASS"; exit 0
