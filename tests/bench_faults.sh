#!/usr/bin/env bash
# Planted bench faults (issue 24): each patch in tests/cases/bench-faults/ changes one bench's own code (a factor of 2,
# a swapped sense, a worst case taken the wrong way), never the circuit. Applied to a copy of benches/, the benches it
# names run at typ (short forms, with the start-up that gives their operating-point guess), and `ciliafront check
# --expect-xcheck ROW` must report that ROW's figure disagrees with its second measurement (crates/check/src/xcheck.rs).
# A patch that no longer applies is a failure, not a skip. Each patch names in `#@ key = value` lines: kit, design,
# benches (the touched bench and the cross-check benches), xcheck (the row whose cross-check must fail).
# BF_DIR names another folder of patches (a single fault while writing one); CI uses tests/cases/bench-faults.
set -euo pipefail
cli=$(realpath "$1"); out=$2
mkdir -p "$out"; out=$(realpath "$out")
pass=0; fail=0
for f in ${BF_DIR:-tests/cases/bench-faults}/*.patch; do
  get() { sed -n "s/^#@ $1 = //p" "$f"; }
  name=$(basename "$f" .patch); kit=$(get kit); design=$(get design); benches=$(get benches); row=$(get xcheck)
  for v in kit design benches row; do
    [ -n "${!v}" ] || { echo "$f: missing '#@ $v = ...' line" >&2; exit 2; }
  done
  t0=$(date +%s)
  dir=$out/$name; rm -rf "$dir"; mkdir -p "$dir"; cp -r benches "$dir/benches"
  if ! patch -s -p1 --fuzz=0 --no-backup-if-mismatch -d "$dir/benches" < "$f"; then
    echo "bench fault $name: the patch no longer applies to benches/ (rewrite it for the bench as it is now)" >&2
    fail=$((fail+1)); continue
  fi
  if diff -rq benches "$dir/benches" >/dev/null; then
    echo "bench fault $name: the patch changed nothing" >&2; fail=$((fail+1)); continue
  fi
  echo "bench fault $name: $kit $design, $(diff -r benches "$dir/benches" | grep '^>' | head -1 | sed 's/^> //') must fail the $row cross-check"
  "$cli" sim --short --corner typ --mc none --kit "$kit" --design "$design" --benches "$dir/benches" --bench "startup,$benches" --tag "bf_$name" --out "$out" --jobs 2 > "$dir/sim.log" 2>&1 || { echo "bench fault $name: sim failed"; tail -5 "$dir/sim.log"; }
  set +e
  res=$("$cli" check --kit "$kit" --design "$design" --tag "bf_$name" --out "$out" --expect-xcheck "$row")
  rc=$?
  set -e
  grep -E '^(CAUGHT|MISSED)' <<<"$res" || true
  if [ "$rc" -eq 0 ] && grep -q '^CAUGHT' <<<"$res"; then
    pass=$((pass+1)); echo "bench fault $name: caught by the $row cross-check ($(( $(date +%s) - t0 )) s)"
  else
    echo "bench fault $name was NOT caught by the $row cross-check" >&2; fail=$((fail+1))
  fi
done
echo "bench faults: $pass caught, $fail not"
[ "$fail" -eq 0 ] && [ "$pass" -gt 0 ]
