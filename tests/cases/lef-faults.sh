#!/usr/bin/env bash
# Planted LEF faults: damaged copies of each kit's block LEF (the GDS untouched) must make signoff/lef_check.sh exit 1
# and name the pin or item that is wrong; the block's own LEF must exit 0; a missing or truncated LEF must exit 2.
# Usage: lef-faults.sh <block build dir> <run dir> "<designs>"   (block-views written first)
set -u
build=$1; run=$2; designs=$3
root=$(cd "$(dirname "$0")/../.." && pwd)
chk=$root/signoff/lef_check.sh
mkdir -p "$run"
rc=0

# damage <name> <lef> <out>: one fault per name; prints what the check's summary line must name
damage() {
  local f=$1 lef=$2 out=$3
  case $f in
  swap)     # outp and outn swap names, each keeping the other's rectangle
    sed -e 's/^\( *PIN \)outp\b/\1TMPSWAP/' -e 's/^\( *END \)outp\b/\1TMPSWAP/' \
        -e 's/^\( *PIN \)outn\b/\1outp/' -e 's/^\( *END \)outn\b/\1outp/' \
        -e 's/^\( *PIN \)TMPSWAP\b/\1outn/' -e 's/^\( *END \)TMPSWAP\b/\1outn/' "$lef" > "$out"; echo "pins that disagree: outn, outp" ;;
  narrow)   # SIZE 10 um narrower than the outline
    awk '$1=="SIZE"{ $2 = sprintf("%.3f", $2 - 10) } {print}' "$lef" > "$out"; echo "disagree:.*SIZE" ;;
  layer)    # pin `in` on the next routing metal down (or up from the lowest), same rectangle
    awk '$1=="PIN"{p=$2} p=="in" && $1=="LAYER"{ n=substr($2,length($2)); m=(n>1)?n-1:n+1; sub(n" ;", m" ;"); p="" } {print}' "$lef" > "$out"; echo "pins that disagree: in" ;;
  moved)    # pin `vref` moved sideways by twice its width: same metal, off its label
    awk '$1=="PIN"{p=$2} p=="vref" && $1=="RECT"{ d=2*($4-$2); $2=sprintf("%.3f",$2+d); $4=sprintf("%.3f",$4+d); p="" } {print}' "$lef" > "$out"; echo "pins that disagree: vref" ;;
  missing)  # pin `g0` left out
    awk '$1=="PIN" && $2=="g0"{skip=1} !skip{print} skip && $1=="END" && $2=="g0"{skip=0}' "$lef" > "$out"; echo "pins that disagree: g0" ;;
  extra)    # a pin `spare` the GDS does not have, on vdd's rectangle
    awk '$1=="PIN" && $2=="vdd"{c=1} c{buf=buf $0 "\n"} {print} c && $1=="END" && $2=="vdd"{c=0; gsub(/vdd/, "spare", buf); printf "%s", buf}' "$lef" > "$out"; echo "pins that disagree: spare" ;;
  macro)    # another MACRO name
    awk '$1=="MACRO"{m=$2} m!="" && ($1=="MACRO" || ($1=="END" && $2==m)){ $2=$2 "_x" } {print}' "$lef" > "$out"; echo "disagree: MACRO" ;;
  origin)   # ORIGIN moved by 1 um in x, geometry unchanged: the macro's box off the outline
    awk '$1=="ORIGIN"{ $2 = sprintf("%.3f", $2 + 1) } {print}' "$lef" > "$out"; echo "disagree:.*ORIGIN" ;;
  esac
}
FAULTS="swap narrow layer moved missing extra macro origin"

for d in $designs; do
  n=$(basename "$d" .toml)
  for k in sky130 sg13g2; do
    dir=$build/$k/$n; gds=$dir/cf_top_$n.gds; lef=$dir/cf_top_$n.lef; cell=cf_top_$n; out=$run/$k/$n
    mkdir -p "$out"
    if bash "$chk" "$k" "$gds" "$lef" "$cell" > "$out/own.log" 2>&1; then
      echo "LEF-FAULT $k $n own LEF: agrees (exit 0)"
    else
      echo "LEF-FAULT $k $n own LEF: does NOT agree"; grep -v '| OK$' "$out/own.log"; rc=1
    fi
    for f in $FAULTS; do
      want=$(damage "$f" "$lef" "$out/$f.lef")
      if cmp -s "$lef" "$out/$f.lef"; then echo "LEF-FAULT $k $n $f: damage not applied"; rc=1; continue; fi
      bash "$chk" "$k" "$gds" "$out/$f.lef" "$cell" > "$out/$f.log" 2>&1; got=$?
      line=$(grep -m1 "^SIGNOFF lef $k $cell " "$out/$f.log")
      if [ $got -eq 1 ] && printf '%s\n' "$line" | grep -Eq "FAIL: .*$want"; then
        echo "LEF-FAULT $k $n $f: caught ($line)"
      else
        echo "LEF-FAULT $k $n $f: NOT caught as expected (exit $got, want 1 naming '$want')"; tail -5 "$out/$f.log"; rc=1
      fi
    done
    # the check cannot run: exit 2, never a verdict
    head -c 300 "$lef" > "$out/truncated.lef"
    for bad in "$out/none.lef" "$out/truncated.lef"; do
      bash "$chk" "$k" "$gds" "$bad" "$cell" > "$out/err.log" 2>&1; got=$?
      if [ $got -eq 2 ]; then echo "LEF-FAULT $k $n $(basename "$bad"): cannot run (exit 2)"; else echo "LEF-FAULT $k $n $(basename "$bad"): exit $got, want 2"; rc=1; fi
    done
  done
done
[ $rc -eq 0 ] && echo "LEF faults: every planted fault caught" || echo "LEF faults: FAILED"
exit $rc
