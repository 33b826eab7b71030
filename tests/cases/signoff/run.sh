#!/usr/bin/env bash
# Runs the sign-off test cases for both kits (in parallel) and asserts each expected verdict.
# Each case: step, kit, cell, expected exit code, and a pattern the output must contain (why it passed/failed).
# Prints "N passed, M failed"; exit 1 if any case is not as expected.
set -u
root=$(cd "$(dirname "$0")/../../.." && pwd)
out=$root/build/signoff/tests
so=$root/signoff
here=$root/tests/cases/signoff
rm -rf "$out"; mkdir -p "$out"
: "${PYTHON_EXE:?must point to a Python with the klayout module (e.g. /opt/eda/bin/python3)}"
: "${PDK_ROOT:?must be set (e.g. /opt/pdk)}"

# kit | step | cell | schematic cell | expected rc | required output patterns (extended regex, joined by " && ")
# cell "nope" is absent from the GDS (read from the kit's *_ok GDS): a missing cell must be an error, never clean
CASES_sky130="
sky130|drc|nfet_ok|-|0|SIGNOFF drc sky130 nfet_ok PASS
sky130|drc|nfet_space|-|1|DRC sky130 magic .*met1\.2.* [1-9] && DRC sky130 klayout m1\.2 1
sky130|drc|nfet_offgrid|-|1|DRC sky130 klayout m1_OFFGRID [1-9]
sky130|drc|nope|-|2|SIGNOFF drc sky130 nope ERROR
sky130|lvs|nfet_ok|nfet_ok|0|SIGNOFF lvs sky130 nfet_ok PASS
sky130|lvs|nfet_wbad|nfet_wbad|1|LVS property: .* w circuit1: 1 +circuit2: 1\.005
sky130|lvs|nfet_short|nfet_short|1|LVS problem: netlists do not match
sky130|lvs|nfet_open|nfet_open|1|LVS problem: (pin matching failed|netlists do not match)
sky130|lvs|nfet_nopins|nfet_nopins|1|LVS problem: pin matching failed
sky130|lvs|nope|nope|2|SIGNOFF lvs sky130 nope ERROR
sky130|pex|nfet_ok|-|0|PEX sim Id = 
sky130|drc-crash|nfet_ok|-|2|SIGNOFF drc sky130 nfet_ok ERROR
sky130|lvs-crash|nfet_ok|nfet_ok|2|SIGNOFF lvs sky130 nfet_ok ERROR
sky130|lvs|rxhi_ok|rxhi_ok|0|SIGNOFF lvs sky130 rxhi_ok PASS
sky130|lvs|rxhi_lbad|rxhi_lbad|1|LVS property: .* l circuit1: 20 +circuit2: 20\.005
sky130|lvs|mim_ok|mim_ok|0|SIGNOFF lvs sky130 mim_ok PASS
sky130|lvs|mim_wbad|mim_wbad|1|LVS property: .* w circuit1: 10 +circuit2: 10\.005
sky130|drc|arr|-|0|SIGNOFF drc sky130 arr PASS
sky130|lvs|pair:pair|pair_flat|0|SIGNOFF lvs sky130 pair PASS
sky130|lvs|pair:pair|pair_hok|0|SIGNOFF lvs sky130 pair PASS
sky130|lvs|pair:pair|pair_hwbad|1|LVS property: .* w circuit1: 1 +circuit2: 1\.005 && LVS problem: property errors
sky130|drc|hier|-|1|DRC sky130 magic .*met1\.2.* [1-9] && DRC sky130 klayout m1\.2 1
sky130|lvs|arr:nfet_ok|nfet_ok|0|SIGNOFF lvs sky130 nfet_ok PASS
sky130|lvs|arr:mim_ok|mim_ok|0|SIGNOFF lvs sky130 mim_ok PASS
sky130|lvs|arr:rxhi_ok|rxhi_ok|0|SIGNOFF lvs sky130 rxhi_ok PASS
sky130|drc|ant_bad|-|1|DRC sky130 antenna Antenna error at plane metal1 [1-9] && DRC sky130 antenna marker Antenna error at plane metal1 at ant_bad && DRC sky130 magic total 0 && DRC sky130 klayout total 0
sky130|drc|ant_ok|-|0|DRC sky130 antenna total 0 && SIGNOFF drc sky130 ant_ok PASS
sky130|lvs|ant_ok|ant_ok|0|SIGNOFF lvs sky130 ant_ok PASS
sky130|lvs|ant_ok|ant_abad|1|LVS property: .* area circuit1: 1e\+12 +circuit2: 1\.01e\+12
sky130|ant-crash|ant_bad|-|2|DRC sky130 antenna tool-failure && SIGNOFF drc sky130 ant_bad ERROR
"
CASES_sg13g2="
sg13g2|drc|nmos_space|-|1|DRC sg13g2 klayout M1\.b 1
sg13g2|drc|nope|-|2|SIGNOFF drc sg13g2 nope ERROR
sg13g2|lvs|nmos_ok|nmos_ok|0|SIGNOFF lvs sg13g2 nmos_ok PASS
sg13g2|lvs|nmos_wbad|nmos_wbad|1|LVS property: .* w circuit1: 1e-06 +circuit2: 1\.005e-06
sg13g2|lvs|nmos_short|nmos_short|1|LVS problem: netlists do not match
sg13g2|lvs|nmos_open|nmos_open|1|LVS problem: (pin matching failed|netlists do not match)
sg13g2|lvs|nmos_nopins|nmos_nopins|1|LVS problem: pin matching failed
sg13g2|lvs|nope|nope|2|SIGNOFF lvs sg13g2 nope ERROR
sg13g2|pex|nmos_ok|-|0|PEX sim Id = 
sg13g2|lvs-crash|nmos_ok|nmos_ok|2|SIGNOFF lvs sg13g2 nmos_ok ERROR
sg13g2|lvs|rppd_ok|rppd_ok|0|SIGNOFF lvs sg13g2 rppd_ok PASS
sg13g2|lvs|rppd_lbad|rppd_lbad|1|LVS property: .* l circuit1: 1e-05 +circuit2: 1\.0005e-05
sg13g2|drc|arr|-|0|SIGNOFF drc sg13g2 arr PASS
sg13g2|lvs|arr:nmos_ok|nmos_ok|0|SIGNOFF lvs sg13g2 nmos_ok PASS
sg13g2|lvs|arr:rppd_ok|rppd_ok|0|SIGNOFF lvs sg13g2 rppd_ok PASS
sg13g2|lvs|arr:cmim_ok|cmim_ok|0|SIGNOFF lvs sg13g2 cmim_ok PASS
sg13g2|lvs|cmim_ok|cmim_ok|0|SIGNOFF lvs sg13g2 cmim_ok PASS
sg13g2|lvs|cmim_wbad|cmim_wbad|1|LVS property: .* area circuit1: 1e-10 +circuit2: 1\.0005e-10
sg13g2|drc|ant_bad|-|1|DRC sg13g2 antenna Ant\.b_Metal1 1 && DRC sg13g2 antenna marker Ant\.b_TopMetal2 at ant_bad && DRC sg13g2 klayout total 0
sg13g2|drc|ant_ok|-|0|DRC sg13g2 antenna total 0 && SIGNOFF drc sg13g2 ant_ok PASS
sg13g2|lvs|ant_ok|ant_ok|0|SIGNOFF lvs sg13g2 ant_ok PASS
sg13g2|lvs|ant_ok|ant_wbad|1|LVS property: .* w circuit1: 7\.8e-07 +circuit2: 7\.85e-07
sg13g2|ant-crash|ant_bad|-|2|DRC sg13g2 antenna tool-failure && SIGNOFF drc sg13g2 ant_bad ERROR
"

