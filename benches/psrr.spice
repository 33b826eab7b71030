* psrr: input-referred, (vs -> vod) / (vdd -> vod), reference and bias included
*@param PPD 20 10
VDD vdd 0 dc {{VDD}} ac 0
Vg0 g0 0 {{G0}}
Vg1 g1 0 {{G1}}
Vg2 g2 0 {{G2}}
Vg3 g3 0 {{G3}}
Vs src 0 dc 0 ac 1
Rs src sc {{RSRC}}
Cc sc in 2u
Cla outp 0 1p
Clb outn 0 1p
* a hint for the operating point only (the ff corner of a high-gain loop may not converge from zero)
.nodeset v(vref)={{VMID}} v(outp)={{VMID}} v(outn)={{VMID}} v(in)={{VMID}}
Xdut vdd 0 in outp outn vref g0 g1 g2 g3 {{TOP}}
{{EXT}}
.control
ac dec {{PPD}} 100 100k
let gs = mag(v(outp)-v(outn))
alter VDD ac = 1
alter Vs ac = 0
ac dec {{PPD}} 100 100k
let gv = mag(v(outp)-v(outn))
let pr = db(ac1.gs/gv)
meas ac p1k find pr at=1k
meas ac p10k find pr at=10k
echo "RESULT psrr_1k_db $&p1k"
echo "RESULT psrr_10k_db $&p10k"
.endc
.end
