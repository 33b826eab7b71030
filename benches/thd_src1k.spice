* thd_src1k: THD with the microphone source as the board gives it: 1 kHz, the 5 kOhm source (the row's rsrc)
* behind the 2 uF coupling capacitor; the input that drives the output to full scale at the selected gain (80 mV peak
* at 7.2, 20 mV at 28.8: 576 mV peak differential with an ideal source). THD over harmonics 2-9 of the differential
* output from a Hann-windowed DFT over NPER whole periods after the first quarter period (whole periods: each
* harmonic falls on one bin; NPER >= 2 keeps the fundamental's window leakage off the harmonics).
* The coupling capacitor starts in its AC steady state (.ic below), so the high-pass start transient does not leak
* into the harmonics; the window suppresses what is left of it.
*@param NPER 4 2
*@param TMAX 1u 2u
VDD vdd 0 {{VDD}}
Vg0 g0 0 {{G0}}
Vg1 g1 0 {{G1}}
Vg2 g2 0 {{G2}}
Vg3 g3 0 {{G3}}
* full-scale input at the selected gain: 80 mV x 7.2 / G (one-hot select lines, in volts)
.param fsig = 1k
.param amp = {80m*(2*{{G0}} + {{G1}} + {{G2}}/2 + {{G3}}/4)/{{VDD}}}
Vs src 0 dc 0 sin(0 {amp} {fsig})
Rs src sc {{RSRC}}
Cc sc in 2u
Cla outp 0 1p
Clb outn 0 1p
* AC steady state of the coupling capacitor at t = 0: v(sc) - v(in) = -A x/(1+x^2), x = w Cc (Rs + Rin), Rin the resistance at `in` as drawn (R1, {{RIN}} Ohm)
* (the rf preamp's R1 into its summing node, the CFIA's bias string to vref); held during the operating point only
.param xcc = {6.283185307*fsig*2u*({{RSRC}} + {{RIN}})}
.ic v(sc) = {-amp*xcc/(1+xcc*xcc)}
* a hint for the operating point only (the ff corner of a high-gain loop may not converge from zero)
.nodeset v(vref)={{VMID}} v(outp)={{VMID}} v(outn)={{VMID}} v(in)={{VMID}}
Xdut vdd 0 in outp outn vref g0 g1 g2 g3 {{TOP}}
{{EXT}}
* reltol 1e-4: THD near 0.05 % needs 10x the default accuracy (as thd.spice)
.options reltol=1e-4 abstol=1e-13 vntol=1e-8
.control
let per = 1/1k
let t0 = per/4
let t1 = per*(0.25+{{NPER}})
let ts = per/400
tran $&ts $&t1 $&t0 {{TMAX}}
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
let n = length(vd) - 1
let tt = time - t0
let lw = t1 - t0
* the window's last sample repeats the first period's start: left out (weight 0 anyway)
let w = 0.5 - 0.5*cos(2*pi*tt/lw)
let w[n] = 0
let h = vector(10)
let k = 1
while k < 10
  let c = mean(vd*w*cos(2*pi*k*tt/per))
  let s = mean(vd*w*sin(2*pi*k*tt/per))
  let h[k] = sqrt(c*c + s*s)
  let k = k + 1
end
let hsum = 0
let k = 2
while k < 10
  let hsum = hsum + h[k]*h[k]
  let k = k + 1
end
let thd = sqrt(hsum)/h[1]*100
let a1 = 4*h[1]*1e3
echo "RESULT thd_pct@{{TAG}} $&thd"
echo "RESULT fund_mv@{{TAG}} $&a1"
* each harmonic in % of the fundamental (h2 .. h9; one setting per run, so no tag)
let k = 2
while k < 10
  let hk = h[k]/h[1]*100
  echo "RESULT h$&k $&hk"
  let k = k + 1
end
.endc
.end
