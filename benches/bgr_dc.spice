* bgr_dc: the bandgap reference's DC figures at the reference pin (whole top, the corner's process):
*   temperature coefficient over -20..60 C at the corner's supply (box method: (max-min)/(mean * 80 C)),
*   line regulation over 1.1-1.4 V at the corner's temperature, and the minimum supply: the lowest VDD (swept down
*   from 1.4 V) at which vref stays within 1 % of its value at 1.2 V.
*@param TSTEP 5 10
*@param VSTEP 0.01 0.02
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
Xdut vdd 0 in outp outn vref g0 g1 g2 g3 {{TOP}}
.control
dc temp -20 60 {{TSTEP}}
let vr = v(vref)
let span = vecmax(vr) - vecmin(vr)
let tc = span / mean(vr) / 80 * 1e6
echo "RESULT tc_ppm $&tc"
wrdata {{OUT}}.bgr_tc.dat v(vref)
dc VDD 1.1 1.4 0.05
let vl = v(vref)
let line = (vecmax(vl) - vecmin(vl)) / 0.3 * 1e3
echo "RESULT line_mv_per_v $&line"
dc VDD 1.4 0.6 -{{VSTEP}}
let vs = v(vref)
let vsup = v(vdd)
let n = length(vs)
let v12 = 0
let k = 0
while k < n
  if abs(vsup[k] - 1.2) < 1e-6
    let v12 = vs[k]
  end
  let k = k + 1
end
let vmin = 1.4
let ok = 1
let k = 0
while k < n
  if ok > 0
    if abs(vs[k] - v12) <= 0.01 * v12
      let vmin = vsup[k]
    else
      let ok = 0
    end
  end
  let k = k + 1
end
echo "RESULT vdd_min_v $&vmin"
wrdata {{OUT}}.bgr_vmin.dat v(vref)
.endc
.end
