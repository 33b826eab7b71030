#!/usr/bin/env bash
# LVS sign-off. Usage: signoff/lvs.sh <sky130|sg13g2> <gds> <cell> <schematic.spice> <rundir>
# Magic extraction + netgen with the kit's setup (tolerance tightened, see netgen_setup.tcl).
# Exit 0: unique match, no property errors, pins matched; 1: mismatch; 2: bad input or tool failure.
set -u
here=$(cd "$(dirname "$0")" && pwd)
if [ $# -ne 5 ]; then echo "usage: $0 <sky130|sg13g2> <gds> <cell> <schematic.spice> <rundir>" >&2; exit 2; fi
kit=$1; cell=$3
die() { echo "SIGNOFF-ERROR: $*" >&2; echo "SIGNOFF lvs $kit $cell ERROR"; exit 2; }
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT not set"
[ -f "$2" ] || die "GDS not found: $2"
[ -f "$4" ] || die "schematic not found: $4"
case $kit in
sky130) setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl ;;
sg13g2) setup=$PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl ;;
*) die "unknown kit '$kit' (sky130|sg13g2)" ;;
esac
[ -f "$setup" ] || die "netgen setup not found: $setup"
command -v netgen >/dev/null || die "netgen not on PATH"
gds=$(cd "$(dirname "$2")" && pwd)/$(basename "$2")
sch=$(cd "$(dirname "$4")" && pwd)/$(basename "$4")
grep -qi "^\.subckt[[:space:]]\+$cell\([[:space:]]\|$\)" "$sch" || die "schematic $sch has no .subckt $cell"
mkdir -p "$5" && run=$(cd "$5" && pwd)

t0=$(date +%s.%N)
lay=$run/${cell}_lvs.spice
bash "$here/extract.sh" "$kit" "$gds" "$cell" "$lay" "$run" lvs || die "extraction failed"
t1=$(date +%s.%N)
rep=$run/netgen.out
rm -f "$rep" "$run/netgen.json"
(cd "$run" && SIGNOFF_KIT=$kit SIGNOFF_KIT_SETUP=$setup \
    netgen -batch lvs "$lay $cell" "$sch $cell" "$here/netgen_setup.tcl" "$rep" -json \
    >"$run/netgen.log" 2>&1 </dev/null)
nrc=$?
t2=$(date +%s.%N)
[ $nrc -eq 0 ] || die "netgen exited $nrc; see $run/netgen.log"
grep -q "signoff: setup sourced" "$run/netgen.log" || die "setup file not sourced; see $run/netgen.log"
python3 "$here/parse_netgen.py" "$rep"; prc=$?
printf 'LVS %s time extract %.1fs netgen %.1fs\n' "$kit" "$(echo "$t1 - $t0" | bc)" "$(echo "$t2 - $t1" | bc)"
case $prc in
0) echo "SIGNOFF lvs $kit $cell PASS"; exit 0 ;;
1) echo "SIGNOFF lvs $kit $cell FAIL"; exit 1 ;;
*) echo "SIGNOFF lvs $kit $cell ERROR"; exit 2 ;;
esac
