# Topology and reference comparison, and the choice (issue 3)

Dated measurements at the corners each section names. Not the current state: that is `tests/cases/known-fails.txt`
and `docs/state.md`, written from it. "Passes every row at all five corners" below means typ, slow, fast, sf and fs
(27 C), the corners run then. The whole PVT grid run later (`docs/datasheet-pvt.md`) found SKY130 rf_div failing
THD, PSRR at 1 kHz and the reference noise at fs and 60 C; CI now holds those points (README, `make pvt`).

This compares the four blocks, side by side on each kit, against the one table `spec/preamp.toml`:
- preamps: inverting resistive feedback (`rf`, `preamp_rf.rs`) and the current-feedback instrumentation amplifier
  (`cfia`, `preamp_cfia.rs`);
- references: divider plus buffer (`div`, `ref_div.rs`) and the sub-1 V Banba bandgap (`bgr`, `ref_bgr.rs`).

The designs are `rf_div`, `cfia_div` and `rf_bgr`. The preamp comparison uses `rf_div` against `cfia_div`, which share
the same reference. The reference comparison uses `rf_div` against `rf_bgr`, which share the same preamp and bias.

Every figure is the **worst corner** from the short benches at typ/slow/fast plus the fixed-seed mismatch MC at typ
(`make sim-short check-short`, the run this file was written from). The full five-corner datasheets
(`docs/datasheet-<kit>.md`) add sf and fs; where they change the picture, it is said below.

Areas are the drawn device areas the generator writes beside each netlist (`<design>.area.tsv`: MOS gate W·L·m,
resistor body, MIM plate). They leave out spacing, wells and routing, so they are lower bounds and useful only for
comparing topologies.

## SKY130

| row (limit) | rf + div | cfia + div | rf + bgr |
|---|---|---|---|
| gain 3.6 / 7.2 / 14.4 / 28.8 | 3.563 / 7.12 / 14.21 / 28.31 PASS | 3.587 / 7.149 / 14.20 / 28.02 PASS | 3.563 / 7.12 / 14.21 / 28.32 PASS |
| gain 7.2, 5 kOhm source (4.32-7.344) | 5.41 | 7.14 (high input impedance) | 5.41 |
| flatness (0.5 dB) | 0.154 dB | 0.349 dB | 0.150 dB |
| anti-alias corner (>= 30 kHz) | 46.0 kHz | 31.2 kHz (thin) | 46.5 kHz |
| THD 80 mV pk, 1 kHz, 7.2 (0.1 %) | 0.061 % slow | 0.089 % slow | **0.116 % slow FAIL** |
| input noise at 7.2 (5 uVrms) | 3.28 | 4.31 | 3.23 |
| input noise at 3.6 (5.5 uVrms) | 3.57 | 4.92 | 3.53 |
| offset, MC abs(mean) + 3 sigma (15 mV) | 11.5 mV | 8.8 mV | 11.6 mV |
| PSRR 1 kHz / 10 kHz (50 / 40 dB) | 52.3 / 49.1 dB | 52.3 / 48.8 dB | 56.4 / 50.1 dB |
| current, everything (170 uA) | 160.2 uA fast | 168.2 uA fast | 168.2 uA fast |
| vref (0.57-0.63 V) / vref noise (1.5 uVrms) | 0.6016 / 1.43 | 0.6016 / 1.43 | 0.6241 slow / 1.23 |
| start-up (20 ms; since session 4 it counts from the release of the power-up enables) | 6.4 ms slow | 10.9 ms slow | 15.8 ms slow |
| bandgap TC / line / min supply / ramp | - | - | **FAIL** (see below) / 10.5 ms PASS |
| drawn area: preamp MOS / R / MIM (um^2) | 22 313 / 3 352 / 11 000 | 56 236 / 4 859 / 10 800 | as rf |
| drawn area: reference MOS / R / MIM (um^2) | 9 473 / 97 / 110 700 | as rf + div | 12 608 / 3 788 / 298 800, 9 PNP |
| checks failed (short) | 0 of 67 | 0 of 67 | 5 of 81 |

Five-corner datasheets:
- rf_div: 109 of 109 pass.
- cfia_div: 1 of 109 fails, THD 0.297 % at sf. The dead state at fs, gain 3.6, of the earlier run does not come back
  now that the start-up run is held to its release and uses reltol 1e-4.
- rf_bgr: 29 of 133 fail. At sf (1.1 V, 27 C) the chip does not power up (the start-up row has no value), and
  every preamp row fails there. THD is also 0.113 % at fs and 0.116 % at slow, and see the bandgap rows below.
- The SG13G2 full runs: rf_div 0 of 109 fail, cfia_div 40 of 109, rf_bgr 57 of 133.
  - The rf_bgr long-form DC sweep at fast jumps between DC states (16 871 ppm/C, where the short form reads 65).
  - At sf the rf_bgr DC sweep ran past the 1200 s limit.

Mismatch: both preamps keep the MC offset under the limit. The CFIA is better (8.8 mV) because its two identical
transconductors cancel to first order. The SKY130 model draws one finger's sigma per instance even at m > 1
(docs/reports/cfia.md), so the rf figure, with m on matched devices, overstates the spread.