# "-crash" steps put tools first on PATH that exit 0 having done nothing: a dead tool must never look clean
# (sky130 lvs-crash: netgen dead; sg13g2 lvs-crash and sky130 drc-crash: magic dead; ant-crash: the antenna step
# alone on a violator with its tool dead, Magic on sky130, the kit's python (PYTHON_EXE) on sg13g2: no report is
# an error, never "0 markers")
for t in magic netgen python3; do
    mkdir -p "$out/fake_$t"; printf '#!/bin/sh\nexit 0\n' >"$out/fake_$t/$t"; chmod +x "$out/fake_$t/$t"
done

run_kit() {  # run_kit <kit>: draws the cases, runs them, writes <out>/<kit>.results
    local kit=$1 cases gds cell sch exp pat rd log rc n=0
    local cdir=$out/cases/$kit
    "$PYTHON_EXE" "$here/${kit}_cases.py" "$cdir" >"$out/$kit.draw.log" 2>&1 ||
        { echo "FAIL $kit drawing the cases (see $out/$kit.draw.log)" >"$out/$kit.results"; return; }
    : >"$out/$kit.results"
    local okc; okc=$( [ "$kit" = sky130 ] && echo nfet_ok || echo nmos_ok )
    sed "s/$okc/nope/" "$cdir/$okc.spice" >"$cdir/nope.spice"  # schematic exists, layout cell does not
    eval "cases=\$CASES_$kit"
    while IFS='|' read -r k step cell schc exp pat; do
        [ -n "$k" ] || continue
        n=$((n + 1))
        label=$cell; gdsc=$cell; [ "$cell" = nope ] && gdsc=$okc
        case $cell in *:*) gdsc=${cell%%:*}; cell=${cell#*:} ;; esac  # <gds>:<cell> = a cell inside another GDS
        rd=$out/run/$kit/$n.$step.$cell; log=$rd.log; mkdir -p "$rd"
        local t0; t0=$(date +%s.%N)
        case $step in
        drc) bash "$so/drc.sh" "$kit" "$cdir/$gdsc.gds" "$cell" "$rd" >"$log" 2>&1 ;;
        lvs) bash "$so/lvs.sh" "$kit" "$cdir/$gdsc.gds" "$cell" "$cdir/$schc.spice" "$rd" >"$log" 2>&1 ;;
        drc-crash) PATH=$out/fake_magic:$PATH bash "$so/drc.sh" "$kit" "$cdir/$gdsc.gds" "$cell" "$rd" >"$log" 2>&1 ;;
        lvs-crash) PATH=$out/fake_$([ "$kit" = sky130 ] && echo netgen || echo magic):$PATH bash "$so/lvs.sh" "$kit" "$cdir/$gdsc.gds" "$cell" "$cdir/$schc.spice" "$rd" >"$log" 2>&1 ;;
        ant-crash) if [ "$kit" = sky130 ]; then PATH=$out/fake_magic:$PATH SIGNOFF_DRC_ONLY=antenna bash "$so/drc.sh" "$kit" "$cdir/$gdsc.gds" "$cell" "$rd" >"$log" 2>&1
                   else PYTHON_EXE=$out/fake_python3/python3 SIGNOFF_DRC_ONLY=antenna bash "$so/drc.sh" "$kit" "$cdir/$gdsc.gds" "$cell" "$rd" >"$log" 2>&1; fi ;;
        pex) bash "$so/pex.sh" "$kit" "$cdir/$cell.gds" "$cell" "$rd/pex.spice" "$rd" >"$log" 2>&1 &&
             bash "$here/pex_sim.sh" "$kit" "$rd/pex.spice" "$cell" "$rd" >>"$log" 2>&1 ;;
        esac
        rc=$?
        local dt; dt=$(printf '%.1f' "$(echo "$(date +%s.%N) - $t0" | bc)")
        local allpat=1 p rest=$pat
        while [ -n "$rest" ]; do
            p=${rest%% && *}; [ "$p" = "$rest" ] && rest="" || rest=${rest#* && }
            grep -Eq -- "$p" "$log" || allpat=0
        done
        if [ "$rc" -eq "$exp" ] && [ $allpat -eq 1 ]; then
            echo "ok   $kit $step $label$([ "$schc" != - ] && echo " vs $schc") (rc=$rc, ${dt}s)" >>"$out/$kit.results"
        else
            echo "FAIL $kit $step $label: rc=$rc expected $exp, patterns '$pat' $([ $allpat -eq 1 ] && echo found || echo missing); log $log" >>"$out/$kit.results"
        fi
    done <<<"$cases"
}

t0=$(date +%s)
run_kit sky130 & p1=$!
run_kit sg13g2 & p2=$!
wait $p1 $p2
cat "$out/sky130.results" "$out/sg13g2.results"
pass=$(cat "$out"/*.results | grep -c '^ok ')
fail=$(cat "$out"/*.results | grep -c '^FAIL')
echo "test-signoff: $pass passed, $fail failed ($(( $(date +%s) - t0 )) s)"
[ "$fail" -eq 0 ] && [ "$pass" -gt 0 ]
