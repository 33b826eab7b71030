# Loop stability of rf_div (issue 10, items 2 and 6a)

Every feedback loop of the block is measured with its loop broken where the DC point stays put (`benches/stb.spice`).
A transient kick bench watches the reference and the outputs with a step fine enough for MHz rings (`benches/kick.spice`).
The SKY130 reference buffer oscillated at 8 MHz. Its nulling resistor is now fixed: phase margin 63-72 deg and gain
margin 17-20 dB at all five corners, with PSRR, noise and every other row as before.

## 1. The oscillation, reproduced

Bench: SKY130 rf_div at typ, gain 7.2, 5 kOhm source, 2 uF coupling capacitor, 1 pF per output. The transient starts
from the DC point (the op deck with the start-up guess) and runs 4 us with a 1 ns maximum step, with no kick:

| window | vref pk-pk | buffer internal node `o1r` pk-pk | outp pk-pk |
|---|---|---|---|
| 0-1 us | 0 | 0 | 0 |
| 1-2 us | 39 mV | 0.375 V | 0.1 mV |
| 2-3 us | 54 mV | 0.463 V | 10.8 mV |
| 3-4 us | 62 mV | 0.493 V | 9.2 mV |

- It grows out of numerical noise from about 1 us and saturates at 62 mV pk-pk on `vref` and 0.49 V pk-pk on `o1r`
  (the first stage's output).
- Frequency from the zero crossings of `vref` after 2 us: **8.1 MHz**.
- The mean of `vref` moves from its DC value 0.6016 V to 0.6077 V. Rectification gives +6 mV.

This agrees with the issue's report (5-15 MHz, 0.49 V on the internal node).

## 2. Method: Tian's loop gain at a break that keeps the DC point

**Break.** Each `*@probe NAME SUBCKT NET DEVICE.PIN` line of a bench names one device terminal. For that bench only,
the CLI (`crates/cli/src/sim.rs`, `probe_netlist`) writes a copy of the netlist in which that terminal moves from NET
onto a new net `stb_NAME`. It puts the bench's `stb_probe` subcircuit between the two halves. The probe holds:
- a 0 V source `Vi` from NET (the driving side, x) to `stb_NAME`;
- a current source `Ii` into x;
- a unity sense of v(x).

The source is 0 V at DC, so the operating point is exactly the unbroken one. The block netlist that layout and LVS read
never holds the probe. A unit test checks that the copy differs from the generated SKY130 netlist only at that one
terminal, plus the probe's instance line. Lines that share a NAME are alternatives for other kits and designs: the
first whose device has NET at that pin is taken, and a bench where none matches stops with an error.

**Loop gain.** Two AC runs per loop, 0.1 Hz-10 GHz:
- run 1: `Vi` ac 1;
- run 2: `Ii` ac 1.

Then T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)), with V = v(x) and I = i(Vi). This is Tian et al., IEEE TCAS-I 48(6),
2001. The break can be bilateral (a gate with its capacitance, a resistor end), and this form still gives the return
ratio.

Check on a loop of known return ratio: an inverting transconductor (1 mS, 100 kOhm || 1 pF) with a 10 k/10 k || 1 pF
feedback divider, broken at the bilateral resistor end. Both the flat netlist and a two-level subcircuit hierarchy gave
T = 8.3333 at DC. At 1 kHz-1 GHz T agreed with the analytic 1 mS * (Zo || Zl) * Zb/Zl to every printed digit, and it
is positive for negative feedback.

**Margins** (`benches/stb.spice`, the same code for every loop):
- **T(0) > 0** (negative feedback). The phase is 0 at DC. The unity-gain frequency is the last fall of |T| through
  0 dB, and PM = 180 - |phase| there. GM = -|T| where the phase first reaches -180 deg or +180 deg. A phase that leads
  through +180 deg while |T| > 1 therefore counts as a negative margin, the same as one that lags through -180.
- **T(0) < 0** (positive at DC). This is the case when the break leaves a local positive loop closed, so the opened
  network has a right-half-plane pole; see the CM loop below. The stable Nyquist plot then circles -1 the other way:
  - the phase is 180 at DC and must lie between 180 and 540 deg at the unity-gain frequency;
  - PM = 180 - |phase - 360|;
  - GM = -|T| where the phase last falls through +180.
- **|T| < 1 at every frequency** (the bias loop). No phase can make the loop oscillate (small-gain theorem). Its figure
  is -max|T| in dB.
- If the phase never reaches its critical value within 10 GHz, GM is -|T| at 10 GHz. That is a lower bound.

**Loops and break points:**

| loop | break (SKY130 / SG13G2) | how |
|---|---|---|
| reference buffer | `cf_ref_div` vref at `XMB1.g` (two-stage buffer) / `XMB2.g` (`ext` follower); `cf_ref_bgr` `XMB1.g` | at the feedback device's gate |
| bias (beta multiplier) | `cf_bias` nb at `XMN2.g` | at the degenerated device's gate: a positive loop by design |
| preamp common mode | `cf_preamp_rf` cms at `XMC2.g` / `XMC1.g`; CFIA: cmc at `XMC1.g` | the CMFB pair's sense input, i.e. the CM feedback path |
| preamp differential | `cf_preamp_rf` xa at `XM1.g` and xb at `XM2.g`; CFIA: fp at `XM2A.g` and fn at `XM2B.g` | a balanced pair of probes, one at each gate of the input pair, driven in antiphase (+1/-1). T is formed from the differential halves v = (va - vb)/2 and i = (ia - ib)/2, i.e. the half-circuit's probe. |

**Conditions.**
- The whole top with the board parts: 2 uF coupling capacitor, 1 pF per output, and on SG13G2 the 2.2 uF on vref.
- The DC state is the start-up run's end state at this corner.
- Gain 3.6 with the 5 kOhm source. That gives the largest feedback factor the microphone side allows ((R1 + Rs)/(R1 + Rs + R2)), so it is the differential loop's worst case.
- All four gains were measured once (tables below). The reference, CM and bias loops move by 1 deg or less and
  0.2 dB between gains, and the differential loop's margin grows with the gain. The rows therefore run at gain 3.6
  only, which keeps the short forms short.

