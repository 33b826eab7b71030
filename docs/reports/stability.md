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
