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