**Limits.**
- PM >= 45 deg. For a second-order loop this keeps closed-loop peaking below about 3 dB and step overshoot below about
  25 %. It is the usual floor held over process, supply and temperature.
- GM >= 10 dB. The loop gain can then grow threefold (device corners, the load vref sees) before the -180 deg point
  reaches unity.
- Bias loop: |T| <= -3 dB at every frequency. The beta multiplier's positive loop must stay below unity. At 0.7 it keeps
  a 40 % spread of the degeneration's gm*R from reaching the runaway point.

## 3. The reference buffer: cause and fix

SKY130 operating point at typ:
- input pair MB1/MB2 (W 800, L 4): 22 uA each, gm1 = 0.54 mS;
- output device MB5: 13.8 uA, gm5 = 0.20 mS, 1/gm5 = 5.1 kOhm;
- Miller capacitor Cc: 10 MIM units of 30x30 um, about 18 pF;
- nulling resistor Rz: xhigh_po 0.35 x 5 um, about 29 kOhm.

**Cause.** Rz was almost six times 1/gm5. The left-half-plane zero 1/(Cc (Rz - 1/gm5)) sat at about 0.4 MHz, below the
output pole. Above it the Miller capacitor acts as a short behind Rz, so the loop gain stays flat near gm1*Rz (about
20 dB) from 0.5 to 3 MHz (red curve below). It then reaches unity only at 15 MHz, where the mirror and output poles
have taken the phase past -180 deg. Result: PM -13.6 deg and GM -2.8 dB at typ, an 8 MHz oscillation.

**Fix** (`designs/rf_div.toml`, `[sky130.dev]`): `ref.rz` L 5 -> 1.2 um, about 6.9 kOhm.
- That is just above 1/gm5, so the zero lies far out in the left half-plane.
- The loop falls at -20 dB/decade through about 3 MHz (blue curve).
- Cc is unchanged. No topology change: `ref_div.rs` is untouched, and no device area is added.

**How Rz and Cc were chosen** (gain 3.6; PSRR at 10 kHz from the psrr bench, before the fix 50.7 / 49.1 / 50.7 dB):

| Rz length (um) | Cc units | PM typ / slow / fast (deg) | GM typ / slow / fast (dB) | PSRR 10 kHz typ / slow / fast (dB) |
|---|---|---|---|---|
| 5 (before) | 10 | -13.6 / -17.4 / -2.3 | -2.8 / -3.3 / -0.5 | 50.7 / 49.1 / 50.7 |
| 2 | 12 | 52.2 / 53.3 / 56.0 | 9.0 / 8.1 / 10.6 | 49.6 / 47.7 / 50.1 |
| 1.5 | 10 | 68.9 / 72.8 / 67.7 | 13.6 / 12.6 / 15.0 | 50.8 / 49.2 / 50.8 |
| **1.2** | **10** | **67.5 / 72.3 / 63.3** | **17.8 / 16.8 / 19.0** | **50.8 / 49.2 / 50.8** |
| 1.2 | 15 | 80.6 / 85.1 / 76.6 | 18.2 / 17.2 / 19.5 | 48.1 / 45.9 / 49.1 |
| 1 | 10 | 55.9 / 60.9 / 51.5 | 21.7 / 21.0 / 22.7 | 50.8 / 49.2 / 50.8 |
| 1 | 20 | 78.0 / 82.4 / 73.4 | 22.9 / 22.0 / 24.1 | 45.9 / 43.5 / 47.5 |
| 0.7 | 20 | - / 48.9 / 39.9 | - / 18.8 / 12.2 | - |

What the sweep shows:
- Too short (0.7 um, below 1/gm5): the zero moves into the right half-plane.
- Too long (2 um and more): the flat loop gain returns.
- 1.2 um sits between the two, with the larger gain margin of the two best lengths.
- A larger Cc buys phase margin but costs PSRR at 10 kHz: -5 dB at twice the capacitor. A likely path, not isolated
  here: vdd reaches vref through the Miller capacitor from the output device's gate. A first commit of this branch used Cc = 20 and Rz = 1 um.
  The PSRR re-run showed that cost, and a later commit replaced it with 1.2 um and the original Cc.
- Doubling the output stage's current (`ref.sink` m 24) also worked, but it costs 14 uA of supply.

![SKY130 reference buffer loop before/after](../img/stab-sky130-ref-bode.png)

The notch near 300 kHz on both curves is the preamp's common-mode loop (section 5) seen through vref. Vref is the
CMFB pair's reference input and the inverting side's R1.

## 4. Figures per loop and corner

### SKY130 rf_div after the fix, gain 3.6, 5 kOhm

| corner | ref PM / GM / UGF | CM PM / GM / UGF | diff PM / GM / UGF | bias -max\|T\| |
|---|---|---|---|---|
| typ | 67.5 deg / 17.8 dB / 2.96 MHz | 19.4 / 12.7 / 308 kHz | 60.6 / 15.2 / 326 kHz | 6.63 dB |
| slow | 72.3 / 16.8 / 2.32 MHz | 25.1 / 19.5 / 230 kHz | 64.3 / 16.5 / 246 kHz | 6.58 |
| fast | 63.3 / 19.0 / 3.55 MHz | 13.6 / 7.9 / 391 kHz | 56.2 / 13.7 / 446 kHz | 6.67 |
| sf | 66.3 / 18.0 / 2.67 MHz | 43.7 / 20.0 / 75 kHz | 61.6 / 15.7 / 315 kHz | 6.50 |
| fs | 65.1 / 19.7 / 2.56 MHz | 17.3 / 10.5 / 300 kHz | 60.5 / 14.9 / 316 kHz | 6.64 |

Before the fix, the same netlist gave:
- at typ / slow / fast: PM -13.6 / -17.5 / -2.4 deg, GM -2.8 / -3.3 / -0.5 dB, unity-gain frequency 14.7 / 12.3 /
  16.2 MHz;
- at sf / fs: PM -11.3 / -4.6 deg;
- the other loops were within 1 deg of the values above.

All four gains, after the fix (PM in deg):

