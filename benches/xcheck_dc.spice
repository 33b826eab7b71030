* xcheck_dc: second measurement of the op bench's figures (idd, vocm, vref, vref/vdd, nominal offset) by another
* analysis and another readout: a transient from the powered-up state, read at its end; the supply current is the
* current out of the block's vss pin (a 0 V meter between the pin and ground), not the vdd source's current.
* Nothing here is shared with benches/op.spice's measurement lines.
*@param TSTOP 40u 20u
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
* the meter: the block's whole supply current returns through it (Kirchhoff: vdd in = vss out at DC)
Vmss vssm 0 0
.nodeset v(vref)={{VMID}} v(outp)={{VMID}} v(outn)={{VMID}} v(in)={{VMID}}
Xdut vdd vssm in outp outn vref g0 g1 g2 g3 {{TOP}}
{{EXT}}
.control
tran 1u {{TSTOP}} 0 1u
let n = length(time) - 1
let iss = i(Vmss)
let xidd = iss[n]*1e6
let vp = v(outp)
let vn = v(outn)
let vr = v(vref)
let vsup = v(vdd)
let xcm = (0.5*vp[n] + 0.5*vn[n] - vr[n])*1e3
let xvod = (vp[n] - vn[n])*1e3
let xvref = vr[n]
let xfrac = vr[n]/vsup[n]
echo "RESULT xc_idd_ua $&xidd"
echo "RESULT xc_vocm_err_mv $&xcm"
echo "RESULT xc_vod_mv $&xvod"
echo "RESULT xc_vref_v $&xvref"
echo "RESULT xc_vref_frac $&xfrac"
.endc
.end
