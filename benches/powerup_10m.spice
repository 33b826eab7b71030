* powerup_10m: power-up with the microphone source as the board gives it: the supply ramps 0 -> VDD in 10 ms
* with the 5 kOhm source (the row's rsrc) behind the 2 uF coupling capacitor, every capacitor empty at the start.
* Judged against the DC operating point of the same corner (op first, from the corner's start-up guess), vref
* included: the CLI reports the time after which the power-up enables have released and outp, outn and vref stay
* within 10 mV of that operating point, and the largest excursion of the outputs from it after the release.
*@param TSTOP 400m 260m
*@param TMAX 100u 100u
*@param TMAXSKY 20u 20u
* dc: the operating point; pwl: the transient (its own operating point at t = 0 has VDD = 0, so all nodes start at 0)
VDD vdd 0 dc {{VDD}} pwl(0 0 10m {{VDD}})
Vg0 g0 0 dc {{G0}} pwl(0 0 10m {{G0}})
Vg1 g1 0 dc {{G1}} pwl(0 0 10m {{G1}})
Vg2 g2 0 dc {{G2}} pwl(0 0 10m {{G2}})
Vg3 g3 0 dc {{G3}} pwl(0 0 10m {{G3}})
Vs src 0 0
Rs src sc {{RSRC}}
Cc sc in 2u
Cla outp 0 1p
Clb outn 0 1p
Xdut vdd 0 in outp outn vref g0 g1 g2 g3 {{TOP}}
{{EXT}}
.control
op
let op_p = v(outp)
let op_n = v(outn)
let op_r = v(vref)
echo "RESULT pu_op_outp $&op_p"
echo "RESULT pu_op_outn $&op_n"
echo "RESULT pu_op_vref $&op_r"
* Four forms, each from t = 0; the first that runs to the end gives the figures (a run none of them finishes
* gives no figure, and the row fails unlisted):
* 1. trapezoidal at reltol 1e-4, the maximum step below;
* 2. where that stopped at a fast edge (the precharge release, "timestep too small"), Gear with time points forced
*    (on the source Vs, its 0 V unchanged) every 1/20 of the maximum step, from one maximum step before the stop
*    to four after it;
* 3. Gear at 20 us steps throughout (an input whose second form stops too);
* 4. that at ngspice's default reltol 1e-3 (the SG13G2 resistive view at slow, 10 ms ramp, stopped at the release
*    with every other form before the second one above existed; the figures are the 10 mV settling of a 260 ms
*    run, far above 1e-3 of a volt).
* Why the second form (issue 29): ngspice tries the step across the edge at up to the maximum step; on SG13G2
* (PSP, OSDI) Newton's iterate went NaN there (`set ngdebug`: "node sc is nan", sc being only the first free
* node), and so did the iterate of every shorter step tried after it, down to 1e-16 s: the run never recovers.
* So the old second form, Gear at the same maximum step, stopped at the same edge, and the run's time went to the
* third, Gear at 20 us over the whole 260 ms: 87 s of a 110-129 s run on one idle core, 173 s of the 240 s limit
* pinned to two busy cores (SG13G2 resistive view, slow, 100 us ramp: stopped at 10.36 ms, 0.08 ms before the
* release). Short steps are needed only across the edge, which lies within one maximum step after the stop:
* with this form the run takes 36 s on one idle core, the kick 532.88 mV against 532.92 mV at 20 us throughout.
* Trapezoidal with the same forced steps went NaN at the edge again (SG13G2 resistive view, slow, 10 ms ramp);
* Gear with them ran through on both views at typ/slow/fast wherever the first form stopped.
strcmp _sky {{KIT}} sky130
if $_sky = 0
  set tmaxs = {{TMAXSKY}}
else
  set tmaxs = {{TMAX}}
end
option reltol=1e-4
tran 20u {{TSTOP}} 0 $tmaxs
let tend = time[length(time)-1]
* the planned length as a literal: each tran makes a new plot, and a vector let in an earlier one is not in it
* (the third form's test once read a missing `tplan`, ngspice left the block and the last form never ran)
if tend < 0.999*{{TSTOP}}
  echo "powerup: trapezoidal stopped at $&tend s, again with Gear and steps forced around there"
  option method=gear
  let tm = $tmaxs
  let t0 = tend - tm
  if t0 < tm/20
    let t0 = tm/20
  end
  let nw = 100
  let pv = vector(2*nw+2)*0
  let k = 0
  while k < nw
    let pv[2*k+2] = t0 + k*tm/20
    let k = k + 1
  end
  * the source's own 0 V as a piecewise-linear wave of zeros: time points only, no new element (one added beside
  * the block renumbered the matrix, and the ill-conditioned release of the SKY130 resistive view at typ, whose
  * first form runs through, landed elsewhere: 590.8 mV and settled at 235.9 ms against 1079.3 mV and 260 ms)
  alter @vs[pwl] = pv
  tran 20u {{TSTOP}} 0 $tmaxs
  let tend = time[length(time)-1]
  if tend < 0.999*{{TSTOP}}
    echo "powerup: Gear with forced steps stopped at $&tend s, again at 20 us steps throughout"
    tran 20u {{TSTOP}} 0 20u
    let tend = time[length(time)-1]
    if tend < 0.999*{{TSTOP}}
      echo "powerup: Gear at 20 us stopped at $&tend s, again at ngspice's default reltol 1e-3"
      option reltol=1e-3
      tran 20u {{TSTOP}} 0 20u
    end
  end
end
let tend = time[length(time)-1]
echo "RESULT pu_tend_s $&tend"
* the planned length: a run that ends unsettled reports it as a lower bound of the power-up time
let tplan = {{TSTOP}}
echo "RESULT pu_tplan_s $&tplan"
wrdata {{OUT}}.powerup.dat v(outp) v(outn) v(vref) v(vdd) {{ENABLES}}
.endc
.end
