* xcheck_bgrline: second readout of the bandgap's line regulation: the supply swept over 1.1-1.4 V again (its own
* sweep, 25 mV steps against the bench's 50 mV), from the corner's start-up state, vref's span over it read here by a
* loop, per volt of the 0.3 V range. The sweep's DC path is the primary's (a DC sweep continued from point to point);
* the readout and the grid are not.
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
dc VDD 1.1 1.4 0.025
let vr = v(vref)
let n = length(vr)
let hi = vr[0]
let lo = vr[0]
let k = 1
while k < n
  if vr[k] > hi
    let hi = vr[k]
  end
  if vr[k] < lo
    let lo = vr[k]
  end
  let k = k + 1
end
let xl = (hi - lo)*1e3/(1.4 - 1.1)
echo "RESULT xc_line_mv_per_v $&xl"
.endc
.end
