* xcheck_noise: second readout of the input-noise rows: the output noise density of vod, integrated here over
* 100 Hz-10 kHz by the trapezoid rule on its own grid (not ngspice's inoise/onoise totals the noise bench reads).
* The checker divides the output figure by the gain the transient measured (xcheck_tone.spice) at the same gain and
* source, and takes the source's 4kTRs out itself for the rows with a source.
*@param PPD 16 10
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
.nodeset v(vref)={{VMID}} v(outp)={{VMID}} v(outn)={{VMID}} v(in)={{VMID}}
Xdut vdd 0 in outp outn vref g0 g1 g2 g3 {{TOP}}
{{EXT}}
.control
noise v(outn,outp) Vs dec {{PPD}} 100 10k
setplot noise1
let s = onoise_spectrum
let f = real(frequency)
let n = length(s)
let acc = 0
let k = 1
while k < n
  let acc = acc + 0.5*(s[k]*s[k] + s[k-1]*s[k-1])*(f[k] - f[k-1])
  let k = k + 1
end
let xout = sqrt(acc)*1e6
echo "RESULT xc_vout_rms_uv $&xout"
.endc
.end
