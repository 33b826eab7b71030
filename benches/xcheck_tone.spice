* xcheck_tone: second measurement of the closed-loop gain (the ac bench's gain_1k) by a transient: a 10 mV 1 kHz
* sine plus a 5 mV 10 kHz sine at the source (the row's source resistance, the 2 uF coupling capacitor), the
* fundamental of the differential output by our own DFT over one whole period of 1 kHz (ten of 10 kHz; both tones
* and DC are orthogonal there), after 0.25 ms for the loops to settle. Prints |vod|/|vs| at 1 kHz and at 10 kHz; the
* 10 kHz gain is the input side of the PSRR cross-check (xcheck_psrr.spice), the 1 kHz gain the noise rows' referral.
*@param TMAX 2u 5u
VDD vdd 0 {{VDD}}
Vg0 g0 0 {{G0}}
Vg1 g1 0 {{G1}}
Vg2 g2 0 {{G2}}
Vg3 g3 0 {{G3}}
Vs src 0 dc 0 sin(0 10m 1k) 
Vs2 src2 src dc 0 sin(0 5m 10k)
Rs src2 sc {{RSRC}}
Cc sc in 2u
Cla outp 0 1p
Clb outn 0 1p
.nodeset v(vref)={{VMID}} v(outp)={{VMID}} v(outn)={{VMID}} v(in)={{VMID}}
Xdut vdd 0 in outp outn vref g0 g1 g2 g3 {{TOP}}
{{EXT}}
.options reltol=1e-4
.control
tran 1u 1.25m 0.25m {{TMAX}}
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
* drop the last sample: it repeats the first of the period
let n = length(vd) - 1
let vd[n] = 0
let tt = time - 0.25m
let np = n
let c1 = 2*mean(vd*cos(2*pi*1k*tt))*(np+1)/np
let s1 = 2*mean(vd*sin(2*pi*1k*tt))*(np+1)/np
let c2 = 2*mean(vd*cos(2*pi*10k*tt))*(np+1)/np
let s2 = 2*mean(vd*sin(2*pi*10k*tt))*(np+1)/np
let g1k = sqrt(c1*c1 + s1*s1)/10m
let g10k = sqrt(c2*c2 + s2*s2)/5m
echo "RESULT xc_gain_1k $&g1k"
echo "RESULT xc_gain_10k $&g10k"
.endc
.end
