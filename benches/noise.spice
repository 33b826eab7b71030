* noise: input-referred noise integrated 100 Hz-10 kHz (ideal source), and the reference's own noise at its pin
*@param PPD 20 8
VDD vdd 0 {{VDD}}
Vg0 g0 0 {{G0}}
Vg1 g1 0 {{G1}}
Vg2 g2 0 {{G2}}
Vg3 g3 0 {{G3}}
Vs src 0 0 ac 1
Rs src sc {{RSRC}}
Cc sc in 2u
Cla outp 0 1p
Clb outn 0 1p
Xdut vdd 0 in outp outn vref g0 g1 g2 g3 {{TOP}}
.control
noise v(outp,outn) Vs dec {{PPD}} 100 10k
setplot noise1
wrdata {{OUT}}.noise.dat inoise_spectrum
setplot noise2
let vin = inoise_total*1e6
echo "RESULT vin_rms_uv $&vin"
noise v(vref) Vs dec {{PPD}} 100 10k
setplot noise4
let vr = onoise_total*1e6
echo "RESULT vref_rms_uv $&vr"
.endc
.end
