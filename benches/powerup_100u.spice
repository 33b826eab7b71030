* powerup_100u: power-up with the microphone source as the board gives it: the supply ramps 0 -> VDD in 100 us
* with the 5 kOhm source (the row's rsrc) behind the 2 uF coupling capacitor, every capacitor empty at the start.
* Judged against the DC operating point of the same corner (op first, from the corner's start-up guess), vref
* included: the CLI reports the time after which the power-up enables have released and outp, outn and vref stay
* within 10 mV of that operating point, and the largest excursion of the outputs from it after the release.
*@param TSTOP 400m 260m
*@param TMAX 100u 100u
*@param TMAXSKY 20u 20u
* dc: the operating point; pwl: the transient (its own operating point at t = 0 has VDD = 0, so all nodes start at 0)
VDD vdd 0 dc {{VDD}} pwl(0 0 100u {{VDD}})
Vg0 g0 0 dc {{G0}} pwl(0 0 100u {{G0}})
Vg1 g1 0 dc {{G1}} pwl(0 0 100u {{G1}})
Vg2 g2 0 dc {{G2}} pwl(0 0 100u {{G2}})
Vg3 g3 0 dc {{G3}} pwl(0 0 100u {{G3}})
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
* Trapezoidal at reltol 1e-4 first; where it stops at the precharge release ("timestep too small" at node sc, seen
* on SG13G2 at typ/slow/fast with one ramp or the other), the same run with Gear, then Gear at 20 us steps, then
* that at ngspice's default reltol 1e-3 (the SG13G2 resistive view at slow, 10 ms ramp, stopped at the
* release with every form at 1e-4, the schematic at typ, 100 us ramp, with the last at 1e-3; the figures are the 10 mV settling of a 260 ms run, far above 1e-3 of a volt). A run none of them finishes gives no figure (the row fails unlisted). Maximum step: SKY130
* 20 us (100 us moved its slow figures: 260 ms / 563 mV against 235.1 ms / 540.6 mV at 20 us and with Gear at 5 us);
* SG13G2 100 us (20 us gave the same power-up times and kicks within 2.4 % at typ/slow/fast, 3x slower).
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
  echo "powerup: trapezoidal stopped at $&tend s, again with Gear"
  option method=gear
  tran 20u {{TSTOP}} 0 $tmaxs
  let tend = time[length(time)-1]
  if tend < 0.999*{{TSTOP}}
    echo "powerup: Gear stopped at $&tend s, again with 20 us steps"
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
