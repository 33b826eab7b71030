* kick: from the powered-up DC state, 200 fC current kicks on vref (at 1 us), on both outputs alike (common mode, at
* 1 us + W) and on the outputs in antiphase (differential, at 1 us + 2 W); each ring is watched for W. A loop that
* oscillates on its own (no kick needed) shows up the same way: its ring does not decay.
* Time step: at most 2 ns (full form) or 3 ns (short form): 33 or 22 points per period of a 15 MHz ring (the fastest
* the SKY130 buffer showed, 5-15 MHz) and 500 or 330 at 1 MHz; the 2-5 us steps of the thd/startup benches damp such a
* ring numerically and cannot see it. W: 10 us full, 3 us short.
*@param TMAX 2n 3n
*@param W 10u 3u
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
* the kicks: 10 uA for 20 ns (200 fC), bench sources into the pins
.param w={{W}}
Ikr 0 vref pulse(0 10u 1u 1n 1n 20n 1)
Ikp 0 outp pulse(0 10u {1u+w} 1n 1n 20n 1)
Ikn 0 outn pulse(0 10u {1u+w} 1n 1n 20n 1)
Ikd 0 outp pulse(0 10u {1u+2*w} 1n 1n 20n 1)
Ikd2 outn 0 pulse(0 10u {1u+2*w} 1n 1n 20n 1)
.control
save v(vref) v(outp) v(outn)
let w = {{W}}
let tend = 1u + 3*w
tran 1n $&tend 0 {{TMAX}}
* ring size by the slope: max |dv/dt| over the first microsecond after a kick against the last microsecond of its watch;
* the slope ignores the slow settling tails (the preamp's 8 Hz input corner) that a peak-to-peak would count
let sref = abs(deriv(v(vref)))
let vcm = 0.5*v(outp)+0.5*v(outn)
let scm = abs(deriv(vcm))
let sdm = abs(deriv(v(outp)-v(outn)))
let k1 = 1u
let k2 = 1u + w
let k3 = 1u + 2*w
let e1 = k1 + 1u
let e2 = k2 + 1u
let e3 = k3 + 1u
let l1 = k2 - 1u
let l2 = k3 - 1u
let l3 = tend - 1u
meas tran r0 max sref from=$&k1 to=$&e1
meas tran r1 max sref from=$&l1 to=$&k2
meas tran c0 max scm from=$&k2 to=$&e2
meas tran c1 max scm from=$&l2 to=$&k3
meas tran d0 max sdm from=$&k3 to=$&e3
meas tran d1 max sdm from=$&l3 to=$&tend
meas tran vref_pp pp v(vref) from=$&l1 to=$&k2
let ring_ref = 20*log10(r1/r0)
let ring_cm = 20*log10(c1/c0)
let ring_dm = 20*log10(d1/d0)
let vref_pp_mv = vref_pp*1e3
echo "RESULT ring_ref_db $&ring_ref"
echo "RESULT ring_cm_db $&ring_cm"
echo "RESULT ring_dm_db $&ring_dm"
echo "RESULT vref_ring_pp_mv $&vref_pp_mv"
* full precision: the cross-check reads the ring's tail from these samples (crates/check/src/xcheck.rs, kick_db)
set numdgt=15
wrdata {{OUT}}.kick.dat v(vref) v(outp) v(outn)
.endc
.end
