#!/usr/bin/env bash
# Parasitic extraction. Usage: signoff/pex.sh <sky130|sg13g2> <gds> <cell> <out.spice> <rundir> [schematic.spice]
# Magic RC extraction, flat (signoff/pex.tcl): every capacitance (never "extract no all"; ext2spice cthresh 0) and
# the wiring resistance of every net but the supplies (extresist). SIGNOFF_PEX_R="none" (or a list of kits without
# this one) leaves the resistance out (C only, as before issue 20). The diffusion of the devices' own source and
# drain regions is not split into resistors (extresist skip): the MOS models carry their series resistance, and on
# SKY130 a resistor mesh of the input precharge switch's diffusion alone held 134,000 resistors.
# With a schematic: netgen matches the extracted devices to it and <out>.nets maps each extracted net name
# (a_<x>_<y>#) to the schematic's (en, cf_preamp_rf:PRE/cmo), so a simulation can watch internal nets.
# Exit 0 with <out.spice> holding .subckt <cell> with devices; 2 on any failure.
set -u
here=$(cd "$(dirname "$0")" && pwd)
if [ $# -ne 5 ] && [ $# -ne 6 ]; then echo "usage: $0 <sky130|sg13g2> <gds> <cell> <out.spice> <rundir> [schematic.spice]" >&2; exit 2; fi
kit=$1; cell=$3
die() { echo "SIGNOFF-ERROR: $*" >&2; echo "SIGNOFF pex $kit $cell ERROR"; exit 2; }
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT not set"
[ -f "$2" ] || die "GDS not found: $2"
# skip: the kit's Magic types of source/drain and tap diffusion (ihp-sg13g2.tech, sky130A.tech `types`)
case $kit in
sky130) rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc; setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl; pdk=sky130A
        skip=ndiff,pdiff,mvndiff,mvpdiff,nsd,psd,mvnsd,mvpsd ;;
sg13g2) rc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc; setup=$PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl; pdk=ihp-sg13g2
        skip=ndiff,pdiff,hvndiff,hvpdiff,psd,nsd,ptap,ntap ;;
*) die "unknown kit '$kit' (sky130|sg13g2)" ;;
esac
[ -f "$rc" ] || die "magicrc not found: $rc"
command -v magic >/dev/null || die "magic not on PATH"
gds=$(cd "$(dirname "$2")" && pwd)/$(basename "$2")
mkdir -p "$5" "$(dirname "$4")" && run=$(cd "$5" && pwd)
out=$(cd "$(dirname "$4")" && pwd)/$(basename "$4")
nets=$run/pex_devices.spice
# resistance for the kits SIGNOFF_PEX_R names ("sg13g2", "sky130 sg13g2", "all" or "1"; unset or empty: all; "none": none)
case " ${SIGNOFF_PEX_R:-all} " in *" $kit "*|*" all "*|" 1 ") rmode=1 ;; *) rmode= ;; esac
t0=$(date +%s.%N)
# Magic runs in a canonical process image: no address-space randomisation (setarch -R), a fixed environment (env -i),
# a fixed stack limit, a working folder of fixed path length, and its inputs, scripts and outputs under fixed names
# there. Its extresist walks hash tables keyed by pointers, so the heap's layout picks which mesh node each device
# terminal lands on: with randomisation the same GDS gave a different mesh on every run (SKY130 slow power-up 241 /
# 260 ms); with randomisation off, the clone's own paths and environment still moved the heap (a clone at another
# path: SKY130 power-up at fast 210.7 ms settled against 260 ms unsettled, SG13G2 kick_ref 1.6 dB), and the working
# folder's path length alone does (SG13G2: one mesh from 11-13 characters, another from 30-43; the characters
# themselves do not matter). Checked: folders of one length, shells with different environments, make or not: the
# same bytes.
magic_bin=$(command -v magic)
rm -f "$out" "$out.nets"
# the working folder's path: 41 characters for either kit (both names are six long)
stage=$(mktemp -d "/tmp/ciliafront-pex-$kit.XXXXXXXXXXXXXX") || die "cannot make a working folder under /tmp"
trap 'rm -rf "$stage"' EXIT
cp "$gds" "$stage/pex_in.gds" && cp "$here/pex.tcl" "$here/load_flat.tcl" "$stage/" || die "cannot stage the inputs in $stage"
log=$run/magic_pex.log
(cd "$stage" && { ulimit -s 8192 2>/dev/null || echo "pex: cannot set the stack limit to 8192 kB: the mesh may differ from the canonical run" >&2; } && env -i PATH="$(dirname "$magic_bin"):/usr/bin:/bin" HOME=/nonexistent \
    PDK_ROOT="$PDK_ROOT" PDK=$pdk SIGNOFF_GDS=pex_in.gds SIGNOFF_CELL=$cell SIGNOFF_OUT=pex_out.spice \
    SIGNOFF_NETS=pex_devices.spice SIGNOFF_PEX_R=$rmode SIGNOFF_PEX_R_SKIP=${SIGNOFF_PEX_R_SKIP-$skip} \
    setarch "$(uname -m)" -R "$magic_bin" -dnull -noconsole -rcfile "$rc" pex.tcl >"$log" 2>&1 </dev/null)
