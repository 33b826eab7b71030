# Cross-check: every reported figure against a second measurement (issue 24)

**The fault.** A bench printing its figure off by a factor (op.spice's `let idd = -i(VDD)*0.5e6`), with a swapped
sense, or taking a worst case the wrong way passed CI wherever the wrong figure stayed inside the row's limit: the
limit was the only thing a figure was held against.

**The mend.** Every row's figure is now paired with a second figure of the same circuit, at the same corner, gain and
source, made by another path that shares no measurement line with the primary bench, and `ciliafront check` fails
(non-zero exit, the row named with both figures) when the two disagree beyond the tolerance of the figure's kind or
when the second figure is missing. The pairing, the second figures' recipes and the tolerances live in one module,
`crates/check/src/xcheck.rs`; the second measurements are `benches/xcheck_*.spice`, run by `ciliafront sim` like the
other benches (with short forms), and second readouts of the waveform benches' own data by code written apart from
the primary's. A row kind with neither a recipe nor a written reason fails the check, so a new row cannot slip
through. Every check prints one line per pairing (`XCHECK ok` / `XCHECK FAIL`), the rows without a second figure
(`XCHECK NONE`, with the reason) and a count; the datasheet section gets a cross-check table.

**Where it runs.** `make sim-short check-short` (CI) runs the cross-check benches at **typ** on every design and kit,
and the Monte Carlo's second run at typ+mc; `ciliafront sim --xcheck all` runs them at every corner run (measured
below for rf_div on both kits at slow and fast: all agree). The faults in question live in bench code, which is the
same at every corner, so typ shows them. The post-layout run does not run them (`--xcheck none` in mk/pex.mk; the
check says so): the same bench code is cross-checked on the schematic, and on two cores they would cost about as
much again. `tests/faults.sh`'s planted design faults (`--expect-fail`) do not hold the cross-check.

## Second measurement per row

