* op: supply current, output common mode against the reference, reference voltage, nominal offset
VDD vdd 0 {{VDD}}
Vg0 g0 0 {{G0}}
Vg1 g1 0 {{G1}}
Vg2 g2 0 {{G2}}
Vg3 g3 0 {{G3}}
* microphone source through the off-chip coupling capacitor (2 uF, as in the paper)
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
op
let idd = -i(VDD)*1e6
let vocm = (v(outp)+v(outn))/2
let vocm_err = (vocm - v(vref))*1e3
let vod = (v(outp)-v(outn))*1e3
let vref_frac = v(vref)/{{VDD}}
echo "RESULT idd_ua $&idd"
echo "RESULT vocm_err_mv $&vocm_err"
echo "RESULT vref_v $&v(vref)"
echo "RESULT vref_frac $&vref_frac"
echo "RESULT vod_mv $&vod"
.endc
.end
