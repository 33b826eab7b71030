# Sub-1 V bandgap reference (issue 3, part 2): design report

Block: `crates/circuits/src/blocks/ref_bgr.rs` (`cf_ref_bgr`), design `designs/rf_bgr.toml` (rf preamp and bias
sizes as `rf_div`), benches `benches/bgr_dc.spice`, `bgr_psrr.spice`, `bgr_ramp.spice`, rows `bgr_*` in
`spec/preamp.toml` (`only_for = ["bgr"]`). Figures below are the short benches (`ciliafront sim --short`), whole
top, gain 7.2, as `ciliafront check` prints them; nothing here is hand-entered from elsewhere.

## Topology

- **Core (Banba, current mode).** A PMOS mirror (`ref.mp`) feeds node `a` (pnp Q1 || R1) and node `b`
  (R0 + 8x pnp Q2 || R1); an NMOS-input 5-transistor OTA (`ref.ea_*`, tail from the bias block's `nb`) holds
  a = b. Each branch carries I = VBE/R1 + VT ln 8 / R0; a third mirror leg drives I into R2:
  vd = (R2/R1) (VBE + (R1/R0) VT ln 8). R0, R1, R2 are strings of one unit resistor (`ref.runit`, counts
  `bgr_r0_units`, `bgr_r1_units`, `bgr_r2_units`), so the ratios are exact and the sheet TC cancels to first order.
  The OTA's output (mirror gate `pg`) is the dominant pole (`ref.ea_cc` to vdd).
- **Start-up.** A weak PMOS holds `su` high while node `a` is below an NMOS threshold; `su` turns on MS1, which pulls
  the mirror gate down; once `a` reaches VBE, MS2 pulls `su` low and MS1 is off (about 0.1 uA left in the weak PMOS).
- **Filter and buffer.** vd has a Thevenin resistance of R2 (about 350 kOhm): its thermal noise alone is about
  76 nV/rtHz, 7.6 uVrms over 10 kHz, five times the 1.5 uVrms row. So vd is low-passed into `vf`, and the divider
  reference's two-stage unity-gain buffer (unchanged roles `ref.in/load/tail/out/sink/cc`) drives `vref`.
  - `pseudo` (SKY130): a PMOS pseudo-resistor (`ref.pseudo`, 0.42/20) whose gate is set by a replica
    (`ref.rep`, diode, source on `vc`, a copy of vd from a fourth mirror leg into its own R2 string, with
    `ref.rrep` to ground). The pseudo-resistor sees the replica's Vsg at Vds = 0, so R = VT/(I_rep x W/L ratio):
    measured 3.2e8 / 7.5e8 / 2.2e9 ohm (fast/typ/slow) with an earlier replica of one 100/4 finger on vref; the
    design now has six fingers on vc, which raises R about in proportion (not re-measured).
    A gate tied to its own source (the divider reference's form) spreads about 1000x over the corners.
    The replica first hung on `vref`: that made a second DC state (vref high -> pgr high -> MPR off -> vf held by
    leakage only), which the slow-corner operating point found; the vd copy removes the loop (+1.5 uA).
    Filter cap `ref.cfilt` 160 x (30x30 um) MIM, about 290 pF. At power-up a transmission gate shorts the
    pseudo-resistor while a timer runs (`ref.por_src` from `pb` charging `ref.por_cap`); `ref.por_rst` resets the
    timer while the core's start-up is active.
  - `en_bypass` (SG13G2): a poly resistor `ref.rfilt` (rhigh 0.5 x 20000 um, about 55 MOhm) and `ref.cfilt`
    8 x (70x70 um) MIM (about 59 pF), shorted by a transmission gate while the bias block's power-on `en` is high;
    the block also drives the preamp's `vpre` precharge divider as the divider reference does (`pre.*`).

## Resistors and bipolars (kit pitfalls)

- SKY130 core resistors: `res_prec` = `sky130_fd_pr__res_high_po` 0.69 x 21 um units (about 10 kOhm; its TC,
  about +400-540 ppm/K, is modelled). `res_xhigh_po` is not used in the core: ngspice drops its model TC
  (skywater-pdk#169, `shared/kits/sky130.md`). It is used only for `ref.rrep` (replica bias), where its TC changes
  only the pseudo-resistor's value, not vref; no TC was restored (no instance tc1 needed).
- SG13G2 core resistors: `res_prec` = `rppd` 0.5 x 19.4 um units. rppd has TC1 = +170 ppm/K, rhigh -2300 ppm/K
  (cornerRES.lib, `shared/kits/sg13g2.md`): opposite signs because rppd is a p+ doped poly with a small positive
  TC and rhigh a lightly doped poly whose carrier density rises with temperature. In the Banba core only ratios count,
  so either would cancel; rppd was chosen for its 10x lower 1/f coefficient (kfn 4.6e-11 vs 5.2e-10) and tighter
  sheet spread (234-286 vs 1020-1700 ohm/sq). rhigh is used for the filter resistor, which carries only the buffer's
  gate leakage.
- Bipolars: SKY130 `pnp` -> `sky130_fd_pr__pnp_05v5_W3p40L3p40` (c b e), SG13G2 `pnp` -> `pnpMPA`; Q2 is m=8.
  Both are emitted by the netlister (`DevKind::Pnp`, m only); nothing missing.

## Hand analysis behind the new rows

- TC: with VBE slope -1.9 mV/K (SKY130) / -1.6 mV/K (SG13G2) and d(VT ln 8)/dT = 0.179 mV/K, R1/R0 = 10.1 / 9.0
  zeroes the first-order slope; curvature leaves about 2 mV over 80 K at the 1.25 V bracket (about 20 ppm/C), the
  process spread of the VBE slope about as much: limit 50 ppm/C.
- Line: 1.1-1.4 V may move vref by 3 mV (a tenth of the +/-5 % vref row): 10 mV/V.
- Minimum supply: VBE (0.78 V at -20 C) + a PMOS saturation voltage (0.15 V) = 0.95 V; limit 1.0 V.
- PSRR: vref enters the preamp 1:1, the preamp's own row is 50 dB: 56 dB keeps the reference at half of it.
- Ramp: start and settle within 2 ms after a 10 ms supply ramp: 12 ms.

## Measured (short benches, gain 7.2)

SKY130 (`build/fin`, design at commit "bgr sky130: cfilt m=160"):

| row | typ | slow (1.1 V, -20 C) | fast (1.4 V, 60 C) | limit |
|---|---|---|---|---|
| vref (V) | 0.6171 PASS | 0.6241 PASS | 0.6194 PASS | 0.57-0.63 |
| vref_noise (uVrms) | 1.231 PASS | 1.212 PASS | 1.233 PASS | <= 1.5 |
| bgr_tc (ppm/C) | 70.2 FAIL | 189.6 FAIL | 24.5 PASS | <= 50 |
| bgr_line (mV/V) | 1.21 PASS | 14.48 FAIL | 1.71 PASS | <= 10 |
| bgr_vdd_min (V) | 0.96 PASS | 1.10 FAIL | 0.84 PASS | <= 1.0 |
| bgr_psrr_1k (dB) | 61.6 PASS | 63.9 PASS | 56.43 PASS | >= 56 |
| bgr_ramp (ms) | 9.67 PASS | 10.05 PASS | 6.17 PASS | <= 12 |
| idd (uA, whole chip) | 127.7 PASS | 97.3 PASS | 168.0 PASS | <= 170 |

SKY130 findings:
- Slow corner: at 1.1 V and -20 C the core's OTA load and the buffer's diode load (pmos_lvt, ss, cold) need about
  0.78 V of Vsg, so the OTA input device and the buffer input are near triode at 1.05 V: vdd_min is the corner
  supply itself, the TC curve bends at the cold end (-0.23 mV/K from -20 to -10 C, -0.08 mV/K above), and the line
  figure is 14.5 mV/V. A wider OTA load (20/2) was tried: the slow-corner operating point of the whole top then did
  not converge (vref 0.06 V, idd -16 uA), so it is not in; a buffer load of twice the width broke the DC sweeps.
- TC trim: typ has a linear -0.044 mV/K (R1 71 units); 73 units would centre typ and fast, but with it the typ
  operating point of the whole top converged to a wrong state (vref 0.895 V, idd 237 uA): not landed.
- The whole top's DC solution is fragile at slow (preamp outputs rail at the end of the 20 ms start-up run, known
  from `docs/reports/closure-sky130.md`): some size changes flip the op bench into a non-converged state. The
  rows above come from one consistent run.
- Area: `ref.cfilt` and `ref.por_cap` are each about 0.144 mm^2 of MIM (PSRR at fast needs the 290 pF: 52.8 dB at
  145 pF, the coupling is the buffer input's Cgd to its PMOS-load drain, which follows vdd; the timer needs its
  length for the 10 ms ramp). A supply-level power-on detector would replace the long timer.
- Current: the bandgap core + replica leg is about 8 uA; the reused buffer about 76 uA at fast: 168.0 uA total, 2 uA
  under the limit.

SG13G2 (`build/fing4`, benches startup, op, noise, psrr, bgr_* only; design at the last commit):

| row | typ | slow (1.1 V, -20 C) | fast (1.4 V, 60 C) | limit |
|---|---|---|---|---|
| vref (V) | 0.6006 PASS | 0.3699 FAIL (wrong DC state) | 0.6047 PASS | 0.57-0.63 |
| vref_noise (uVrms) | 7.02 FAIL | 693 FAIL (same state) | 9.74 FAIL | <= 1.5 |
| bgr_tc (ppm/C) | 167.5 FAIL | not measured (bench over 600 s) | 163.5 FAIL | <= 50 |
| bgr_line (mV/V) | 170.7 FAIL | not measured | 61.8 FAIL | <= 10 |
| bgr_vdd_min (V) | 1.16 FAIL | not measured | 1.12 FAIL | <= 1.0 |
| bgr_psrr_1k (dB) | 42.96 FAIL | -16.5 FAIL | 42.83 FAIL | >= 56 |
| bgr_ramp (ms) | 12.21 FAIL | 15.75 FAIL | 12.85 FAIL | <= 12 |
| idd (uA, whole chip) | 90.2 PASS | 914.7 FAIL (same state) | 121.0 PASS | <= 170 |

SG13G2 findings:
- The 100 us start-up transient stops after 70-90 us at typ and fast (time step too small) and ends at vref 0.72 V
  at slow, so the other benches start from a poor operating-point guess; at slow the op lands in a wrong state
  (vref 0.37 V, idd 915 uA) and every slow figure above is that state, not the circuit's.
- The 10 ms ramp settles at 0.596-0.605 V but 0.2-3.8 ms later than the 12 ms limit: the `en` bypass comes from the
  bias block's timer, which is not tied to the ramp.
- TC +0.10 mV/K (PTAT-heavy): R1 63 / R2 32 units would centre it (hand analysis), but with those counts the start-up
  transients stopped or timed out (600 s), so they are not in.
- vdd_min 1.12-1.16 V: at 1.06 V (fast) the OTA's NMOS pair (low Vth, W/L 20) sits 18 mV from triode under the
  PMOS diode load; a longer input pair and a wider load were tried (with the TC trim) in the run whose start-up
  timed out.
- PSRR 43 dB: with the 59 pF filter the buffer input's Cgd to its supply-following drain couples as on SKY130.

- vref noise is 7.0 (typ) / 9.7 (fast) uVrms with the 55 MOhm / 59 pF filter (first cut with 17 MOhm / 15 pF:
  42-81 uVrms). It cannot reach 1.5 uVrms with LV devices: the buffer's input gate leakage (about 75 pA at fast
  for the 6400 um^2 pair) limits the filter resistor to tens of MOhm (75 pA x 55 MOhm = 4 mV), so the filter pole
  stays near 50 Hz and its own kT/C (8.4 uVrms at 59 pF) and the core's 1/f noise (OTA and mirror, sg13g2 1/f corner
  10-20 kHz) land in band. A small, low-leakage buffer input has several uVrms of 1/f itself. Ways out: thick-oxide
  (`sg13_hv_*`, no gate current in the model) input devices in the buffer (needs a new DevKind in crates/kits), or a
  chopped buffer, or a DC servo that removes the leakage drop so the filter resistor can be GOhm.