| corner | loop | 3.6 | 7.2 | 14.4 | 28.8 |
|---|---|---|---|---|---|
| typ | ref | 67.5 | 67.4 | 67.5 | 67.6 |
| typ | CM | 19.4 | 19.4 | 19.4 | 19.6 |
| typ | diff | 60.6 | 65.6 | 69.9 | 74.6 |
| slow | ref | 72.3 | 72.1 | 72.2 | 72.2 |
| fast | ref | 63.3 | 63.2 | 63.3 | 63.4 |
| fast | diff | 56.2 | 62.4 | 67.8 | 73.1 |

Two things follow. The reference and CM loops do not depend on the gain. The differential loop's worst case is gain
3.6, whose unity-gain frequency is 326 kHz at typ, against 68 kHz at gain 28.8.

### SG13G2 rf_div, gain 3.6, 5 kOhm (2.2 uF on vref)

| corner | ref PM / GM / UGF | CM PM / GM | diff PM / GM / UGF | bias -max\|T\| |
|---|---|---|---|---|
| typ | 101.0 deg / 128 dB / 1.6 Hz | 101.9 / 30.2 | **18.6 / 5.6** / 400 kHz | 8.35 dB |
| slow | 100.6 / 129 | 108.1 / 31.6 | **27.1 / 7.6** | 8.34 |
| fast | 102.8 / 123 | 95.7 / 28.9 | **11.1 / 3.6** | 8.35 |
| sf | 101.0 / 128 | 104.1 / 30.6 | **20.6 / 6.1** | 8.25 |
| fs | 101.1 / 128 | 103.1 / 30.5 | **19.5 / 5.8** | 8.31 |

The differential loop's PM at typ by gain: 18.6 (3.6), 28.6 (7.2), 39.8 (14.4), 50.0 (28.8) deg. With an ideal source
(0 Ohm) at gain 3.6 it is 25.7 deg at typ and 18.0 deg at fast, so the 5 kOhm source is not the cause.

![SG13G2 differential loop by gain](../img/stab-sg13g2-dm-bode.png)

## 5. Cross-checks of the two loops that fail

The AC response of the closed loop, with no probe, confirms both figures.

**SKY130 CM loop (about 19 deg at typ).** Breaking at the CMFB sense leaves the preamp's own CM path closed. That path
is positive: the output CM goes back to the input pair's gates through R2, and the pair's finite tail resistance turns
that into first-stage CM current. The return ratio therefore starts at T(0) = -208, and the opened network is unstable
on its own. Measured two ways:
- The runaway: the CMFB sense is held at its DC value, i.e. the break's gate half is tied to a source at 0.602 V.
  After a 20 fC kick the output CM moves away exponentially:
  - about x4.5 per 100 us with the fixed netlist;
  - on the netlist before the fix, to the rail (1.19 V) in 200 us.
- The peaking: an AC current into both first-stage outputs (o1a, o1b, in phase) gives a CM output response that peaks
  **15.5 dB above its flat value at 316 kHz**. The same injection in antiphase peaks by 0.5 dB at 200 kHz, which fits
  the differential loop's 61 deg.

**SG13G2 differential loop (18.6 deg).** The closed-loop gain from the source to opi - oni is 8.8 dB in band and peaks
at **18.5 dB at 400 kHz**, +9.7 dB. A 19 deg phase margin predicts about 1/(2 sin(PM/2)) = 3.1, i.e. +9.8 dB. SKY130 at
the same point peaks by 0.4 dB.

**The kick bench cannot see either ring.** The output kicks land behind the output resistors and the 100+ pF output
capacitors, outside both loops. The ring they excite is small, and it decays below the -40 dB row within the watch.
The kick rows are built to catch sustained oscillation (section 6). The margins are the stb rows' job.

## 6. The kick bench

**Kicks.** 200 fC (10 uA for 20 ns), starting from the powered-up DC state:
- into vref at 1 us;
- into both outputs alike at 1 us + W;
- into the outputs in antiphase at 1 us + 2W.

W is 10 us in the full form and 3 us in the short form.

**Figure.** The slope max|dv/dt| in the last microsecond of each watch, against the first microsecond after the kick,
in dB. The slope is used because the preamp's slow tails (its 8 Hz input corner) add peak-to-peak but almost no slope.

**Step.**
- At most 2 ns in the full form: 33 points per period of a 15 MHz ring, the fastest the issue reports.
- At most 3 ns in the short form: 22 points per period.
- The thd and start-up benches take 2-5 us steps, which damp such a ring numerically.

**Planted fault.** The SKY130 netlist before the fix (`--overlay` with `ref.rz` l=5), gain 3.6, with the benches as
committed (short form):

| row | typ | slow | fast |
|---|---|---|---|
| `kick_ref` (<= -40 dB) | +1.96 dB | +4.90 dB | -1.80 dB |
| `stb_ref_pm` (>= 45 deg) | -13.5 deg | -17.4 deg | -2.3 deg |
| `stb_ref_gm` (>= 10 dB) | -2.8 dB | -3.3 dB | -0.5 dB |

Every value **fails**; the vref ring is 64 mV pk-pk. This fault is also planted for `make faults`:
`tests/cases/faults/sky130_ref_rz_long.toml`, where `kick_ref` catches it at typ. SKY130 rf_bgr, which still has the old sizes, fails the same way
in CI: +2.3 / +3.6 / -1.8 dB.

**After the fix** (short form): -107 / -106 / -106 / -115 / -104 dB at typ / slow / fast / sf / fs. The vref ring after
the kick is 0.003 mV pk-pk or less. A sustained oscillation measures about 0 dB and the fixed buffer below -100 dB, so
the -40 dB limit is far from both.

## 7. Rows, known failures, run times

Rows appended to `spec/preamp.toml`; `stb_*` and `kick_*` apply to every design, and every design has a matching probe:
- `stb_ref_pm`, `stb_ref_gm`: reference buffer, >= 45 deg and >= 10 dB;
- `stb_cm_pm`, `stb_cm_gm`: preamp common mode, the same limits;
- `stb_dm_pm`, `stb_dm_gm`: preamp differential, the same limits;
- `stb_bias_gm`: bias loop, >= 3 dB;
- `kick_ref`, `kick_cm`, `kick_dm`: <= -40 dB.

