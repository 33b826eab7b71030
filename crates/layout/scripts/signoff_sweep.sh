#!/usr/bin/env bash
# Device sweep sign-off of one kit: DRC once over the sweep's top cell, LVS per variant cell, planted faults
# that must fail (with the expected reason), and a control cell that must pass; each cell's LEF read back by Magic
# and KLayout and held against its GDS (signoff/lef_check.sh).
# Usage: signoff_sweep.sh <kit> <outdir> (outdir holds <kit>/ written by layout_views)
set -u
kit=$1; out=$(cd "$2" && pwd) || { echo "no outdir $2"; exit 2; }
repo=$(cd "$(dirname "$0")/../../.." && pwd)
d=$out/$kit; run=$out/run/$kit
rm -rf "$run"; mkdir -p "$run"
fail=0
note() { echo "LAYOUT $kit $*"; }
t0=$(date +%s)
if "$repo/signoff/drc.sh" "$kit" "$d/sweep.gds" "sweep_$kit" "$run/drc_sweep" > "$run/drc_sweep.log" 2>&1; then
  note "DRC sweep_$kit PASS ($(grep -c . "$d/cells.txt") cells)"
else
  note "DRC sweep_$kit FAIL"; grep -E '^DRC ' "$run/drc_sweep.log"; fail=1
fi
n=0; np=0
while read -r dev cell; do
  n=$((n+1))
  if "$repo/signoff/lvs.sh" "$kit" "$d/sweep.gds" "$cell" "$d/$cell.spice" "$run/lvs_$cell" > "$run/lvs_$cell.log" 2>&1; then
    np=$((np+1)); note "LVS $dev $cell PASS"
  else
    note "LVS $dev $cell FAIL"; tail -5 "$run/lvs_$cell.log"; fail=1
  fi
done < "$d/cells.txt"
note "LVS $np/$n variants match"
# planted faults: each must fail its check for the expected reason; the control must pass both
while read -r chk cell; do
  dl="$run/fdrc_$cell.log"; ll="$run/flvs_$cell.log"
  # each fault runs only the check it targets (saves DRC time); the control runs both
  drc=-; lvs=-
  if [ "$chk" != lvs ]; then "$repo/signoff/drc.sh" "$kit" "$d/faults.gds" "$cell" "$run/fdrc_$cell" > "$dl" 2>&1; drc=$?; fi
  if [ "$chk" != drc ]; then "$repo/signoff/lvs.sh" "$kit" "$d/faults.gds" "$cell" "$d/$cell.spice" "$run/flvs_$cell" > "$ll" 2>&1; lvs=$?; fi
  case $cell in
    fault_control) want="drc=0 lvs=0"; why=ok ;;
    fault_*narrow) want="drc=- lvs=1"; why=$(grep -c 'property errors' "$ll") ;;
    fault_open)    want="drc=- lvs=1"; why=$(grep -c 'do not match' "$ll") ;;
    fault_short)   want="drc=- lvs=1"; why=$(grep -c -E 'pin matching|do not match' "$ll") ;;
    fault_spacing) want="drc=1 lvs=-"; why=$(grep -c -E '^DRC .* (m1\.2|M1\.b|met1\.2)' "$dl") ;;
    *) want="?"; why=0 ;;
  esac
  got="drc=$drc lvs=$lvs"
  if [ "$got" = "$want" ] && [ "$why" != 0 ]; then
    note "FAULT $cell caught as expected ($got)"
  else
    note "FAULT $cell NOT as expected: got $got want $want (reason lines: $why)"; fail=1
  fi
done < "$d/faults.txt"
# LEF read-back with Magic and KLayout; the unmended lef21 output of one cell must be flagged (negative control)
case $kit in sky130) rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ;; *) rc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ;; esac
lst="$run/lefs.txt"; : > "$lst"
while read -r dev cell; do
  np=$(grep -m1 '^\.subckt' "$d/$cell.spice" | awk '{print NF-2}')
  echo "$d/cells/$cell.lef $cell $np" >> "$lst"
done < "$d/cells.txt"
nl=$(grep -c . "$lst")
here=$(cd "$(dirname "$0")" && pwd)
(cd "$run" && LEFLIST="$lst" magic -dnull -noconsole -rcfile "$rc" "$here/lef_readback.tcl" > "$run/lef_magic.log" 2>&1)
mok=$(grep -c '^LEFREAD-OK magic' "$run/lef_magic.log"); mmsg=$(grep -c 'LEF read, Line' "$run/lef_magic.log")
"${PYTHON_EXE:-python3}" "$here/lef_readback.py" "$lst" > "$run/lef_klayout.log" 2>&1; krc=$?
kok=$(grep -c '^LEFREAD-OK klayout' "$run/lef_klayout.log")
if [ "$mok" = "$nl" ] && [ "$mmsg" = 0 ] && [ $krc = 0 ] && [ "$kok" = "$nl" ]; then
  note "LEF read-back $nl/$nl cells clean in Magic and KLayout"
else
  note "LEF read-back FAIL: magic ok $mok/$nl (reader messages $mmsg), klayout ok $kok/$nl rc=$krc"
  grep -E 'FAIL|LEF read, Line' "$run/lef_magic.log" "$run/lef_klayout.log" | head; fail=1
fi
# every cell's LEF held against its GDS (names, layers and places of the pins, SIZE and ORIGIN on the outline)
nc=0; nok=0
while read -r dev cell; do
  nc=$((nc+1))
  if bash "$repo/signoff/lef_check.sh" "$kit" "$d/cells/$cell.gds" "$d/cells/$cell.lef" "$cell" > "$run/lef_check_$cell.log" 2>&1; then
    nok=$((nok+1))
  else
    note "LEF-CHECK $dev $cell FAIL"; grep -v '| OK$' "$run/lef_check_$cell.log" | head -8; fail=1
  fi
done < "$d/cells.txt"
[ $nc -gt 0 ] || { note "LEF-CHECK no cell in $d/cells.txt"; fail=1; }
note "LEF-CHECK $nok/$nc cells' LEF agree with their GDS (signoff/lef_check.sh)"
first=$(head -1 "$lst"); set -- $first
sed -E 's/^(MACRO [^ ;]+)$/\1 ;/' "$1" > "$run/unmended.lef"
echo "$run/unmended.lef $2 $3" > "$run/lefs_bad.txt"
(cd "$run" && LEFLIST="$run/lefs_bad.txt" magic -dnull -noconsole -rcfile "$rc" "$here/lef_readback.tcl" > "$run/lef_magic_bad.log" 2>&1)
if grep -q 'LEF read, Line' "$run/lef_magic_bad.log"; then note "LEF negative control: unmended MACRO line flagged by Magic"; else note "LEF negative control NOT flagged"; fail=1; fi
note "time $(( $(date +%s) - t0 ))s"
[ $fail = 0 ] && note "RESULT PASS" || note "RESULT FAIL"
exit $fail