## SG13G2, session 4: headroom and start-up (31 of 81 row-corner checks fail, was 42)

These are the generator's short forms at typ/slow/fast plus MC (`ciliafront sim --short`), at commit "SG13G2 rf_bgr: the
bandgap core gets headroom".

- **Headroom.** A DC sweep at typ showed the core's error amplifier in triode below 1.16 V:
  - its input pair (20/4 um x4, W/L 20, about 1 uA) ran at Vgs = 0.17 V, far into weak inversion;
  - so its tail sat at VBE - 0.17 = 0.56 V;
  - the PMOS diode load took 0.51 V, which left 0.03 V across the pair at 1.1 V.

  The pair is now 8/32 um (W/L 0.25). Its Vgs is about 0.4 V, so the tail drops about 0.2 V. Minimum supply is now
  1.04 V (typ) and 1.08 V (slow), against 1.16 and 1.12 before; the row's limit is 1.0 V. Line regulation is
  1.9 mV/V (typ) and 8.7 mV/V (slow), against 171 before.
  A 2/8 um pair gave the same headroom with 11 uVrms of vref noise (1/f). The 8/32 pair has four times the area and
  gives 8.4 uVrms.
- **Start-up.** In a 10 ms ramp the core sat at a = 0.2 V and su = 0.05 V: the start-up sense device (2/1) sank more
  than the weak pull-up. The sense device is now 0.15/2 um, and the core starts on the ramp at all three corners.
