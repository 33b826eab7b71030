#!/usr/bin/env bash
# Magic extraction wrapper for LVS. Usage: extract.sh <kit> <abs gds> <cell> <abs out.spice> <abs rundir> lvs
# (parasitic extraction: pex.sh)
# Exit 0 with the netlist written, 2 on any failure.
set -u
here=$(cd "$(dirname "$0")" && pwd)
kit=$1; gds=$2; cell=$3; out=$4; run=$5; mode=$6
[ "$mode" = lvs ] || { echo "SIGNOFF-ERROR: extract.sh does LVS extraction only (got '$mode'; parasitics: pex.sh)" >&2; exit 2; }
case $kit in
sky130) rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ;;
sg13g2) rc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ;;
*) echo "SIGNOFF-ERROR: unknown kit $kit" >&2; exit 2 ;;
esac
[ -f "$rc" ] || { echo "SIGNOFF-ERROR: magicrc not found: $rc" >&2; exit 2; }
command -v magic >/dev/null || { echo "SIGNOFF-ERROR: magic not on PATH" >&2; exit 2; }
log=$run/magic_extract_$mode.log
rm -f "$out"
(cd "$run" && PDK=$( [ "$kit" = sky130 ] && echo sky130A || echo ihp-sg13g2 ) \
    SIGNOFF_GDS=$gds SIGNOFF_CELL=$cell SIGNOFF_OUT=$out \
    magic -dnull -noconsole -rcfile "$rc" "$here/extract.tcl" >"$log" 2>&1 </dev/null)
if ! grep -q SIGNOFF-EXTRACT-DONE "$log" || [ ! -s "$out" ]; then
    echo "SIGNOFF-ERROR: Magic extraction ($mode) failed; see $log" >&2
    grep -m3 "SIGNOFF-ERROR\|rror" "$log" >&2
    exit 2
fi
if ! grep -q "^\.subckt $cell\b" "$out"; then
    echo "SIGNOFF-ERROR: extracted netlist $out has no .subckt $cell" >&2; exit 2
fi
exit 0
