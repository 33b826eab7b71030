#!/usr/bin/env bash
# SKY130 antenna rules: Magic's antennacheck after a flat extraction (signoff/sky130/antenna.tcl) with the sky130A
# tech file's antenna section. Usage: antenna.sh <abs gds> <cell> <abs rundir>.
# Prints "<message>\t<n>" per kind of marker (Magic's own text from its log), "TOTAL\t<n>" and one
# "MARKER\t<message>\t<cell> (x0,y0)-(x1,y1)" per marker; exit 2 on tool failure: no report, no DONE line, or the
# report's count disagreeing with the markers Magic printed.
set -u
here=$(cd "$(dirname "$0")" && pwd)
gds=$1; cell=$2; run=$3
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
[ -f "$rc" ] || { echo "SIGNOFF-ERROR: magicrc not found: $rc" >&2; exit 2; }
command -v magic >/dev/null || { echo "SIGNOFF-ERROR: magic not on PATH" >&2; exit 2; }
d=$run/magic_antenna
rm -rf "$d"; mkdir -p "$d"
rep=$d/report.txt; log=$d/magic_antenna.log
(cd "$d" && SIGNOFF_GDS=$gds SIGNOFF_CELL=$cell SIGNOFF_OUT=$rep \
    magic -dnull -noconsole -rcfile "$rc" "$here/antenna.tcl" >"$log" 2>&1 </dev/null)
if [ ! -f "$rep" ] || ! grep -q '^DONE$' "$rep"; then
    echo "SIGNOFF-ERROR: Magic antennacheck failed (no complete report $rep); see $log" >&2
    grep -m3 "SIGNOFF-ERROR\|rror" "$log" >&2
    exit 2
fi
grep -q "antennacheck finished" "$log" || { echo "SIGNOFF-ERROR: antennacheck did not finish; see $log" >&2; exit 2; }
total=$(awk -F'\t' '$1=="TOTAL"{print $2}' "$rep")
[ -n "$total" ] || { echo "SIGNOFF-ERROR: no TOTAL in $rep" >&2; exit 2; }
# Magic prints each marker it found as "Feedback #i: <text>"; the antenna ones say "Antenna error ..."
printed=$(grep -c "^Feedback #[0-9]*: Antenna error" "$log")
if [ "$printed" -ne "$total" ]; then
    echo "SIGNOFF-ERROR: $rep counts $total markers, Magic printed $printed antenna errors; see $log" >&2; exit 2
fi
grep "^Feedback #[0-9]*: Antenna error" "$log" | sed 's/^Feedback #[0-9]*: //' | sort | uniq -c | awk '{n=$1; $1=""; sub(/^ /,""); printf "%s\t%d\n", $0, n}'
# markers: message by feedback number, box from the report
awk -F'\t' -v c="$cell" 'NR==FNR { if (match($0, /^Feedback #[0-9]+: /)) { i=substr($0, 11, RLENGTH-12); msg[i]=substr($0, RLENGTH+1) } next }
    $1=="ANT" { split($3, b, " "); printf "MARKER\t%s\t%s (%s,%s)-(%s,%s)\n", msg[$2], c, b[1], b[2], b[3], b[4] }' "$log" "$rep"
echo "TOTAL	$total"
