* stb: loop gain of every feedback loop of the block by Tian's method (R. Tian et al., IEEE TCAS-I 48(6), 2001): per
* loop one AC run with the probe's voltage source, one with its current source; the break keeps the DC point
*@param PPD 20 10
* Each `*@probe NAME SUBCKT NET DEVICE.PIN` moves one device terminal onto its own net in a copy of the netlist written
* for this bench only, with `stb_probe` (below) between the two halves; names sharing a NAME are other kits' or
* designs' devices (the one whose terminal is on NET is taken).
* the reference buffer, broken at its feedback device's gate (two-stage buffer: MB1; the `ext` follower: MB2)
*@probe ref cf_ref_div vref XMB1.g
*@probe ref cf_ref_div vref XMB2.g
*@probe ref cf_ref_bgr vref XMB1.g
* the bias loop (beta multiplier, positive feedback by design), broken at the degenerated device's gate
*@probe bias cf_bias nb XMN2.g
* the preamp's common-mode loop, broken at the CMFB pair's sense input
*@probe cm cf_preamp_rf cms XMC2.g
*@probe cm cf_preamp_rf cms XMC1.g
*@probe cm cf_preamp_cfia cmc XMC1.g
* the preamp's differential loop: a balanced pair of probes, one at each input gate of the pair, driven in antiphase
*@probe pa cf_preamp_rf xa XM1.g
*@probe pa cf_preamp_cfia fp XM2A.g
*@probe pb cf_preamp_rf xb XM2.g
*@probe pb cf_preamp_cfia fn XM2B.g
VDD vdd 0 {{VDD}}
Vg0 g0 0 {{G0}}
Vg1 g1 0 {{G1}}
Vg2 g2 0 {{G2}}
Vg3 g3 0 {{G3}}
* microphone source (the row's source resistance: the larger it is, the more of the output the feedback returns)
Vs src 0 0
Rs src sc {{RSRC}}
Cc sc in 2u
Cla outp 0 1p
Clb outn 0 1p
.nodeset v(vref)={{VMID}} v(outp)={{VMID}} v(outn)={{VMID}} v(in)={{VMID}}
Xdut vdd 0 in outp outn vref g0 g1 g2 g3 {{TOP}}
{{EXT}}
* Tian's probe: a 0 V source between the halves (x: the driving side, y: the moved terminal), a current source
* into x, and a unity sense of v(x) (bench element: x is a net of the block, not a node of the probe)
.subckt stb_probe x y
Vi x y dc 0 ac 0
Ii 0 x dc 0 ac 0
Es s 0 x 0 1
.ends
.control
* runs 1..8: (voltage, current) injection for ref, bias, cm, then the balanced pair (pb in antiphase)
alter @v.{{PROBE_REF}}.vi[acmag]=1
ac dec {{PPD}} 0.1 10g
alter @v.{{PROBE_REF}}.vi[acmag]=0
alter @i.{{PROBE_REF}}.ii[acmag]=1
ac dec {{PPD}} 0.1 10g
alter @i.{{PROBE_REF}}.ii[acmag]=0
alter @v.{{PROBE_BIAS}}.vi[acmag]=1
ac dec {{PPD}} 0.1 10g
alter @v.{{PROBE_BIAS}}.vi[acmag]=0
alter @i.{{PROBE_BIAS}}.ii[acmag]=1
ac dec {{PPD}} 0.1 10g
alter @i.{{PROBE_BIAS}}.ii[acmag]=0
alter @v.{{PROBE_CM}}.vi[acmag]=1
ac dec {{PPD}} 0.1 10g
alter @v.{{PROBE_CM}}.vi[acmag]=0
alter @i.{{PROBE_CM}}.ii[acmag]=1
ac dec {{PPD}} 0.1 10g
alter @i.{{PROBE_CM}}.ii[acmag]=0
alter @v.{{PROBE_PA}}.vi[acmag]=1
alter @v.{{PROBE_PB}}.vi[acmag]=-1
ac dec {{PPD}} 0.1 10g
alter @v.{{PROBE_PA}}.vi[acmag]=0
alter @v.{{PROBE_PB}}.vi[acmag]=0
alter @i.{{PROBE_PA}}.ii[acmag]=1
alter @i.{{PROBE_PB}}.ii[acmag]=-1
ac dec {{PPD}} 0.1 10g
* Tian: T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)), run 1 voltage, run 2 current injection; T > 0 at DC for a
* negative-feedback loop (checked on a loop of known return ratio, docs/reports/stability.md)
let v1 = ac1.v({{PROBE_REF}}.s)
let i1 = ac1.i(v.{{PROBE_REF}}.vi)
let v2 = ac2.v({{PROBE_REF}}.s)
let i2 = ac2.i(v.{{PROBE_REF}}.vi)
let t_ref = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let v1 = ac3.v({{PROBE_BIAS}}.s)
let i1 = ac3.i(v.{{PROBE_BIAS}}.vi)
let v2 = ac4.v({{PROBE_BIAS}}.s)
let i2 = ac4.i(v.{{PROBE_BIAS}}.vi)
let t_bias = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let v1 = ac5.v({{PROBE_CM}}.s)
let i1 = ac5.i(v.{{PROBE_CM}}.vi)
let v2 = ac6.v({{PROBE_CM}}.s)
let i2 = ac6.i(v.{{PROBE_CM}}.vi)
let t_cm = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
* differential quantities of the balanced pair: the half circuit's probe
let v1 = (ac7.v({{PROBE_PA}}.s)-ac7.v({{PROBE_PB}}.s))/2
let i1 = (ac7.i(v.{{PROBE_PA}}.vi)-ac7.i(v.{{PROBE_PB}}.vi))/2
let v2 = (ac8.v({{PROBE_PA}}.s)-ac8.v({{PROBE_PB}}.s))/2
let i2 = (ac8.i(v.{{PROBE_PA}}.vi)-ac8.i(v.{{PROBE_PB}}.vi))/2
let t_dm = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
* Margins, the same for every loop. A loop whose T is positive at DC (negative feedback): its phase (0 at DC) must stay
* within +-180 deg at the unity-gain frequency, PM = 180 - |phase| there; GM = -|T| where the phase first reaches
* -180 (or +180) deg. A loop whose T is negative at DC (positive feedback there: the SKY130 CM break leaves the
* preamp's own CM path through the tail closed, which alone is unstable) circles -1 the other way: its phase (180 at
* DC) must lie between 180 and 540 deg at the unity-gain frequency, PM = 180 - |phase - 360|; GM = -|T| where the
* phase last falls through 180 deg. A loop below unity everywhere (the bias loop) cannot oscillate at any phase
* (small-gain theorem): GM = -max |T|.
* The unity-gain frequency is the last fall through 0 dB; a phase that never reaches the critical value within the
* sweep gives GM = -|T| at its 10 GHz end (a lower bound).
let f = real(frequency)
foreach lp ref cm dm bias
  unlet ugf phu fc dbc gm2 pm
  let tv = t_{$lp}
  let dbv = db(tv)
  let ph = 180/pi*cph(tv)
  let re0 = real(tv[0])
  if re0 lt 0
    let ph = ph - 360*floor((ph[0]-180)/360+0.5)
  else
    let ph = ph - 360*floor(ph[0]/360+0.5)
  end
  let db_{$lp} = dbv
  let ph_{$lp} = ph
  let gm = -dbv[length(dbv)-1]
  if vecmax(dbv) gt 0
    meas ac ugf when dbv=0 fall=last
    meas ac phu find ph at=ugf
    if re0 lt 0
      let pm = 180 - abs(phu - 360)
      if vecmin(ph) lt 180
        meas ac fc when ph=180 fall=last
        meas ac dbc find dbv at=fc
        let gm = -dbc
      end
    else
      let pm = 180 - abs(phu)
      if vecmin(ph) lt -180
        meas ac fc when ph=-180 cross=1
        meas ac dbc find dbv at=fc
        let gm = -dbc
      end
      * a phase that leads through +180 deg counts the same as one that lags through -180 deg
      if vecmax(ph) gt 180
        unlet dbc
        meas ac fc when ph=180 cross=1
        meas ac dbc find dbv at=fc
        let gm2 = -dbc
        if gm2 lt gm
          let gm = gm2
        end
      end
    end
    echo "RESULT pm_{$lp}_deg $&pm"
    echo "RESULT ugf_{$lp}_hz $&ugf"
  else
    let gm = -vecmax(dbv)
  end
  echo "RESULT gm_{$lp}_db $&gm"
  echo "RESULT t_{$lp}_dc $&re0"
end
wrdata {{OUT}}.stb.dat db_ref ph_ref db_bias ph_bias db_cm ph_cm db_dm ph_dm
.endc
.end