- **The timer.** The bias timer takes the rf_div sizes: two capacitor units and the squaring stages. At slow it
  now releases at 10.7 ms; before, it held `en` past the 20 ms run. The slow operating points then start from a
  released chip and land in the right state (vref 0.594 V, 70.6 uA; before, 0.37 V and 915 uA).
- **TC trim and input precharge** (a second step, 31 of 81 fail).
  - R1 is now 67 units (was 72) and R2 34 (was 35). TC is 20.6 ppm/C (typ) and 41.3 (slow), and now measured at
    fast: 64.8, because the fast DC sweep finishes in 96 s. vref is 0.603-0.607 V. With R1 = 64 the TC overshoots to
    79 ppm/C (CTAT-heavy).
  - The preamp's input switches take the rf_div sizes (320/640 um). Before, `in` was still 10 mV off vref when the
    timer released. Start-up now passes at typ (7.5 ms) and slow (10.7 ms).
- **Simulator.** The start-up and ramp benches run at `reltol` 1e-4. At the default 1e-3 the SG13G2 `pnpMPA`
  (Gummel-Poon) stopped the run with "timestep too small" when the core or its filter bypass switched. I checked
  that the other designs' start-up figures do not move at the tighter tolerance: rf_div SG13G2 5.25 / 10.71 /
  2.71 ms, SKY130 3.65 / 6.43 / 2.13 ms.

Still failing, and why:
- vref noise is 6-12 uVrms, and PSRR 43 dB at 1 kHz. The on-chip filter is limited by gate leakage, as in the
  session-1 findings above.
- The rf_div answer, a capacitor on the `vref` pin driven by a Gm-C follower, does not carry over directly. A rail
  precharge targets VDD/2, not 0.6 V, so the error after release (up to 100 mV) would decay with the same 61 ms.
- TC at fast is 65 ppm/C, line regulation 20.8 mV/V and minimum supply 1.14 V: at 60 C the core's headroom is
  short again.
- Start-up at fast: the timer releases at 2.7 ms, before the core and its filter have settled. vref jumps by
  45 mV at the release, and the outputs end 110 mV apart.
- I tried resetting the bias timer from the core's start-up signal, as SKY130 does. With it, the fast start-up
  ran past 240 s and the typ ramp stopped with "timestep too small", so it is not in.
- Ramp at typ: the bias timer runs out before the core starts on a 10 ms ramp, so vd charges the filter without
  its bypass. The timer needs a reset while the core's start-up is active, as on SKY130.