RESULT keys `ugf_*_hz` and `t_*_dc` are printed for the record; no row holds them.

Every row and corner measured (short forms, gain 3.6, 5 kOhm). Ring figures are the kick bench's, in dB:

| kit design | corner | ref PM / GM | CM PM / GM | diff PM / GM | bias | ring ref / CM / diff |
|---|---|---|---|---|---|---|
| sky130 rf_div | typ | 67.5 / 17.8 | 19.4 / 12.7 | 60.6 / 15.2 | 6.6 | -107 / -48 / -50 |
| sky130 rf_div | slow | 72.3 / 16.8 | 25.1 / 19.5 | 64.3 / 16.5 | 6.6 | -106 / -45 / -47 |
| sky130 rf_div | fast | 63.3 / 19.0 | 13.6 / 7.9 | 56.2 / 13.7 | 6.7 | -106 / -56 / -52 |
| sky130 rf_div | sf | 66.3 / 18.0 | 43.7 / 20.0 | 61.6 / 15.7 | 6.5 | -115 / -48 / -49 |
| sky130 rf_div | fs | 65.1 / 19.7 | 17.3 / 10.5 | 60.5 / 14.9 | 6.6 | -104 / -47 / -50 |
| sky130 cfia_div | typ | 27.7 / 3.8 | -28.3 / -32.7 | 51.0 / 16.7 | 6.6 | -94 / -48 / -49 |
| sky130 cfia_div | slow | 24.9 / 3.1 | 11.2 / 63.4 | 50.7 / 19.7 | 6.6 | -88 / -49 / -50 |
| sky130 cfia_div | fast | 44.1 / 5.7 | 36.4 / 13.3 | 46.7 / 14.3 | 6.7 | -104 / -47 / -48 |
| sky130 rf_bgr | typ | -14.1 / -3.0 | 19.6 / 12.9 | 60.0 / 15.3 | 6.6 | 2 / -38 / -38 |
| sky130 rf_bgr | slow | -16.4 / -3.2 | 29.9 / 28.2 | 63.6 / 16.6 | 6.6 | 4 / -30 / -38 |
| sky130 rf_bgr | fast | -2.3 / -0.5 | 13.9 / 8.1 | 55.9 / 13.9 | 6.7 | -2 / -47 / -49 |
| sg13g2 rf_div | typ | 101.0 / 128.1 | 101.9 / 30.2 | 18.6 / 5.6 | 8.4 | -119 / -97 / -50 |
| sg13g2 rf_div | slow | 100.6 / 129.4 | 108.1 / 31.6 | 27.1 / 7.6 | 8.3 | -123 / -91 / -47 |
| sg13g2 rf_div | fast | 102.8 / 123.2 | 95.7 / 28.9 | 11.1 / 3.6 | 8.3 | -106 / -107 / -48 |
| sg13g2 rf_div | sf | 101.0 / 128.4 | 104.1 / 30.6 | 20.6 / 6.1 | 8.3 | -113 / -96 / -49 |
| sg13g2 rf_div | fs | 101.1 / 127.6 | 103.1 / 30.5 | 19.5 / 5.8 | 8.3 | -117 / -96 / -49 |
| sg13g2 cfia_div | typ | 91.9 / 128.2 | 24.3 / 7.7 | 47.6 / 10.2 | 8.4 | -129 / -53 / -49 |
| sg13g2 cfia_div | slow | 91.6 / 129.4 | -31.3 / -64.0 | 54.0 / 11.3 | 8.3 | -126 / -59 / -49 |
| sg13g2 cfia_div | fast | 93.9 / 123.2 | 17.6 / 5.9 | 40.8 / 9.1 | 8.4 | -123 / -48 / -48 |
| sg13g2 rf_bgr | typ | 16.7 / 7.7 | 86.7 / 30.2 | 20.6 / 4.4 | 8.4 | -47 / -64 / -51 |
| sg13g2 rf_bgr | slow | 27.9 / 13.7 | 94.2 / 31.4 | 27.5 / 5.9 | 8.3 | -55 / -78 / -48 |
| sg13g2 rf_bgr | fast | 8.6 / 3.9 | 73.9 / 29.0 | 14.6 / 3.7 | 8.4 | -37 / -63 / -48 |

**What passes.**
- SKY130 rf_div: every reference, differential, bias and kick row, at all five corners.
- SG13G2 rf_div: the reference (its 2.2 uF board capacitor makes it a one-pole loop at 1.6 Hz), CM, bias and kick rows.

**What fails.** Each failure is listed in `tests/cases/known-fails.txt` with its value and reason. None is in the
reference buffer this part owns.
- **SKY130 preamp CM loop**: rf_div and rf_bgr, 14-44 deg, section 5. The fix belongs in `preamp_rf.rs` and the
  preamp sizes, which belong to another part. Candidates: a degenerated or cascoded tail for the input pair, which
  removes the positive CM path; or a lower CMFB gain.
- **SG13G2 preamp differential loop** at gain 3.6 with the 5 kOhm source: rf_div and rf_bgr, 11-27 deg, GM 3.6-7.6 dB.
  It is 50 deg at gain 28.8. The fix is the preamp's compensation (`ota.rz`, `ota.cc`), which belongs to another part.
- **SKY130 rf_bgr and cfia_div buffers**:
  - They keep the sizes that made rf_div oscillate (`ref.rz` l=5, `ref.cc` m=10 in their own design files, outside
    this part).
  - rf_bgr oscillates exactly as rf_div did: kick +2 dB. Its CM and differential kick rows fail with it, from the
    ring on vref.
  - cfia_div has 25-44 deg and does not ring on.
  - The same one-line fix applies to both: `ref.rz` l=1.2.
- **SG13G2 rf_bgr buffer**: its own two-stage sizes give 9-28 deg. The kick is -37 dB at fast.
- **CFIA CM loops**, both kits. At some corners the phase leads through +180 deg while |T| > 1. The bench counts that
  as a negative margin (conditionally stable at best) rather than report a number it cannot defend. The CM kicks
  decay.

