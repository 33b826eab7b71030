* offset: differential output offset with device mismatch, fixed-seed Monte Carlo (run 0 is parsed before the seed
* takes effect and is discarded); prints abs(mean) + 3 sigma.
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
* a hint for the operating point only (the ff corner of a high-gain loop may not converge from zero)
.nodeset v(vref)={{VMID}} v(outp)={{VMID}} v(outn)={{VMID}} v(in)={{VMID}}
Xdut vdd 0 in outp outn vref g0 g1 g2 g3 {{TOP}}
{{EXT}}
.control
setseed {{SEED}}
mc_source
let runs = {{NMC}}
let vods = vector(runs)
let k = 0
dowhile k < runs
  op
  let vk = (v(outp)-v(outn))*1e3
  let vods[k] = vk
  echo "MC $&k $&vk"
  mc_source
  let k = k + 1
end
let mu = mean(vods)
let sd = sqrt(mean((vods-mu)^2)*runs/(runs-1))
let o3 = abs(mu) + 3*sd
echo "RESULT vod_mean_mv $&mu"
echo "RESULT vod_sigma_mv $&sd"
echo "RESULT vod_mv $&o3"
echo "RESULT mc_runs $&runs"
.endc
.end