# the run's files (the .ext, .res.ext and .sim files, the device-only netlist) kept in the run folder
cp -r "$stage"/. "$run"/
[ -s "$stage/pex_out.spice" ] && cp "$stage/pex_out.spice" "$out"
grep -q SIGNOFF-EXTRACT-DONE "$log" && [ -s "$out" ] && ! grep -q "Unrecognized layer\|Ambiguous layer" "$log" || { grep -m3 "SIGNOFF-ERROR\|rror" "$log" >&2; die "Magic extraction failed; see $log"; }
grep -q "^\.subckt $cell\b" "$out" || die "extracted netlist $out has no .subckt $cell"
ndev=$(grep -c '^X' "$out"); ncap=$(grep -c '^C' "$out"); nres=$(grep -c '^R' "$out")
[ "$ndev" -gt 0 ] || die "no devices in $out"
t1=$(date +%s.%N)
if [ $# -eq 6 ]; then
    [ -f "$6" ] || die "schematic not found: $6"
    sch=$(cd "$(dirname "$6")" && pwd)/$(basename "$6")
    command -v netgen >/dev/null || die "netgen not on PATH"
    (cd "$run" && PEX_LAYOUT=$nets PEX_SCHEMATIC=$sch PEX_CELL=$cell PEX_SETUP=$setup PEX_REPORT=$run/netgen_pex.out \
        netgen -batch source "$here/pex_nets.tcl" >"$run/netgen_pex.log" 2>&1 </dev/null)
    grep -q "Circuits match uniquely" "$run/netgen_pex.out" || die "netgen: the extracted devices do not match $6 (see $run/netgen_pex.out); no net map"
    # "   <name>   (circuit 0|1) hash = ..." pairs inside one "matching group": circuit 0 is the layout
    awk '/PEX-NETS-BEGIN/{on=1} /PEX-NETS-END/{on=0} on && /matching group/{l=""; s=""} on && /\(circuit 0\)/{l=$1} on && /\(circuit 1\)/{s=$1} on && l!="" && s!=""{print l, s; l=""; s=""}' \
        "$run/netgen_pex.log" > "$out.nets"
    nmap=$(wc -l < "$out.nets")
    [ "$nmap" -gt 0 ] || die "netgen printed no net correspondence; see $run/netgen_pex.log"
    printf 'PEX %s net map %d nets (netgen %.1fs)\n' "$kit" "$nmap" "$(echo "$(date +%s.%N) - $t1" | bc)"
fi
printf 'PEX %s devices %d capacitors %d resistors %d (resistance %s) time %.1fs md5 %s\n' "$kit" "$ndev" "$ncap" "$nres" "$([ -n "$rmode" ] && echo on || echo off)" "$(echo "$t1 - $t0" | bc)" "$(md5sum < "$out" | cut -c1-32)"
echo "SIGNOFF pex $kit $cell PASS"
