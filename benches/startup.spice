* startup: supply ramps 0 -> VDD in 100 us; time after which the power-up enables have released and both outputs
* stay within 10 mV of their final value
* The short form runs 22 ms, longer than the row's 20 ms limit: a chip not started up by the end reports the
* run's length (a lower bound), which fails the row with a value.
*@param TSTOP 30m 22m
*@param TEND 29.98m 21.98m
VDD vdd 0 pwl(0 0 100u {{VDD}})
Vg0 g0 0 pwl(0 0 100u {{G0}})
Vg1 g1 0 pwl(0 0 100u {{G1}})
Vg2 g2 0 pwl(0 0 100u {{G2}})
Vg3 g3 0 pwl(0 0 100u {{G3}})
Vs src 0 0
Rs src sc {{RSRC}}
Cc sc in 2u
Cla outp 0 1p
Clb outn 0 1p
Xdut vdd 0 in outp outn vref g0 g1 g2 g3 {{TOP}}
{{EXT}}
* a tighter relative tolerance than the default 1e-3: the pnp models of SG13G2 stop the default run with
* "timestep too small" when a bandgap core or its filter bypass switches (rf_bgr)
.option reltol=1e-4
.control
tran 5u {{TSTOP}} 0 20u uic
let tend = time[length(time)-1]
* a run the trapezoidal integrator stops early ("timestep too small" at the precharge release) goes again with Gear,
* as the power-up benches do; one that still stops early gives no figure (su_tend_s < su_tplan_s)
if tend < 0.999*{{TSTOP}}
  echo "startup: trapezoidal stopped at $&tend s, again with Gear"
  option method=gear
  tran 5u {{TSTOP}} 0 20u uic
  let tend = time[length(time)-1]
end
echo "RESULT su_tend_s $&tend"
let tplan = {{TSTOP}}
echo "RESULT su_tplan_s $&tplan"
wrdata {{OUT}}.startup.dat v(outp) v(outn) v(vref) {{ENABLES}}
* the state the chip reaches after power-up: every node at the end of the run, the other benches' operating-point
* guess at this corner (a high-impedance node has more than one DC solution; the start-up circuits pick the real one)
tran 5u {{TSTOP}} {{TEND}} 20u uic
set filetype=ascii
write {{OUT}}.final.raw all
.endc
.end
