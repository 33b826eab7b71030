* xcheck_psrr: second measurement of the supply rejection by a transient: 10 mV at 1 kHz plus 10 mV at 10 kHz on the
* supply, the 1 kHz and 10 kHz content of vod and of vref by our own DFT over one whole period of 1 kHz after 0.25 ms.
* Prints the supply-to-output gains (V/V); the checker refers them to the input with the transient's own signal gain
* (xcheck_tone.spice), PSRR = 20 log10(gain vs->vod / gain vdd->vod), and the reference's rejection
* -20 log10(gain vdd->vref). Not the ac bench's small-signal ratio.
*@param TMAX 2u 4u
VDD vdd 0 dc {{VDD}} sin({{VDD}} 10m 1k)
Vdd2 vdd vddx dc 0 sin(0 10m 10k)
Vg0 g0 0 {{G0}}
Vg1 g1 0 {{G1}}
Vg2 g2 0 {{G2}}
Vg3 g3 0 {{G3}}
Vs src 0 0
Rs src sc {{RSRC}}
Cc sc in 2u
Cla outp 0 1p
Clb outn 0 1p
.nodeset v(vref)={{VMID}} v(outp)={{VMID}} v(outn)={{VMID}} v(in)={{VMID}}
Xdut vddx 0 in outp outn vref g0 g1 g2 g3 {{TOP}}
{{EXT}}
.options reltol=1e-4
.control
tran 1u 1.25m 0.25m {{TMAX}}
linearize v(outp) v(outn) v(vref)
let vd = v(outp) - v(outn)
let vr = v(vref)
let n = length(vd) - 1
let vd[n] = 0
let vr[n] = 0
let tt = time - 0.25m
let sc = 2*(n+1)/n
let c1 = sc*mean(vd*cos(2*pi*1k*tt))
let s1 = sc*mean(vd*sin(2*pi*1k*tt))
let c2 = sc*mean(vd*cos(2*pi*10k*tt))
let s2 = sc*mean(vd*sin(2*pi*10k*tt))
let c3 = sc*mean(vr*cos(2*pi*1k*tt))
let s3 = sc*mean(vr*sin(2*pi*1k*tt))
let gv1 = sqrt(c1*c1 + s1*s1)/10m
let gv10 = sqrt(c2*c2 + s2*s2)/10m
let gr1 = sqrt(c3*c3 + s3*s3)/10m
echo "RESULT xc_vdd_vod_1k $&gv1"
echo "RESULT xc_vdd_vod_10k $&gv10"
echo "RESULT xc_vdd_vref_1k $&gr1"
.endc
.end