| rows (bench, key) | primary | second measurement | kind, tolerance |
|---|---|---|---|
| idd (op, idd_ua) | op, -i(VDD) | xcheck_dc: a 20 us transient from the powered-up state; the current out of the block's **vss pin** (a 0 V meter between pin and ground) at its end | current, 2 % |
| vocm, vref, vref_mid (op) | op | xcheck_dc: the node voltages at the transient's end; vref/v(vdd) read at the node | dc_mv 0.05 mV or 2 %; dc_v 0.2 % |
| offset at typ/slow/fast (op's vod) | op | xcheck_dc: \|outp - outn\| at the transient's end | dc_mv |
| offset at typ+mc (offset, \|mean\| + 3 sigma) | op per sample, statistics in nutmeg | xcheck_mc: the same seed and sample count (the same draws: sample by sample equal), each sample from a one-point DC sweep, the statistics by sums | dc_mv |
| gain_3p6..28p8, gain_7p2_rs5k (ac, gain_1k) | ac small signal, `meas` | xcheck_tone: the fundamental of a 10 mV 1 kHz sine (plus 5 mV at 10 kHz) in a transient, own DFT over one whole period | gain, 2 % |
| flatness (ac, flat_db) | ac, `meas max/min` | xcheck_band: own ac sweep (24 points a decade), magnitude formed from the real and imaginary parts, max \|dB - dB(1 kHz)\| | flat_db, 0.005 dB or 10 % |
| aa_corner (ac, f3db) | ac, `meas when` | xcheck_band: the first fall below \|H(1 kHz)\|/sqrt(2), interpolated in log f / log \|H\| | corner, 5 % |
| aa_atten (ac, atten_fs_db) | ac sweep, `meas find` | xcheck_band: an ac run at exactly 1 kHz and 1.024 MHz | atten_db, 0.3 dB |
| thd (thd, thd_pct) | ngspice `fourier` | xcheck_thd1k: its own transient, own Hann DFT over two periods | thd, 1.5 dB |
| thd_src_100/1k/10k/g28 | own Hann DFT | xcheck_thd100/1k/10k: own transient, ngspice `fourier` over the last period after the drift is taken out (slope from whole-period means) | thd, 1.5 dB |
| noise_3p6..28p8 (noise, vin_rms_uv) | ngspice inoise_total | xcheck_noise: the output density integrated here (trapezoid) divided by xcheck_tone's transient gain at the same gain and source | noise, 8 % |
| noise_rs5k_* (vin_chip_rms_uv) | as above less 4kTRs in the bench | the same, less the source's 4kTRs computed in the checker | noise, 8 % |
| vref_noise (noise, vref_rms_uv) | ngspice onoise_total | xcheck_vrnoise: the vref density integrated here | noise, 8 % |
| psrr_1k, psrr_10k | ac ratio of two ac runs | xcheck_psrr: 10 mV of supply ripple at 1 and 10 kHz in a transient, own DFT; referred by xcheck_tone's signal gain at 1 and 10 kHz | psrr_db, 1 dB |
| bgr_psrr_1k | ac | xcheck_psrr: the 1 kHz ripple at vref | psrr_db, 1 dB |
| bgr_line | dc sweep 50 mV, vecmax-vecmin | xcheck_bgrline: its own 25 mV sweep, span by a loop | line, 0.2 mV/V or 10 % |
| startup, bgr_ramp, powerup_* (t_pu_ms, pu_kick_mv) | Rust (results.rs, sim.rs) / nutmeg | second readout of the same waveform by other code; the power-up against xcheck_dc's DC state, not the bench's own op | time_ms 0.05 ms or 2 %; excursion_mv 0.2 mV or 3 % |
| kick_ref/cm/dm | nutmeg `deriv`, `meas max` | second readout of kick.dat (now written at full precision): slopes by central differences | ring_db: 1 dB above -100 dB, 40 % below |
| stb_* (7 rows) | nutmeg `meas` on the Tian loop gain | second readout of stb.dat (the bench's dB and unwrapped phase): crossings interpolated in log f, the same PM/GM rules | margin_deg 1 deg or 3 %; margin_db 0.5 dB or 5 % |
| bgr_tc, bgr_vdd_min | nutmeg | second readout of the bench's TCPOINT lines and of its minimum-supply sweep (bgr_vmin.dat) | tc 0.5 ppm/C or 2 %; vdd_min 1 % |
| gainstep_* (5 rows) | Rust (sim.rs): Gauss-elimination fit, bilinear biquad | second readout of gainstep.dat: own least squares (Cholesky), the 10 kHz Butterworth's equation integrated by RK4 | click_uv, 2 uV or 8 % |
| supply, temp | derived by the checker | none: they pass where the gain and output-CM rows pass at the range's ends, and those rows are cross-checked | (printed as XCHECK NONE) |

What a second readout of the same waveform can and cannot catch: it catches a slip in the primary's reading (a
factor, a sign, a band edge, a worst case, a unit), not one in what the bench simulates or writes out. A second
simulation of those rows costs what the primary costs (the start-up is a 22 ms transient, the power-up 260 ms, the
click 5.6 ms at 2 us steps, the kicks 10 us at 3 ns): more than CI's budget allows. The printed method says which
it is.

## Tolerances

In `xcheck::tolerance`, each with its reason. All are well below a factor of 2 (6.0 dB, 50-100 %) and a sign flip
(twice the figure); the absolute floors (0.05 mV for DC offsets, 0.005 dB for flatness, 2 uV for clicks, 1 dB for rings
above -100 dB) are at most a fortieth of the row's limit, so a 2x slip smaller than the floor cannot move a verdict.
The unit test `every_tolerance_catches_a_factor_of_two_and_a_swapped_sign` holds every kind at representative figures.
Worst agreement measured (off / tolerance; typ: three designs x two kits; slow/fast: rf_div on both kits):

| row | typ | slow / fast |
|---|---|---|
| gain_28p8 | 0.022 of 0.49 V/V (SG13G2 cfia_div) | 0.044 of 0.57 (SKY130 rf_div slow) |
| flatness | 8.4e-6 of 0.0059 dB | 9.1e-6 of 0.005 dB |
| aa_corner | 94 of 1920 Hz (0.5 %) | 273 of 4110 Hz |
| aa_atten | 0.034 of 0.3 dB | 0.030 of 0.3 dB |
| thd / thd_src_* | 0.28 of 1.5 dB | 0.71 of 1.5 dB (thd_src_100, SG13G2 fast) |
| noise_* | 0.16 of 0.73 uVrms (1.7 %, SG13G2 rf_bgr) | 0.014 of 0.25 uVrms |
| noise_rs5k_* | 0.039 of 0.39 uVrms (SKY130 cfia_div, 0.9 %) | 0.011 of 0.44 |
| vref_noise | 0.0019 of 0.0062 uVrms (SG13G2 rf_div, 2.4 %; rf_bgr 1.9 %) | 0.0021 of 0.0070 |
| offset (op), vocm | 0.7 uV of 50 uV | 0.4 uV |
| offset (typ+mc) | 0 (the same draws) | - |
| psrr_1k / psrr_10k | 0.13 of 1 dB | 0.21 of 1 dB |
| idd | 0.3 nA of 1.6 uA | 0.1 nA |
| vref, vref_mid | 1 uV | 0 |
| stb_* | 0.0004 deg / 0.0003 dB | 0.0004 |
| kick_cm/dm | 0.002 of 1 dB | 0.0015 |
| kick_ref | 18.9 of 53.8 dB (SG13G2 rf_div: -115.6 vs -134.6 dB, both the integrator's noise floor behind the 2.2 uF) | 1.05 of 49.7 |
| startup, bgr_ramp, powerup_* | 0 (equal to the sample) | 0 |
| gainstep steps / spikes | 1e-9 / 0.07 uV | 0 / 3.1 uV of 9.8 (SG13G2 slow, zero crossing: 125.3 vs 122.2 uV) |
| bgr_tc, bgr_vdd_min | 3e-5 ppm/C, 0 | - |
| bgr_line | 0.014 of 0.2 mV/V (SG13G2: 1.696 vs 1.711) | - |
| bgr_psrr_1k | 0.003 of 1 dB | - |

## Every figure beside its second measurement

Short forms of this branch, both kits; each cell: figure / second (off, tolerance), in the row's unit (THD:
off and tolerance in dB). From `xcheck.json`, which `ciliafront check` writes beside `verdicts.json`.

### rf_div at typ

| row | gain / source | unit | SKY130 figure / second (off, tol) | SG13G2 figure / second (off, tol) |
|---|---|---|---|---|
| gain_3p6 | 3.6 / 0 | V/V | 3.58 / 3.579 (4.200e-04, 0.07159) | 3.549 / 3.549 (4.600e-04, 0.07098) |
| gain_7p2 | 7.2 / 0 | V/V | 7.153 / 7.153 (7.300e-04, 0.1431) | 7.092 / 7.091 (9.000e-04, 0.1418) |
| gain_14p4 | 14.4 / 0 | V/V | 14.29 / 14.28 (0.0018, 0.2857) | 14.14 / 14.14 (0.0025, 0.2828) |
| gain_28p8 | 28.8 / 0 | V/V | 28.5 / 28.49 (0.0057, 0.5698) | 28.1 / 28.1 (0.0063, 0.5619) |
| gain_7p2_rs5k | 7.2 / 5000 | V/V | 5.598 / 5.597 (5.200e-04, 0.1119) | 5.559 / 5.559 (5.700e-04, 0.1112) |
| flatness | 3.6 / 0 | dB | 0.01634 / 0.01634 (3.000e-07, 0.005) | 0.05246 / 0.05246 (4.100e-06, 0.005246) |
| flatness | 7.2 / 0 | dB | 0.01666 / 0.01667 (6.000e-06, 0.005) | 0.04881 / 0.04881 (9.000e-07, 0.005) |
| flatness | 14.4 / 0 | dB | 0.02671 / 0.02671 (1.800e-06, 0.005) | 0.0461 / 0.0461 (4.400e-06, 0.005) |
| flatness | 28.8 / 0 | dB | 0.08367 / 0.08367 (2.000e-07, 0.008367) | 0.05858 / 0.05857 (8.400e-06, 0.005857) |
| aa_corner | 3.6 / 0 | Hz | 1.513e+05 / 1.515e+05 (241, 7575) | 8.901e+04 / 8.916e+04 (145.7, 4458) |
| aa_corner | 7.2 / 0 | Hz | 1.308e+05 / 1.31e+05 (287, 6552) | 8.831e+04 / 8.844e+04 (127.6, 4422) |
| aa_corner | 14.4 / 0 | Hz | 9.65e+04 / 9.664e+04 (141.6, 4832) | 8.007e+04 / 8.024e+04 (170.9, 4012) |
| aa_corner | 28.8 / 0 | Hz | 6.094e+04 / 6.108e+04 (136.9, 3054) | 6.272e+04 / 6.278e+04 (57.5, 3139) |
| aa_atten | 3.6 / 0 | dB | 27.67 / 27.7 (0.0234, 0.3) | 29.41 / 29.44 (0.0217, 0.3) |
| aa_atten | 7.2 / 0 | dB | 33.87 / 33.9 (0.026, 0.3) | 35.24 / 35.27 (0.0259, 0.3) |
| aa_atten | 14.4 / 0 | dB | 40.16 / 40.19 (0.0268, 0.3) | 41.2 / 41.23 (0.0267, 0.3) |
| aa_atten | 28.8 / 0 | dB | 46.46 / 46.49 (0.028, 0.3) | 47.15 / 47.18 (0.0265, 0.3) |
| thd | 7.2 / 0 | % | 0.01992 / 0.02004 (0.05265, 1.5) | 0.03301 / 0.03309 (0.02153, 1.5) |
| noise_3p6 | 3.6 / 0 | uVrms | 3.712 / 3.712 (2.914e-04, 0.2969) | 3.179 / 3.175 (0.003605, 0.254) |
| noise_7p2 | 7.2 / 0 | uVrms | 3.404 / 3.404 (2.848e-04, 0.2723) | 2.851 / 2.848 (0.002877, 0.2279) |
| noise_14p4 | 14.4 / 0 | uVrms | 3.257 / 3.255 (0.00162, 0.2604) | 2.7 / 2.698 (0.002331, 0.2158) |
| noise_28p8 | 28.8 / 0 | uVrms | 3.187 / 3.178 (0.009362, 0.2542) | 2.628 / 2.625 (0.003524, 0.21) |
| offset | 7.2 / 0 | mV | 0.7935 / 0.7935 (0, 0.05) | 0.5166 / 0.5164 (2.190e-04, 0.05) |
| offset (typ+mc) | 7.2 / 0 | mV | 6.932 / 6.932 (0, 0.1386) | 8.351 / 8.351 (0, 0.167) |
| psrr_1k | 7.2 / 0 | dB | 56.45 / 56.44 (0.003521, 1) | 57.96 / 57.83 (0.1319, 1) |
| psrr_10k | 7.2 / 0 | dB | 50.83 / 50.77 (0.06255, 1) | 77.99 / 78.04 (0.0492, 1) |
| idd | 7.2 / 0 | uA | 119.9 / 119.9 (0, 2.398) | 78.82 / 78.82 (3.000e-04, 1.576) |
| vocm | 7.2 / 0 | mV | 0.5074 / 0.5074 (0, 0.05) | -0.3403 / -0.3396 (6.790e-04, 0.05) |
| vref | 7.2 / 0 | V | 0.6016 / 0.6016 (0, 0.001203) | 0.6007 / 0.6007 (1.000e-06, 0.001201) |
| vref_mid | 7.2 / 0 | V/V | 0.5013 / 0.5013 (0, 0.001003) | 0.5006 / 0.5006 (0, 0.001001) |
| vref_noise | 7.2 / 0 | uVrms | 1.353 / 1.355 (0.00191, 0.1084) | 0.07592 / 0.07778 (0.001867, 0.006223) |
| startup | 7.2 / 0 | ms | 3.652 / 3.652 (4.441e-16, 0.07305) | 5.247 / 5.247 (0, 0.1049) |
| stb_ref_pm | 3.6 / 5000 | deg | 67.54 / 67.54 (4.288e-05, 2.026) | 100.9 / 100.9 (4.481e-04, 3.028) |
| stb_ref_gm | 3.6 / 5000 | dB | 17.82 / 17.82 (3.912e-06, 0.891) | 128.1 / 128.1 (3.038e-04, 6.407) |
| stb_cm_pm | 3.6 / 5000 | deg | 55.13 / 55.13 (1.700e-05, 1.654) | 121.2 / 121.2 (4.105e-04, 3.637) |
| stb_cm_gm | 3.6 / 5000 | dB | 17.63 / 17.63 (1.428e-05, 0.8816) | 27.07 / 27.07 (4.820e-05, 1.354) |
| stb_dm_pm | 3.6 / 5000 | deg | 60.34 / 60.34 (1.845e-05, 1.81) | 60.43 / 60.43 (2.932e-05, 1.813) |
| stb_dm_gm | 3.6 / 5000 | dB | 15.09 / 15.09 (7.929e-06, 0.7543) | 15.16 / 15.16 (3.444e-05, 0.7582) |
| stb_bias_gm | 3.6 / 5000 | dB | 6.63 / 6.63 (2.110e-06, 0.5) | 8.351 / 8.351 (1.820e-06, 0.5) |
| kick_ref | 3.6 / 5000 | dB | -118.7 / -117.7 (1.008, 47.07) | -115.6 / -134.6 (18.92, 53.82) |
| kick_cm | 3.6 / 5000 | dB | -49.84 / -49.84 (4.766e-04, 1) | -96.01 / -96 (0.001758, 1) |
| kick_dm | 3.6 / 5000 | dB | -49.31 / -49.31 (5.756e-05, 1) | -47.63 / -47.63 (8.362e-05, 1) |
| thd_src_100 | 7.2 / 5000 | % | 0.01383 / 0.01428 (0.2753, 1.5) | 0.05814 / 0.0575 (0.09579, 1.5) |
| thd_src_1k | 7.2 / 5000 | % | 0.01327 / 0.01324 (0.01428, 1.5) | 0.05886 / 0.05886 (2.361e-04, 1.5) |
| thd_src_10k | 7.2 / 5000 | % | 0.01324 / 0.01299 (0.1696, 1.5) | 0.08503 / 0.08525 (0.02226, 1.5) |
| thd_src_g28 | 28.8 / 5000 | % | 0.004687 / 0.004661 (0.04787, 1.5) | 0.02097 / 0.02097 (4.971e-04, 1.5) |
| noise_rs5k_3p6 | 3.6 / 5000 | uVrms | 4.13 / 4.13 (4.115e-04, 0.3304) | 5.578 / 5.573 (0.004748, 0.4459) |
| noise_rs5k_7p2 | 7.2 / 5000 | uVrms | 3.605 / 3.605 (2.729e-04, 0.2884) | 3.945 / 3.941 (0.0035, 0.3153) |
| noise_rs5k_14p4 | 14.4 / 5000 | uVrms | 3.354 / 3.353 (6.333e-04, 0.2683) | 3.112 / 3.11 (0.002613, 0.2488) |
| noise_rs5k_28p8 | 28.8 / 5000 | uVrms | 3.233 / 3.228 (0.005362, 0.2582) | 2.769 / 2.766 (0.003153, 0.2213) |
| powerup_rs5k_100u | 7.2 / 5000 | ms | 233.4 / 233.4 (0, 4.668) | 260 / 260 (0, 5.2) |
| powerup_rs5k_10m | 7.2 / 5000 | ms | 260 / 260 (0, 5.2) | 260 / 260 (0, 5.2) |
| powerup_kick_100u | 7.2 / 5000 | mV | 590.7 / 590.7 (3.180e-04, 17.72) | 580.9 / 580.9 (6.080e-04, 17.43) |
| powerup_kick_10m | 7.2 / 5000 | mV | 591.2 / 591.2 (7.820e-04, 17.74) | 581.3 / 581.3 (0.001226, 17.44) |
| gainstep_spike_zc | 7.2 / 5000 | uV | 516.1 / 516.1 (0.04058, 41.29) | 287.9 / 287.8 (0.07267, 23.03) |
| gainstep_step_zc | 7.2 / 5000 | uV | 495 / 495 (7.998e-11, 39.6) | 275.1 / 275.1 (5.437e-10, 22.01) |
| gainstep_step_pk | 7.2 / 5000 | uV | 504.7 / 504.7 (9.641e-10, 40.38) | 274.2 / 274.2 (2.600e-10, 21.94) |
| gainstep_spike_sil | 7.2 / 5000 | uV | 403.3 / 403.3 (2.193e-04, 32.27) | 272.1 / 272.1 (1.739e-04, 21.77) |
| gainstep_step_sil | 7.2 / 5000 | uV | 386.9 / 386.9 (5.457e-12, 30.95) | 260.8 / 260.8 (2.785e-12, 20.86) |

### cfia_div at typ

| row | gain / source | unit | SKY130 figure / second (off, tol) | SG13G2 figure / second (off, tol) |
|---|---|---|---|---|
| gain_3p6 | 3.6 / 0 | V/V | 3.59 / 3.59 (2.700e-04, 0.0718) | 3.531 / 3.531 (2.800e-04, 0.07062) |
| gain_7p2 | 7.2 / 0 | V/V | 7.159 / 7.158 (5.200e-04, 0.1432) | 6.91 / 6.909 (8.400e-04, 0.1382) |
| gain_14p4 | 14.4 / 0 | V/V | 14.23 / 14.23 (0.0013, 0.2846) | 13.25 / 13.24 (0.0036, 0.2649) |
| gain_28p8 | 28.8 / 0 | V/V | 28.11 / 28.11 (0.0054, 0.5622) | 24.47 / 24.45 (0.0217, 0.4889) |
| gain_7p2_rs5k | 7.2 / 5000 | V/V | 7.141 / 7.14 (5.200e-04, 0.1428) | 6.902 / 6.901 (8.400e-04, 0.138) |
| flatness | 3.6 / 0 | dB | 0.1744 / 0.1744 (3.000e-06, 0.01744) | 0.1481 / 0.1481 (8.000e-06, 0.01481) |
| flatness | 7.2 / 0 | dB | 0.1741 / 0.1741 (4.000e-06, 0.01741) | 0.1647 / 0.1647 (6.000e-06, 0.01647) |
| flatness | 14.4 / 0 | dB | 0.1803 / 0.1803 (9.000e-06, 0.01803) | 0.201 / 0.201 (1.000e-06, 0.0201) |
| flatness | 28.8 / 0 | dB | 0.2188 / 0.2188 (2.000e-06, 0.02188) | 0.2809 / 0.2809 (6.000e-06, 0.02809) |
| aa_corner | 3.6 / 0 | Hz | 4.91e+04 / 4.915e+04 (59, 2458) | 5.334e+04 / 5.341e+04 (68.1, 2670) |
| aa_corner | 7.2 / 0 | Hz | 4.861e+04 / 4.866e+04 (58.1, 2433) | 5.048e+04 / 5.058e+04 (99.2, 2529) |
| aa_corner | 14.4 / 0 | Hz | 4.609e+04 / 4.619e+04 (94.5, 2309) | 4.551e+04 / 4.559e+04 (78.3, 2279) |
| aa_corner | 28.8 / 0 | Hz | 3.929e+04 / 3.933e+04 (42.1, 1966) | 3.823e+04 / 3.832e+04 (94.1, 1916) |
| aa_atten | 3.6 / 0 | dB | 29.34 / 29.37 (0.0339, 0.3) | 23.37 / 23.38 (0.0149, 0.3) |
| aa_atten | 7.2 / 0 | dB | 36.61 / 36.64 (0.0256, 0.3) | 27.07 / 27.08 (0.0077, 0.3) |
| aa_atten | 14.4 / 0 | dB | 43.34 / 43.37 (0.0256, 0.3) | 32.27 / 32.29 (0.0165, 0.3) |
| aa_atten | 28.8 / 0 | dB | 49.61 / 49.64 (0.0261, 0.3) | 37.6 / 37.62 (0.0217, 0.3) |
| thd | 7.2 / 0 | % | 0.04546 / 0.04574 (0.0536, 1.5) | 0.08991 / 0.09228 (0.2261, 1.5) |
| noise_3p6 | 3.6 / 0 | uVrms | 4.884 / 4.847 (0.03713, 0.3878) | 6.912 / 6.907 (0.004785, 0.5526) |
| noise_7p2 | 7.2 / 0 | uVrms | 4.219 / 4.188 (0.03083, 0.335) | 6.595 / 6.593 (0.002654, 0.5274) |
| noise_14p4 | 14.4 / 0 | uVrms | 3.732 / 3.705 (0.02707, 0.2964) | 6.392 / 6.388 (0.003537, 0.511) |
| noise_28p8 | 28.8 / 0 | uVrms | 3.435 / 3.405 (0.02928, 0.2724) | 6.279 / 6.271 (0.007892, 0.5017) |
| offset | 7.2 / 0 | mV | 2.639e-05 / 1.178e-04 (9.144e-05, 0.05) | 3.04 / 3.04 (1.000e-05, 0.06079) |
| psrr_1k | 7.2 / 0 | dB | 56.41 / 56.4 (0.006936, 1) | 57.95 / 57.93 (0.0208, 1) |
| psrr_10k | 7.2 / 0 | dB | 50.41 / 50.36 (0.0523, 1) | 77.72 / 77.75 (0.03532, 1) |
| idd | 7.2 / 0 | uA | 127.6 / 127.6 (0, 2.553) | 84.35 / 84.35 (0, 1.687) |
| vocm | 7.2 / 0 | mV | -4.239 / -4.239 (1.400e-04, 0.08477) | -9.75 / -9.75 (7.000e-05, 0.195) |
| vref | 7.2 / 0 | V | 0.6016 / 0.6016 (0, 0.001203) | 0.6009 / 0.6009 (0, 0.001202) |
| vref_mid | 7.2 / 0 | V/V | 0.5013 / 0.5013 (0, 0.001003) | 0.5007 / 0.5007 (0, 0.001001) |
| vref_noise | 7.2 / 0 | uVrms | 1.347 / 1.35 (0.00205, 0.108) | 0.02609 / 0.02665 (5.663e-04, 0.002132) |
| startup | 7.2 / 0 | ms | 9.307 / 9.307 (0, 0.1861) | 5.248 / 5.248 (0, 0.105) |
| stb_ref_pm | 3.6 / 5000 | deg | 27.67 / 27.67 (5.590e-05, 1) | 91.9 / 91.9 (3.923e-05, 2.757) |
| stb_ref_gm | 3.6 / 5000 | dB | 3.755 / 3.755 (4.958e-06, 0.5) | 128.2 / 128.2 (1.737e-04, 6.41) |
| stb_cm_pm | 3.6 / 5000 | deg | -28.25 / -28.25 (7.600e-06, 1) | 24.28 / 24.28 (4.666e-05, 1) |
| stb_cm_gm | 3.6 / 5000 | dB | -32.7 / -32.7 (2.530e-05, 1.635) | 7.694 / 7.694 (6.370e-07, 0.5) |
| stb_dm_pm | 3.6 / 5000 | deg | 51.04 / 51.04 (3.955e-05, 1.531) | 47.62 / 47.62 (3.968e-05, 1.429) |
| stb_dm_gm | 3.6 / 5000 | dB | 16.66 / 16.66 (3.982e-05, 0.833) | 10.18 / 10.18 (1.517e-05, 0.5089) |
| stb_bias_gm | 3.6 / 5000 | dB | 6.63 / 6.63 (2.100e-06, 0.5) | 8.352 / 8.352 (1.200e-07, 0.5) |
| kick_ref | 3.6 / 5000 | dB | -94.22 / -94.3 (0.07975, 1) | -120.6 / -127.3 (6.687, 50.92) |
| kick_cm | 3.6 / 5000 | dB | -47.51 / -47.51 (7.801e-04, 1) | -52.9 / -52.9 (0.001158, 1) |
| kick_dm | 3.6 / 5000 | dB | -49.01 / -49.02 (4.900e-04, 1) | -48.68 / -48.68 (7.943e-05, 1) |
| thd_src_100 | 7.2 / 5000 | % | 0.02312 / 0.02312 (3.757e-04, 1.5) | 0.1052 / 0.1052 (0.001899, 1.5) |
| thd_src_1k | 7.2 / 5000 | % | 0.04534 / 0.04532 (0.002414, 1.5) | 0.09129 / 0.09124 (0.004321, 1.5) |
| thd_src_10k | 7.2 / 5000 | % | 0.3669 / 0.3666 (0.006962, 1.5) | 0.1612 / 0.1608 (0.01796, 1.5) |
| thd_src_g28 | 28.8 / 5000 | % | 0.0217 / 0.02168 (0.006688, 1.5) | 0.107 / 0.107 (0.004384, 1.5) |
| noise_rs5k_3p6 | 3.6 / 5000 | uVrms | 4.896 / 4.857 (0.03861, 0.3886) | 6.92 / 6.914 (0.005682, 0.5531) |
| noise_rs5k_7p2 | 7.2 / 5000 | uVrms | 4.228 / 4.196 (0.03251, 0.3357) | 6.603 / 6.599 (0.003651, 0.528) |
| noise_rs5k_14p4 | 14.4 / 5000 | uVrms | 3.741 / 3.712 (0.029, 0.297) | 6.399 / 6.394 (0.004738, 0.5116) |
| noise_rs5k_28p8 | 28.8 / 5000 | uVrms | 3.443 / 3.411 (0.0318, 0.2729) | 6.286 / 6.277 (0.009611, 0.5021) |

### rf_bgr at typ

| row | gain / source | unit | SKY130 figure / second (off, tol) | SG13G2 figure / second (off, tol) |
|---|---|---|---|---|
| gain_3p6 | 3.6 / 0 | V/V | 3.581 / 3.58 (3.100e-04, 0.07161) | 3.541 / 3.541 (4.400e-04, 0.07081) |
| gain_7p2 | 7.2 / 0 | V/V | 7.156 / 7.155 (7.100e-04, 0.1431) | 7.066 / 7.065 (9.700e-04, 0.1413) |
| gain_14p4 | 14.4 / 0 | V/V | 14.29 / 14.29 (0.0016, 0.2858) | 14.08 / 14.08 (0.0033, 0.2816) |
| gain_28p8 | 28.8 / 0 | V/V | 28.51 / 28.51 (0.0055, 0.5701) | 28.01 / 28 (0.007, 0.56) |
| gain_7p2_rs5k | 7.2 / 5000 | V/V | 5.599 / 5.599 (6.100e-04, 0.112) | 5.545 / 5.544 (6.200e-04, 0.1109) |
| flatness | 3.6 / 0 | dB | 0.01634 / 0.01634 (7.000e-07, 0.005) | 0.05109 / 0.05109 (3.400e-06, 0.005109) |
| flatness | 7.2 / 0 | dB | 0.01664 / 0.01664 (4.900e-06, 0.005) | 0.04525 / 0.04525 (1.900e-06, 0.005) |
| flatness | 14.4 / 0 | dB | 0.02656 / 0.02655 (6.300e-06, 0.005) | 0.03496 / 0.03496 (2.100e-06, 0.005) |
| flatness | 28.8 / 0 | dB | 0.08301 / 0.08301 (2.000e-06, 0.008301) | 0.02021 / 0.02021 (8.000e-07, 0.005) |
| aa_corner | 3.6 / 0 | Hz | 1.513e+05 / 1.515e+05 (240, 7577) | 9.465e+04 / 9.475e+04 (104.8, 4738) |
| aa_corner | 7.2 / 0 | Hz | 1.309e+05 / 1.312e+05 (292, 6560) | 1.034e+05 / 1.035e+05 (124, 5175) |
| aa_corner | 14.4 / 0 | Hz | 9.669e+04 / 9.683e+04 (140.8, 4842) | 1.123e+05 / 1.125e+05 (209, 5624) |
| aa_corner | 28.8 / 0 | Hz | 6.112e+04 / 6.126e+04 (143.2, 3063) | 9.552e+04 / 9.57e+04 (172, 4785) |
| aa_atten | 3.6 / 0 | dB | 27.64 / 27.66 (0.0234, 0.3) | 34.47 / 34.5 (0.0308, 0.3) |
| aa_atten | 7.2 / 0 | dB | 33.83 / 33.86 (0.0259, 0.3) | 40.31 / 40.33 (0.0198, 0.3) |
| aa_atten | 14.4 / 0 | dB | 40.13 / 40.15 (0.0267, 0.3) | 46.2 / 46.22 (0.0136, 0.3) |
| aa_atten | 28.8 / 0 | dB | 46.43 / 46.45 (0.028, 0.3) | 52.12 / 52.13 (0.0103, 0.3) |
| thd | 7.2 / 0 | % | 0.01902 / 0.01915 (0.05626, 1.5) | 0.05689 / 0.05718 (0.04389, 1.5) |
| noise_3p6 | 3.6 / 0 | uVrms | 3.526 / 3.525 (0.001185, 0.282) | 8.986 / 9.137 (0.1515, 0.731) |
| noise_7p2 | 7.2 / 0 | uVrms | 3.233 / 3.232 (9.963e-04, 0.2586) | 8.883 / 9.037 (0.1543, 0.723) |
| noise_14p4 | 14.4 / 0 | uVrms | 3.094 / 3.091 (0.002293, 0.2473) | 8.839 / 8.996 (0.1567, 0.7196) |
| noise_28p8 | 28.8 / 0 | uVrms | 3.027 / 3.017 (0.009792, 0.2414) | 8.819 / 8.977 (0.158, 0.7182) |
| offset | 7.2 / 0 | mV | 0.7594 / 0.7594 (2.000e-06, 0.05) | 1.046 / 1.046 (1.000e-05, 0.05) |
| psrr_1k | 7.2 / 0 | dB | 61.6 / 61.6 (0.002471, 1) | 42.8 / 42.8 (2.206e-04, 1) |
| psrr_10k | 7.2 / 0 | dB | 52.01 / 51.94 (0.07013, 1) | 39.57 / 39.52 (0.0495, 1) |
| idd | 7.2 / 0 | uA | 127.7 / 127.7 (0, 2.554) | 97.63 / 97.63 (0, 1.953) |
| vocm | 7.2 / 0 | mV | 0.4856 / 0.4856 (0, 0.05) | 0.6776 / 0.6776 (8.000e-06, 0.05) |
| vref | 7.2 / 0 | V | 0.6171 / 0.6171 (0, 0.001234) | 0.6034 / 0.6034 (0, 0.001207) |
| vref_noise | 7.2 / 0 | uVrms | 1.231 / 1.233 (0.00176, 0.09862) | 8.384 / 8.548 (0.1637, 0.6838) |
| startup | 7.2 / 0 | ms | 8.975 / 8.975 (0, 0.1795) | 7.518 / 7.518 (0, 0.1504) |
| bgr_tc | 7.2 / 0 | ppm/C | 70.34 / 70.34 (2.159e-05, 1.407) | 20.77 / 20.77 (3.088e-05, 0.5) |
| bgr_line | 7.2 / 0 | mV/V | 1.318 / 1.318 (0, 0.2) | 1.696 / 1.71 (0.01408, 0.2) |
| bgr_vdd_min | 7.2 / 0 | V | 0.96 / 0.96 (0, 0.0096) | 1.04 / 1.04 (0, 0.0104) |
| bgr_psrr_1k | 7.2 / 0 | dB | 61.6 / 61.6 (0.002986, 1) | 42.85 / 42.85 (6.228e-04, 1) |
| bgr_ramp | 7.2 / 0 | ms | 8.666 / 8.666 (9.400e-07, 0.1733) | 16 / 16 (0, 0.32) |
| stb_ref_pm | 3.6 / 5000 | deg | 67.19 / 67.19 (1.556e-05, 2.016) | 16.71 / 16.71 (4.839e-05, 1) |
| stb_ref_gm | 3.6 / 5000 | dB | 17.61 / 17.61 (1.438e-05, 0.8806) | 7.71 / 7.71 (5.744e-07, 0.5) |
| stb_cm_pm | 3.6 / 5000 | deg | 19.36 / 19.36 (2.434e-05, 1) | 86.74 / 86.74 (1.207e-05, 2.602) |
| stb_cm_gm | 3.6 / 5000 | dB | 12.76 / 12.76 (2.076e-05, 0.6378) | 30.24 / 30.24 (1.420e-05, 1.512) |
| stb_dm_pm | 3.6 / 5000 | deg | 60.48 / 60.48 (1.917e-05, 1.814) | 20.56 / 20.56 (2.833e-05, 1) |
| stb_dm_gm | 3.6 / 5000 | dB | 15.13 / 15.13 (1.156e-05, 0.7566) | 4.43 / 4.43 (2.003e-06, 0.5) |
| stb_bias_gm | 3.6 / 5000 | dB | 6.63 / 6.63 (2.160e-06, 0.5) | 8.351 / 8.351 (1.320e-06, 0.5) |
| kick_ref | 3.6 / 5000 | dB | -107.5 / -107.1 (0.4482, 42.83) | -46.64 / -46.64 (0.007042, 1) |
| kick_cm | 3.6 / 5000 | dB | -48.29 / -48.29 (3.686e-04, 1) | -64.3 / -64.3 (0.001723, 1) |
| kick_dm | 3.6 / 5000 | dB | -49.78 / -49.78 (0.001563, 1) | -50.66 / -50.66 (1.174e-04, 1) |

### rf_div at slow and fast (`ciliafront sim --xcheck all`, not in CI)

#### rf_div at slow

| row | gain / source | unit | SKY130 figure / second (off, tol) | SG13G2 figure / second (off, tol) |
|---|---|---|---|---|
| gain_3p6 | 3.6 / 0 | V/V | 3.63 / 3.629 (8.700e-04, 0.07259) | 3.573 / 3.573 (1.000e-04, 0.07146) |
| gain_7p2 | 7.2 / 0 | V/V | 7.202 / 7.196 (0.00631, 0.1439) | 7.116 / 7.114 (0.00161, 0.1423) |
| gain_14p4 | 14.4 / 0 | V/V | 14.33 / 14.3 (0.027, 0.2861) | 14.17 / 14.16 (0.0105, 0.2832) |
| gain_28p8 | 28.8 / 0 | V/V | 28.52 / 28.48 (0.0441, 0.5695) | 28.15 / 28.12 (0.0302, 0.5623) |
| gain_7p2_rs5k | 7.2 / 5000 | V/V | 5.759 / 5.756 (0.00273, 0.1151) | 5.681 / 5.681 (5.000e-04, 0.1136) |
| flatness | 3.6 / 0 | dB | 0.02579 / 0.02579 (2.300e-06, 0.005) | 0.07414 / 0.07415 (7.000e-06, 0.007415) |
| flatness | 7.2 / 0 | dB | 0.02774 / 0.02774 (2.300e-06, 0.005) | 0.06874 / 0.06875 (8.200e-06, 0.006875) |
| flatness | 14.4 / 0 | dB | 0.04832 / 0.04833 (7.100e-06, 0.005) | 0.06622 / 0.06622 (4.000e-06, 0.006622) |
| flatness | 28.8 / 0 | dB | 0.154 / 0.154 (0, 0.0154) | 0.09345 / 0.09344 (5.400e-06, 0.009344) |
| aa_corner | 3.6 / 0 | Hz | 1.183e+05 / 1.185e+05 (155, 5924) | 7.404e+04 / 7.417e+04 (133.8, 3709) |
| aa_corner | 7.2 / 0 | Hz | 1.008e+05 / 1.009e+05 (147, 5046) | 7.244e+04 / 7.252e+04 (76.4, 3626) |
| aa_corner | 14.4 / 0 | Hz | 7.356e+04 / 7.36e+04 (34.3, 3680) | 6.414e+04 / 6.418e+04 (41.6, 3209) |
| aa_corner | 28.8 / 0 | Hz | 4.592e+04 / 4.6e+04 (80.3, 2300) | 4.896e+04 / 4.905e+04 (84.7, 2452) |
| aa_atten | 3.6 / 0 | dB | 32.61 / 32.64 (0.0265, 0.3) | 33.9 / 33.92 (0.0247, 0.3) |
| aa_atten | 7.2 / 0 | dB | 38.7 / 38.73 (0.028, 0.3) | 39.56 / 39.59 (0.0265, 0.3) |
| aa_atten | 14.4 / 0 | dB | 44.94 / 44.97 (0.029, 0.3) | 45.39 / 45.42 (0.0267, 0.3) |
| aa_atten | 28.8 / 0 | dB | 51.17 / 51.2 (0.0301, 0.3) | 51.27 / 51.3 (0.0265, 0.3) |
| thd | 7.2 / 0 | % | 0.06113 / 0.06355 (0.3369, 1.5) | 0.05271 / 0.05246 (0.03976, 1.5) |
| noise_3p6 | 3.6 / 0 | uVrms | 3.65 / 3.649 (0.001034, 0.292) | 3.112 / 3.105 (0.006992, 0.2484) |
| noise_7p2 | 7.2 / 0 | uVrms | 3.352 / 3.353 (9.527e-04, 0.2683) | 2.794 / 2.789 (0.00498, 0.2231) |
| noise_14p4 | 14.4 / 0 | uVrms | 3.208 / 3.21 (0.00129, 0.2568) | 2.645 / 2.642 (0.003115, 0.2114) |
| noise_28p8 | 28.8 / 0 | uVrms | 3.141 / 3.126 (0.01424, 0.2501) | 2.575 / 2.57 (0.005103, 0.2056) |
| offset | 7.2 / 0 | mV | 0.9097 / 0.9097 (9.000e-06, 0.05) | 0.09141 / 0.09143 (2.020e-05, 0.05) |
| psrr_1k | 7.2 / 0 | dB | 59.88 / 59.86 (0.02128, 1) | 59.12 / 59.01 (0.1105, 1) |
| psrr_10k | 7.2 / 0 | dB | 49.18 / 49.11 (0.07012, 1) | 79.12 / 79.18 (0.05755, 1) |
| idd | 7.2 / 0 | uA | 89.1 / 89.1 (0, 1.782) | 52.85 / 52.85 (1.000e-04, 1.057) |
| vocm | 7.2 / 0 | mV | 0.5809 / 0.5809 (1.000e-06, 0.05) | 0.05717 / 0.05731 (1.384e-04, 0.05) |
| vref | 7.2 / 0 | V | 0.5513 / 0.5513 (0, 0.001103) | 0.5488 / 0.5488 (0, 0.001098) |
| vref_mid | 7.2 / 0 | V/V | 0.5011 / 0.5011 (0, 0.001002) | 0.4989 / 0.4989 (0, 9.978e-04) |
| vref_noise | 7.2 / 0 | uVrms | 1.33 / 1.332 (0.00195, 0.1065) | 0.06698 / 0.06861 (0.001628, 0.005489) |
| startup | 7.2 / 0 | ms | 6.421 / 6.421 (0, 0.1284) | 10.71 / 10.71 (0, 0.2142) |
| stb_ref_pm | 3.6 / 5000 | deg | 72.31 / 72.31 (1.110e-05, 2.169) | 100.5 / 100.5 (7.021e-05, 3.015) |
| stb_ref_gm | 3.6 / 5000 | dB | 16.88 / 16.88 (5.331e-05, 0.8441) | 129.4 / 129.4 (1.730e-04, 6.468) |
| stb_cm_pm | 3.6 / 5000 | deg | 59.22 / 59.22 (2.677e-05, 1.777) | 128.2 / 128.2 (2.901e-04, 3.847) |
| stb_cm_gm | 3.6 / 5000 | dB | 19.06 / 19.06 (3.956e-05, 0.9529) | 28.02 / 28.02 (4.808e-05, 1.401) |
| stb_dm_pm | 3.6 / 5000 | deg | 64.07 / 64.07 (4.434e-05, 1.922) | 66.44 / 66.44 (3.938e-05, 1.993) |
| stb_dm_gm | 3.6 / 5000 | dB | 16.42 / 16.42 (3.702e-05, 0.8211) | 17.09 / 17.09 (1.871e-05, 0.8543) |
| stb_bias_gm | 3.6 / 5000 | dB | 6.583 / 6.583 (9.200e-07, 0.5) | 8.345 / 8.345 (2.890e-06, 0.5) |
| kick_ref | 3.6 / 5000 | dB | -115.4 / -115.4 (0.006658, 46.18) | -123.2 / -124.3 (1.051, 49.71) |
| kick_cm | 3.6 / 5000 | dB | -47.78 / -47.78 (1.260e-04, 1) | -92.34 / -92.34 (0.00146, 1) |
| kick_dm | 3.6 / 5000 | dB | -47.46 / -47.46 (2.010e-04, 1) | -47.35 / -47.35 (1.302e-04, 1) |
| thd_src_100 | 7.2 / 5000 | % | 0.08123 / 0.07922 (0.2174, 1.5) | 0.1065 / 0.1053 (0.09599, 1.5) |
| thd_src_1k | 7.2 / 5000 | % | 0.08053 / 0.07892 (0.1752, 1.5) | 0.108 / 0.1079 (0.01328, 1.5) |
| thd_src_10k | 7.2 / 5000 | % | 0.07198 / 0.07088 (0.1348, 1.5) | 0.1637 / 0.1638 (0.006419, 1.5) |
| thd_src_g28 | 28.8 / 5000 | % | 0.02125 / 0.02087 (0.1593, 1.5) | 0.03086 / 0.03083 (0.008673, 1.5) |
| noise_rs5k_3p6 | 3.6 / 5000 | uVrms | 4.01 / 4.009 (0.00158, 0.3207) | 5.492 / 5.481 (0.011, 0.4385) |
| noise_rs5k_7p2 | 7.2 / 5000 | uVrms | 3.527 / 3.527 (1.562e-04, 0.2822) | 3.889 / 3.881 (0.007277, 0.3105) |
| noise_rs5k_14p4 | 14.4 / 5000 | uVrms | 3.293 / 3.295 (0.001538, 0.2636) | 3.058 / 3.054 (0.004128, 0.2443) |
| noise_rs5k_28p8 | 28.8 / 5000 | uVrms | 3.181 / 3.173 (0.007368, 0.2539) | 2.714 / 2.71 (0.004269, 0.2168) |
| powerup_rs5k_100u | 7.2 / 5000 | ms | 235.1 / 235.1 (0, 4.703) | 260 / 260 (0, 5.2) |
| powerup_rs5k_10m | 7.2 / 5000 | ms | 248.9 / 248.9 (2.842e-14, 4.978) | 260 / 260 (0, 5.2) |
| powerup_kick_100u | 7.2 / 5000 | mV | 540.6 / 540.6 (3.350e-05, 16.22) | 539.9 / 539.9 (5.939e-04, 16.2) |
| powerup_kick_10m | 7.2 / 5000 | mV | 540.7 / 540.7 (3.350e-05, 16.22) | 550.4 / 550.4 (5.939e-04, 16.51) |
| gainstep_spike_zc | 7.2 / 5000 | uV | 576 / 575.9 (0.15, 46.07) | 125.3 / 122.2 (3.124, 9.776) |
| gainstep_step_zc | 7.2 / 5000 | uV | 546.9 / 546.9 (1.919e-09, 43.75) | 52.02 / 52.02 (8.277e-10, 4.162) |
| gainstep_step_pk | 7.2 / 5000 | uV | 576.5 / 576.5 (3.167e-10, 46.12) | 63.1 / 63.1 (4.197e-10, 5.048) |
| gainstep_spike_sil | 7.2 / 5000 | uV | 468.5 / 468.5 (3.310e-04, 37.48) | 49.35 / 49.35 (2.770e-05, 3.948) |
| gainstep_step_sil | 7.2 / 5000 | uV | 449.4 / 449.4 (2.331e-12, 35.95) | 47.22 / 47.22 (1.542e-12, 3.777) |

#### rf_div at fast

| row | gain / source | unit | SKY130 figure / second (off, tol) | SG13G2 figure / second (off, tol) |
|---|---|---|---|---|
| gain_3p6 | 3.6 / 0 | V/V | 3.568 / 3.567 (4.000e-04, 0.07134) | 3.551 / 3.551 (4.700e-04, 0.07102) |
| gain_7p2 | 7.2 / 0 | V/V | 7.129 / 7.128 (6.200e-04, 0.1426) | 7.099 / 7.098 (9.200e-04, 0.142) |
| gain_14p4 | 14.4 / 0 | V/V | 14.23 / 14.23 (0.0015, 0.2847) | 14.16 / 14.16 (0.002, 0.2832) |
| gain_28p8 | 28.8 / 0 | V/V | 28.38 / 28.38 (0.003, 0.5675) | 28.16 / 28.15 (0.0065, 0.563) |
| gain_7p2_rs5k | 7.2 / 5000 | V/V | 5.415 / 5.414 (4.400e-04, 0.1083) | 5.442 / 5.442 (4.800e-04, 0.1088) |
| flatness | 3.6 / 0 | dB | 0.01275 / 0.01276 (9.100e-06, 0.005) | 0.0376 / 0.0376 (2.200e-06, 0.005) |
| flatness | 7.2 / 0 | dB | 0.0108 / 0.0108 (2.300e-06, 0.005) | 0.03808 / 0.03807 (8.800e-06, 0.005) |
| flatness | 14.4 / 0 | dB | 0.01398 / 0.01398 (2.900e-06, 0.005) | 0.03824 / 0.03824 (4.000e-07, 0.005) |
| flatness | 28.8 / 0 | dB | 0.04268 / 0.04268 (1.000e-06, 0.005) | 0.03798 / 0.03799 (7.800e-06, 0.005) |
| aa_corner | 3.6 / 0 | Hz | 2.01e+05 / 2.013e+05 (345, 1.007e+04) | 1.095e+05 / 1.098e+05 (252, 5490) |
| aa_corner | 7.2 / 0 | Hz | 1.763e+05 / 1.768e+05 (545, 8842) | 1.102e+05 / 1.105e+05 (282, 5524) |
| aa_corner | 14.4 / 0 | Hz | 1.313e+05 / 1.316e+05 (309, 6579) | 1.025e+05 / 1.027e+05 (136, 5133) |
| aa_corner | 28.8 / 0 | Hz | 8.364e+04 / 8.38e+04 (154.2, 4190) | 8.193e+04 / 8.221e+04 (272.7, 4110) |
| aa_atten | 3.6 / 0 | dB | 21.99 / 22.01 (0.0178, 0.3) | 24.54 / 24.56 (0.0143, 0.3) |
| aa_atten | 7.2 / 0 | dB | 28.28 / 28.3 (0.024, 0.3) | 30.58 / 30.6 (0.0246, 0.3) |
| aa_atten | 14.4 / 0 | dB | 34.63 / 34.65 (0.0252, 0.3) | 36.73 / 36.75 (0.0265, 0.3) |
| aa_atten | 28.8 / 0 | dB | 40.98 / 41.01 (0.0263, 0.3) | 42.79 / 42.82 (0.0265, 0.3) |
| thd | 7.2 / 0 | % | 0.04523 / 0.04538 (0.02857, 1.5) | 0.02587 / 0.02605 (0.05936, 1.5) |
| noise_3p6 | 3.6 / 0 | uVrms | 3.621 / 3.623 (0.001584, 0.2898) | 3.141 / 3.14 (0.001189, 0.2512) |
| noise_7p2 | 7.2 / 0 | uVrms | 3.33 / 3.332 (0.00162, 0.2665) | 2.818 / 2.818 (8.146e-04, 0.2254) |
| noise_14p4 | 14.4 / 0 | uVrms | 3.192 / 3.193 (0.00111, 0.2554) | 2.67 / 2.669 (4.962e-04, 0.2135) |
| noise_28p8 | 28.8 / 0 | uVrms | 3.126 / 3.123 (0.00275, 0.2498) | 2.599 / 2.599 (7.164e-04, 0.2079) |
| offset | 7.2 / 0 | mV | 1.415 / 1.415 (0, 0.05) | 0.1084 / 0.108 (4.480e-04, 0.05) |
| psrr_1k | 7.2 / 0 | dB | 52.28 / 52.07 (0.213, 1) | 56.75 / 56.6 (0.1542, 1) |
| psrr_10k | 7.2 / 0 | dB | 50.77 / 50.7 (0.07536, 1) | 76.75 / 76.8 (0.0505, 1) |
| idd | 7.2 / 0 | uA | 160.2 / 160.2 (0, 3.205) | 113.5 / 113.5 (0, 2.269) |
| vocm | 7.2 / 0 | mV | 0.905 / 0.905 (0, 0.05) | -0.003348 / -0.003287 (6.130e-05, 0.05) |
| vref | 7.2 / 0 | V | 0.7025 / 0.7025 (0, 0.001405) | 0.7049 / 0.7049 (0, 0.00141) |
| vref_mid | 7.2 / 0 | V/V | 0.5018 / 0.5018 (0, 0.001004) | 0.5035 / 0.5035 (0, 0.001007) |
| vref_noise | 7.2 / 0 | uVrms | 1.428 / 1.432 (0.00418, 0.1146) | 0.08498 / 0.08709 (0.002111, 0.006967) |
| startup | 7.2 / 0 | ms | 2.131 / 2.131 (0, 0.05) | 2.706 / 2.706 (0, 0.05413) |
| stb_ref_pm | 3.6 / 5000 | deg | 63.3 / 63.3 (3.272e-05, 1.899) | 102.8 / 102.8 (9.388e-05, 3.084) |
| stb_ref_gm | 3.6 / 5000 | dB | 19.08 / 19.08 (5.329e-05, 0.9542) | 123.2 / 123.2 (4.000e-04, 6.161) |
| stb_cm_pm | 3.6 / 5000 | deg | 50.56 / 50.56 (5.459e-06, 1.517) | 114.1 / 114.1 (3.003e-04, 3.423) |
| stb_cm_gm | 3.6 / 5000 | dB | 16.45 / 16.45 (1.121e-05, 0.8225) | 26.25 / 26.25 (5.095e-05, 1.312) |
| stb_dm_pm | 3.6 / 5000 | deg | 55.61 / 55.61 (2.354e-05, 1.668) | 52.73 / 52.73 (2.760e-05, 1.582) |
| stb_dm_gm | 3.6 / 5000 | dB | 13.61 / 13.61 (3.435e-05, 0.6803) | 13.31 / 13.31 (5.961e-06, 0.6655) |
| stb_bias_gm | 3.6 / 5000 | dB | 6.666 / 6.666 (1.230e-06, 0.5) | 8.35 / 8.35 (3.900e-06, 0.5) |
| kick_ref | 3.6 / 5000 | dB | -124.8 / -124.7 (0.006952, 49.9) | -107.7 / -107.7 (4.114e-04, 43.06) |
| kick_cm | 3.6 / 5000 | dB | -53.93 / -53.93 (2.202e-04, 1) | -102.3 / -102.2 (0.001834, 40.9) |
| kick_dm | 3.6 / 5000 | dB | -52.68 / -52.68 (3.111e-04, 1) | -48.14 / -48.14 (1.032e-04, 1) |
| thd_src_100 | 7.2 / 5000 | % | 0.02581 / 0.02549 (0.1085, 1.5) | 0.04007 / 0.04348 (0.7108, 1.5) |
| thd_src_1k | 7.2 / 5000 | % | 0.02558 / 0.02557 (0.002038, 1.5) | 0.04037 / 0.04037 (7.316e-04, 1.5) |
| thd_src_10k | 7.2 / 5000 | % | 0.02571 / 0.02565 (0.01924, 1.5) | 0.05044 / 0.0506 (0.02816, 1.5) |
| thd_src_g28 | 28.8 / 5000 | % | 0.007555 / 0.007548 (0.007994, 1.5) | 0.01656 / 0.01656 (0.002989, 1.5) |
| noise_rs5k_3p6 | 3.6 / 5000 | uVrms | 4.087 / 4.088 (0.001515, 0.3271) | 5.51 / 5.511 (6.078e-04, 0.4408) |
| noise_rs5k_7p2 | 7.2 / 5000 | uVrms | 3.553 / 3.555 (0.001628, 0.2844) | 3.894 / 3.894 (9.797e-05, 0.3115) |
| noise_rs5k_14p4 | 14.4 / 5000 | uVrms | 3.299 / 3.301 (0.001592, 0.264) | 3.076 / 3.076 (1.391e-04, 0.2461) |
| noise_rs5k_28p8 | 28.8 / 5000 | uVrms | 3.177 / 3.177 (3.888e-04, 0.2541) | 2.74 / 2.74 (3.406e-04, 0.2192) |
| powerup_rs5k_100u | 7.2 / 5000 | ms | 210 / 210 (0, 4.199) | 260 / 260 (0, 5.2) |
| powerup_rs5k_10m | 7.2 / 5000 | ms | 260 / 260 (0, 5.2) | 260 / 260 (0, 5.2) |
| powerup_kick_100u | 7.2 / 5000 | mV | 687.5 / 687.5 (4.240e-04, 20.63) | 682.4 / 682.4 (2.982e-04, 20.47) |
| powerup_kick_10m | 7.2 / 5000 | mV | 697.1 / 697.1 (6.340e-04, 20.91) | 694.7 / 694.7 (2.982e-04, 20.84) |
| gainstep_spike_zc | 7.2 / 5000 | uV | 781 / 781 (3.029e-04, 62.48) | 40.9 / 39.71 (1.199, 3.176) |
| gainstep_step_zc | 7.2 / 5000 | uV | 749.3 / 749.3 (2.226e-09, 59.94) | 29.09 / 29.09 (1.209e-09, 2.327) |
| gainstep_step_pk | 7.2 / 5000 | uV | 759.2 / 759.2 (1.704e-10, 60.73) | 29.52 / 29.52 (5.581e-10, 2.362) |
| gainstep_spike_sil | 7.2 / 5000 | uV | 699.6 / 699.6 (4.538e-04, 55.97) | 72.67 / 72.67 (1.314e-05, 5.813) |
| gainstep_step_sil | 7.2 / 5000 | uV | 671.3 / 671.3 (1.148e-11, 53.7) | 69.61 / 69.61 (1.563e-13, 5.568) |

## What it found

`benches/ac.spice` searched the band with `meas ... from=100 to=10k`, and ngspice's `from=` left the 100 Hz point
itself out. Where the band's worst point is its low edge (the input coupling's corner: fast corner, low gain) the
flatness was printed low: SKY130 rf_div fast gain 3.6 0.0096 dB where the response is 0.0128 dB down at 100 Hz;
SG13G2 rf_div fast 0.0325 for 0.0381 dB (gain 7.2) and 0.0298 for 0.0382 dB (14.4). Mended (`from=99.99
to=10.001k`); the cross-check agrees to 1e-5 dB since. Every figure is far inside the 0.5 dB limit, so no verdict
moved, but the datasheets' flatness figures at fast are from the old bench until they are regenerated.

