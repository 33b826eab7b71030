* xcheck_band: second readout of the ac bench's band figures at one gain (flatness 100 Hz-10 kHz, -3 dB corner,
* attenuation at 1.024 MHz): the magnitude of vod/vs is formed here from the real and imaginary parts of each output,
* the mid-band reference and the attenuation from a two-point run at exactly 1 kHz and 1.024 MHz, the band and the
* corner on its own grid (24 points a decade); the corner is where |H| first falls below |H(1 kHz)|/sqrt(2) above
* 1 kHz, interpolated in log f and log |H|. No line of benches/ac.spice is used.
*@param PPD 24 24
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
* 1 kHz and 1.024 MHz exactly, the ends of a linear sweep of three points (ngspice 45 gives one point for two)
ac lin 3 1k 1.024meg
let hr = real(v(outp)) - real(v(outn))
let hi = imag(v(outp)) - imag(v(outn))
let hh = sqrt(hr*hr + hi*hi)
let hmid = hh[0]
let xatt = 20*log10(hh[0]/hh[2])
echo "RESULT xc_atten_fs_db $&xatt"
ac dec {{PPD}} 100 10meg
let hr = real(v(outp)) - real(v(outn))
let hi = imag(v(outp)) - imag(v(outn))
let fr = real(frequency)
let inband = (fr ge 99.999) and (fr le 10.0001k)
let dev = inband*abs(20*log10(sqrt(hr*hr + hi*hi)/ac1.hmid))
let xflat = vecmax(dev)
echo "RESULT xc_flat_db $&xflat"
let hm = sqrt(hr*hr + hi*hi)
let n = length(hm)
* no fall below the level within the sweep: the sweep's end, a lower bound (as the primary reports it)
let xf3 = fr[n-1]
let lvl = ac1.hmid/sqrt(2)
let found = 0
let k = 1
while k < n
  if found = 0
    if (hm[k] < lvl) and (fr[k] > 1k)
      let a = log10(hm[k-1]/lvl)/log10(hm[k-1]/hm[k])
      let xf3 = 10^(log10(fr[k-1]) + a*log10(fr[k]/fr[k-1]))
      let found = 1
    end
  end
  let k = k + 1
end
echo "RESULT xc_f3db $&xf3"
.endc
.end
