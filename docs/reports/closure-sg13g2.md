# Design-closure findings, session 1 (rf_div on SG13G2)

Measured with the generator's own benches (short forms, typ/slow/fast) on a copy of `designs/rf_div.toml`; not
landed as the design because it still fails 15 of 67 row-corner checks (main's sizing: 19) and there was no time to
re-run CI with it. Sizing changes against main (`[sg13g2.dev]`):

```
"ota.in" = { kind = "nmos", w = 20, l = 20, nf = 40, m = 1 }
"por.src" = { kind = "pmos", w = 0.15, l = 120, nf = 1, m = 1 }
"por.cap" = { kind = "mim", w = 50, l = 50, m = 3 }
"por.inv1p" = { kind = "pmos", w = 4, l = 0.13, nf = 1, m = 1 }
"por.inv1n" = { kind = "nmos", w = 2, l = 0.13, nf = 1, m = 1 }
"pre.swp" = { kind = "pmos", w = 40, l = 0.13, nf = 8, m = 1 }
"pre.swn" = { kind = "nmos", w = 20, l = 0.13, nf = 4, m = 1 }
"ref.cc" = { kind = "mim", w = 40, l = 40, m = 10 }
"ota.in" = { kind = "nmos", w = 20, l = 20, nf = 40, m = 1 }
```

Findings:
- main's reference buffer oscillates (0.15-0.95 V on vref within 50 us) when started from its operating point at typ,
  gain 7.2; with vref forced by an ideal source the preamp is stable; `ref.cc` m=10 (about 24 pF Miller) stops it.
  The AC benches cannot see this; the THD transient does (13 % at typ on main, 0.057 % with the fix).
- the power-on pulse (about 0.8 ms) is shorter than the 2 uF input precharge needs (tau about 1 ms): longer timer
  (`por.src` l=120, `por.cap` m=3) and stiffer first inverter; then start-up settles in 7.9 ms (typ), 9.9 ms (slow).
- `ota.in` at L=20 um brings gains 3.6/7.2 to the limit (7.0555 at typ against 7.056): loop gain is the limit;
  a stage-1 cascode or gain boost is needed for margin.
- PSRR (6 dB) and vref noise (2.26 uVrms) cannot both be met by sizes: the filter node is not precharged, so
  start-up caps the filter at a pole of tens of Hz; a Hz-level pole needs the filter node precharged during power-up
  (a topology change in `ref_div.rs`) and an input device whose gate leakage the GOhm filter tolerates (measured at
  the buffer's bias: 1.2 pA per 160 um^2 at tt, 19-107 pA at ff/60 C; PMOS no better; sg13_hv_nmos has no gate
  current in the model).
- a stuck DC state at gain 28.8 (typ) appears with the longer input pair: the benches start every gain from the
  gain-7.2 start-up state; a start-up state per gain setting is the next bench change.

## Session 2: landed (94 of 109 row-corner checks pass at five corners + MC; only PSRR and vref noise fail)
- Closure sizes above landed, with `por.cap` m 5 (the fast corner's pulse was 4.4 ms, short of the 6 tau the input
  needs) and the input precharge switched to vref, not to a separate precharge divider: that divider's switches opened
  on the same slow edge as the input switches and dragged the input 9 mV off (65 mV at the output) at release.
  Start-up 4.2 ms fast, 5.8 ms typ, 11.1 ms slow. The precharge divider is gone (variant `rc`).
- Gain error was stage 2: open-loop gain 280 = 50 (stage 1) x 5.6 (stage 2, loaded by R1 + R2 = 46 kOhm at gain 3.6);
  more stage-2 current (`ota.cs` nf 10 -> 13, `ota.sink` m 14 -> 18 so the CMFB keeps its range) gives gain 7.077 typ
  (margin 0.021), 3.546 typ; Idd 164.4 uA at fast (margin 5.6 uA). The stage-1 averaging resistors were not the limit
  (`ota.ravg` 1500 -> 8000 um moved gain 7.2 by 0.2 %).
- Tried and rejected for PSRR / vref noise: a pseudo-resistor filter (bias-timer bypass, 147 pF) with a small
  buffer input pair (40 um^2) to keep gate leakage low: vref fell to 0.19-0.25 V (leakage into a GOhm node) and
  the small pair's flicker noise gave 8.4-11.6 uVrms. A thick-oxide (hv) NMOS input pair has no gate current in the
  model but needs 0.63 V Vgs at 1 uA (ss, -20 C) against a 0.55 V vref at 1.1 V. So on SG13G2 the divider reference
  cannot meet PSRR (6.0 dB) or vref noise (2.26 uVrms) at this supply; the bandgap (issue 3) is the candidate.
- Also tried: a balanced pseudo-resistor filter (a matched pseudo-resistor, AC-coupled by a 73 pF MIM, in the
  buffer's feedback so both input gates see the same leakage drop). At typ the DC solution had vf = 0.310 V,
  fb = 0.310 V, vref = 0.198 V: the 48 pA gate current of the 6400 um^2 pair drops about 0.3 V across a 1e11 ohm
  pseudo-resistor, where the drop depends on the node voltage and no longer cancels. A pseudo-resistor low enough to
  keep the drop to millivolts (1e8-1e9 ohm) meets the nA gate currents of ff/60 C with 0.2-1 V. Rejected.

## Session 3: where the reference's noise and supply ripple come from, and an external-capacitor reference (measured prototype, not landed)

All figures below: hand-edited copies of the generated `rf_div` SG13G2 netlist (the generator was not changed),
ngspice 45, PSP models, `res_typ`/`cap_typ` at every MOS corner (the resistor and capacitor corners were not varied),
gain 7.2 for PSRR and start-up, gain 14.4 for the reference noise (the figure does not depend on the gain setting:
2.26 uVrms on main at every gain).

### Breakdown on main (typ, 27 C, 1.2 V)
- Divider: two rppd 2x153 um, about 20 kOhm each, so the divider alone draws 30 uA; its Thevenin noise is 13 nV/rtHz,
  1.28 uVrms in 100 Hz-10 kHz. vref carries -6.06 dB of the supply at every frequency in the band.
- Buffer: input pair 7.0 uA each, gm 213 uS (weak inversion), PMOS mirror gm 114 uS. With the divider replaced by
  an ideal filter (a 400 nF capacitor on `vd`) vref noise is still 1.75 uVrms: the buffer alone is over the 1.5 uVrms
  row. Its spectrum at vref: 51 nV/rtHz at 100 Hz, 21 at 1 kHz, 15 at 10 kHz; integrated, about 1.5 uVrms thermal and
  1.0 uVrms flicker. The four pair and mirror devices share it about equally.
- Gate leakage of one buffer input device (6400 um^2, 800/8 um): igs + igd = 47 pA at tt/27 C (1.2 pA per 160 um^2,
  as session 1 found).
- Thick-oxide NMOS (`sg13_hv_nmos`), diode-connected at 14 uA with W/L = 400/1 um: Vgs = 0.652 V at ss/-20 C,
  0.561 V at tt/27 C, 0.479 V at ff/60 C. At W/L = 400/4 um it is 13-15 mV more. Even this wide, an hv pair does not
  fit under a 0.55 V vref at 1.1 V, so thick-oxide inputs stay rejected.

### Prototype A: on-chip high-ohm divider as the filter (rejected)
Divider arms rhigh 0.5x30000 um (97 MOhm each, 6 nA), 404 pF MIM at `vd`, buffer unchanged:
- vref/vdd is -48.0 dB at 1 kHz. A first-order pole at 8 Hz gives only 42 dB below the divider's -6 dB, so that is
  under the 50 dB row before any other path.
- vref noise is 1.92 uVrms, because the buffer dominates.
- The buffer's 47 pA (tt) to 0.8-4 nA (ff/60 C) into 48 MOhm moves vref by 2 mV to more than 40 mV.

### Prototype B: larger buffer current behind an ideal filter (rejected)
Tail doubled (28 uA), mirror 100/20 um, output stage 10 uA, 2.2 uF ideal on `vd`:
- vref noise 1.69 uVrms, now flicker-dominated (66 nV/rtHz at 100 Hz).
- The two-stage buffer's own supply rejection limits vref/vdd to -50.5 dB at 1 kHz. The PMOS output device's Vsg is
  pinned by the Miller capacitor above the dominant pole.
A better buffer behind a filter would need both more area and another output stage. It does not converge in this
supply and current.

### Prototype C: the capacitor on vref itself, outside the chip (the VMID/VCOM pin of audio codecs)
- The reference pin gets an external 2.2 uF (bench element, like the input's 2 uF coupling capacitor).
- The buffer becomes one degenerated transconductance stage that charges that capacitor. It has the same
  800/8 um NMOS pair (sources through 2 x rppd 1x78 um, about 20 kOhm), the PMOS mirror 100/20 um as its load, and a
  9 uA tail (`nb` x4). Its output is vref, and there is no Miller capacitor or output stage.
- The divider goes back to rppd 1x233 um per arm (60 kOhm, 10 uA). It needs no on-chip filter, because the
  Gm/C pole (Gm about 36 uS, so 2.6 Hz) filters the divider, the pair and the supply alike.
- At power-up (`en` high) a 2 x 500 Ohm rppd divider is switched onto vref: a PMOS switch of 500 um on `enb`, and
  an NMOS switch of 200 um on `enr`, which is `enb` inverted again inside the reference so that both switches open
  on a sharp edge. With `en` itself on the NMOS, the switch stayed on for 1 ms after the PMOS opened and pulled vref
  16 mV low. The preamp's input precharge is unchanged.

| corner (MOS; VDD, T) | PSRR 1 kHz | PSRR 10 kHz | vref noise | vref | vref/vdd |
|---|---|---|---|---|---|
| tt; 1.2 V, 27 C | 57.9 dB | 77.9 dB | 0.077 uVrms | 0.6032 V | 0.5027 |
| ss; 1.1 V, -20 C | 58.3 dB | 77.9 dB | 0.072 uVrms | 0.5514 V | 0.5013 |
| ff; 1.4 V, 60 C | 57.5 dB | 77.5 dB | 0.082 uVrms | 0.7130 V | 0.5093 |
| sf; 1.1 V, -20 C | 58.1 dB | 78.0 dB | 0.070 uVrms | 0.5534 V | 0.5031 |
| fs; 1.1 V, -20 C | 58.0 dB | 78.1 dB | 0.070 uVrms | 0.5508 V | 0.5007 |

(Limits: PSRR >= 50 / 40 dB, vref noise <= 1.5 uVrms, vref/vdd 0.49-0.51.) The reference's steady current falls from
about 59 uA (30 divider + 14 pair + 15 output stage) to about 19 uA. The 40 uA saved would pay for the two rows of
issue 2 and leave margin on the 170 uA row.

What is still open, and why this was not landed:
- **Start-up** (gain 7.2, outputs within 10 mV of their value at 30 ms). tt 18.6 ms (limit 20), ss 10.8 ms, sf
  7.0 ms, fs 6.6 ms. At ff the transient aborted at 39 us (time step too small at the source node, with the 1 mOhm
  source of my hand deck), so that corner is unmeasured.
  - Any difference between the precharge divider and the OTA's target decays with C/Gm = 61 ms, which is the same
    Gm/C that gives the PSRR. So the difference must be small when `en` falls.
  - It comes from the switch on-resistances (PMOS against NMOS, and they move apart at the cross corners) and from
    the OTA's systematic offset.
  - The next step is a precharge whose ratio does not depend on the switches, for instance switches inside a
    symmetric string, or the OTA at high Gm during `en`.
- **Systematic offset.** vref sits 3.2 mV (tt) to 13 mV (ff) above `vd`: the mirror diode's Vds is not the output's.
  A cascoded or Vds-matched mirror is needed for margin on vref/vdd at ff.
- **Gain.** The capacitor's impedance at 1 kHz (72 Ohm for 2.2 uF) carries the reference-side R1 current, about 0.44
  of the input over R1. That is about 0.3 % gain error, and `gain_7p2` has 0.3 % margin at fs. A 4.7 uF part (34 Ohm)
  halves it.
- **The product.** This adds one external capacitor and makes the reference pin a package pin. It is a decision for
  the product, the same kind as the 2 uF input capacitor the benches already assume. It is proposed here, not taken.
  The benches would carry the capacitor as a bench element at the `vref` pin.

### Prototype C in the generator (`ref` variant `ext`, proposal `tests/cases/proposals/rf_ext.toml`)
- The generator now builds this reference (`crates/circuits/src/blocks/ref_div.rs`, `ext`). The benches carry the
  board capacitor as `CEXT_REF` through `{{EXT}}`, taken from `sg13g2.param.ext_cref_nf`. The netlists of the three
  product designs did not change.
- The proposal sits outside `designs/`, so neither `make` nor CI runs it. Short forms, typ/slow/fast plus MC, gave
  these figures (`ciliafront sim --short --corner typ,slow,fast --kit sg13g2 --design tests/cases/proposals/rf_ext.toml`):

| row | typ | fast | slow | main rf_div (worst, for comparison) |
|---|---|---|---|---|
| PSRR 1 kHz / 10 kHz | 57.9 / 77.9 dB | 56.6 / 76.6 dB | run stopped at 240 s | 6.0 / 6.0 dB |
| vref noise | 0.077 uVrms | 0.088 uVrms | (g14.4) 0.043 uVrms | 2.26 uVrms |
| input noise, gain 7.2 | 2.75 uVrms | 2.72 uVrms | stopped | 3.62 uVrms |
| THD | 0.033 % | 0.022 % | stopped | 0.091 % |
| gain 7.2 (1 kHz) | 7.116 | 7.118 | stopped | 7.068 |
| supply current | 79.6 uA | 114.5 uA | - | 164.4 uA |
| vref / vref/vdd | 0.6032 V / 0.5027 | 0.7117 V / 0.5084 | - | - |
| offset (MC, typ) | 11.9 mV (\|mean\| + 3 sigma) | - | - | 9.5 mV |
| start-up, gain 7.2 | 13.0 ms | 9.7 ms | 11.3 ms | 11.2 ms |

Open, and the reason it is still a proposal:
- At slow, six of the benches' operating points (psrr, thd, noise at gains 3.6, 7.2 and 28.8, ac at gain 7.2) ran
  past the 240 s short-form limit and were stopped. Each starts from its gain's start-up state. Not yet diagnosed.
- The start-up run ends without settling (`-`) at gain 28.8 typ, and at gains 14.4 and 28.8 fast. The table's
  start-up row is at gain 7.2, where it passes, but the other benches at those gains start from that state.
- vref/vdd at fast is 0.5084 against 0.51 (mirror Vds mismatch, see above).
- Adding the board capacitor and its pin is the product's decision.

## Session 4: the `ext` reference lands in rf_div (all 109 row-corner checks pass at five corners + MC)

Three defects of the proposal were found and removed. One of them was in the bench, not in the circuit.

**1. The start-up bench passed a chip still in power-up (a bench defect, on main too).** At ss/-20 C/1.1 V the
power-on timer (`por.cap` 5 x 50x50 um) had not released at the end of the 20 ms run: `en` = 1.099 V, `por` = 0.415 V.
The outputs sat still, held by the precharge switches, so the old figure (11.1-11.3 ms) measured a held chip. The
slow benches' hangs came from the same run: they took its end state (`en` high) as their operating-point guess,
while the DC solution has the timer capacitor open and `en` low.
- The bench now records every power-up enable below the top (`blocks::powerup_enables`: `en`, or `x<inst>.en` where a
  block keeps its own timer). The figure is the later of two times: when every enable has fallen below VDD/2 for good,
  and when the outputs last left their 10 mV band. If an enable is still high in the last tenth of the run, there is
  no figure and the row fails.
- The operating-point guess is dropped when the start-up run ended in power-up.
- Main's rf_div at slow then failed: release at 26.7 ms, measured in a 60 ms run.

**2. The reference node jumped when the precharge opened.** I traced typ in a 150 ms run:
- `en` ramps over about 0.3 ms, because `por` rises over milliseconds and one inverter squares it only that far.
- The preamp's input switch (NMOS on `en`) opened when `en` fell through about 1.0 V, while vref was still charging.
  `in` was left 5 mV low.
- The two rail switches opened at different points of the `enb` edge. Their thresholds differ, so for about 28 us
  only one rail was connected. With thick-oxide switches that moved vref by 20 mV.
- Both errors then decay through the input coupling, R1 x Cc = 20 ms, and vref's own C/Gm = 61 ms. The output error
  was 50-140 mV at release.
- Fix: `cf_bias` squares the timer with two more inverter stages (roles `por.sq`). `en` and `enb` now switch within
  ns, and every precharge switch (the reference's two rail switches and the preamp's input switches) opens on them.
  The reference's own re-inverter is gone.

**3. Core-device leakage offset the follower.** At ff/60 C the LV precharge switches (PMOS 500 um, NMOS 200 um,
L 0.13) leak about 0.2 uA net into vref when off. Through the follower's 1/Gm (about 27 kOhm) that puts vref 10 mV
above the divider. Measured leakage at ff/60 C with 0.7 V across (W = 10 um):

| device | L 0.13 um | L 0.5 um | L 1 um |
|---|---|---|---|
| sg13_lv_nmos | 9.6 nA | 79 nA | 76 nA |
| sg13_lv_pmos | 7.7 nA | 0.79 nA | 0.46 nA |
| sg13_hv_nmos (L 0.45, W 100) | 0.13 nA per 100 um | | |
| sg13_hv_pmos (L 0.40, W 100) | 0.25 nA per 100 um | | |

Thick oxide cuts the leakage by about 1000. The rail switches are now `sg13_hv_pmos` 3000/0.4 um and `sg13_hv_nmos`
1000/0.45 um. Their on-resistance at 50 mV across is 35-69 Ohm (N) and 102-233 Ohm (P) per 100 um over ff..ss. The
gates swing rail to rail, so the 1.1 V supply gives them enough overdrive as switches. That is different from the
thick-oxide *buffer input* rejected in session 1, which had no headroom. The precharge resistors are rppd 12x7.5 um
(about 165 Ohm). The generator's kit table gains the kinds `nmos_hv`/`pmos_hv` for SG13G2 (Gat.a3 0.45 um, Gat.a4
0.40 um), and `cornerMOShv.lib` is loaded at every corner. SKY130 has no such kind here: a design that asks for it is
refused with its field named.

**4. The mirror.** The follower's load is now self-cascoded: `ref.load` 100/20 um on the supply side, `ref.load_c`
800/2 um on the drain side. The diode branch and the output branch then see the same Vds on their long devices, and
vref/vdd at ff goes from 0.5084 to 0.5038.

Also: the timer capacitor is 2 x 50x50 um (was 5), so release comes at 2.7 ms (ff) to 10.7 ms (ss). The preamp's
input switches are 320/640 um (N/P), so `in` (2 uF) follows vref during the precharge.

Start-up, measured in 100 ms runs (hand decks from the generator's netlist, before the generator took the changes;
the generator's netlist then differs only in the squaring inverters' sizes). The figure is the largest |vod - vod(100 ms)|
after release:

| corner | release | gain 3.6 | gain 7.2 | gain 28.8 |
|---|---|---|---|---|
| tt 1.2 V 27 C | 5.2 ms | 0.5 mV | 0.8 mV | 5.3 mV |
| ss 1.1 V -20 C | 10.7 ms | 0.9 mV | 1.2 mV | 2.5 mV |
| ff 1.4 V 60 C | 2.7 ms | 1.8 mV | 4.2 mV | 17.8 mV (in band from 4.3 ms) |
| sf 1.1 V 27 C | 4.1 ms | 2.9 mV | 4.2 mV | 12.9 mV |
| fs 1.1 V 27 C | 5.6 ms | 0.4 mV | 0.6 mV | 3.0 mV |

Supply current during power-up (gain 7.2): peak 6.7 mA (tt), 8.5 mA (ff), 5.6 mA (ss). The precharge draws about
3.5 mA until release, 21 uC at tt and 33 uC at ss in the first 20 ms. A zinc-air cell gives this. It is the price of
charging 4.2 uF (board capacitor plus input capacitor) to mid-rail in a few milliseconds. It is written in the README's
pin list.

Generator short forms at five corners, with MC at typ (`ciliafront sim --short --corner all`, 81 runs in 98 s on 8
jobs, all operating points converged). Worst corner per row:

| row (limit) | worst | corner | margin |
|---|---|---|---|
| PSRR 1 kHz (>= 50 dB) | 56.7 dB | ff | 6.7 dB |
| PSRR 10 kHz (>= 40 dB) | 76.7 dB | ff | 36.7 dB |
| vref noise (<= 1.5 uVrms) | 0.085 uVrms | ff | 1.42 |
| input noise, gain 7.2 (<= 5 uVrms) | 2.79 uVrms | sf | 2.21 |
| THD 80 mV 1 kHz gain 7.2 (<= 0.1 %) | 0.083 % | ss | 0.017 |
| offset, MC (<= 15 mV) | 9.9 mV | tt+mc | 5.1 |
| supply current (<= 170 uA) | 114.1 uA | ff | 55.9 |
| vref/vdd (0.49-0.51) | 0.5038 | ff | 0.0062 |
| gain 7.2 (7.056-7.344) | 7.112 | fs | 0.056 (0.8 %) |
| start-up (<= 20 ms) | 10.7 ms | ss | 9.3 ms |

Left alone:
- The gain error from the capacitor's impedance (about 0.3 %, see session 3). A 4.7 uF part halves it.
- The layout of the thick-oxide switches. The device generators of issue 4 draw the core devices only. The central
  block's layout will need a `ThickGateOx` (44/0) enclosure (TGO.a-e) around these two devices.