## Planted bench faults

`tests/cases/bench-faults/*.patch`, run by `tests/bench_faults.sh` from `make faults`: each patch is applied to a copy
of `benches/` (a patch that no longer applies fails the run), the benches it names run at typ with their start-up,
and `ciliafront check --expect-xcheck ROW` must find ROW's figure and its second measurement both present and
disagreeing. All 8 are caught (2026-12-17, on two cores):

| fault | bench change | row: figure vs second |
|---|---|---|
| idd_half (SKY130) | op.spice `-i(VDD)*0.5e6` | idd: 59.953 vs 119.906 uA |
| idd_half_sg13g2 | the same on SG13G2 | idd: 39.41 vs 78.82 uA |
| gain_double | ac.spice `2*10^(g1k/20)` | gain_7p2: 14.307 vs 7.153 V/V |
| thd_double | thd_src1k.spice `...*200` | thd_src_1k: 0.0265 vs 0.0132 % |
| psrr_sense | psrr.spice `db(gv/ac1.gs)` | psrr_1k: -56.45 vs 56.44 dB |
| noise_double | noise.spice `inoise_total*2e6` | noise_7p2: 6.808 vs 3.404 uVrms |
| flat_minmax | ac.spice keeps the smaller of the two deviations (min for max) | flatness: 1e-5..4.3e-4 vs 0.0163..0.0837 dB at every gain |
| kick_minmax | kick.spice reads the differential ring's tail by its smallest slope (min for max) | kick_dm: -58.52 vs -49.31 dB |

