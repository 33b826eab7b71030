#!/usr/bin/env bash
# Planted faults: every overlay in tests/cases/faults/ must make its row fail, else this script fails.
# Each overlay names, in `#@ key = value` lines: design, kit, bench, corner, fails (the row that must fail); optionally
# benches (more benches to run, comma-separated) and also (rows to show beside it: caught or not, not required).
# A fault whose row already fails without it proves nothing: that is a failure here, not a skip.
# Items of the brief that no row can show stand in tests/cases/known-fails.txt as `unmet FAULT ROW  # reason`:
# printed here with what the row measured under the fault.
set -euo pipefail
cli=$1; out=$2
kf=tests/cases/known-fails.txt
pass=0; fail=0
for f in tests/cases/faults/*.toml; do
  get() { sed -n "s/^#@ $1 = //p" "$f"; }
  name=$(basename "$f" .toml); design=$(get design); kit=$(get kit); bench=$(get bench); corner=$(get corner); row=$(get fails)
  more=$(get benches); also=$(get also)
  for v in design kit bench corner row; do
    [ -n "${!v}" ] || { echo "$f: missing '#@ $v = ...' line" >&2; exit 2; }
  done
  echo "fault $name: $kit $design, $bench at $corner must fail row $row"
  dname=$(sed -n 's/^name = "\(.*\)"/\1/p' "$design" | head -1)
  if grep -qE "^$kit +$dname +$row +$corner( |$)" "$kf"; then
    echo "fault $name: VACUOUS, the unfaulted design fails $row at $corner too ($kf): the fault proves nothing" >&2
    fail=$((fail+1)); continue
  fi
  unmet=$(sed -n "s/^unmet $name \([^ #]*\) .*/\1/p" "$kf")
  "$cli" sim --short --kit "$kit" --design "$design" --overlay "$f" --bench "startup,$bench${more:+,$more}" --corner "$corner" --tag "$name" --out "$out" --jobs 2
  chk() { "$cli" check --kit "$kit" --design "$design" --overlay "$f" --tag "$name" --out "$out" --expect-fail "$1" | grep -E '^(CAUGHT|MISSED)' || true; }
  res=$(chk "$row"); echo "$res"
  if grep -q '^CAUGHT' <<<"$res"; then
    pass=$((pass+1))
  else
    echo "fault $name was NOT caught" >&2; fail=$((fail+1))
  fi
  for r in ${also//,/ }; do
    echo "  also $r: $(chk "$r")"
  done
  for r in $unmet; do
    echo "  UNMET (brief) $name $r: $(sed -n "s/^unmet $name $r *# *//p" "$kf")"
    echo "    under the fault: $(chk "$r")"
  done
done
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ] && [ "$pass" -gt 0 ]
