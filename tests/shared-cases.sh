#!/usr/bin/env bash
# The independent checkers' cases: every folder under ../shared/cases/ holds a run.sh that takes the project root and
# exits 0 when the project does what the case expects. Each is run; any non-zero exit fails this script (and CI).
# A missing ../shared/cases is a failure too: CI runs on a clean clone with ../shared beside it.
# Usage: tests/shared-cases.sh [CASES_DIR]   (the release binaries built: target/release/{ciliafront,block_views})
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cases=${1:-$root/../shared/cases}
[ -d "$cases" ] || { echo "CASES: no folder $cases (../shared must sit beside the project)"; exit 2; }
n=0; bad=()
for d in "$cases"/*/; do
  c=$(basename "$d")
  [ -f "$d/run.sh" ] || { echo "CASE $c: no run.sh"; bad+=("$c"); continue; }
  t0=$(date +%s)
  out=$(bash "$d/run.sh" "$root" 2>&1); rc=$?
  echo "$out" | sed "s/^/CASE $c: /"
  if [ $rc -eq 0 ]; then echo "CASE $c: PASS ($(( $(date +%s) - t0 )) s)"; else echo "CASE $c: FAIL (exit $rc, $(( $(date +%s) - t0 )) s)"; bad+=("$c"); fi
  n=$((n+1))
done
[ $n -gt 0 ] || { echo "CASES: no case under $cases"; exit 2; }
if [ ${#bad[@]} -gt 0 ]; then echo "CASES: ${#bad[@]} of $n failed: ${bad[*]}"; exit 1; fi
echo "CASES: all $n passed"