**Run times** (short forms; one deck timed alone at a load average of 13 on this shared 8-core machine):
- SG13G2 rf_div, typ: stb 11 s, of which 8 AC runs take about 1.1 s each and parsing 1.6 s; kick 19 s.
- SKY130: stb 2-5 s and kick 10-20 s per corner, measured in the parallel runs.
- Per design and kit, the rows add 3 stb + 3 kick runs at typ/slow/fast. The start-ups they need run anyway.
- That is about 40 CPU-s (SKY130) and 90 CPU-s (SG13G2) per design. On 8 cores, alongside the other benches, it adds
  well under the 60 s per kit asked for.
- Under the heavier load of the parallel runs (load average 20-25), the same decks took up to 68 s (stb) and 88 s
  (kick) on SG13G2.

**Regression of the fix.** SKY130 rf_div, all short-form benches at typ/slow/fast/sf/fs plus the Monte Carlo (91
runs): every old row passes. Before -> after:

| figure | typ | slow | fast |
|---|---|---|---|
| PSRR 10 kHz (dB) | 50.7 -> 50.8 | 49.1 -> 49.2 | 50.7 -> 50.8 |
| PSRR 1 kHz (dB) | 56.4 -> 56.4 | 59.9 -> 59.9 | 52.3 -> 52.3 |
| vref noise (uVrms) | 1.353 -> 1.353 | 1.330 -> 1.330 | 1.428 -> 1.428 |
| input noise at 7.2 (uVrms) | 3.284 -> 3.284 | 3.211 -> 3.210 | 3.234 -> 3.234 |

- idd is 119.9 uA at typ and 160.2 uA at fast.
- The offset MC is 11.5 mV.
- The only failing rows are the new CM rows listed above.

**Layout.** The SKY130 rf_div block regenerated from the fixed description (`block_views`, 0 unrouted) passes DRC
(Magic 0, KLayout 0) and LVS (`signoff/drc.sh`, `signoff/lvs.sh`).

**The issue's THD symptom.** The thd bench's own deck was run by hand with its maximum step cut from 5 us to 10 ns
(typ, gain 7.2, 80 mV at 1 kHz, 2 ms), with no change to the bench file:

| netlist | THD |
|---|---|
| before the fix | 2.03 % (the issue measured 1.4 %) |
| after the fix | 0.0198 %, the same as with the bench's 5 us step |

The transient offset (+23/+41 mV in the issue) is the same oscillation rectified and was not re-run. What is measured
is that the ring behind it is gone: the vref ring after a kick is 0.003 mV pk-pk or less.

## How to reproduce

```
cargo build --release --locked -p ciliafront
target/release/ciliafront sim --short --corner typ,slow,fast --kit sky130 --design designs/rf_div.toml --out build/short --jobs 3 --bench startup,stb,kick
python3 docs/img/stab-plot.py ref docs/img/stab-sky130-ref-bode.png TITLE "before=...stb.dat" "after=...stb.dat"
```

The "before" netlist is the same design with an overlay (`--overlay`):

```
[sky130.dev]
"ref.rz" = {kind = "res_high", w = 0.35, l = 5, m = 1}
```

The tables by gain came from a copy of the spec with `gain = "all"` on these rows (`--spec`).

## 8. The preamp loops below their floor: compensation (issue 10, item 6)

Measured on the stb bench (gain 3.6, 5 kOhm) before and after each change, and on every short-form bench of the kit at
typ/slow/fast with the Monte Carlo (`sim --short --corner typ,slow,fast`), so that no other row moves unseen. PVT
points were run with a local build whose `--corner` check accepts the PVT names (see the end of this section).

### 8.1 SKY130 rf_div: the common-mode loop

**Poles of the loop** (typ operating point; the CMFB amplifier drives the first-stage loads through its diode node):

| node | what sets it | before (hand estimate from the operating point) |
|---|---|---|
| o1a/o1b | first-stage output, Miller Cc to the outputs: dominant, shared with the differential loop | - |
| opi/oni | second-stage output: shared with the differential loop (that loop has 60 deg, so these poles are not the problem) | - |
| cms | the two rsense (R/2 about 0.39 MOhm) against the CMFB pair's gate (cgg 1.57 pF per device), with csense (10x10 um, about 0.2 pF per side) as a feed-forward zero | pole about 0.25 MHz, zero about 1 MHz: 30-35 deg of lag at the 0.31 MHz crossing |
| vcmfb | the CMFB diode MC4 (gm 14.5 uS at 2.2 uA, W/L 1 at L 10, Vsg 0.79 V) against its own gate and both load gates (2 x 200 um^2) | about 0.86 MHz: 20 deg at the crossing |

The last two exist in the CM loop only, which is why the CM loop had 19 deg where the differential loop through the
same amplifier has 60 deg. Lowering the CMFB gain would also lower the DC loop gain that must overpower the preamp's
own positive CM path through the tail (T(0) = -208, section 5); moving the two CM-only poles keeps it.

**Fix** (`designs/rf_div.toml` `[sky130.dev]`, no topology change):
- `cmfb.csense` 10x10 -> 20x20 um (0.8 pF per side): the sense pole and its zero now lie within a factor 1.5 of each
  other (estimated 0.19 and 0.26 MHz) instead of a factor 4.
- `cmfb.load` (MC3/MC4) and `ota.load` (M3/M4) W10 L10 -> W10 L5, the 2:1 mirror ratio kept: half the
  gate area and 1.4x the diode's gm puts the vcmfb pole at about 2.4 MHz (estimate), and the diode's Vsg drops by
  80 mV (measured at sf_m20_1p1).

Sweep (stb bench, PM / GM at typ, slow, fast):

| change | PM typ / slow / fast (deg) | GM typ / slow / fast (dB) |
|---|---|---|
| before | 19.4 / 25.1 / 13.6 | 12.7 / 19.5 / 7.9 |
| csense 20x20 only | 42.3 / 48.6 / 36.5 | 15.5 / 18.2 / 13.9 |
| csense 30x30 only | 46.7 / 54.4 / 41.0 | 13.7 / 16.1 / 12.1 |
| cmfb.in m 15 -> 5 only (smaller sense gate) | 31.8 / 39.2 / 25.0 | 13.5 / 17.8 / 10.1 |
| loads W5 L5 only (same W/L, quarter area) | 31.7 / 33.8 / 28.7 | 23.1 / 25.6 / 21.4 |
| csense 20x20 + loads W5 L5 | 56.5 / 58.6 / 53.7 | 18.4 / 20.0 / 17.8 |
| **csense 20x20 + loads W10 L5 (W/L 2)** | **55.1 / 59.2 / 50.6** | **17.6 / 19.1 / 16.4** |

