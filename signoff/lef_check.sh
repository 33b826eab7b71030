#!/usr/bin/env bash
# LEF against GDS. Usage: signoff/lef_check.sh <sky130|sg13g2> <gds> <lef> <cell>
# Each LEF pin must lie on the GDS pin label of the same name on the same metal (inside the pin shape under it), each
# GDS pin label must have its LEF pin, SIZE must be the GDS outline and ORIGIN put the macro on it, the MACRO the cell
# (crates/layout/src/lef_check.rs; the LEF read by our own reader, not by lef21, which writes it).
# Exit 0: the LEF agrees; 1: it does not (the pins and items named); 2: missing or unreadable input, no checker.
# The checker is built from this tree when missing or older than its sources (cargo, release profile, --locked).
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
if [ $# -ne 4 ]; then echo "usage: $0 <sky130|sg13g2> <gds> <lef> <cell>" >&2; echo "SIGNOFF lef ? ? ERROR: bad arguments"; exit 2; fi
kit=$1; gds=$2; lef=$3; cell=$4
for f in "$gds" "$lef"; do
  [ -r "$f" ] || { echo "SIGNOFF-ERROR: cannot read $f" >&2; echo "SIGNOFF lef $kit $cell ERROR: cannot read $f"; exit 2; }
done
bin=$root/target/release/lef_check
stale=$([ -x "$bin" ] && find "$root/crates/layout/src" "$root/crates/kits/src" "$root/Cargo.lock" -newer "$bin" -print -quit 2>/dev/null)
if [ ! -x "$bin" ] || [ -n "$stale" ]; then
  (cd "$root" && cargo build --release --locked -q -p ciliafront-layout --bin lef_check) >&2 \
    || { echo "SIGNOFF lef $kit $cell ERROR: could not build $bin"; exit 2; }
fi
"$bin" "$kit" "$gds" "$lef" "$cell"; rc=$?
case $rc in 0|1|2) exit $rc ;; *) echo "SIGNOFF lef $kit $cell ERROR: checker exit $rc"; exit 2 ;; esac