Headroom at 1.1 V: the rf preamp uses lvt devices throughout and has no stacked devices in the signal path. The
CFIA's degenerated pairs sit 0.08-0.15 V above ground at slow, so they have no room for a split degeneration or a
cascode. The bandgap's core amplifier and buffer run out of headroom just below 1.1 V at -20 C (PMOS diode loads
need about 0.78 V), which is why its minimum-supply and line rows fail at slow.

Bandgap rows on SKY130:
- ref PSRR at 1 kHz: 56.4-63.9 dB, passes.
- ramp start-up: 7.0-10.5 ms, passes.
- TC (`bgr_dc`: one operating point per temperature, -20..60 C in 10 C steps):
  - from -10 to 60 C vref moves by 1.2 mV at fast (about 24 ppm/C) and 3.0 mV at typ (about 69 ppm/C);
  - at -20 C the operating point at typ and fast lands in a second state (vref 0.479 V, the timer node half-way, the
    core partly off), so TC reads 3 178 and 3 188 ppm/C. This is a DC-uniqueness question for the start-up circuit
    (the transient ramp starts correctly at every corner) and is open;
  - at slow, 198 ppm/C (0.587-0.597 V, steepest at the cold end, where the core amplifier runs out of headroom).
  The full form (start-up state from a 30 ms run) reads 70.4 ppm/C at typ, 22.9 at fast, 189 at slow, 75 at fs,
  and minimum supply 0.96 V at typ and 0.85 V at fast. At sf the state jumps again: 23 175 ppm/C. So which DC state
  the op lands in depends on the start-up state it starts from.
  The first form of the bench continued one DC sweep from point to point, and vref jumped between 0.48 and 0.90 V from
  one point to the next. It now solves each temperature from the start-up state.
- line: 1.2 and 1.5 mV/V at typ and fast; 1 196 mV/V at slow (the same state jumps).
- minimum supply: 1.10-1.12 V against 1.0.
- THD with the bandgap's buffer: 0.116 % at slow.

Risks:
- rf: idd has 9.8 uA of margin at fast; the 5 kOhm-source gain is 5.4 (allowed by the revised row).
- cfia: the anti-alias corner is thin (1.2 kHz at slow), and so is the current (1.8 uA). It fails at the cross corners.
- bgr: 0.3 mm^2 of MIM (a 290 pF filter and a timer for a 10 ms ramp), its DC sweeps are unreliable, and it has no
  headroom at 1.1 V/-20 C.

**Choice, SKY130: resistive-feedback preamp with the divider-plus-buffer reference (`rf_div`).** It is the only pair
that passes every row at all five corners and the MC. It has the lowest noise (3.3 uVrms at 7.2), the lowest THD
(0.061 % worst) and the most current margin (9.8 uA). The bandgap gives a supply-independent 0.6 V and better
reference noise and PSRR, but the table holds vref as mid-rail for a divider (row `vref_mid`) and the divider meets
every row. The bandgap costs about 2.7x the reference MIM area and fails its own TC, line and minimum-supply rows.

## SG13G2

| row (limit) | rf + div | cfia + div | rf + bgr |
|---|---|---|---|
| gain 3.6 / 7.2 / 14.4 / 28.8 | 3.562 / 7.116 / 14.19 / 28.22 PASS | 3.531 / **6.91 / 13.25 / 24.47 FAIL** | 3.541 / 7.066 / 14.08 / 28.01 PASS |
| THD (0.1 %) | 0.083 % slow | **0.144 % slow** | 0.088 % slow |
| input noise at 7.2 (5 uVrms) | 2.76 | **6.78** | **8.9 typ, 12.8 fast** |
| offset MC (15 mV) | 9.9 mV | 10.1 mV MC; **16.5 mV nominal at fast** | 8.2 mV |
| PSRR 1 kHz / 10 kHz (50 / 40 dB) | 56.7 / 76.7 dB fast | 56.7 / 74.3 dB fast | **42.6 / 38.4 dB** (fast / slow) |
| current (170 uA) | 114.1 uA fast | 121.3 uA fast | 131.3 uA fast |
| vref / vref noise (1.5 uVrms) | 0.6013 / 0.085 fast | 0.6009 / 0.033 fast | 0.603-0.607 / **6.0-12.4** |
| start-up (20 ms) | 10.7 ms slow | 10.7 ms slow | 10.7 ms slow; **no value at fast** (outputs apart at the end) |
| bandgap TC / line / min supply / PSRR / ramp | - | - | TC 21 (typ) / 41 (slow) ppm/C PASS, **65 fast**; line 1.7-8.0 mV/V PASS, **20.8 fast**; **min supply 1.04-1.14 V; PSRR 42.6 dB; ramp 9.9 ms fast, 15.9 slow, failed at typ** |
| drawn area: preamp MOS / R / MIM (um^2) | 44 064 / 11 278 / 11 200 | 5 598 / 13 269 / 16 200 | as rf |
| drawn area: reference MOS / R / MIM (um^2) | 21 682 / 802 / 0, plus the 2.2 uF board capacitor | as rf + div | 22 318 / 11 834 / 56 100, 9 PNP |
| checks failed (short) | 0 of 67 | 23 of 67 | 31 of 81 |

