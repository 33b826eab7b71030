* gainstep_zc: the click of a gain change, at a zero crossing of the tone. The 5 kOhm source (the row's rsrc) behind the 2 uF
* coupling capacitor, a 1 kHz tone of 20 mV peak; the gain select changes 7.2 -> 28.8 at 1.5m and back to 7.2 at 4.0m
* (10 ns edges, one-hot lines switched together as the DSP's register does). The CLI fits the tone (harmonics 1-3),
* DC and drift in 1 ms before and after each change and reports the spike (the output's deviation from the ideal
* change, band-limited to 10 kHz) and the DC step, referred to the input with the gain after the change.
*@param TMAX 2u 2u
.param amp = 20m
VDD vdd 0 {{VDD}}
Vg0 g0 0 0
Vg1 g1 0 pwl(0 {{VDD}} 1.5m {{VDD}} 1.50001m 0 4.0m 0 4.00001m {{VDD}})
Vg2 g2 0 0
Vg3 g3 0 pwl(0 0 1.5m 0 1.50001m {{VDD}} 4.0m {{VDD}} 4.00001m 0)
Vs src 0 dc 0 sin(0 {amp} 1k)
Rs src sc {{RSRC}}
Cc sc in 2u
Cla outp 0 1p
Clb outn 0 1p
* AC steady state of the coupling capacitor at t = 0 (see thd_src1k.spice): x = w Cc (Rs + Rin), Rin the resistance at `in` as drawn (R1, {{RIN}} Ohm)
.param xcc = {6.283185307*1k*2u*({{RSRC}} + {{RIN}})}
.ic v(sc) = {-amp*xcc/(1+xcc*xcc)}
.nodeset v(vref)={{VMID}} v(outp)={{VMID}} v(outn)={{VMID}} v(in)={{VMID}}
Xdut vdd 0 in outp outn vref g0 g1 g2 g3 {{TOP}}
{{EXT}}
* Gear integration: the change excites the SKY130 reference buffer's 5-15 MHz ringing, which trapezoidal
* integration follows with sub-ns steps (the run took > 240 s); Gear damps it (3 s). Default tolerances.
.options method=gear
.control
tran 1u 5.6m 0 {{TMAX}}
echo "RESULT gainstep_shift_ms 0"
wrdata {{OUT}}.gainstep.dat v(outp)-v(outn)
.endc
.end