Five of them leave their row inside its limit (the issue's case: only the cross-check sees them); gain_double,
psrr_sense and noise_double also fail the limit (the check names the cross-check either way). The checker's unit tests (`crates/check/src/xcheck.rs`, 12 tests) hold
the electrical facts: the issue's half current fails and the true one passes, a missing second figure fails, PSRR is
referred by the transient gain and a swapped sense fails, the noise referral and the source's 4kTRs (0.906 uVrms at
5 kOhm, 27 C), per-gain pairing of the every-gain rows and a worst case taken the wrong way, the readouts on
synthetic waveforms (settling, release and excursion, a ring of known decay, a two-pole loop's phase margin
against bisection on its formula, a click's step and its Butterworth overshoot), and that every row of the table has a
second figure or a written reason. `crates/cli/tests/checker.rs` holds the whole check end to end.

## CI time

Measured on this machine, shared with other sessions (load average 11-22 on 8 cores), each run pinned to two cores
with `taskset` and `--jobs 2`, as CI runs. A/B per design and kit: CI's short forms (typ/slow/fast + MC) with the
cross-check off (`--xcheck none`), then the cross-check benches alone on the same cores right after (their start-up
guesses are the primaries' start-ups, which CI runs anyway):

| kit, design | CI short forms without the cross-check | cross-check benches (typ, + xcheck_mc at typ+mc) | added |
|---|---|---|---|
| SKY130 rf_div | 89.6 s | 14.9 s | 17 % |
| SKY130 cfia_div | 152.8 s | 27.8 s | 18 % |
| SKY130 rf_bgr | 92.8 s | 14.5 s | 16 % |
| SG13G2 rf_div | 295.9 s | 46.1 s | 16 % |
| SG13G2 cfia_div | 144.2 s | 21.6 s | 15 % |
| SG13G2 rf_bgr | 248.8 s | 50.7 s | 20 % |
| **sum** | 1024 s | **175.6 s** | 17 % |

The planted bench faults (`tests/bench_faults.sh`, 8 faults, two cores): 74 s, 101 s and 61 s in three runs (load
22, 14 and 11). The readouts and the pairing in `ciliafront check` take well under a second per design.

**Added to CI: 176 s + 61-101 s = 237-277 s, 4.0-4.6 min on two cores**, inside the 6 minutes allowed; under the
heaviest load seen (load 19-22, an earlier series) the same work took 394 s + 74 s = 7.8 min, which only the
machine's other sessions explain. The A/B's primaries ran about as fast as CI's own run (SG13G2 rf_div 296 s and
rf_bgr 249 s here, 337 s and 304 s in the README's 2346 s CI run), so the ratio, 17 % of the short forms' time, is the
figure to carry. The largest item is xcheck_mc (the 25 draws run again): on SG13G2 it is about a third of each
design's cross-check time.
