#!/usr/bin/env bash
# Proves a PEX netlist of a single-FET test cell (pins D G S B) simulates in ngspice with the kit models:
# operating point at Vgs = Vds = 1.2 V must give a drain current between 1 uA and 10 mA.
# Usage: pex_sim.sh <sky130|sg13g2> <pex.spice> <cell> <rundir>
set -u
kit=$1; pex=$(cd "$(dirname "$2")" && pwd)/$(basename "$2"); cell=$3; run=$4
mkdir -p "$run"
pins=$(awk -v c="$cell" 'tolower($1)==".subckt" && $2==c {for(i=3;i<=NF;i++) printf "%s ", $i}' "$pex")
[ -n "$pins" ] || { echo "no .subckt $cell in $pex"; exit 2; }
nets=$(for p in $pins; do case $p in D) echo -n "d ";; G) echo -n "g ";; *) echo -n "0 ";; esac; done)
case $kit in
sky130) pre=""; models=".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" ;;
sg13g2) pre="pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"
        models=".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" ;;
esac
cat >"$run/pex_op.cir" <<DECK
* op point of the extracted $cell
$models
.include $pex
X1 $nets $cell
Vd d 0 1.2
Vg g 0 1.2
.control
$pre
op
echo "ID= \$&i(vd)"
quit
.endc
.end
DECK
(cd "$run" && ngspice -b pex_op.cir >pex_op.log 2>&1)
id=$(awk '/^ID=/{print $2}' "$run/pex_op.log")
[ -n "$id" ] || { echo "ngspice gave no current; see $run/pex_op.log"; exit 1; }
python3 -c "import sys; i=abs(float('$id')); print('PEX sim Id = %.3g A' % i); sys.exit(0 if 1e-6 < i < 1e-2 else 1)"
