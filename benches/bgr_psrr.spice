* bgr_psrr: the reference's own supply rejection at its pin, vdd -> vref at 1 kHz (whole top, reference filter included)
*@param PPD 20 10
VDD vdd 0 dc {{VDD}} ac 1
Vg0 g0 0 {{G0}}
Vg1 g1 0 {{G1}}
Vg2 g2 0 {{G2}}
Vg3 g3 0 {{G3}}
Vs src 0 0
Rs src sc {{RSRC}}
Cc sc in 2u
Cla outp 0 1p
Clb outn 0 1p
Xdut vdd 0 in outp outn vref g0 g1 g2 g3 {{TOP}}
{{EXT}}
.control
ac dec {{PPD}} 10 100k
let pr = -db(v(vref))
meas ac p1k find pr at=1k
echo "RESULT ref_psrr_1k_db $&p1k"
wrdata {{OUT}}.bgr_psrr.dat pr
.endc
.end
