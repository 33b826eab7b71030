#!/usr/bin/env bash
# Does the card writer's multiplier reach the kit's mismatch sigma? Two devices of one size, multiplied by 4, against
# the same devices single (run with 1/4 of the current): the multiplied pair must show half the sigma (1/sqrt(4)) and
# the per-device current of the single one. SKY130 is also run with `m` alone, the form that draws one sample for
# all four copies: it must keep the single device's sigma (the pessimistic figure the card writer used to give).
# usage: tests/cases/mismatch/run.sh [workdir]   (PDK_ROOT, ngspice)
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
out=${1:-build/mismatch}
mkdir -p "$out"; out=$(cd "$out" && pwd)
P=${PDK_ROOT:-/opt/pdk}
fail=0
# run KIT NAME CARD I IR -> prints sigma_vgs sigma_r vgs_pair vgs_single
run() {
  local kit=$1 name=$2 card=$3 i=$4 ir=$5 d="$out/$1" lib nmos res
  mkdir -p "$d"
  if [ "$kit" = sky130 ]; then
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$d/.spiceinit"
    lib=".lib $P/sky130A/libs.tech/combined/sky130.lib.spice tt_mm"
    nmos="sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1"; res="sky130_fd_pr__res_high_po W=1.41 L=10"
  else
    local o=$P/ihp-sg13g2/libs.tech/ngspice/osdi m=$P/ihp-sg13g2/libs.tech/ngspice/models
    printf "set num_threads=1\nosdi '%s/psp103.osdi'\nosdi '%s/r3_cmc.osdi'\n" "$o" "$o" > "$d/.spiceinit"
    lib=".lib $m/cornerMOSlv.lib mos_tt_mismatch
.lib $m/cornerRES.lib res_typ_mismatch"
    nmos="sg13_lv_nmos w=10u l=1u ng=1"; res="rppd w=1.41u l=10u"
  fi
  python3 - "$here/pair.cir" "$d/$name.cir" "$lib" "$nmos" "$res" "$card" "$i" "$ir" <<'PY'
import sys
src, dst, lib, nmos, res, card, i, ir = sys.argv[1:]
t = open(src).read()
for k, v in {"LIB": lib, "NMOS": nmos, "RES": res, "CARD": card, "I": i, "IR": ir}.items():
    t = t.replace("{{%s}}" % k, v)
open(dst, "w").write(t)
PY
  (cd "$d" && ngspice -b "$name.cir" > "$name.log" 2>&1) || { echo "FAIL $kit $name: ngspice failed, see $d/$name.log"; return 1; }
  awk '/^RESULT/{printf "%s ", $3} END{print ""}' "$d/$name.log"
}
# check LABEL GOT WANT TOL: |got/want - 1| <= tol
check() {
  if python3 -c "import sys; g,w,t=map(float,sys.argv[1:]); sys.exit(0 if abs(g/w-1)<=t else 1)" "$2" "$3" "$4"; then
    echo "ok   $1: $2 (want $3 +-$(python3 -c "print(round(100*$4))")%)"
  else echo "FAIL $1: $2 (want $3 +-$(python3 -c "print(round(100*$4))")%)"; fail=1; fi
}
for kit in sky130 sg13g2; do
  read -r s1 r1 _ g1 < <(run $kit single "" 1u 10u)
  if [ $kit = sky130 ]; then card="mult=4 m=4"; else card="m=4"; fi
  read -r s4 r4 p4 _ < <(run $kit multiplied "$card" 4u 40u)
  echo "$kit: single sigma(dVgs) $s1 mV, sigma(dR/R) $r1 %; [$card] $s4 mV, $r4 %"
  check "$kit [$card] sigma(dVgs) = single/2" "$s4" "$(python3 -c "print($s1/2)")" 0.1
  check "$kit [$card] sigma(dR/R) = single/2" "$r4" "$(python3 -c "print($r1/2)")" 0.1
  # 4x the current in 4 copies: the Vgs of one (a squared multiplier would put it ~50 mV lower)
  check "$kit [$card] Vgs at 4x current = single Vgs" "$p4" "$g1" 0.02
  if [ $kit = sky130 ]; then
    read -r sm rm _ _ < <(run $kit m_only "m=4" 4u 40u)
    echo "$kit: [m=4] alone: $sm mV, $rm %"
    check "sky130 [m=4] alone keeps the single sigma (one sample for all copies)" "$sm" "$s1" 0.05
  fi
done
exit $fail
