#!/usr/bin/env bash
# KLayout DRC with the kit's sky130A_mr.drc deck (FEOL, BEOL, off-grid; density off).
# Usage: drc_klayout.sh <abs gds> <cell> <abs rundir>. Prints "<rule>\t<n>" and "TOTAL\t<n>"; exit 2 on tool failure.
set -u
gds=$1; cell=$2; run=$3
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
[ -f "$deck" ] || { echo "SIGNOFF-ERROR: deck not found: $deck" >&2; exit 2; }
command -v klayout >/dev/null || { echo "SIGNOFF-ERROR: klayout not on PATH" >&2; exit 2; }
rep=$run/klayout_drc.lyrdb   # absolute: a relative report path is resolved against the GDS directory
rm -f "$rep"
klayout -b -r "$deck" -rd input="$gds" -rd top_cell="$cell" -rd report="$rep" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2 >"$run/klayout_drc.log" 2>&1
rc=$?
if [ $rc -ne 0 ] || [ ! -s "$rep" ]; then
    echo "SIGNOFF-ERROR: klayout DRC failed (rc=$rc, report ${rep}); see $run/klayout_drc.log" >&2
    tail -5 "$run/klayout_drc.log" >&2
    exit 2
fi
python3 "$(dirname "$0")/../lyrdb_count.py" "$rep" || exit 2
