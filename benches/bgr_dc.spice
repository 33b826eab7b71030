* bgr_dc: the bandgap reference's DC figures at the reference pin (whole top, the corner's process). Every sweep
* starts from the corner's start-up state (the operating-point guess):
*   line regulation over 1.1-1.4 V at the corner's temperature: (max-min)/0.3 V;
*   minimum supply: the lowest VDD (swept down from the corner's supply) at which vref stays within 1 % of its value
*   at the corner's supply;
*   temperature coefficient over -20..60 C in 10 C steps at the corner's supply (box method: (max-min)/(mid * 80 C)).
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
{{EXT}}
.control
* each figure is computed in the plot of its own sweep (a vector made by let belongs to the current plot)
dc VDD 1.1 1.4 0.05
let vl = v(vref)
let line = (vecmax(vl) - vecmin(vl)) / 0.3 * 1e3
echo "RESULT line_mv_per_v $&line"
* one operating point per temperature, each from the start-up state: a DC sweep continued from point to point
* jumped between DC states of the whole top (vref 0.48-0.90 V from one point to the next, session 2)
set vmax = -10
set vmin = 10
foreach tt -20 -10 0 10 20 30 40 50 60
  option temp = $tt
  op
  let x = v(vref)
  echo "TCPOINT $tt $&x"
  if x > $vmax
    set vmax = "$&x"
  end
  if x < $vmin
    set vmin = "$&x"
  end
end
let tc = ($vmax - $vmin) / (($vmax + $vmin) / 2) / 80 * 1e6
echo "RESULT tc_ppm $&tc"
option temp = {{TEMP}}
dc VDD {{VDD}} 0.6 -{{VSTEP}}
let vs = v(vref)
let vsup = v(vdd)
let n = length(vs)
let v0 = vs[0]
let vmin = vsup[0]
let ok = 1
let k = 0
while k < n
  if ok > 0
    if abs(vs[k] - v0) <= 0.01 * v0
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
