* xcheck_thd10k: second measurement of THD at 10 kHz: thd_src_10k (5 kOhm source, gain 7.2).
* The row's stimulus (full scale at the selected gain: 80 mV x 7.2 / G peak, the row's source behind 2 uF whose AC
* steady state is set at t = 0) in its own transient, read two ways, each the other way from the primary bench:
* ngspice's `fourier` over the last period, drift removed (harmonics 2-9; the `THD:` line, key thd_pct) against the thd_src benches'
* own DFT, and our own DFT with a Hann window over NPER whole periods (xc_thd_dft_pct) against the thd bench's fourier.
*@param NPER 2 2
*@param TMAX 0.5u 1u
VDD vdd 0 {{VDD}}
Vg0 g0 0 {{G0}}
Vg1 g1 0 {{G1}}
Vg2 g2 0 {{G2}}
Vg3 g3 0 {{G3}}
.param fsig = 10k
.param amp = {80m*(2*{{G0}} + {{G1}} + {{G2}}/2 + {{G3}}/4)/{{VDD}}}
Vs src 0 dc 0 sin(0 {amp} {fsig})
Rs src sc {{RSRC}}
Cc sc in 2u
Cla outp 0 1p
Clb outn 0 1p
* AC steady state of the coupling capacitor at t = 0 into the resistance at `in` as drawn (R1, the CFIA's bias string)
.param xcc = {6.283185307*fsig*2u*({{RSRC}} + {{RIN}})}
.ic v(sc) = {-amp*xcc/(1+xcc*xcc)}
.nodeset v(vref)={{VMID}} v(outp)={{VMID}} v(outn)={{VMID}} v(in)={{VMID}}
Xdut vdd 0 in outp outn vref g0 g1 g2 g3 {{TOP}}
{{EXT}}
.options reltol=1e-4 abstol=1e-13 vntol=1e-8
.control
set nfreqs=9
set fourgridsize=1024
let per = 1/10k
let t0 = per/4
let t1 = per*(0.25+{{NPER}})
let ts = per/400
tran $&ts $&t1 $&t0 {{TMAX}}
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
let n = length(vd) - 1
* fourier reads the last period with a rectangular window, where the output's slow settling (the 2 uF behind the
* source, tens of ms) leaks into every harmonic as 1/k: the drift is taken out first, its slope from the means of the
* first and last whole period (whole-period means hold no harmonic)
let h = n/{{NPER}}
let h1 = h - 1
let h2 = n - h
let m1 = mean(vd[0,h1])
let m2 = mean(vd[h2,n-1])
let vdt = vd - (m2 - m1)/(per*({{NPER}} - 1))*(time - t0)
fourier 10k vdt
let u = (time - t0)/(t1 - t0)
let w = 0.5 - 0.5*cos(2*pi*u)
let x = vd*w
let x[n] = 0
let ph = 2*pi*{{NPER}}*u
let c1 = mean(x*cos(ph))
let s1 = mean(x*sin(ph))
let p1 = c1*c1 + s1*s1
let acc = 0
let k = 2
while k < 10
  let ck = mean(x*cos(k*2*pi*{{NPER}}*u))
  let sk = mean(x*sin(k*2*pi*{{NPER}}*u))
  let acc = acc + ck*ck + sk*sk
  let k = k + 1
end
let xthd = sqrt(acc/p1)*100
echo "RESULT xc_thd_dft_pct $&xthd"
.endc
.end
