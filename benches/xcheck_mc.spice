* xcheck_mc: second measurement of the offset row's Monte Carlo figure: the same fixed seed and sample count as
* benches/offset.spice, so the same device draws (run 0, parsed before the seed, is discarded there and here), each
* sample's differential output read from a one-point DC sweep of the grounded source (not an operating point), the
* statistics by sums here: |mean| + 3 sigma (sample sigma, n - 1).
*@param NMC 60 25
VDD vdd 0 {{VDD}}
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
Xdut vdd 0 in outp outn vref g0 g1 g2 g3 {{TOP}}
{{EXT}}
.control
setseed {{SEED}}
mc_source
let s1 = 0
let s2 = 0
let m = 0
dowhile m < {{NMC}}
  dc Vs 0 0 1
  let d = (v(outn) - v(outp))*(-1e3)
  let s1 = s1 + d
  let s2 = s2 + d*d
  echo "XMC $&m $&d"
  mc_source
  let m = m + 1
end
let nn = {{NMC}}
let mu = s1/nn
let sd = sqrt((s2 - nn*mu*mu)/(nn - 1))
let x3 = abs(mu) + 3*sd
echo "RESULT xc_vod_mean_mv $&mu"
echo "RESULT xc_vod_mv $&x3"
.endc
.end
