* bgr_ramp: start-up of the reference from a slow supply ramp, 0 -> VDD in 10 ms; the time (from the start of the
* ramp) after which vref stays within 5 mV of its final value. A final value outside 0.57-0.63 V (the vref row) is a
* failed start: the figure is then the whole run, which the limit rejects.
*@param TSTOP 20m 16m
VDD vdd 0 pwl(0 0 10m {{VDD}})
Vg0 g0 0 pwl(0 0 10m {{G0}})
Vg1 g1 0 pwl(0 0 10m {{G1}})
Vg2 g2 0 pwl(0 0 10m {{G2}})
Vg3 g3 0 pwl(0 0 10m {{G3}})
Vs src 0 0
Rs src sc {{RSRC}}
Cc sc in 2u
Cla outp 0 1p
Clb outn 0 1p
Xdut vdd 0 in outp outn vref g0 g1 g2 g3 {{TOP}}
{{EXT}}
* a tighter relative tolerance than the default 1e-3: the pnp models of SG13G2 stop the default run with
* "timestep too small" when a bandgap core switches on during the ramp
.option reltol=1e-4
.control
tran 10u {{TSTOP}} 0 20u uic
let vr = v(vref)
let n = length(vr)
let vfin = vr[n-1]
let bad = abs(vr - vfin) gt 0.005
let ts = vecmax(time * bad) * 1e3
if vfin < 0.57
  let ts = time[n-1] * 1e3
end
if vfin > 0.63
  let ts = time[n-1] * 1e3
end
* a run that stopped early (time step too small) gives no figure: the row fails as not measured
let tend = time[n-1]
if tend > 0.99 * {{TSTOP}}
  echo "RESULT vref_ramp_settle_ms $&ts"
else
  echo "bgr_ramp: transient stopped at $&tend s, no figure"
end
echo "RESULT vref_ramp_final_v $&vfin"
wrdata {{OUT}}.bgr_ramp.dat v(vref) v(vdd)
.endc
.end
