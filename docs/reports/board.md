# rf_div as the board gives it: the microphone source, power-up, gain changes (issue 10)

Branch `board`. Everything below was measured with the short forms (`--short`, typ/slow/fast) of the benches named,
on this machine while five other helpers ran (run times are wall times under that load).

## What was built

Every new bench drives `in` through the electret's source (5 kOhm, the row's `rsrc`) and the 2 uF coupling capacitor
and loads each output with the ADC's 1 pF; SG13G2 carries its 2.2 uF on `vref` (`{{EXT}}`). The existing rows keep
their benches and limits (the lock); 17 rows are appended to `spec/preamp.toml` with their reasons in `revised`,
held for designs with the divider reference (`only_for = ["div"]`: rf_div, cfia_div; rf_bgr's reference start-up and
noise are open in issue 3, so they would only repeat its known failures).

| bench | what | figure (key) |
|---|---|---|
| `thd_src100/1k/10k.spice` | THD, harmonics 2-9 of vod, full-scale input at the selected gain (80 mV at 7.2, 20 mV at 28.8) | `thd_pct` (+ `h2`..`h9` in %, `fund_mv`) |
| `noise.spice` (extended) | as before; with a source resistance it also prints the source's own 4kTRs over 100 Hz-10 kHz at the corner temperature and the chip's share (total less source, in quadrature) | `src_rms_uv`, `vin_chip_rms_uv` |
| `powerup_100u/10m.spice` | supply 0 -> VDD in 100 us / 10 ms, every capacitor empty; `op` first (the same corner's DC state from the start-up guess), then the transient | `t_pu_ms`, `pu_kick_mv`, `pu_release_ms` (CLI) |
| `gainstep_zc/pk/sil.spice` | select 7.2 -> 28.8 at 1.5 ms and back at 4.0 ms (10 ns edges), a 20 mV 1 kHz tone changing at zero crossings, at peaks (+0.25 ms), or silence | `spike_uv`, `step_uv` (+ `spike_raw_uv`, `click_spl_db`) (CLI) |

Rows: `thd_src_100`, `thd_src_1k`, `thd_src_10k` (80 mV, 7.2), `thd_src_g28` (20 mV, 28.8), all <= 0.1 % (the thd
row's -60 dB, hand-analysis sec. 4); `noise_rs5k_3p6..28p8` (chip's share <= 5.5 / 5.0 uVrms, the ideal-source
limits: the source's own noise is the board's, printed beside: 0.83-0.95 uVrms over the corners);
`powerup_rs5k_100u/10m` (<= 250 ms), `powerup_kick_100u/10m` (<= 10 mV), `gainstep_spike_zc/sil`,
`gainstep_step_zc/pk/sil` (<= 80 uV at the input).

### How the figures are made, and why

- **THD with the source.** The 2 uF through 15 kOhm is a 5.3 Hz high-pass; a tone started at t = 0 from the DC
  state leaves a transient of A x (fc/f) that decays with 30 ms (4.2 mV at the input at 100 Hz): over a period it is a
  ramp whose harmonics are ~0.7 % at 100 Hz. The bench starts the capacitor in its AC steady state instead
  (`.ic v(sc) = -A x/(1+x^2)`, x = w Cc (Rs + R1), held during the operating point only) and takes a Hann-windowed DFT
  over whole periods (>= 2, so the fundamental's window leakage stays off the harmonics). Checked against the old
  bench: with the source set to 1 mOhm the new method gives 0.0841 % at SG13G2 slow, thd.spice 0.0834 %.
- **Power-up against the DC state.** The bench solves `op` first (the other benches' operating point, from the
  corner's start-up guess), then the transient: PWL sources have `dc` = VDD for the `op` and start at 0 V in the
  transient, whose own t = 0 point then has every node at 0 (no `uic`, so the guess is allowed in the deck).
  `t_pu_ms` = the later of the enables' release (each below half the supply *of that instant*: with a 10 ms ramp the
  timer ends before the supply reaches half its final value) and the last time outp, outn or vref is more than 10 mV
  from that operating point; no figure if the run ends outside. `pu_kick_mv` = the largest excursion of either output
  from the operating point after the release: the thump the wearer would hear.
- **The click.** The CLI fits tone (harmonics 1-3), DC and drift in 1 ms before the change and in 1 ms from 0.5 ms
  after it; the ideal change is the tone refitted after it with the DC of before. The deviation from it, through a
  2nd-order 10 kHz low-pass (the band), is the spike; the DC after minus before is the step; both are divided by the
  gain after the change with the source (R2/(R1+Rs): 19.2 or 4.8), the worse of the two changes counts. The test in
  `sim.rs` feeds it a synthetic tone with a known 1 mV step and a 5 mV, 5 us spike. At a peak the change itself is a
  jump of 3/4 of the new peak that the block's anti-alias pole spreads over microseconds: no block removes it (the
  DSP changes gain at zero crossings), so the peak case has a step row only; its spike is printed.
- **Limits.** Power-up: tau = 5 kOhm x 2 uF = 10 ms is the board's; 10 mV at the outputs needs 5 tau = 50 ms; the
  aid mutes far longer than 250 ms at power-up because the battery door is closed before the aid is fitted
  (hand-analysis sec. 10), so 250 ms of silence is not heard, while a thump after the release is (10 mV: the
  startup row's band, 2.4 x a 4 mV residual per output at gain 4.8). Click: the wearer hears the output divided by
  the aid's gain, as a sound of that level at the microphone; the table already accepts error products at -60 dB of
  the 80 mV peak full-scale input (the thd row): 80 uV. For orientation only (an assumed electret sensitivity of
  10 mV/Pa, not a figure the project has read): 80 uV at the input is 52 dB SPL (`click_spl_db`).
- **Solver settings.** The gain change and the precharge release excite the SKY130 reference buffer's 5-15 MHz
  ringing (stab's part): trapezoidal integration then follows it with sub-us steps (> 240 s per run). The gainstep
  benches use Gear (3-10 s); the power-up bench uses Gear with at most 5 us steps on SKY130 (with 100 us steps Gear
  stepped into a false state, vref at -0.5 V or 1.7 V, with the trial hold circuit below) and trapezoidal at reltol 1e-4 with 100 us steps on SG13G2
  (Gear stops there with "timestep too small" at node `sc`); the bench picks by `{{KIT}}`.

## Measured before any circuit change (the design as merged)

Value (margin to the limit); `-` = no figure (the transient stopped, or the outputs had not settled within the run).

### SKY130 (typ / slow / fast)

| row | limit | typ | slow | fast |
|---|---|---|---|---|
| thd | <= 0.1 % | 0.01984 (+0.0802) | 0.06093 (+0.0391) | 0.04927 (+0.0507) |
| startup | <= 20.0 ms | 3.653 (+16.3) | 6.428 (+13.6) | 2.131 (+17.9) |
| thd_src_100 | <= 0.1 % | 0.0138 (+0.0862) | 0.08116 (+0.0188) | 0.02754 (+0.0725) |
| thd_src_1k | <= 0.1 % | 0.01324 (+0.0868) | 0.08046 (+0.0195) | 0.02727 (+0.0727) |
| thd_src_10k | <= 0.1 % | 0.01343 (+0.0866) | 0.07225 (+0.0277) | 0.02758 (+0.0724) |
| thd_src_g28 | <= 0.1 % | 0.004633 (+0.0954) | 0.02115 (+0.0788) | 0.007953 (+0.092) |
| noise_rs5k_3p6 | <= 5.5 uVrms | 3.972 (+1.53) | 3.83 (+1.67) | 3.961 (+1.54) |
| noise_rs5k_7p2 | <= 5.0 uVrms | 3.476 (+1.52) | 3.377 (+1.62) | 3.451 (+1.55) |
| noise_rs5k_14p4 | <= 5.0 uVrms | 3.239 (+1.76) | 3.158 (+1.84) | 3.207 (+1.79) |
| noise_rs5k_28p8 | <= 5.0 uVrms | 3.125 (+1.87) | 3.054 (+1.95) | 3.091 (+1.91) |
| powerup_rs5k_100u | <= 250.0 ms | 233.4 (+16.6) | 235.1 (+14.9) | 210.1 (+39.9) |
| powerup_rs5k_10m | <= 250.0 ms | - (no figure) | 248.9 (+1.09) | - (no figure) |
| powerup_kick_100u | <= 10.0 mV | 590.7 (-581) FAIL | 540.6 (-531) FAIL | 687.4 (-677) FAIL |
| powerup_kick_10m | <= 10.0 mV | 591.2 (-581) FAIL | 540.7 (-531) FAIL | 697.7 (-688) FAIL |
| gainstep_spike_zc | <= 80.0 uV | 505.4 (-425) FAIL | 598.4 (-518) FAIL | 1072 (-992) FAIL |
| gainstep_step_zc | <= 80.0 uV | 484.6 (-405) FAIL | 568.8 (-489) FAIL | 1028 (-948) FAIL |
| gainstep_step_pk | <= 80.0 uV | 494.4 (-414) FAIL | 598.4 (-518) FAIL | 1038 (-958) FAIL |
| gainstep_spike_sil | <= 80.0 uV | 392.6 (-313) FAIL | 491.4 (-411) FAIL | 990.7 (-911) FAIL |
| gainstep_step_sil | <= 80.0 uV | 376.6 (-297) FAIL | 471.3 (-391) FAIL | 950.4 (-870) FAIL |

### SG13G2 (gain switches as merged, 32/64 um)

| row | limit | typ | slow | fast |
|---|---|---|---|---|
| thd | <= 0.1 % | 0.03246 (+0.0675) | 0.08343 (+0.0166) | 0.02183 (+0.0782) |
| startup | <= 20.0 ms | 5.248 (+14.8) | 10.71 (+9.29) | 2.707 (+17.3) |
| thd_src_100 | <= 0.1 % | 0.06132 (+0.0387) | 0.1373 (-0.0373) FAIL | 0.04212 (+0.0579) |
| thd_src_1k | <= 0.1 % | 0.06187 (+0.0381) | 0.1388 (-0.0388) FAIL | 0.04235 (+0.0576) |
| thd_src_10k | <= 0.1 % | 0.08024 (+0.0198) | 0.1687 (-0.0687) FAIL | 0.04931 (+0.0507) |
| thd_src_g28 | <= 0.1 % | 0.02245 (+0.0776) | 0.039 (+0.061) | 0.01758 (+0.0824) |
| noise_rs5k_3p6 | <= 5.5 uVrms | 5.5 (-0.00026) FAIL | 5.425 (+0.0752) | 5.423 (+0.0772) |
| noise_rs5k_7p2 | <= 5.0 uVrms | 3.859 (+1.14) | 3.814 (+1.19) | 3.802 (+1.2) |
| noise_rs5k_14p4 | <= 5.0 uVrms | 3.022 (+1.98) | 2.976 (+2.02) | 2.983 (+2.02) |
| noise_rs5k_28p8 | <= 5.0 uVrms | 2.679 (+2.32) | 2.629 (+2.37) | 2.649 (+2.35) |
| powerup_rs5k_100u | <= 250.0 ms | - (no figure) | - (no figure) | - (no figure) |
| powerup_rs5k_10m | <= 250.0 ms | - (no figure) | - (no figure) | - (no figure) |
| powerup_kick_100u | <= 10.0 mV | - (no figure) | - (no figure) | 684.5 (-674) FAIL |
| powerup_kick_10m | <= 10.0 mV | 583.9 (-574) FAIL | - (no figure) | 696.7 (-687) FAIL |
| gainstep_spike_zc | <= 80.0 uV | 570.8 (-491) FAIL | 1115 (-1.04e+03) FAIL | 596.4 (-516) FAIL |
| gainstep_step_zc | <= 80.0 uV | 546.8 (-467) FAIL | 1064 (-984) FAIL | 571.2 (-491) FAIL |
| gainstep_step_pk | <= 80.0 uV | 547.8 (-468) FAIL | 1086 (-1.01e+03) FAIL | 571.3 (-491) FAIL |
| gainstep_spike_sil | <= 80.0 uV | 585.6 (-506) FAIL | 1113 (-1.03e+03) FAIL | 638 (-558) FAIL |
| gainstep_step_sil | <= 80.0 uV | 561.3 (-481) FAIL | 1067 (-987) FAIL | 611.4 (-531) FAIL |

## What the figures say

**Power-up.** The precharge of `in` releases after 2.1-16 ms (the timers: SKY130 reference, SG13G2 bias), when the
2 uF has charged through 5 kOhm for only 0.2-1.6 tau, so much of the 0.6 V step is still on it; that residual
drives the loop to the rails (kick 0.53-0.70 V) and it settles through R1 + R2 and then R1 (tau 30 ms): 210-250 ms with the 100 us ramp on SKY130 (the
time row passes, the kick row does not), beyond the run with the 10 ms ramp at typ/fast and on SG13G2
(plots below). On SG13G2 half the power-up runs stop at the precharge release with "timestep too small" at node
`sc` (the ns-squared release edge against 2 uF behind 5 kOhm; at typ reltol 1e-4 as a card or in the control
block, the default reltol and a 0.1 Ohm ESR all stop there; Gear with 10 pF at `sc` stopped at slow; chgtol 1e-11 with
abstol 1e-9 passed typ 100 us and slow 10 ms but then stopped slow 100 us at 26 us and fast 10 ms at 4.3 ms): those corners give no figure; the runs that finish show the same railing
(kick 0.53-0.70 V). A bench fix is still owed there.
A longer fixed precharge is not the fix: the locked `startup` row (ideal source, <= 20 ms, enables released) would
then fail. The block must see when the input has settled. Tried on this branch, not landed: a comparator on opi - oni
with a built-in offset (reference device 1.5x wider), armed from the end of `en` and re-armed at every trip, whose
one-shot re-closes the precharge while the residual pushes the outputs out of its window (the residual of an
undercharged capacitor always pushes opi above oni). SKY130 typ, 100 us ramp: released at 80.6 ms with an 8.7 mV kick
and the ideal-source start-up unchanged at 3.65 ms. But with its own small switches it could not hold `in` at slow
(a 10/0.15 switch at 0.55 V gate drive, -20 C), and driving the existing precharge switches through it (en OR hold)
lengthened the ideal-source start-up to 7.3 ms at typ (the release's own kick trips it once more), held SKY130 fast
to the end of the run with both ramps, and the slow ideal-source start-up did not finish within the bench's 240 s:
not closed by the deadline; nothing of it is committed. What it needs next: the comparator's window against the 15 mV offset row (a stuck
trip holds the chip in power-up), the arming bounded by a timer, and runs at every corner and ramp on both kits.

**THD with the source (SG13G2 slow).** The source raises H2, not H3: at 1 kHz, 80 mV, 7.2, H2 0.023 % with an ideal
source, 0.098 % with 5 kOhm; H3 0.066 -> 0.083 %. Not the input path: precharge switches 10x smaller, no change
(0.1388 %). H2 scales with the amplifier's input common-mode swing: at 28.8 with 20 mV (3.6x less CM swing, same
output) H2 is 0.027 %. The source makes the two halves' feedback factors unequal ((R1+Rs)/(R1+Rs+R2) against
R1/(R1+R2)), so the even-order error of the CM-dependent amplifier no longer cancels in vod; at 1.1 V and -20 C the
input pair's tail has the least headroom. The switch at the summing-node end (hand-analysis sec. 4) was tried: H3
vanishes but H2 rises to 0.256 % (the on-resistance then moves with the CM, times the signal current): worse, not
landed. Landed: the gain switches 2x wider (64/128 um): H3 halves, THD with the source 0.139 -> 0.109 % at slow,
ideal-source THD 0.083 -> 0.049 %. Left: H2, an amplifier matter (tail headroom or loop gain at slow), beyond this
session.

**The click.** In silence the output steps by 1.8 mV (SKY130 typ) when the gain changes and back when it returns
(plots below). The operating points at the two gains differ by only 0.15 mV; the
step comes from the summing node: its DC level is u = (2 e_cm - Vos)/(2 + G) above vref (e_cm the output CM error,
0.5 mV), set through the reference-side divider. Measured at SKY130 typ: xa = 601.672 mV at 7.2, 601.595 mV at 28.8.
The coupling capacitor holds `in` at the old level, so the output steps by (1 + R2/(R1+Rs)) du and relaxes with
(Rs + R1) x 2 uF = 30 ms. On SKY130 the cfia_div design, whose input is a gate, has no step in silence (0.02-0.12 uV):
the mechanism is the resistive input (SG13G2 cfia_div steps by 0.3-8.8 mV for reasons not analysed here). The spike is this step seen through the band (spike ~ step + 4 %); switch timing
(make-before-break) or changing at a zero crossing (the DSP's part) cannot remove a DC step, and the tone's zero
crossing changes nothing (zero crossing and silence agree within 30 %). What the block can do: make the summing node's DC
independent of the gain, i.e. hold e_cm and the amplifier's offset small (the step is 0.076 x (2 e_cm - Vos) for the
7.2 <-> 28.8 pair, referred to the input 1.05 du at the up-change and 4.2 du at the return while the 2 uF has not
settled, so 80 uV needs |2 e_cm - Vos| below about 1 mV and 0.25 mV: below an untrimmed offset (MC sigma 2.8-3.6 mV), or re-precharge `in` to the new summing-node level at each change (the same
settle-detecting hold as at power-up). Not closed: listed.

## Plots

![harmonics with the source](../img/board-thd-spectrum.png)

![power-up SKY130](../img/board-powerup-sky130.png)

![power-up SG13G2](../img/board-powerup-sg13g2.png)

![gain change SKY130](../img/board-gainstep-sky130.png)

![gain change in silence SKY130](../img/board-gainstep-sil-sky130.png)

![gain change SG13G2](../img/board-gainstep-sg13g2.png)

## After the change (SG13G2 gain switches 2x wider; SKY130 unchanged)

SKY130: no circuit change; its figures are the ones above. SG13G2: every rf_div short-form bench re-run at typ/slow/fast + MC (88 runs, 470 s on 3 jobs); every existing row passes (`check --known-fails` exits 0). Moved by more than 0.5 %: thd 0.083 -> 0.049 % (slow), 0.032 -> 0.028 % (typ); gain 3.6 at slow 3.615 -> 3.584 (the switch's on-resistance is in series with R2; limit 3.528); nominal offset at fast 1.23 -> 1.26 mV; start-up at slow, gain 28.8, 12.2 -> 10.7 ms; the Monte Carlo offset 9.90 mV (was 9.90); the planted faults are all caught (`tests/faults.sh`: 5 passed, SG13G2 minimum switches 3.22 % THD at typ); the block still lays out and routes (`block_views sg13g2`: 0 unrouted). Before | after:

| row | limit | typ | slow | fast | after: typ | slow | fast |
|---|---|---|---|---|---|---|---|
| thd | <= 0.1 % | 0.03246 (+0.0675) | 0.08343 (+0.0166) | 0.02183 (+0.0782) | 0.02782 (+0.0722) | 0.04858 (+0.0514) | 0.02131 (+0.0787) |
| startup | <= 20.0 ms | 5.248 (+14.8) | 10.71 (+9.29) | 2.707 (+17.3) | 5.248 (+14.8) | 10.71 (+9.29) | 2.707 (+17.3) |
| thd_src_100 | <= 0.1 % | 0.06132 (+0.0387) | 0.1373 (-0.0373) FAIL | 0.04212 (+0.0579) | 0.06099 (+0.039) | 0.108 (-0.00799) FAIL | 0.04276 (+0.0572) |
| thd_src_1k | <= 0.1 % | 0.06187 (+0.0381) | 0.1388 (-0.0388) FAIL | 0.04235 (+0.0576) | 0.06161 (+0.0384) | 0.1093 (-0.00934) FAIL | 0.04302 (+0.057) |
| thd_src_10k | <= 0.1 % | 0.08024 (+0.0198) | 0.1687 (-0.0687) FAIL | 0.04931 (+0.0507) | 0.08001 (+0.02) | 0.1502 (-0.0502) FAIL | 0.04983 (+0.0502) |
| thd_src_g28 | <= 0.1 % | 0.02245 (+0.0776) | 0.039 (+0.061) | 0.01758 (+0.0824) | 0.02207 (+0.0779) | 0.03146 (+0.0685) | 0.0177 (+0.0823) |
| noise_rs5k_3p6 | <= 5.5 uVrms | 5.5 (-0.00026) FAIL | 5.425 (+0.0752) | 5.423 (+0.0772) | 5.505 (-0.00483) FAIL | 5.446 (+0.0541) | 5.425 (+0.0755) |
| noise_rs5k_7p2 | <= 5.0 uVrms | 3.859 (+1.14) | 3.814 (+1.19) | 3.802 (+1.2) | 3.861 (+1.14) | 3.82 (+1.18) | 3.803 (+1.2) |
| noise_rs5k_14p4 | <= 5.0 uVrms | 3.022 (+1.98) | 2.976 (+2.02) | 2.983 (+2.02) | 3.022 (+1.98) | 2.977 (+2.02) | 2.983 (+2.02) |
| noise_rs5k_28p8 | <= 5.0 uVrms | 2.679 (+2.32) | 2.629 (+2.37) | 2.649 (+2.35) | 2.679 (+2.32) | 2.63 (+2.37) | 2.649 (+2.35) |
| powerup_rs5k_100u | <= 250.0 ms | - (no figure) | - (no figure) | - (no figure) | - (no figure) | - (no figure) | - (no figure) |
| powerup_rs5k_10m | <= 250.0 ms | - (no figure) | - (no figure) | - (no figure) | - (no figure) | - (no figure) | - (no figure) |
| powerup_kick_100u | <= 10.0 mV | - (no figure) | - (no figure) | 684.5 (-674) FAIL | - (no figure) | - (no figure) | 684.3 (-674) FAIL |
| powerup_kick_10m | <= 10.0 mV | 583.9 (-574) FAIL | - (no figure) | 696.7 (-687) FAIL | 583.8 (-574) FAIL | 535 (-525) FAIL | - (no figure) |
| gainstep_spike_zc | <= 80.0 uV | 570.8 (-491) FAIL | 1115 (-1.04e+03) FAIL | 596.4 (-516) FAIL | 574.5 (-495) FAIL | 1124 (-1.04e+03) FAIL | 616.6 (-537) FAIL |
| gainstep_step_zc | <= 80.0 uV | 546.8 (-467) FAIL | 1064 (-984) FAIL | 571.2 (-491) FAIL | 550.4 (-470) FAIL | 1075 (-995) FAIL | 590.6 (-511) FAIL |
| gainstep_step_pk | <= 80.0 uV | 547.8 (-468) FAIL | 1086 (-1.01e+03) FAIL | 571.3 (-491) FAIL | 551 (-471) FAIL | 1086 (-1.01e+03) FAIL | 590.8 (-511) FAIL |
| gainstep_spike_sil | <= 80.0 uV | 585.6 (-506) FAIL | 1113 (-1.03e+03) FAIL | 638 (-558) FAIL | 588.8 (-509) FAIL | 1117 (-1.04e+03) FAIL | 658.2 (-578) FAIL |
| gainstep_step_sil | <= 80.0 uV | 561.3 (-481) FAIL | 1067 (-987) FAIL | 611.4 (-531) FAIL | 564.3 (-484) FAIL | 1071 (-991) FAIL | 630.8 (-551) FAIL |

## Run time

Wall times per run, measured on this machine while other helpers ran (load 12-24 on 8 cores), short forms:

| bench | SKY130 | SG13G2 |
|---|---|---|
| thd_src100 / 1k / 10k (per gain) | 6-11 / 4-7 / 2-3 s | 39-109 / 29-55 / 11-27 s |
| gainstep_zc / pk / sil | 10-14 s each | 25-135 s each |
| noise with the source (per gain) | 1-2 s | 4-24 s |
| powerup_100u / 10m | 42 s (5 us steps; 126-136 s with four runs at once) | 7-81 s |

Sum over the new runs of one kit (3 corners): SKY130 about 460 s, SG13G2 816 s (after_sg run, 3 jobs), i.e.
about 58 s and 102 s on 8 cores at this load: SKY130 inside the ~90 s budget, SG13G2 over it. The largest shares
on SG13G2 are the three gainstep runs per corner (zero crossing and silence could share one run, the silence after
the tone) and thd_src100 (2 whole periods of 100 Hz plus a quarter). The whole SG13G2 rf_div short set (88 runs,
old and new) took 470 s on 3 jobs.


## Known failures added

`tests/cases/known-fails.txt` gains one block (header line "issue 10 (board branch)"), each line with its measured
value and reason:
- rf_div, both kits: `powerup_kick_*` at every corner (0.53-0.70 V), `powerup_rs5k_10m` where the outputs have not
  settled in the run (SKY130 typ/fast), all SG13G2 `powerup_rs5k_*` (no figure), every `gainstep_*` row
  (SKY130 377-1072 uV, SG13G2 550-1124 uV against 80 uV);
- SG13G2 rf_div: `thd_src_100/1k/10k` at slow (0.108 / 0.109 / 0.150 %), `noise_rs5k_3p6` at typ (5.5048 uVrms,
  5.5003 before the switch change);
- cfia_div on both kits: the new rows it fails (measured for the first time; its mechanisms were not analysed here).
SKY130 rf_div passes `thd_src_*`, `noise_rs5k_*` and `powerup_rs5k_100u` (210-235 ms) at every corner;
`powerup_rs5k_10m` passes at slow by 1.1 ms (248.9 ms) only because the run still settles there.


## After the merge into main (lead)

- **Scope.** The power-up and click rows (`powerup_*`, `gainstep_*`) hold for rf_div alone: `only_for` now names
  kinds that must all match the design (`["rf", "div"]`; a single kind keeps its old meaning). Reason: rf_div is the
  chosen pair (docs/comparison.md); each of these runs is a 260 ms or 5 ms transient per corner, and holding them for
  cfia_div too would take CI past its 60-minute budget on two cores. cfia_div's first measurements of them are in the
  table above. The THD and noise rows with the source still hold for both divider designs.
- **A run that ends unsettled has a value.** A power-up run that reaches its planned end (260 ms short form) with the
  outputs or vref still more than 10 mV off the operating point now reports the run's length as `t_pu_ms`, a lower
  bound above the 250 ms limit, so the row fails with a value that the known-fails list can hold (before: no figure,
  which CI refuses). A run the simulator stops early still gives no figure. The start-up bench does the same with its
  short form lengthened from 20 to 22 ms (longer than that row's 20 ms limit).
- **SG13G2 solver.** The power-up benches now run trapezoidal at reltol 1e-4, then, where that stops at the precharge
  release ("timestep too small" at node `sc`), Gear, then Gear at 20 us steps. All six SG13G2 rf_div runs
  (typ/slow/fast, both ramps) now reach 260 ms: `t_pu_ms` 260 (lower bound), `pu_kick_mv` 531.6-696.6 mV.