W/L 2 rather than the same W/L at L 5 was taken because it also cures the PVT point (below); W5 L5 fixes the loop but
not the headroom (sf, 1.1 V, -20 C: offset MC still 67 mV).

**The headroom of `xmc1` is the same root cause.** At sf, 1.1 V, -20 C the CMFB diode's Vsg was 0.94 V, which put
the diode node (cx, vcmfb) at 0.16 V, only 10-13 mV above the pair's common source ct: MC1/MC2 in triode (Vds 10-13 mV
against Vdsat 35 mV), the CM loop's DC gain collapsed (T(0) -22, crossing 57 kHz) and the output CM sat 8 mV off vref.
After: Vsg 0.86 V, Vds of MC1/MC2 69 mV (Vdsat 34 mV), cms - vref 0.5 mV.

| point | CM PM / GM before | after | offset MC (25 samples) before | after | vocm error before | after |
|---|---|---|---|---|---|---|
| sf (27 C, 1.1 V) | 43.7 / 20.0 (T(0) -36) | 54.4 / 19.6 | - | - | 5.09 mV | 0.50 mV |
| fs | 17.3 / 10.5 | 52.9 / 17.3 | - | - | 1.14 mV | 0.95 mV |
| sf_m20_1p1 | 49.0 / 18.0 (T(0) -22) | 53.8 / 20.4 | 100.6 mV | 8.35 mV | 8.10 mV | 0.51 mV |
| fs_60_1p2 | 19.8 / 11.2 | 53.3 / 17.2 | - | - | 2.77 mV | 1.56 mV |

![SKY130 rf_div CM loop before/after](../img/stab-sky130-cm-bode.png)

