#!/usr/bin/env bash
# Parasitic extraction. Usage: signoff/pex.sh <sky130|sg13g2> <gds> <cell> <out.spice> <rundir>
# Magic C extraction (capacitance kept: never "extract no all"), ext2spice cthresh 0, flat.
# Exit 0 with <out.spice> holding .subckt <cell> with devices; 2 on any failure.
set -u
here=$(cd "$(dirname "$0")" && pwd)
if [ $# -ne 5 ]; then echo "usage: $0 <sky130|sg13g2> <gds> <cell> <out.spice> <rundir>" >&2; exit 2; fi
kit=$1; cell=$3
die() { echo "SIGNOFF-ERROR: $*" >&2; echo "SIGNOFF pex $kit $cell ERROR"; exit 2; }
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT not set"
[ -f "$2" ] || die "GDS not found: $2"
case $kit in sky130|sg13g2) ;; *) die "unknown kit '$kit' (sky130|sg13g2)" ;; esac
gds=$(cd "$(dirname "$2")" && pwd)/$(basename "$2")
mkdir -p "$5" "$(dirname "$4")" && run=$(cd "$5" && pwd)
out=$(cd "$(dirname "$4")" && pwd)/$(basename "$4")
t0=$(date +%s.%N)
bash "$here/extract.sh" "$kit" "$gds" "$cell" "$out" "$run" pex || die "extraction failed"
ndev=$(grep -c '^X' "$out"); ncap=$(grep -c '^C' "$out")
[ "$ndev" -gt 0 ] || die "no devices in $out"
printf 'PEX %s devices %d capacitors %d time %.1fs\n' "$kit" "$ndev" "$ncap" "$(echo "$(date +%s.%N) - $t0" | bc)"
echo "SIGNOFF pex $kit $cell PASS"
