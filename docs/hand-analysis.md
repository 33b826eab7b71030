# ciliafront milestone 1: hand analysis of the specification table

This document confirms or revises every limit in `spec/preamp.toml`. Section numbers match the `revised` fields of the table.
Inputs used: the brief (`../shared/BRIEF.md`), paper 000 (resistive-feedback hearing-aid preamp: Table 1, Table 2, eq. 5),
paper 001 (current-feedback instrumentation amplifier), and the kit notes (`../shared/kits/sky130.md`, `sg13g2.md`).
Where a figure here comes from a simulation I ran during this analysis, it says "simulated" and gives the deck's setup
(ngspice-45, the kits' own model libraries). Anything else is arithmetic from the numbers quoted.

Constants: 4kT = 1.657e-20 J at 300 K; k = 1.381e-23 J/K; band B = 10 kHz - 100 Hz = 9.9 kHz, sqrt(B) = 99.5 rtHz;
Ut = 25.9 mV (27 C), 21.8 mV (-20 C). G = R2/R1, R1 = 10 kOhm. Noise gain of the resistive stage NG = (1+G)/G
referred to the input. 80 mV peak in -> 576 mV peak differential out at G = 7.2, 288 mV per side about the output CM.

---

## Proposed revisions (for the lead, before the table is fixed)

Nothing in `spec/preamp.toml` was edited. This section is also saved as `/work/scratch/SPEC_REVISIONS.md`. Rows not
listed here are confirmed (summary table after this section).

| # | row | draft | proposed | reason (arithmetic in the section) |
|---|---|---|---|---|
| P1 | gain_14p4 | 14.112-14.688 (+/-2 %) | **13.968-14.832 (+/-3 %)** | sec. 2: loop-gain error (1+G)/A0 = 15.4/1000 = 1.54 % at A0 = 60 dB, the most a non-cascoded output stage gives at 1.1 V / ss / -20 C (sec. 11), plus 0.9 % ratio mismatch (3 sigma) plus 0.1 % switch: 2.5 % worst case |
| P2 | gain_28p8 | 28.224-29.376 (+/-2 %) | **27.648-29.952 (+/-4 %)** | sec. 2: 29.8/1000 = 2.98 % + 0.9 % + 0.05 % = 3.9 %. Paper 000: the absolute gain matters little in a hearing aid (the DSP sets the level). +/-2 % would need A0 >= 71 dB at the slow corner |
| P3 | gain_7p2_rs5k | 4.32-5.28 | **4.32-7.344** (max = the ideal-source maximum) | sec. 2/12: 4.8 = R2/(R1+5k) is a property of the resistive input (10 kOhm input resistance). The CFIA has a gate input (>= 10 MOhm bias resistor), so its gain with 5 kOhm is 7.2 and it would fail a max of 5.28 for being better. The row bounds the loss; the min stays |
| P4 | aa_atten | >= 15 dB | **>= 10 dB** (or keep 15 dB and switch the output capacitor with the gain) | sec. 3: single-stage OTA with one output C: fc = GBW/(1+G), fc(3.6)/fc(28.8) = 29.8/4.6 = 6.48. aa_corner >= 30 kHz at 28.8 together with >= 15 dB at 1.024 MHz (fc <= 185 kHz at 3.6) allows only 185/30 = 6.17 with zero process spread; with GBW spread +/-25 %, fc(3.6) reaches 324 kHz -> 10.4 dB. What the attenuation buys: folded white noise = 0.165 of the in-band white power at fc = 324 kHz -> +0.07 dB on the 5 uVrms total |
| P5 | startup | <= 20 ms | **keep 20 ms only if the block precharges the input node and the reference filter at power-up; otherwise <= 250 ms** | sec. 10: the bench charges the 2 uF coupling capacitor from 0 V through R1: tau = 2 uF x 10 kOhm = 20 ms; 10 mV at the output of gain 7.2 after a 0.6 V step needs tau x ln(7.2 x 0.6 / 0.01) = 6.1 tau = 121 ms, longer while the output clips (tau = Cc(R1+R2) = 164 ms). The reference filter that PSRR and noise need (sec. 7/8, ~1 GOhm x 100 pF, tau = 0.1 s) also needs a power-up bypass |
| P6 | offset, check plan (the limit stays) | planted fault "feedback resistor mis-sized on one side" must fail `offset` | **for the resistive-feedback preamp this fault cannot fail offset; it fails the gain rows. Keep the offset fault for the CFIA** | sec. 6: with the signal input AC-coupled and MOS-gate amplifier inputs, the signal-side R1/R2 carry no DC current. DC solution: vod = Vos x 2(1+Gb)/(2+Gb) - (vocm - vref) x 2Gb/(2+Gb), Gb = reference-side R2/R1 only. A 10 % mis-size of the signal-side R2 changes the offset by exactly 0; of the reference-side R2 by 0.19 mV at a 6 mV CM error (9.39 -> 9.58 mV). The same fault moves the 1 kHz gain at 7.2 by +5.4 % (signal side) or +4.2 % (reference side): fails +/-2 %. In the CFIA with the degeneration split in two legs to the tail, a one-sided mis-size gives offset Delta R x I_leg |

### Alarming findings (design risks, not limit changes)
- **A1 SKY130 gain switches at 1.1 V / ss / -20 C (sec. 4, simulated):** a CMOS transmission gate (nfet_01v8_lvt
  W=10/L=0.15 in parallel with pfet_01v8_lvt W=10/L=0.35) has ron = 46 kOhm at 0.60 V and 114 kOhm at 0.55 V
  (tt / 27 C / 1.2 V: 3.7 kOhm). 280 Ohm would need W ~ 4 mm per device. A plain TG cannot be the SKY130 gain switch.
  Working option (simulated): nfet_01v8_lvt W=10/L=0.15 with its gate boosted to 1.8 V: 120 Ohm at 0.6 V (ss, -20 C),
  110-134 Ohm over 0.55-0.65 V, off 144 GOhm (two devices, ff, 60 C). The native nfet_03v3_nvt (291 Ohm at W=10/L=0.5)
  is too leaky when off at ff/60 C (24-55 kOhm at Vgs = -0.3 V). IHP: TG W=150 um each at L=0.13: 270 Ohm on
  (ss, -20 C, 1.1 V, 0.6 V), 1.15 GOhm off (ff, 60 C, 1.4 V): workable.
- **A2 SKY130 input-pair headroom:** an NMOS lvt pair in weak inversion needs Vgs ~0.48-0.50 V (ss, -20 C) + tail 4 Ut
  = 0.09 V + body effect ~0.02 V = 0.59 V of input CM; the divider gives 0.55 V at 1.1 V, and gain 3.6 at full swing
  moves the input CM by -63 mV. PMOS input is impossible (|Vth| lvt 0.63-0.71 V cold). Needs the pair's body tied to
  its source (deep n-well), forward body bias, or a tail-less pseudo-differential pair. IHP: NMOS pair fits (0.40 V).
- **A3 CFIA at 1.1 V:** the feedback transconductor takes each output at 0.26-0.84 V; an NMOS pair's sources would have
  to sit below 0 V. It must take an attenuated output (/3 to /4), which multiplies its noise by the attenuation:
  the CFIA then misses 5 uVrms unless its input-device area grows ~9x, or it chops (sec. 12).
- **A4 Reference PSRR:** vref ripple enters the reference-side R1 as a differential input 1:1; a plain divider passes
  vdd/2 -> PSRR 6 dB. 50 dB at 1 kHz needs a filter with fc <= ~2 Hz after the divider (~1 GOhm pseudo-resistor,
  ~100 pF) and a buffer with PSRR >= 56 dB at 1 kHz and >= 46 dB at 10 kHz. psrr_10k (40 dB) is at risk on both kits.
- **A5 IHP MIM budget:** two single-ended 134 pF output capacitors = 179,000 um^2, above the kit's recommended
  174,800 um^2 chip total. Use one differential capacitor (67 pF, 45,000 um^2) plus small CM capacitors.

### Row verdicts at a glance

| row | brief | paper | draft limit | this analysis | sec. |
|---|---|---|---|---|---|
| gain_3p6 | 3.6 | 3.6 | +/-2 % | confirm (worst 1.8 %) | 2 |
| gain_7p2 | 7.2 | 7.2 | +/-2 % | confirm (worst 1.9 %) | 2 |
| gain_14p4 | 14.4 | 14.4 | +/-2 % | **+/-3 %** (P1) | 2 |
| gain_28p8 | 28.8 | 28.8 | +/-2 % | **+/-4 %** (P2) | 2 |
| gain_7p2_rs5k | - | 4.8 | 4.32-5.28 | **4.32-7.344** (P3) | 2, 12 |
| flatness | 100 Hz-10 kHz | 10 kHz | <= 0.5 dB | confirm (0.45 + 0.03 dB) | 3 |
| aa_corner | output C | 80-300 kHz | >= 30 kHz | confirm | 3 |
| aa_atten | output C | UGF ~800 kHz | >= 15 dB | **>= 10 dB** (P4) | 3 |
| thd | 80 mV 1 kHz G 7.2 | 0.05 % | <= 0.1 % peak | confirm, 80 mV = peak | 4 |
| noise_3p6 | input noise | 4 uVrms | <= 5.5 uVrms | confirm (5.5 at the budget) | 5 |
| noise_7p2/14p4/28p8 | input noise | 4 uVrms | <= 5.0 uVrms | confirm (5.0 / 4.75 / 4.64) | 5 |
| offset | output offset | ~10 mV per 1 % CM | <= 15 mV | confirm limit; fault plan P6 | 6 |
| psrr_1k / psrr_10k | PSRR | - | >= 50 / 40 dB | confirm, at risk (A4) | 7 |
| idd | <= 170 uA | 166 uA | <= 170 uA | confirm (125 uA nominal target) | 1 |
| vocm | - | eq. 5 | +/-20 mV | confirm (ADC window; offset binds at 6.6 mV) | 6 |
| vref | 0.6 V | 0.6 V | 0.57-0.63 V | confirm | 8 |
| vref_mid | mid-rail | VDD/2 | 0.49-0.51 | confirm | 8 |
| vref_noise | - | low-noise | <= 1.5 uVrms | confirm (needs filter + low-noise buffer) | 8 |
| supply | 1.1-1.4 V | 1.2 V | 1.1-1.4 V | confirm | 11 |
| temp | - | above room | -20..+60 C | confirm | 9 |
| startup | - | - | <= 20 ms | **conditional** (P5) | 10 |

---

## 1. Current budget (row `idd`, limit 170 uA: brief 170 uA, paper 166 uA; confirmed)

Resistive-feedback preamp with divider reference, per block, nominal (tt, 27 C, 1.2 V):

| block | branch currents | uA |
|---|---|---|
| preamp OTA (current-mirror OTA, B = 1) | input tail 2 x 20 + output branches 2 x 20 | 80 |
| CMFB | error pair 2 x 4 + its bias 2 | 10 |
| reference | divider 2 x 500 kOhm at 1.2 V: 1.2 (1.4 at 1.4 V) + unity-gain buffer 10 + 10 | 21.4 |
| bias | constant-gm core 2 x 4, start-up 0.5, distribution 1.5 | 10 |
| switch drivers | IHP: static CMOS inverters, leakage < 0.1. SKY130: ring oscillator + charge pump for the 1.8 V gate rail (A1) ~3 | 0.1 / 3 |
| total | | 121.5 / 124.4 |

The bias current of a constant-gm cell in weak inversion is I = n Ut ln(K) / R: it rises with T/R. Fast corner
(60 C, resistor -15 %): 333/300 x 1/0.85 = 1.31 -> 124.4 x 1.31 = 163 uA, 7 uA below 170 uA. The nominal design
target is therefore **<= 125 uA**, not 170 uA.
- Bandgap variant: core 2 x 2 uA + op amp 4 uA = 8 uA replaces the 1.4 uA divider; the buffer stays. If the
  bandgap's PTAT current also serves as the bias (dropping the constant-gm cell), 124.4 - 1.4 + 8 - 10 = 121 uA; with a
  separate bias 131 uA -> 172 uA at the fast corner: over. The bandgap must double as the bias generator.
- CFIA: two transconductors (input and feedback, 2 x 15 uA each) plus the output stage 2 x 15 = 90 uA; with CMFB,
  reference and bias, 134 uA -> 176 uA at the fast corner: over unless the transconductors share bias (sec. 12).
- Power: 170 uA x 1.2 V = 204 uW (paper: 200 uW).

## 2. Gain accuracy (rows gain_3p6 .. gain_28p8, gain_7p2_rs5k)

Brief: 3.6/7.2/14.4/28.8 nominal, no tolerance. Paper: same nominals, gain "not important in absolute value".

Closed-loop gain of the resistive stage: G' = (R2/R1) / (1 + (1+G)/A0) x (1 + ron/R2).

**Ratio matching of unit segments.** R2/R1 from the same resistor type and width in unit segments.
- SKY130 res_xhigh_po: mismatch sigma(R)/R = 4.64 %um / sqrt(W L) (`sw_mm_sky130_fd_pr__res_xhigh_po` = 4.64e-2 in
  the kit's model card). A unit of 2 kOhm = 1 square at W = L = 8 um (64 um^2) has sigma 0.58 %.
  R1 = 5 units: 0.26 %; R2 at 7.2 = 36 units: 0.10 %; ratio sigma = 0.28 %, 3 sigma = 0.83 %.
  (Units of W = L = 2 um would give 2.3 % per unit and 1.1 % ratio sigma: too coarse.)
- IHP rppd: smm_rsh = 1.5 in the kit's mismatch model; I simulated two rppd W=2 L=20 um in a divider, 40 fixed-seed
  runs: sigma(V) = 0.83 mV of 0.5 V -> sigma(R)/R = 0.235 % at 40 um^2 -> A_R = 1.49 %um (so smm_rsh is per um).
  R1 = 38.5 squares at W = 2 um (154 um^2): 0.12 %; ratio 3 sigma <= 0.4 %.
- Budget taken: 0.9 % (3 sigma) for the ratio on both kits.

**Loop gain.** The output stage cannot be cascoded at 1.1 V (sec. 11): A0 ~ 55-60 dB for a current-mirror OTA with a
positive-feedback first-stage load (the paper's Fig. 5 approach). Error (1+G)/A0:

| A0 | 3.6 | 7.2 | 14.4 | 28.8 |
|---|---|---|---|---|
| 57 dB | 0.65 % | 1.16 % | 2.18 % | 4.21 % |
| 60 dB | 0.46 % | 0.82 % | 1.54 % | 2.98 % |
| 66 dB | 0.23 % | 0.41 % | 0.77 % | 1.49 % |
| 72 dB | 0.12 % | 0.21 % | 0.39 % | 0.75 % |

At 1 kHz the loop gain is complex (single-stage with its pole set by the output C); the quadrature part changes |G'|
only in second order ((1+G) f / GBW)^2 / 2 < 0.01 %.

**Switch on-resistance** in series with the selected R2 leg: ron/R2. With ron <= 60 Ohm (SKY130 boosted NMOS W = 20 um)
or <= 135 Ohm (IHP TG W = 300 um, or 270 Ohm at W = 150 um) against R2 = 36 kOhm: 0.17-0.75 % at 3.6, halving per
step. Budget: 0.4 % at 3.6, 0.2 % at 7.2, 0.1 % at 14.4, 0.05 % at 28.8. It has the opposite sign to the loop-gain error.

**Worst-case sum** (linear): 3.6: 0.9 + 0.46 + 0.4 = 1.76 %; 7.2: 0.9 + 0.82 + 0.2 = 1.92 %; 14.4: 0.9 + 1.54 + 0.1 =
2.54 %; 28.8: 0.9 + 2.98 + 0.05 = 3.93 %. Confirms +/-2 % at 3.6 and 7.2 (margin 0.1-0.2 %: A0 must hold 60 dB at ss/-20 C);
**proposes +/-3 % at 14.4 and +/-4 % at 28.8** (P1, P2).

**5 kOhm source (gain_7p2_rs5k).** Nominal R2/(R1 + Rs) = 72/15 = 4.8 (paper Table 1: 4.8). R1, R2 move together with
the sheet corner against the fixed 5 kOhm:
- SKY130 xhigh_po corners 1700-2300 Ohm/sq (+/-15 %, kit `corner_factor` +/-300): 61.2/13.5 = 4.53 (-5.6 %),
  82.8/16.5 = 5.02 (+4.5 %).
- IHP rppd 234-286 Ohm/sq (+/-10 %): 64.8/14 = 4.63 (-3.6 %), 79.2/16 = 4.95 (+3.1 %).
- Temperature: rppd +170 ppm/K x 40 K = 0.7 %. xhigh_po: the card intends -2.47e-3/K (+/-10 % over the range) but
  ngspice drops it (kit note), so simulation shows none of it; silicon would move the gain -/+4.5 % more.
- Plus loop gain 0.8 %: worst -6.4 % / +5.3 %: the +/-10 % window (4.32-5.28) holds for the resistive preamp.
- The CFIA has no 10 kOhm input resistance: its gain with a 5 kOhm source is 7.2 +/-2 %. **P3**: max 7.344.

## 3. Band and anti-alias (rows flatness, aa_corner, aa_atten)

Brief: band 100 Hz-10 kHz, the output capacitor limits the band. Paper: 300 pF at the output, f3dB 300 kHz (7.2),
80 kHz (28.8), unity-gain ~800 kHz. Chosen delta-sigma rate: 1.024 MHz (OSR = 1.024 MHz / (2 x 10 kHz) = 51).

Single-stage OTA loaded by C: f3dB = GBW / (1+G), GBW = gm / (2 pi C). Paper check: 300 kHz x 8.2 = 2.46 MHz;
80 kHz x 29.8 = 2.38 MHz: constant GBW ~2.4 MHz, as the model says.

- **flatness <= 0.5 dB (confirm).** Loss at 10 kHz re 1 kHz of a first-order corner fc:
  10 log((1 + (10k/fc)^2)/(1 + (1k/fc)^2)) = 0.45 dB at fc = 30 kHz. Low end: Cc = 2 uF with R1 = 10 kOhm,
  corner 8 Hz: 10 log(1 + (8/100)^2) = 0.027 dB at 100 Hz. Total 0.48 dB at fc = 30 kHz.
- **aa_corner >= 30 kHz (confirm)** is what the 0.5 dB edge needs; it binds at gain 28.8 at the slow corner.
  Design: fc(28.8) >= 40 kHz nominal so the slow corner (GBW -25 %) keeps 30 kHz: GBW >= 40 kHz x 29.8 = 1.19 MHz.
  With gm ~1 mS: C = 1 mS / (2 pi x 1.19 MHz) = 134 pF per side to ground, or 67 pF between the outputs.
- **aa_atten >= 15 dB: not reachable, P4.** 15 dB at 1.024 MHz needs fc <= 1.024 MHz / sqrt(10^1.5 - 1) = 185 kHz at
  every gain. fc(3.6) = fc(28.8) x 29.8/4.6 = 6.48 fc(28.8) >= 194 kHz even at nominal GBW (14.6 dB), and 324 kHz at
  the fast corner (GBW +25 % while the slow corner sets fc(28.8) = 30 kHz): 10.4 dB.
  What is needed: everything within 10 kHz of k x 1.024 MHz folds into the band. With a first-order roll-off the
  folded share of the white noise is sum_k (fc/(k fs))^2 = (fc/fs)^2 pi^2/6 = 0.165 at fc = 324 kHz. The white part
  of the input noise is ~sqrt(19.4^2 + 9^2) nV x 99.5 = 2.1 uVrms, so the fold adds 0.165 x 2.1^2 = 0.73 uV^2 to 25 uV^2:
  5.00 -> 5.07 uVrms (+0.07 dB). Tones near 1.024 MHz at the microphone are attenuated 10 dB more by the preamp and
  by the modulator's own decimation filter. **10 dB is the engineering figure.** The alternative keeps 15 dB by switching
  the output capacitor with the gain (C at 3.6 = 6.5x C at 28.8): more MIM area, which IHP cannot spare (A5).

## 4. THD at 80 mV, 1 kHz, gain 7.2 (row thd, <= 0.1 %; brief: no figure, paper 0.05 %; confirmed)

**80 mV is read as peak.** Paper 000: "the maximum output of a hearing-aid microphone is about 80 mV", the DC
simulation (Fig. 6) spans -100 mV < vin < +100 mV with "maximum output 720 mV" = 7.2 x 100 mV, i.e. a peak figure.
Read as rms, 80 mV would be 113 mV peak -> 815 mV peak differential, 407 mV per side: at 1.1 V with a 0.55 V CM the
top of the swing is 0.96 V, 0.14 V from the rail, and at 0.6 V CM 1.01 V, 0.09 V from the rail: no output stage holds
0.1 % there. At 80 mV peak: 576 mV peak differential, 288 mV per side.

Budget: switch 0.02-0.03 %, amplifier 0.03 %, resistor voltage coefficient 0.01 %: sum 0.07 %, limit 0.1 % (-60 dB).

**Gain switch ron and its signal dependence against R2.** Signal current at 7.2: 80 mV / 10 kOhm = 8 uA peak; at
ron = 280 Ohm (paper's maximum) the switch drops 2.2 mV = 0.39 % of the output. Only the variation of ron with the
signal distorts: an error i(t) x Delta ron(v(t)) against i(t) x R2. For ron = r0 (1 + a v): HD2 = a Vpk r0 / (2 R2);
for ron = r0 (1 - b v^2): HD3 = b Vpk^2 r0 / (4 R2).
Where the switch sits decides Vpk. At the summing-node end of the leg the node moves only with the amplifier's
input CM: with va = vb = v and the output CM held, v = (vocm + G(vs + vref)/2)/(1+G), so dv = G dvs / (2(1+G)) =
7.2 x 80 mV / 16.4 = +/-35 mV at 7.2 (3.6 x 160 mV / 9.2 = +/-63 mV at 3.6 with its full-swing input). At the output
end the leg terminal moves +/-288 mV.

Simulated ron (the decks are in this analysis' scratch, kit models, one device pair, 1 mV across):

| switch | corner | ron at 0.45 / 0.55 / 0.60 / 0.65 / 0.75 / 0.85 V |
|---|---|---|
| SKY130 TG nfet_lvt 10/0.15 + pfet_lvt 10/0.35 | ss, -20 C, 1.1 V | 20.9 k / 114 k / 46 k / 17.5 k / 4.5 k / 2.1 k |
| same | tt, 27 C, 1.2 V | 766 / 2.78 k / 3.74 k / 3.36 k / 2.10 k / 1.44 k |
| SKY130 nfet_lvt 10/0.15, gate 1.8 V | ss, -20 C | - / 110 / 120 / 134 / - / 284 |
| SKY130 nfet_03v3_nvt 10/0.5, gate 1.1 V | ss, -20 C | 236 / - / 291 / - / 397 / (0.9 V) 744 |
| IHP TG lv_nmos 10/0.13 + lv_pmos 10/0.13 | ss, -20 C, 1.1 V | 589 / 2.82 k / 4.14 k / 2.33 k / 878 / 505 |
| IHP TG 0.15/0.13 each (minimum) | ss, -20 C, 1.1 V | 66.7 k / 790 k / 526 k / 149 k / 37.7 k / 19.4 k |

Off: SKY130 nfet_lvt 2 x W=20 at Vgs = 0, 0.288 V across, ff/60 C: 144 GOhm; nvt 10/0.5 at Vgs = -0.3 V: 24 kOhm
(-0.55 V: 30 MOhm); IHP TG W=150 each, ff/60 C/1.4 V: 1.15 GOhm. An off leg hangs in parallel with the selected one,
so roff must exceed 288 kOhm / 0.1 % = 288 MOhm.

- **IHP:** TG W = 150 um each (L = 0.13) at the summing-node end: r0 = 4.14 k x 10/150 = 276 Ohm (simulated 270 Ohm);
  over +/-35 mV it falls ~18 % (even-order, both devices near threshold): b Vpk^2 r0 = 50 Ohm -> HD3 = 50 / (4 x 72 k)
  = 0.017 %. At the output end (0.31-0.89 V) ron runs 16-276 Ohm: HD3 ~ 250 / (4 x 72 k) = 0.09 %: too close. Put the
  IHP switches at the summing-node end.
- **SKY130:** the TG cannot work (A1). Boosted NMOS W = 20 um (gate 1.8 V from an on-chip charge pump and clamp,
  the 01v8 oxide rating): r0 = 60 Ohm, slope 24 Ohm per 100 mV at W = 10 -> a = 2 /V. Output end (+/-288 mV, 0.31-0.89 V):
  ron 55-142 Ohm, HD2 ~ (142-55)/2 / (2 x 72 k) = 0.03 %. Summing-node end: 0.004 %. Either end passes; the output end
  makes the planted fault visible (below).
- **Minimum-width switch (planted fault).** IHP minimum TG: ron = 149-790 kOhm over 0.55-0.65 V at the slow corner,
  i.e. larger than R2: gain and THD both fail by orders of magnitude at every corner (at tt several tens of kOhm).
  SKY130 boosted NMOS at W = 0.42 um: r0 = 120 x 10/0.42 = 2.9 kOhm. At the output end ron runs 2.6-6.8 kOhm
  over the swing: HD2 ~ 4.2 k / (2 x 2 x 75 k) = 1.4 %: fails robustly. At the summing-node end: a Vpk r0 / (2 (R2+r0))
  = 2 x 0.035 x 2.9 k / (2 x 75 k) = 0.14 % at ss/-20 C only (0.07 % at tt): caught only at the slow corner. Hence:
  SKY130 switches at the output end. The gain row also catches it (+4 % from 2.9 kOhm in 72 kOhm).

**Amplifier distortion, suppressed by loop gain.** Paper: DC transfer deviation 500 uV max over +/-100 mV in, against
720 mV out: 0.07 % open estimate of the whole stage. Loop gain at the harmonics: T(f) = GBW x beta / f =
2.4 MHz / 8.2 / f = 146 at 2 kHz, 98 at 3 kHz. A current-mirror OTA swinging 288 mV per side on its output devices
has ~1-3 % open-loop HD (gds modulation); divided by (1+T) ~100: 0.01-0.03 %. The amplifier's input CM moves +/-35 mV
with the signal; with CMRR >= 60 dB that is 35 uV referred, 0.005 % of 576 mV.

**Resistor voltage coefficient.** The signal-side R2 carries (vout - v) = +/-253 mV at 7.2. A first-order VC of
1e-3 /V would give HD2 = 1e-3 x 0.253 / 4 = 0.006 %. xhigh_po's body is a v()-dependent expression in the kit
model: the THD bench measures it; not a hand number.

## 5. Noise (rows noise_3p6 .. noise_28p8 and vref_noise)

Brief: "input noise", no figure. Paper: 4 uVrms (Table 2). Limits 5.5 (3.6), 5.0 (others) uVrms, 100 Hz-10 kHz.

**Resistor floor.** Each side: output noise 4kT R2 + G^2 4kT R1 = 4kT R2 (1+G); two sides; referred to the input by
G^2: e^2 = 2 x 4kT R2 (1+G) / G^2 = 8 kT R1 (1+G)/G. At G = 7.2, 300 K: 8kT R1 = 3.314e-16 V^2/Hz x 1.139 =
3.774e-16 -> **19.43 nV/rtHz**, x 99.5 = **1.93 uVrms: confirmed**.

| G | NG = (1+G)/G | 27 C nV/rtHz | 27 C uVrms | 60 C uVrms | -20 C uVrms |
|---|---|---|---|---|---|
| 3.6 | 1.278 | 20.58 | 2.05 | 2.16 | 1.88 |
| 7.2 | 1.139 | 19.43 | 1.93 | 2.04 | 1.78 |
| 14.4 | 1.069 | 18.83 | 1.87 | 1.97 | 1.72 |
| 28.8 | 1.035 | 18.52 | 1.84 | 1.94 | 1.69 |

The resistors carry no DC current (sec. 6), so their 1/f excess noise (IHP rhigh kfn 5.2e-10) does not appear; rppd
is used on IHP anyway (its TC +170 ppm/K against rhigh's -2300 ppm/K).

**Budget** (uncorrelated, power sum), binding at 60 C: 5.0^2 = 25 = 2.04^2 (resistors) + 1.5^2 (reference) + amp^2
-> amp <= sqrt(25 - 4.16 - 2.25) = 4.31 uVrms at the input, = 4.31/1.139 = **3.79 uVrms of the amplifier's own
input noise** (pair, loads, CMFB and bias leakage into the difference). At 3.6 with 5.5: sqrt(30.25 - 4.66 - 2.25) /
1.278 = 3.78 uVrms: the same amplifier meets both; the 5.5 uV at 3.6 is this arithmetic (confirmed). With 3.78 uV of
amplifier noise the other gains land at: 14.4: sqrt(1.97^2 + 2.25 + (3.78 x 1.069)^2) = 4.75 uV; 28.8: 4.64 uV
(confirm 5.0). The reference noise enters 1:1 at every gain (vref -> vod = G vref, simulated in the DC model: 7.20).

**Amplifier share with flicker noise from the kit data.** Kit tables give the input-referred density of one device,
W = 100 um, L = 4 um (400 um^2), 20 uA. I integrated 100 Hz-10 kHz piecewise (power law between the three points),
then split off the white floor:

| device (400 um^2, 20 uA) | total uVrms | white | flicker |
|---|---|---|---|
| SKY130 pfet_01v8 | 1.85 | 0.82 | 1.66 |
| SKY130 pfet_01v8_lvt | 1.38 | 0.87 | 1.07 |
| SKY130 nfet_01v8 | 3.24 | 0.98 | 3.09 |
| IHP lv_pmos | 3.08 | 1.03 | 2.90 |
| IHP lv_nmos | 1.75 | 0.53 | 1.67 |

Allocation: input pair 75 % of the amplifier power -> pair <= 3.78 x sqrt(0.75) = 3.27 uV -> one device <= 2.31 uV;
white ~0.85 uV (20-25 uA, weak inversion) -> flicker <= sqrt(2.31^2 - 0.85^2) = 2.15 uV per device. Flicker power
scales as 1/(WL): area = 400 um^2 x (flicker_400 / 2.15)^2.

| kit, input device (sec. 11 decides the type) | area per device | with 2x margin (bias, corners) |
|---|---|---|
| SKY130 nfet_01v8_lvt (nfet_01v8 data as proxy: lvt flicker not measured) | 826 um^2 | ~1700 um^2 (e.g. W = 850, L = 2) |
| SKY130 pfet_01v8_lvt (not usable at 1.1 V, sec. 11) | 99 um^2 | 200 um^2 |
| IHP lv_nmos | 241 um^2 | ~500 um^2 |
| IHP lv_pmos | 728 um^2 | ~1500 um^2 |

White share check: 20 uA per device, gm ~ I/(n Ut) = 20 uA / (1.4 x 25.9 mV) = 0.55 mS; 2kTn/gm -> 4.6 nV/rtHz per
device, 6.5 for the pair, ~8 with loads: 0.8 uVrms. Gate capacitance of 1700 um^2 (SKY130, ~8 fF/um^2 Cox, weak
inversion Cgs ~ 2/3 of it): ~9 pF per input: with R1 || R2 = 8.8 kOhm a pole at ~2 MHz inside the loop, near GBW:
the OTA's compensation must include it (the output C dominates, so a second pole at 2 MHz keeps ~50 deg margin at
GBW 1.2-2.4 MHz; check in simulation). The SKY130 lvt NMOS flicker must be measured (kit has no data for it).

**Reference share.** 1.5 uVrms (row vref_noise, sec. 8).

## 6. Offset (rows offset <= 15 mV, vocm +/-20 mV)

Brief: "output offset", no figure. Paper: eq. 5, a 1 % output-CM error gives ~10 mV, acceptable at the ADC.

**DC equations of the paper's topology.** Signal side: source -> Cc -> node "in" -> R1a -> summing node a -> R2a ->
out1. Reference side: vref -> R1b -> node b -> R2b -> out2. The amplifier forces va - vb = Vos (its input offset) and
the CMFB forces (out1 + out2)/2 = vocm = vref + e. At DC, Cc blocks and the amplifier inputs are MOS gates, so **R1a and
R2a carry no DC current**: out1 = va. Reference side: (vref - vb)/R1b = (vb - out2)/R2b -> out2 = vb - Gb (vref - vb),
Gb = R2b/R1b. With d = vb - vref: vocm - vref = d (1 + Gb/2) + Vos/2 = e. Solving:

  vod = out1 - out2 = Vos x 2(1+Gb)/(2+Gb) - e x 2Gb/(2+Gb).

| G | Vos coefficient | e coefficient |
|---|---|---|
| 3.6 | 1.643 | 1.286 |
| 7.2 | 1.783 | 1.565 |
| 14.4 | 1.878 | 1.756 |
| 28.8 | 1.935 | 1.870 |

Paper check: e = 1 % of 0.6 V = 6 mV -> 1.565 x 6 = 9.4 mV at 7.2 ("~10 mV": confirmed). I also solved the four node
equations numerically (A = 1e6): e = 6 mV -> -9.391 mV; Vos = 1 mV -> 1.783 mV; e = Vos = 0 -> 0.0000 mV.

**Transistor and resistor mismatch.** SKY130: sigma(dVgs) = 1.72 mV at W = 10, L = 1 (kit MC) -> A_VT = 5.4 mVum.
Input pair 1700 um^2: 5.4/41 = 0.13 mV; mirror loads referred: ~0.2 mV; Vos sigma ~0.25 mV. CMFB pair ~100 um^2:
0.54 mV, plus its sense-resistor mismatch: e sigma ~0.6 mV. The reference buffer's offset moves vref for both the
reference side and the CMFB target: it cancels in vod. sigma(vod) = sqrt((1.783 x 0.25)^2 + (1.565 x 0.6)^2) = 1.04 mV;
3 sigma = 3.1 mV. IHP (A_VT 3.9 mVum NMOS) is smaller. Systematic CM error e (CMFB finite gain, systematic offset)
held to 3 mV: 1.565 x 3 = 4.7 mV. Total |mean| + 3 sigma ~ 7.8 mV against **15 mV: confirmed** (15 mV = 2.6 % of the
576 mV swing; ADC offset is removed by the DSP's DC blocking, the limit keeps ADC headroom).
Resistor ratio mismatch enters only through Gb in the coefficients above: 3 sigma 0.9 % of Gb moves the e coefficient by
0.1 %: nothing.

**vocm (+/-20 mV) confirmed** as the ADC input-CM window. For the resistive preamp the offset row binds first: 15 mV
minus 3.1 mV random leaves e <= (15 - 3.1)/1.565 = 7.6 mV, design target 3 mV. In the CFIA the output CM does not
reach the differential output (its outputs are not tied to the input by resistors), so +/-20 mV is the binding figure there.

**Does a one-sided feedback-resistor mis-size produce differential offset? In this topology: no.**
- Signal-side R1a or R2a mis-sized: they are absent from the DC solution (no current). Change: exactly 0 (numeric: 10 %
  on R2a, e = 6 mV: -9.391 -> -9.391 mV).
- Reference-side R2b +10 % (Gb 7.2 -> 7.92): the e coefficient 1.565 -> 1.597, the Vos coefficient 1.783 -> 1.798:
  at e = 6 mV, 9.391 -> 9.581 mV (+0.19 mV). At e = Vos = 0 the offset stays 0 whatever the resistors.
- The same 10 % fault changes the 1 kHz gain: signal-side R2 +10 % -> 7.587 (+5.4 %), reference-side +10 % -> 7.503
  (+4.2 %) (AC gain = Ga - (Ga - Gb) Ga / (2 + Ga + Gb) with the reference side at AC ground; numeric check agrees).
  Per 1 % mis-size: +0.56 % / +0.44 % at 7.2. The +/-2 % gain row catches any one-sided mis-size >= ~4.5 %.
- **What DC biasing makes resistor mismatch visible:** the resistors must carry DC current. If both inputs are DC-biased
  (the signal node "in" tied to a bias Vi through a large resistor, the reference side at Vi) while the CMFB holds the
  output at Vo != Vi, then with d = v - Vi: vod = (Ga - Gb) (Vo - Vi) / (1 + G). Example: Vo - Vi = 0.1 V, 10 %
  mis-size at 7.2: 0.72 x 0.1 / 8.2 = 8.8 mV; random 0.3 % sigma gives 0.26 mV. That design pays a bias resistor's
  noise at the input (its current noise into the source impedance) and a second reference; nothing in the product
  needs it. **Recommendation (P6):** for the resistive preamp, the planted resistor fault is asserted on the gain rows;
  the offset row stays as the offset figure. The brief's wording ("must fail offset") holds for the CFIA (sec. 12).

## 7. PSRR (rows psrr_1k >= 50 dB, psrr_10k >= 40 dB; brief: "PSRR", no figure; paper: none)

Definition (table): (vin -> vod gain) / (vdd -> vod gain), reference and bias included.
Reason for the figures: 10 mV of supply ripple from the receiver's current bursts (hearing-aid class-D output stage)
at -50 dB = 31.6 uV at the input, 16 dB above the 5 uVrms floor, below the 80 mV maximum by 68 dB. Confirmed as figures.

**Fully differential stage, single-ended input.** Supply ripple on the amplifier moves both outputs together (CM): the
CMFB and the symmetric AC network (the signal side sees the microphone's AC ground through Cc, the reference side sees
vref) reject it; it reaches vod only through mismatch: CM-to-differential ~ (mismatch ~1 %) x (CM gain ~1/A_cm) ->
> 70 dB. The stage is not what limits PSRR.
**Ripple on vref enters the reference-side R1 as a differential input 1:1** (vref -> vod = G x vref; input-referred
gain 1). A plain divider passes vdd/2: input-referred -6 dB -> **PSRR = 6 dB** without filtering. So the reference
decides PSRR: PSRR_total ~ -20 log(0.5 H_filter(f) + 1/PSRR_buffer(f)) (worst-case add).

| reference | 1 kHz | 10 kHz |
|---|---|---|
| divider, no filter | 6 dB | 6 dB |
| divider, 250 kOhm x 1 nF (fc 637 Hz) | 11 dB | 30 dB |
| divider, 100 MOhm x 200 pF (fc 8 Hz) | 48 dB | 68 dB |
| divider, 1 GOhm x 100 pF (fc 1.6 Hz) | 62 dB | 82 dB |

Then the buffer (after the filter) adds its own supply feed-through. Needed: 0.5 H + 1/PSRR_buf <= 10^(-50/20) at 1 kHz:
with the 1.6 Hz filter (-62 dB), PSRR_buf >= 53 dB; with 3 dB margin **>= 56 dB at 1 kHz and >= 46 dB at 10 kHz**.
A unity-gain two-stage buffer rejects supply roughly by its loop gain where the first-stage load and the output device
are referenced to the same rail (NMOS input pair, PMOS mirror load, PMOS output device): loop gain 630 at 1 kHz and 200
at 10 kHz needs GBW >= 2 MHz: **psrr_10k is at risk** (A4). The 1 GOhm filter is a pseudo-resistor (back-to-back
diode-connected MOS), 100 pF MIM.

**Divider + buffer vs bandgap.** The bandgap holds 0.6 V against DC supply changes (line regulation) but its AC PSRR at
1-10 kHz is typically 40-60 dB for a sub-1 V current-mode core with its op amp, and its noise (below) needs the same
filter; after the filter the buffer decides, as for the divider. PSRR: equal after filtering; unfiltered, the bandgap
is ~40 dB better than the divider's 6 dB. **Option** (outside the table): AC-couple the reference side too (second
Cc from the microphone's ground pin): vref then reaches only the CMFB target, i.e. the CM, and the reference-ripple
path disappears. It costs a pin and a capacitor.

## 8. The reference (rows vref, vref_mid, vref_noise)

Brief: "0.6 V mid-rail", resistor divider with buffer or sub-1 V bandgap. Paper: 500 k / 500 k divider of 1.2 V,
unity-gain buffer, noise capacitor.

- **Divider tracks VDD/2:** 0.55 V at 1.1 V, 0.60 at 1.2, 0.70 at 1.4. A fixed 0.6 V +/-5 % (0.57-0.63) holds for it
  only at 1.2 V (the table's `only_nominal_supply_for = ["div"]`); its real figure is the ratio: **vref_mid 0.49-0.51
  confirmed**: ratio mismatch of two 500 kOhm xhigh_po (250 squares, W = 2 um: 1000 um^2 each, 0.15 % sigma) gives
  sigma(vref/vdd) = 0.5 x 0.15 % x 0.71 = 0.05 %; buffer offset sigma ~1 mV = 0.17 % of 0.6 V; 3 sigma total 0.55 %
  of mid-rail against +/-2 %. Swing per side at 576 mV peak differential: 0.262-0.838 V at 1.1 V, 0.412-0.988 V at 1.4 V:
  symmetric headroom (0.26 V) at every supply. This is the reason the divider suits a battery part.
- **Bandgap at 0.6 V fixed:** swing 0.312-0.888 V at 1.1 V: 0.212 V to the top rail, 0.312 V to ground; at 1.4 V
  0.512 V top. **vref 0.57-0.63 at every corner (+/-5 % = 30 mV) confirmed** as reachable untrimmed: Vbe process spread
  ~+/-2 %, resistor ratio < 0.5 %, op-amp offset 3 sigma ~3 mV x (gain ~3-5) = 9-15 mV -> worst ~ +/-27 mV. Tight; the
  op amp of the bandgap needs input area >= 200 um^2.
- **Noise, vref_noise <= 1.5 uVrms confirmed (needs a filter and a low-noise buffer).** Unfiltered divider: 250 kOhm
  Thevenin: 64.4 nV/rtHz -> 6.41 uVrms in band. RC after the divider: e^2 = 4kTR fc [atan(10k/fc) - atan(100/fc)]:
  250 k x 100 pF: 5.1 uV; 250 k x 1 nF: 1.9 uV; 100 M x 200 pF: 1.02 uV; 1 G x 100 pF: 0.65 uV (the in-band part falls
  as 1/R at fixed C; kT/C of 100 pF, 6.4 uV, is almost all below 100 Hz). The buffer then adds its own unfiltered
  noise: with the filter at 0.65 uV, the buffer may add sqrt(1.5^2 - 0.65^2) = 1.35 uVrms: a follower's noise is its
  pair's noise x ~1.2 (loads): per device <= 0.8 uV -> white needs >= 10 uA per input device (0.6 uV), flicker needs
  ~1000-2000 um^2 per device (the table of sec. 5 with 0.5 uV flicker per device). The paper says the same: the
  reference block is large "because of the noise amplified by the preamp".
  Bandgap: a sub-1 V current-mode core has ~200-500 nV/rtHz at its output (its op amp's noise times the loop's gain
  of ~3-5) -> 20-50 uVrms raw: it needs the same 1 GOhm x 100 pF filter (then 300 nV/rtHz x 1.6 Hz x sqrt(1/100 - 1/10k) = 0.05 uV from
  the core) and the same buffer. After filtering both references have the same noise, set by the buffer.
- The reference also feeds the CMFB target: noise there is CM and cancels at AC (sec. 6 symmetry).
- **As built on SG13G2 (issue 2, session 4; no limit changes).** The 1 GOhm x 100 pF filter cannot be built on
  SG13G2: the LV gates leak 0.05-1 nA, and that current flows through the filter resistor. The filter capacitor
  therefore sits on the `vref` pin as a 2.2 uF board part. The buffer is one degenerated transconductor,
  Gm = 1/(R_deg + 1/gm), about 36 uS. The filter pole is then Gm/(2 pi C) = 2.6 Hz, so the divider's VDD/2 ripple
  reaches the input at -6 dB - 20 log(1 kHz / 2.6 Hz) = -58 dB (measured 56.7-59.1 dB).
  The noise is that of a kT/C-limited node: sqrt(kT/C) = 43 nV in all, 0.07-0.09 uVrms in band (measured).
  Start-up then needs a precharge of the board capacitor to the follower's own final value within about 2 mV. Any
  error decays with C/Gm = 61 ms, and `in` follows vref only through R1 x Cc = 20 ms. That is why the precharge
  switches are thick-oxide: their off-leakage, divided by Gm, is the follower's offset.

## 9. Temperature range -20..+60 C (row temp; brief: none; paper: "must work above room temperature"; confirmed)

An in-the-ear device sits at 34-37 C in the canal; a behind-the-ear shell sits between skin and ambient. It is worn
outdoors in winter (the shell at the ambient air: -20 C in a cold climate, with the user's head warming it by only a
few degrees), left in a car or on a window sill in summer and switched on there (+60 C; higher is storage, not use),
and it meets the warm ear within minutes. The zinc-air cell's voltage falls in the cold; the 1.1 V supply corner covers
that, so -20 C is paired with 1.1 V and ss (slow corner), +60 C with 1.4 V and ff. The kit data were measured at -40,
27 and 85 C; the numbers here interpolate linearly (e.g. SKY130 nfet_lvt ss CC threshold 0.516 V at -40 C, 0.467 at
27 C -> ~0.50 V at -20 C).

## 10. Start-up (row startup <= 20 ms; brief: none; paper: none; conditional, P5)

Bench: VDD ramps in 100 us; the source is 0 V DC behind Cc = 2 uF, uncharged; pass when both outputs stay within
10 mV of their final values.
- Bias: constant-gm with start-up: < 100 us.
- **Reference filter:** 1 GOhm x 100 pF = 0.1 s; vref reaching 10 mV/G at the output needs tau ln(G x 0.6 V / 10 mV)
  = 0.1 s x 6.1 = 0.6 s. It needs a power-up bypass: a switch across the pseudo-resistor closed for ~1 ms by a
  power-on-reset delay (~1 ms, built from a pseudo-resistor and a small capacitor), then opened. Its charge injection
  (~fC on 100 pF) is < 0.1 mV.
- **Input coupling:** "in" charges from 0 to ~vref through R1 (the amplifier drives the summing node):
  tau = Cc R1 = 20 ms; the output error G x 0.6 V x exp(-t/tau) falls below 10 mV after 6.1 tau = 121 ms, and while the
  output clips the charging path is R1 + R2 (tau = 164 ms): ~150-250 ms in all.
- With a second precharge switch tying "in" to vref for the same ~1 ms (ideal source: tau = ron x 2 uF = 0.2 ms at
  100 Ohm), everything settles in < 5 ms: 20 ms is then reachable. The switch sits on the input node: off leakage (pA)
  and junction nonlinearity at +/-80 mV are negligible; its noise is zero when off.
- A hearing aid typically mutes for far longer than 250 ms at power-up (battery door closed before insertion), so the
  fallback 250 ms is no product limitation. **P5**: keep 20 ms if both precharge switches are designed in; else 250 ms.

## 11. Headroom at 1.1 V (row supply 1.1-1.4 V confirmed; the kits decide the topology details)

Thresholds at -20 C (kit tables, interpolated), constant-current definition:
- SKY130: nfet_01v8_lvt ~0.48 (tt) / 0.50 V (ss); pfet_01v8_lvt ~0.60 (tt) / 0.69 V (ss); pfet_01v8 ~1.10-1.12 V.
- IHP: lv_nmos ~0.23 (tt) / 0.27 V (ss); lv_pmos ~0.40 (tt) / 0.44 V (ss) (at L = 1 um; short L is higher).

**Input pair type and tail.** The input CM is v ~ vref (sec. 4): 0.55 V (divider at 1.1 V) or 0.60 V (bandgap), moving
+/-35 mV at 7.2 and +/-63 mV at 3.6 (160 mV input for full output).
- SKY130 PMOS pair: needs VDD - v >= |Vgs| + tail Vds: 1.1 - 0.55 = 0.55 V < 0.69 + 0.09: impossible (standard pfet:
  hopeless). NMOS lvt pair, W/L ~ 400, 20 uA (0.05 uA per square, below the 0.1 uA/sq threshold definition): Vgs ~
  0.50 - n Ut ln 2 = 0.48 V at ss/-20 C, + body effect ~0.02 V, + tail 4 Ut = 0.087 V -> **needs v >= 0.59 V**; the
  divider gives 0.55 V (-40 mV), minus 63 mV of swing at 3.6. **Fails at the slow corner** (A2). Remedies: pair in a
  deep-n-well p-well tied to the common source (no body effect, -0.02 V) or forward-biased by ~0.2 V (~-50 mV of Vth);
  a tail-less pseudo-differential pair (the CMFB then sets the current; -0.09 V); a bandgap at 0.6 V gives +50 mV.
- IHP NMOS pair: 0.27 + 0.09 + 0.03 = 0.39 V <= 0.55 - 0.063 = 0.49 V: fits with 0.1 V. IHP PMOS pair: 1.1 - 0.55 =
  0.55 >= 0.44 + 0.09 = 0.53: 20 mV: no. NMOS input on both kits (IHP's NMOS also has the lower flicker, sec. 5).

**Output swing 576 mV peak differential = 288 mV per side around vref.**
- Divider at 1.1 V: 0.262-0.838 V; bandgap at 1.1 V: 0.312-0.888 V (top margin 0.212 V).
- Output devices in weak/moderate inversion need ~0.1-0.15 V: one NMOS sink and one PMOS (lvt on SKY130) source fit;
  a cascode on either side would need 0.2-0.3 V: does not fit at the bandgap's top (0.212 V) nor reliably at the
  divider's 0.262 V. **Hence no output cascodes and A0 ~ 55-60 dB** (sec. 2).
- SKY130 PMOS mirror loads: diode-connected pfet_01v8_lvt drops |Vgs| ~0.65 V cold: first-stage nodes at 1.1 - 0.65 =
  0.45 V, input-pair drain-source 0.45 - 0.07 = 0.38 V: saturated.
- The standard SKY130 pfet_01v8 (|Vth| 1.02-1.14 V) appears nowhere in the signal path or bias at 1.1 V.
- Gain switches: sec. 4 (SKY130 TG dead zone: Vthn + |Vthp| = 0.50 + 0.69 = 1.19 V > 1.1 V at ss/-20 C).
- Bandgap at 1.1 V cold: VBE(1 uA) at -20 C = 0.767 V (SKY130 pnp W3p40, interpolated from 0.804 / 0.680 V) or
  0.812 V (IHP pnpMPA) + PMOS current source ~0.15 V = 0.92-0.96 V < 1.1 V: fits with ~0.15 V. Its op amp's input at
  ~0.77 V: NMOS pair (0.50 + 0.09 = 0.59 V) fits; a PMOS pair does not.

## 12. The CFIA and the bandgap under the same table (issue 3)

**CFIA (paper 001 structure: input transconductor Gm1, feedback transconductor Gm2, output stage, CMFB).**
- **Gains:** G = R2/R1 realised as the ratio of the degeneration resistors: Gm1 = 1/R1 (10 kOhm), Gm2 = 1/R2 with
  R2 = 36/72/144/288 kOhm switched (the same unit segments as the resistive preamp). The plain degenerated pair gives
  Gm = 1/(R + 2/gm): with gm = 0.5 mS, 2/gm = 4 kOhm against 10 kOhm: 29 % error, not matched between the two
  transconductors. Each transconductor needs a local loop (super source follower / flipped voltage follower) raising
  gm_eff to >= 20 mS for 2/gm_eff R1 <= 1 %.
- **Band and anti-alias:** the output stage's gm and the output C set the same first-order roll-off: sec. 3 holds.
- **Headroom (A3):** Gm2 takes the outputs (0.26-0.84 V per side); NMOS pair sources would need to sit at
  0.26 - 0.27..0.5 V < 0: impossible at 1.1 V on either kit. Gm2 must take the output through a /k attenuator
  (k ~ 3-4), R2 then scaled by 1/k: its input-referred noise grows by k. The input Gm1 sees vref +/- 80 mV: fits like
  the resistive pair (SKY130 with the same A2 remedies).
- **Noise:** two transconductors instead of one pair: amplifier power x2 at equal area; with the /k attenuator Gm2's
  share x k^2 = 9-16. To meet 3.78 uV the Gm2 input area grows ~9-16x (SKY130 nfet: ~15,000-27,000 um^2 per device), or
  the CFIA chops (paper 001: chopping brought 600 -> 150 nV/rtHz at < 100 Hz; issue 3 allows it, with the ripple filter
  inside the block and the clock at a pin). Resistor floor: R1 and R2 degeneration noise ~ the same 8kT R1 (1+G)/G form.
- **THD:** 80 mV across R1 = 8 uA peak signal current in Gm1: each leg needs >= 20-25 uA so the devices' current
  swings < +/-40 %; the local loops reduce their nonlinearity by their gain. Current (sec. 1): 90 uA core, 134 uA with
  the rest: the fast corner (176 uA) exceeds 170 uA unless Gm1/Gm2 run at 12 uA per leg.
- **Offset:** the DC gain from each transconductor's offset to the output is G (not 1.78): sigma Vos ~0.3 mV per pair,
  sqrt(2) for two: 0.42 mV x 7.2 = 3.0 mV sigma, 9.1 mV at 3 sigma: inside 15 mV but with little margin; input area
  helps. **Resistor mis-size shows as offset** when each degeneration is split into two legs (R/2 from each source to a
  common tail) carrying the tail current I: Delta V = Delta R x I: 10 % of 5 kOhm x 10 uA = 5 mV at the input, x G at
  the output. With a single degeneration resistor between the sources (no DC current at balance) it does not.
- **5 kOhm source:** gate input, biased by a >= 10 MOhm pseudo-resistor to vref: gain 7.2 (P3).
- **PSRR and reference noise:** the reference drives only a gate (through the same kind of bias resistor), so the
  reference input can be RC-filtered right at the gate (1 GOhm x 10 pF, 16 Hz) without a low-impedance buffer: the
  reference-ripple path of sec. 7 and the buffer noise of sec. 8 shrink. This is the CFIA's real advantage.

**Bandgap (sub-1 V, current-mode / Banba, 0.6 V output) under the same rows:**
- vref 0.57-0.63 at every corner (sec. 8), minimum supply 0.92-0.96 V at -20 C (sec. 11), current 8 uA + buffer
  (sec. 1: it must also serve as the bias), noise after the shared 1 GOhm x 100 pF filter set by the buffer (sec. 8),
  PSRR after filtering the same as the divider (sec. 7), start-up: its own start-up circuit, plus the filter bypass
  (sec. 10).
- SKY130: res_xhigh_po loses its TC in ngspice (kit note): a bandgap using it must add instance tc1 = -2.47e-3/K
  (-1.47e-3 - 5e-7 x 2000 from the kit's model card) or use res_high_po (+400-540 ppm/K, modelled). IHP: rppd
  (+170 ppm/K) for the PTAT/CTAT resistors; rhigh's -2300 ppm/K would itself be a CTAT term but its 5 %um mismatch
  and 1/f noise are worse.
- In the product, the divider tracks VDD/2 and keeps the swing symmetric at 1.4 V (0.7 V CM); the bandgap fixes 0.6 V,
  which helps the SKY130 input pair (+50 mV at 1.1 V) and costs 0.05 V of top headroom at 1.1 V. Choice: issue 3.

---

### Where the numbers came from (reproducible)
- Kit figures: `../shared/kits/sky130.md`, `../shared/kits/sg13g2.md`; SKY130 resistor mismatch and corners from the
  kit's `combined/continuous/models_resistors.spice` and `parameters_res_*.spice` (read, not copied).
- Simulated during this analysis (ngspice-45, kit models, decks kept outside the repo): SKY130 TG / boosted NMOS /
  native NMOS ron and off-resistance (ss/-20 C/1.1 V, tt/27 C/1.2 V, ff/60 C/1.4 V); IHP TG ron (W = 10, 0.15 and
  150 um) and off-resistance; IHP rppd pair mismatch (40 fixed-seed runs); the four-node DC/AC model of sec. 6.
- Everything else: the arithmetic written beside it.