Why both on-chip SG13G2 references fail their rows: the thin-oxide LV gates leak, from 1.2 pA per 160 um^2 at
tt to about 0.1 nA at ff/60 C. A buffer input large enough to meet the 1/f budget (about 6400 um^2) therefore puts
0.05-1 nA into its filter node. That caps any filter resistor at tens of MOhm, so the pole stays near 50 Hz (bandgap:
55 MOhm, 59 pF) or far above the band (divider). Four ways round it were measured and rejected:
- a pseudo-resistor filter, alone or balanced;
- a small input pair;
- thick-oxide inputs (no headroom at 1.1 V);
- the bandgap's poly filter.
The figures are in `docs/reports/closure-sg13g2.md` and `docs/reports/bgr.md`. Open: a chopped or auto-zeroed buffer,
or a DC servo, so that the filter resistor can be GOhm.

**Choice, SG13G2: resistive-feedback preamp with the divider-plus-buffer reference (`rf_div`), whose reference
filter capacitor is a 2.2 uF board part on the `vref` pin.** Every row passes, at five corners and in the MC
(docs/reports/closure-sg13g2.md, session 4). Worst corners: PSRR 56.7 dB (ff), THD 0.083 % (ss), 9.9 mV offset
(MC), 114 uA (ff), start-up 10.7 ms (ss).
- The on-chip divider reference is kept in the generator (variant `rc`). It fails PSRR (6 dB) and reference noise
  (2.26 uVrms), for the leakage reason above. Since session 4 both divider designs on SG13G2 use the pin capacitor.
- The CFIA fails 23 checks, all its own: the loop gain of the LV transconductors (gains 4-15 % low), 6.3-7.1 uVrms of
  input noise, THD at slow, and offset at fast.
- The bandgap helps PSRR (43 dB). Since session 4 it runs at 1.1 V at every corner, and its TC is trimmed (21 ppm/C
  typ). It fails on noise (6-12 uVrms), on minimum supply (1.04-1.14 V), at fast on TC and line, and on start-up at
  fast and from the slow ramp.

The price of the choice:
- one package pin and one 2.2 uF capacitor, like the VMID/VCOM pin of audio codecs;
- a power-up current of about 3.5 mA for 2.7-10.7 ms, to precharge that capacitor and the input's;
- two thick-oxide switches in the reference (`sg13_hv_*`), whose off-leakage is a thousandth of the core devices'.

The central block is `rf_div` with its bias.

## What would change the choice

- SKY130: a bandgap that passes its own rows (the DC sweep split from the preamp, and headroom at 1.1 V/-20 C) would
  be worth its area only if the product needs vref independent of the battery voltage. The table does not ask for it.
- SG13G2: an on-chip filter that tolerates the leakage (a chopped buffer or a DC servo, so that the filter resistor
  can be GOhm) would remove the board capacitor and the power-up current. The CFIA needs a
  cascoded stage 1 (docs/reports/cfia.md) before it competes.

## After issue 10: the board's source, stability, power-up and gain changes (this session)

The table grew by the rows of issue 10 (loop stability and kicks for every design; THD and noise with the 5 kOhm
source for both divider designs; power-up with the source and the gain-change click for rf_div alone). Failing rows
per design at typ/slow/fast + MC, short forms (`docs/datasheet-<kit>.md`, `tests/cases/known-fails.txt`):

| design | SKY130 | SG13G2 |
|---|---|---|
| rf_div | power-up with the source at the 10 ms ramp (not settled in 260 ms) and the output kick at release (540-700 mV); the click (377-1070 uV at the input against 80 uV) | the same power-up and click rows (click passes at fast and some slow cases); THD with the source at slow (0.107-0.164 %); chip noise with the source at gain 3.6 (5.51-5.58 uVrms against 5.5) |
| cfia_div | reference buffer phase margin 25-44 deg (its `ref.rz` fix latches the start-up) and the CFIA's CM loop; THD with the source at 10 kHz | not closed: gains, noise, CM and differential loops, THD with the source |
| rf_bgr | bandgap TC/line/minimum supply, preamp CM loop (rf_div's fix not applied: it moves the bandgap's DC sweep), THD at slow | bandgap noise/PSRR/TC, buffer and differential-loop stability, start-up at fast |

Both loops that the stability bench found below 45 deg in rf_div were compensated (docs/reports/stability.md sec. 8):
the SKY130 common-mode loop (19/25/14 -> 55/59/51 deg at typ/slow/fast) and the SG13G2 differential loop (19/27/11 ->
61/67/53 deg), and the SKY130 reference buffer no longer oscillates (63-72 deg at all five corners). The choice stands:
rf_div on both kits. Its open rows are the board's power-up (the input network's 10 ms time constant against a
precharge timer of 2-16 ms) and the click (the summing node's DC level moves with the gain), which both preamps share
in kind; the CFIA fails more rows on either kit.
