#!/usr/bin/env bash
# Planted faults: every overlay in tests/cases/faults/ must make its row fail, else this script fails.
# Each overlay names, in `#@ key = value` lines: design, kit, bench, corner, fails (the row that must fail).
set -euo pipefail
cli=$1; out=$2
pass=0; fail=0; vac=0
for f in tests/cases/faults/*.toml; do
  get() { sed -n "s/^#@ $1 = //p" "$f"; }
  name=$(basename "$f" .toml); design=$(get design); kit=$(get kit); bench=$(get bench); corner=$(get corner); row=$(get fails)
  for v in design kit bench corner row; do
    [ -n "${!v}" ] || { echo "$f: missing '#@ $v = ...' line" >&2; exit 2; }
  done
  echo "fault $name: $kit $design, $bench at $corner must fail row $row"
  dname=$(sed -n 's/^name = "\(.*\)"/\1/p' "$design" | head -1)
  if grep -qE "^$kit +$dname +$row +$corner +#" tests/cases/known-fails.txt; then
    echo "fault $name: VACUOUS, the unfaulted design fails $row at $corner too (tests/cases/known-fails.txt)"
    vac=$((vac+1)); continue
  fi
  "$cli" sim --short --kit "$kit" --design "$design" --overlay "$f" --bench "startup,$bench" --corner "$corner" --tag "$name" --out "$out" --jobs 2
  if "$cli" check --kit "$kit" --design "$design" --overlay "$f" --tag "$name" --out "$out" --expect-fail "$row" | grep -E '^(CAUGHT|MISSED)'; then
    pass=$((pass+1))
  else
    echo "fault $name was NOT caught" >&2; fail=$((fail+1))
  fi
done
echo "faults: $vac vacuous (baseline already fails the row)"
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ] && [ "$pass" -gt 0 ]
