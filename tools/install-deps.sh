#!/usr/bin/env bash
# What a fresh machine of the project's kind needs, checked (and installed where Debian's packages serve it).
# The simulators, sign-off tools and both process kits come with the machine image ($PDK_ROOT); Rust crates come
# from crates.io through Cargo.lock.
set -euo pipefail
: "${PDK_ROOT:=/opt/pdk}"
miss=()
for t in ngspice magic netgen klayout cargo python3; do command -v "$t" >/dev/null || miss+=("$t"); done
for d in "$PDK_ROOT/sky130A/libs.tech/combined" "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"; do
  [ -d "$d" ] || miss+=("$d")
done
if [ ${#miss[@]} -gt 0 ]; then
  echo "install-deps: missing: ${miss[*]}" >&2
  echo "install-deps: this project runs on the 'chip' machine kind, whose image carries these tools and kits" >&2
  exit 1
fi
echo "install-deps: ngspice, magic, netgen, klayout, cargo and both kits present (PDK_ROOT=$PDK_ROOT)"
