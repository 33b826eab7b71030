* Two diode-connected MOS of one size, a multiplied pair (X1/X2: {{CARD}}, {{I}} each) and one single device at 1 uA
* (X3), plus two resistors ({{CARD}}, {{IR}} each): sigma of the pair's Vgs and of the resistors' ratio over 200
* mismatch samples (fixed seed; the sample parsed before the seed is discarded).
{{LIB}}
I1 0 g1 {{I}}
I2 0 g2 {{I}}
X1 g1 g1 0 0 {{NMOS}} {{CARD}}
X2 g2 g2 0 0 {{NMOS}} {{CARD}}
I3 0 g3 1u
X3 g3 g3 0 0 {{NMOS}}
Ir1 0 r1 {{IR}}
Ir2 0 r2 {{IR}}
XR1 r1 0 0 {{RES}} {{CARD}}
XR2 r2 0 0 {{RES}} {{CARD}}
.control
setseed 7
mc_source
let runs = 200
let d = vector(runs)
let dr = vector(runs)
let k = 0
dowhile k < runs
  op
  let d[k] = (v(g1)-v(g2))*1e3
  let dr[k] = (v(r1)-v(r2))/v(r1)*100
  mc_source
  let k = k + 1
end
let mu = mean(d)
let sd = sqrt(mean((d-mu)^2)*runs/(runs-1))
let mr = mean(dr)
let sr = sqrt(mean((dr-mr)^2)*runs/(runs-1))
echo "RESULT sigma_vgs_mv $&sd"
echo "RESULT sigma_r_pct $&sr"
echo "RESULT vgs_pair_v $&v(g1)"
echo "RESULT vgs_single_v $&v(g3)"
.endc
.end