**Other rows, SKY130 rf_div, before -> after** (short forms, typ / slow / fast; every row passes, none listed):
- input noise at 7.2: 3.284 / 3.210 / 3.234 -> 3.404 / 3.352 / 3.330 uVrms (<= 5.0): +3-5 %, the loads' gm is 1.4x;
- offset Monte Carlo (typ, 25 samples): 5.28 -> 6.93 mV (<= 15), sigma 1.49 -> 2.06 mV (the loads' area halved);
- output CM error: 0.49 / 0.61 / 1.28 -> 0.51 / 0.58 / 0.90 mV (+-20);
- THD at fast 0.049 -> 0.045 %; kick_cm -48.4 / -45.4 / -56.4 -> -49.8 / -47.8 / -53.9 dB (<= -40);
- differential loop 60.6 / 64.3 / 56.2 -> 60.3 / 64.0 / 55.6 deg, reference loop unchanged;
- gains, PSRR, vref noise, idd (119.9 uA typ): within 1 %.

### 8.2 SG13G2 rf_div: the differential loop at gain 3.6

**Cause.** The loop gain (typ) is 41 dB with its dominant pole near 6 kHz, and it should then fall at -20 dB/decade.
Instead it falls at about -27 dB/decade from 100 kHz and reaches -160 deg at the 0.40 MHz crossing. Doubling Cc alone
moved the crossing only from 0.40 to 0.31 MHz and the margin from 18.6 to 27 deg, so the extra pole is not in the
amplifier's Miller pair. It is in the feedback network: the input pair (W 800 L 20, cgg 47 pF per device at typ) loads
the feedback node xa, whose resistance is (R1 + Rs) || R2 = 15 k || 36 k, about 11 kOhm at gain 3.6. That is a pole at
about 0.3 MHz, right at the crossing. Gain 3.6 with the 5 kOhm source has the largest feedback factor and so the
highest crossing; at gain 28.8 the crossing is 68 kHz, well below this pole, which is why that gain had 50 deg.
A lead capacitor across R2 would cancel the pole, but R2 is switched per gain and a fixed capacitor would set a
28 kHz closed-loop pole at gain 28.8 (outside this part anyway). The fix therefore shrinks the pair's gate.

Sweep (stb bench, PM / GM; `in` = `ota.in` per finger x 40 fingers; base Cc = 60x60 m1, Rz = rppd 1x10):

| change | PM typ / fast (deg) | GM typ / fast (dB) | other effect (typ) |
|---|---|---|---|
| before | 18.6 / 11.1 | 5.6 / 3.6 | gain 28.8: 28.22, noise 7.2: 2.755 uVrms |
| Cc m2 | 27.0 / 18.7 | 7.7 / 5.8 | |
| Rz l 40 | 21.3 / 13.6 | 6.9 / 4.7 | |
| in W560 L14 (area / 2) | 32.5 / 23.9 | 8.0 / 6.3 | |
| in W400 L10 (area / 4, same W/L) | 45.2 / 36.5 | 9.6 / 8.0 | |
| in W200 L20 (area / 4, W/L / 4) + Cc m2 + Rz l 40 | 56.7 / 49.8 | 15.2 / 13.4 | noise +21 %, nominal offset 1.1 -> 4.4 mV, offset MC 9.9 -> 12.1 mV |
| in W280 L7 + Rz l 30 (Cc unchanged) | 58.5 / 51.5 | 12.6 / 10.9 | gain 28.8: 28.04, noise +7.5 % |
| in W400 L10 + Cc m2 + Rz l 20 | 56.1 / 48.3 | 12.9 / 11.2 | |
| **in W400 L10 + Cc m2 + Rz l 40** | **60.9 / 53.2** | **15.3 / 13.5** | gain 28.8: 28.11, noise +3.5 %, offset MC 8.4 mV |

**Fix** (`designs/rf_div.toml` `[sg13g2.dev]`):
- `ota.in` W 800 L 20 -> W 400 L 10 (nf 40): the same W/L keeps the pair in weak inversion at the same gm; a quarter of
  the gate moves the feedback-node pole to about 1.2 MHz. The flicker noise grows with 1/(WL), but the input noise
  is mostly the resistors' here: +3.5 %.
- `ota.cc` 60x60 m1 -> m2 (10.8 pF per side): with the pole out of the way, the Miller capacitor sets the crossing again
  (0.40 MHz typ, 0.54 MHz fast) below the output-side poles.
- `ota.rz` rppd 1x10 -> 1x40 (about 10 kOhm against 1/gm(M5) = 4.4 kOhm): the nulling zero moves from the right
  half-plane (about 16 MHz) into the left half-plane (about 2.5 MHz), +5 deg at the crossing.
- Second-stage current unchanged (idd 79.5 -> 78.8 uA typ). Added MIM: 2 x 3600 um^2.

![SG13G2 rf_div differential loop before/after](../img/stab-sg13g2-dm-after-bode.png)

| corner | DM PM before | after | DM GM before | after | crossing after |
|---|---|---|---|---|---|
| typ | 18.6 | 60.9 | 5.6 | 15.3 | 0.40 MHz |
| slow | 27.1 | 66.9 | 7.6 | 17.3 | - |
| fast | 11.1 | 53.2 | 3.6 | 13.5 | 0.54 MHz |

The CM loop moves 102 / 108 / 96 -> 122 / 128 / 115 deg, GM 30.2 / 31.6 / 28.9 -> 27.4 / 28.4 / 26.6 dB.

**Other rows, SG13G2 rf_div, before -> after** (typ / slow / fast; every row passes, none listed):
- gain 28.8: 28.22 / 28.29 / 28.27 -> 28.11 / 28.17 / 28.16 (27.648 .. 29.952; margin 0.46 at typ, was 0.58):
  shorter L means more drain conductance in the pair, 0.4 % less loop gain at 1 kHz;
- gain 7.2: 7.116 / 7.167 / 7.118 -> 7.097 / 7.145 / 7.101 (>= 7.056; margin 0.041 at typ, was 0.060);
- input noise at 7.2: 2.755 / 2.700 / 2.722 -> 2.851 / 2.792 / 2.818 uVrms (<= 5.0);
- THD: 0.0325 / 0.0834 / 0.0218 -> 0.0371 / 0.0865 / 0.0263 % (<= 0.1; slow margin 0.0135, was 0.0166);
- offset Monte Carlo (typ): 9.90 -> 8.36 mV (<= 15); nominal 1.1 / 2.1 / 1.2 -> 0.5 / 0.1 / 0.1 mV;
- aa_corner (worst at gain 28.8): 98 / 74 / 137 -> 63 / 49 / 82 kHz (>= 30 kHz): the amplifier's own closed-loop
  band at gain 28.8 now adds to the output RC; aa_atten 33.6 / 37.5 / 29.1 -> 29.4 / 33.9 / 24.5 dB (>= 10; worst at gain 3.6, whose loop now reaches further);
- flatness (worst): 0.050 / 0.072 / 0.034 -> 0.059 / 0.094 / 0.035 dB (<= 0.5);
- PSRR, vref noise, start-up, idd: within 1.5 %; kick_dm -49.6 / -46.8 / -48.3 -> -47.6 / -47.3 / -48.1 dB (<= -40).

### 8.3 rf_bgr and cfia_div

**SKY130 rf_bgr, `ref.rz` l 5 -> 1.2 (committed).** The buffer's loop: PM -14.1 / -16.4 / -2.3 -> 67.2 / 71.8 / 62.6
deg, GM -3.0 / -3.2 / -0.5 -> 17.6 / 16.6 / 19.1 dB; kick_ref +2.3 / +3.6 / -1.8 -> -107.5 / -112.1 / -106.4 dB, and the
CM and differential kicks that carried the 8 MHz ring pass (-48.3 / -46.3 / -56.0 and -49.8 / -47.5 / -51.8 dB). Every
other row as before; the thd, bgr_tc, bgr_line and bgr_vdd_min (slow) known fails within their tolerance.

**SKY130 rf_bgr, the CM loop: not applied.** rf_div's CM fix (csense 20x20, loads and CMFB diodes W10 L5) clears
rf_bgr's CM rows as well (PM 55.1 / 58.4 / 50.6 deg, GM >= 16.6 dB), and every row of the design is as before but one:
`bgr_vdd_min` at fast reads 1.14 V instead of 0.86 V (<= 1.0). Its sweep (vref against VDD, from the corner's supply
down) holds vref at 0.6189-0.6190 V from 1.4 V to 0.98 V, identical to 4 digits with and without the change, except
at two isolated points where the whole-top DC sweep jumps to another DC state (1.117 V at VDD 1.12 V, 0.852 V at
1.02 V) and returns at the next point. This is the DC-state jumping docs/reports/bgr.md already describes for this
bench; with only the csense/load change and the old Rz the first jump lands at 1.02 V (vdd_min 1.02 V). Since it turns
a passing row to a failing one, rf_bgr keeps its old CM sizes and its CM rows stay listed. The bench needs a
continuation-free minimum-supply search (one op per supply from the start-up state, as its TC loop already does);
that belongs to the bgr part.

**SKY130 cfia_div, `ref.rz` l 5 -> 1.2: not applied.** The buffer's loop goes from 27.7 / 24.9 / 44.1 deg to
64.8 / 63.8 / 65.9 deg (GM 21.6 / 20.8 / 22.4 dB), but with it the typ start-up at gain 7.2 ends latched (outp 1.187 V,
outn 8 mV after 20 ms): the CFIA's own CM loop (-28 deg at typ, T(0) = +349, listed; preamp_cfia.rs) is the likely
cause, since only that one start-up of twelve changes. Nine rows would fail (gain_7p2, thd, noise_7p2, offset, PSRR,
start-up at typ). The buffer's rows stay listed with the measured fix in their reason.

**SG13G2 rf_bgr, the differential loop: not applied.** rf_div's fix (ota.in W400 L10, ota.cc m2, ota.rz l40) in
rf_bgr's `[sg13g2.dev]` gives DM PM 67.0 / 71.1 / 62.0 deg (GM 13.0 / 14.9 / 4.1 dB: the fast GM fails). With it,
rf_bgr's own buffer, marginal already (9-28 deg, listed), rings harder: kick_ref typ -46.6 -> -35.1 dB, kick_dm fast
-47.6 -> -15.9 dB, kick_cm fast -63.2 -> -28.6 dB, stb_ref_gm slow 9.4 dB; gain_7p2 typ 7.047 (< 7.056) and the typ
bgr_ramp loses its value. The preamp loads vref through R1, so the buffer sees a different load. The buffer needs
compensating first. rf_bgr keeps its SG13G2 sizes.

**SG13G2 rf_bgr's buffer: tried, not applied.** stb bench, PM / GM typ and fast: before 16.7 / 7.7 and 8.6 / 3.9;
`ref.rz` rppd l 20 -> 40: 35.0 / 12.7 and 25.7 / 10.3; l 80: 37.5 / 9.3 and 30.4 / 8.0; l 160: 15.7 / 5.4 and
11.9 / 4.1; l 50 with `ref.cc` 40x40 m 15: 52.9 / 12.4 and 43.2 / 11.0; l 50 with m 20: 61.3 / 12.7 and 51.0 / 11.4
(slow 73.5 deg), kick_ref fast -37.4 -> -67.8 dB. The full short form of that last one fails elsewhere: PSRR at 10 kHz
39.6 / 38.4 -> 35.4 / 33.3 dB at typ / slow (listed, now worse than their tolerance) and 37.5 dB at fast (new), the
slow start-up loses its value, and the differential loop loses 3 deg. Twice the Miller capacitor couples the supply
into vref as on SKY130 (section 3), and doubles a 24 pF MIM array. Left for the bgr part with these figures.

### 8.4 PVT points (SKY130 rf_div, short forms, 25-sample Monte Carlo screen at sf_m20_1p1)

| point | row | before | after | limit |
|---|---|---|---|---|
| sf_m20_1p1 | offset MC screen (25 samples) | 100.6 mV (sigma 26.5) | 8.35 mV (sigma 2.52) | <= 15 |
| sf_m20_1p1 | offset, nominal / vocm error | 12.7 / 8.1 mV | 0.80 / 0.51 mV | 15 / +-20 |
| sf_m20_1p1 | CM PM / GM | 49.0 / 18.0 (T(0) -22, 57 kHz) | 53.8 / 20.4 (T(0) -165, 0.29 MHz) | 45 / 10 |
| fs_60_1p2 | gain 7.2 | 7.044 | 7.078 | >= 7.056: now passes |
| fs_60_1p2 | gain 28.8 | 27.87 | 28.11 | >= 27.648 |
| fs_60_1p2 | THD | 0.141 % | 0.126 % | <= 0.1: still fails |
| fs_60_1p2 | PSRR 1 kHz | 48.0 dB | 48.0 dB | >= 50: still fails (reference path, untouched) |
| fs_60_1p2 | vref noise | 1.589 uVrms | 1.589 uVrms | <= 1.5: still fails (reference, untouched) |
| fs_60_1p2 | CM PM / GM | 19.8 / 11.2 | 53.3 / 17.2 | 45 / 10 |

The 200-sample Monte Carlo at the worst point and the whole 45-point grid were not re-run (`make pvt`). The points were
run with a local build of the CLI: on main, `sim --corner` accepts only the classic five corners
(`crates/cli/src/main.rs`, the `--corner` check calls `Kit::corner`, not `Kit::any_corner`), so `--corner pvt` and
`--corner sf_m20_1p1` are refused and `make pvt` cannot run. One-word fix (`any_corner`, and let `pvt` through);
outside this part, not committed.

### 8.5 What the known-fails list holds now

Removed (the rows pass): SKY130 rf_div stb_cm_pm typ/slow/fast, stb_cm_gm fast; SG13G2 rf_div stb_dm_pm and
stb_dm_gm typ/slow/fast; SKY130 rf_bgr stb_ref_pm/gm typ/slow/fast, kick_ref typ/slow/fast, kick_cm and kick_dm
typ/slow (23 lines).

Still listed, reason rewritten with what was measured (values unchanged):
- SKY130 rf_bgr stb_cm_* (19.4 / 29.9 / 13.6 deg, GM 7.9 dB at fast): the fix works, and the bgr_dc sweep artifact
  above holds it back.
- SKY130 cfia_div stb_ref_* (27.7 / 24.9 / 44.1 deg): the fix works, and the CFIA CM latch at start-up holds it back.
- SG13G2 rf_bgr stb_dm_*: the fix works on the loop, and rf_bgr's own buffer holds it back.

Untouched: the CFIA CM loops (both kits), SG13G2 rf_bgr's buffer (tried, above), every bgr/CFIA row of issue 3.

### 8.6 Run times (shared machine, load average 4-11, `--jobs 3`)

- SKY130 rf_div, every short-form bench at typ/slow/fast + Monte Carlo (55 runs): 18-25 s. stb alone with its
  start-ups: 7 s for three corners.
- SG13G2 rf_div, the same (55 runs): 102-107 s. stb alone: 8-11 s per corner.
- SKY130 rf_bgr 69-84 s, cfia_div 89-94 s; SG13G2 rf_bgr 252-469 s (64 runs).
- SKY130 rf_div at fs_60_1p2 + sf_m20_1p1 with the 25-sample screen: 31-35 s.

### 8.7 How to reproduce

```
cargo build --release --locked -p ciliafront
target/release/ciliafront sim --short --corner typ,slow,fast --kit sky130 --design designs/rf_div.toml --out build/short --jobs 3
target/release/ciliafront check --kit sky130 --design designs/rf_div.toml --out build/short --known-fails tests/cases/known-fails.txt
# the same with --kit sg13g2; "before" is main's designs/rf_div.toml (or an --overlay with the old sizes)
python3 docs/img/stab-plot.py dm docs/img/stab-sg13g2-dm-after-bode.png TITLE "before typ=...stb.dat" "after typ=...stb.dat"
```

The SKY130 CM plot shows the phase minus 360 deg (T(0) < 0, so the critical phase is -180 deg there as for the other
loops): `awk '{ $12 = $12 - 360; print }' stb_g3.6_r5000.stb.dat`, then `stab-plot.py cm`.
