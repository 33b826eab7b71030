#!/usr/bin/env bash
# Planted faults in the whole block: each variant (block_views --fault NAME) must make its check fail.
# A fault that passes its check, or a check that errors, fails this script. Kits run in parallel.
# Usage: block-faults.sh <block_views> <build> <signoff-rundir> "<designs>" "<faults>"
set -u
bv=$1; build=$2; run=$3; designs=$4; faults=$5
here=$(cd "$(dirname "$0")/../.." && pwd)
# A fault a kit's block cannot carry, with the reason (printed, never silent). SKY130's timer gates must be drawn at
# the kit's minimum size to break its antenna ratio (the MPC drain's junction lifts Magic's limit to ~2660), and the
# maze router reaches no access node on a minimum-size gate pad there (cf_ref_div MPI1/MPI2, 2026-12-17); SKY130's
# antenna step is shown catching a plate on a small gate by the sign-off test layouts (tests/cases/signoff, ant_bad).
not_drawable() {
    case "$1 $2" in
    "sky130 small_gate") echo "the router reaches no minimum-size gate pad at SKY130's timer; SKY130's antenna step is held by tests/cases/signoff (ant_bad)" ;;
    esac
}
one_kit() {
    local k=$1 d=$2 n rc=0
    n=$(basename "$d" .toml)
    for f in $faults; do
        why=$(not_drawable "$k" "$f")
        if [ -n "$why" ]; then echo "FAULT $k $n $f: NOT PLANTED on this kit: $why"; continue; fi
        if ! "$bv" "$k" "$d" "$build" --fault "$f" > "$run/fault_${k}_${n}_$f.gen.log" 2>&1; then
            echo "FAULT $k $n $f: generator failed"; tail -5 "$run/fault_${k}_${n}_$f.gen.log"; rc=1; continue
        fi
        dir=$build/$k/$n/fault_$f
        read -r check _ < "$dir/fault.txt"
        case $check in
        lvs) bash "$here/signoff/lvs.sh" "$k" "$dir/cf_top_$n.gds" "cf_top_$n" "$dir/cf_top_$n.spice" "$run/$k/$n/fault_$f" > "$run/fault_${k}_${n}_$f.log" 2>&1 ;;
        drc) SIGNOFF_DRC_ONLY=klayout bash "$here/signoff/drc.sh" "$k" "$dir/cf_top_$n.gds" "cf_top_$n" "$run/$k/$n/fault_$f" > "$run/fault_${k}_${n}_$f.log" 2>&1 ;;
        antenna) SIGNOFF_DRC_ONLY=antenna bash "$here/signoff/drc.sh" "$k" "$dir/cf_top_$n.gds" "cf_top_$n" "$run/$k/$n/fault_$f" > "$run/fault_${k}_${n}_$f.log" 2>&1 ;;
        *) echo "FAULT $k $n $f: unknown check '$check' in $dir/fault.txt"; rc=1; continue ;;
        esac
        got=$?
        # an antenna fault must be caught by the antenna step itself (markers printed), not by some other failure
        if [ "$check" = antenna ] && [ $got -eq 1 ] && ! grep -q "^DRC $k antenna marker" "$run/fault_${k}_${n}_$f.log"; then
            echo "FAULT $k $n $f: drc failed without antenna markers"; tail -5 "$run/fault_${k}_${n}_$f.log"; rc=1; continue
        fi
        case $got in
        1) echo "FAULT $k $n $f: caught by $check ($(grep -m1 -E '^SIGNOFF ' "$run/fault_${k}_${n}_$f.log"))" ;;
        0) echo "FAULT $k $n $f: NOT caught, $check passed"; rc=1 ;;
        *) echo "FAULT $k $n $f: $check errored"; tail -5 "$run/fault_${k}_${n}_$f.log"; rc=1 ;;
        esac
    done
    return $rc
}
mkdir -p "$run"
rc=0
for d in $designs; do
    pids=""
    for k in sky130 sg13g2; do one_kit "$k" "$d" > "$run/faults_$k.out" 2>&1 & pids="$pids $!"; done
    for p in $pids; do wait "$p" || rc=1; done
    cat "$run/faults_sky130.out" "$run/faults_sg13g2.out"
done
[ $rc -eq 0 ] && echo "block faults: every planted fault caught" || echo "block faults: FAILED"
exit $rc
