* noise: input-referred noise integrated 100 Hz-10 kHz (ideal source), and the reference's own noise at its pin.
* With a source resistance (rows with rsrc) the total includes the source's own thermal noise; it is printed beside
* (src_rms_uv, 4kT Rs over the band at the corner's temperature) with the chip's share (vin_chip_rms_uv, the total
* less the source in quadrature: the two are uncorrelated).
*@param PPD 20 8
VDD vdd 0 {{VDD}}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vs src 0 0 ac 1
Rs src sc 1m
Cc sc in 2u
Cla outp 0 1p
Clb outn 0 1p
* a hint for the operating point only (the ff corner of a high-gain loop may not converge from zero)
.nodeset v(vref)={{VMID}} v(outp)={{VMID}} v(outn)={{VMID}} v(in)={{VMID}}
Xdut vdd 0 in outp outn vref g0 g1 g2 g3 {{TOP}}
{{EXT}}
.control
*@foreach
alter Vg0 dc = {{G0}}
alter Vg1 dc = {{G1}}
alter Vg2 dc = {{G2}}
alter Vg3 dc = {{G3}}
alter Rs resistance = {{RSRC}}
noise v(outp,outn) Vs dec {{PPD}} 100 10k
* each noise analysis makes a spectrum plot then an integrated one (current); pass i owns noise4i+1..4i+4
let vin = inoise_total*1e6
wrdata {{OUT}}.noise_{{TAG}}.dat noise{{NOISEPLOT}}.inoise_spectrum
echo "RESULT vin_rms_uv@{{TAG}} $&vin"
let vsrc = sqrt(4*1.380649e-23*({{TEMP}}+273.15)*{{RSRC}}*9900)*1e6
let vchip = sqrt(vin*vin - vsrc*vsrc)
echo "RESULT src_rms_uv@{{TAG}} $&vsrc"
echo "RESULT vin_chip_rms_uv@{{TAG}} $&vchip"
noise v(vref) Vs dec {{PPD}} 100 10k
let vr = onoise_total*1e6
echo "RESULT vref_rms_uv@{{TAG}} $&vr"
*@end
.endc
.end
