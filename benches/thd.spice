* thd: 80 mV peak, 1 kHz, single-ended, THD of the differential output over harmonics 2-9
* The coupling capacitor is 1 mF here (ideal, in the bench) so that the high-pass start transient (A*fc/f) is
* below 2 uV and cannot leak into the harmonics; the op point pre-charges it.
*@param TSTOP 4m 2m
*@param TMAX 2u 5u
VDD vdd 0 {{VDD}}
Vg0 g0 0 {{G0}}
Vg1 g1 0 {{G1}}
Vg2 g2 0 {{G2}}
Vg3 g3 0 {{G3}}
Vs src 0 dc 0 sin(0 80m 1k)
Rs src sc {{RSRC}}
Cc sc in 1m
Cla outp 0 1p
Clb outn 0 1p
* a hint for the operating point only (the ff corner of a high-gain loop may not converge from zero)
.nodeset v(vref)={{VMID}} v(outp)={{VMID}} v(outn)={{VMID}} v(in)={{VMID}}
Xdut vdd 0 in outp outn vref g0 g1 g2 g3 {{TOP}}
{{EXT}}
* reltol 1e-4: THD near 0.05 % needs 10x the default accuracy; 1e-5 costs 10x the run time for < 0.005 % change
.options reltol=1e-4 abstol=1e-13 vntol=1e-8
.control
set nfreqs=9
set fourgridsize=1024
tran {{TMAX}} {{TSTOP}} 0 {{TMAX}}
let vd = v(outp)-v(outn)
fourier 1k vd
* spectrum for the datasheet plot (Hann window over the whole run)
linearize vd
set specwindow=hanning
fft vd
wrdata {{OUT}}.spec.dat db(mag(vd))
.endc
.end
