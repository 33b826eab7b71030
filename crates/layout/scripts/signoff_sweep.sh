#!/usr/bin/env bash
# Device sweep sign-off of one kit: DRC once over the sweep's top cell, LVS per variant cell, planted faults
# that must fail (with the expected reason), and a control cell that must pass.
# Usage: signoff_sweep.sh <kit> <outdir> (outdir holds <kit>/ written by layout_views)
set -u
kit=$1; out=$2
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
    fault_narrow)  want="drc=- lvs=1"; why=$(grep -c 'property errors' "$ll") ;;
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
note "time $(( $(date +%s) - t0 ))s"
[ $fail = 0 ] && note "RESULT PASS" || note "RESULT FAIL"
exit $fail
