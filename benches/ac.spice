* ac: differential gain vod/vs, flatness 100 Hz-10 kHz, -3 dB corner, attenuation at the delta-sigma rate
*@param PPD 40 15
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
ac dec {{PPD}} 10 10meg
let gd = db(v(outp)-v(outn))
meas ac g1k find gd at=1k
* the band's ends are grid points; `from=100` left the 100 Hz point itself out of the search (the cross-check read
* 0.0128 dB at 100 Hz against the 0.0096 dB printed, SKY130 rf_div fast, gain 3.6): the limits lie just outside them
meas ac gmax max gd from=99.99 to=10.001k
meas ac gmin min gd from=99.99 to=10.001k
let lvl = g1k - 3
* no crossing inside the sweep: report the sweep end, a lower bound
let f3 = 10e6
meas ac f3 when gd=lvl fall=1 from=1k
meas ac gfs find gd at=1.024meg
let gain = 10^(g1k/20)
let flat = gmax - g1k
if (g1k - gmin) > flat
  let flat = g1k - gmin
end
let att = g1k - gfs
echo "RESULT gain_1k@{{TAG}} $&gain"
echo "RESULT flat_db@{{TAG}} $&flat"
echo "RESULT f3db@{{TAG}} $&f3"
echo "RESULT atten_fs_db@{{TAG}} $&att"
wrdata {{OUT}}.bode_{{TAG}}.dat gd
*@end
.endc
.end
