# Post-layout: every row of rf_div held again on the extracted top, with the wiring resistance (issues 13, 20)

`make pex` extracts the whole top `cf_top_rf_div` that `make block-views` writes, on both kits, with every parasitic
capacitance (Magic, flat, `ext2spice cthresh 0`) **and the wiring resistance of every net but the supplies**
(`extresist`, issue 20; `PEX_R=none` gives the capacitance-only view of before). `ciliafront sim --view pex` runs the
same benches, corners, short and long forms and the fixed-seed mismatch Monte Carlo on that netlist in place of the
schematic's top; `ciliafront check --view pex` holds every row against the table and pairs it with the schematic's
figure of the same forms (`crates/check/src/postlayout.rs`). Make targets (mk/pex.mk): `sim-pex-short
check-pex-short` (CI: typ, slow, fast + MC) and `sim-pex check-pex` (full forms, the post-layout datasheets
`docs/datasheet-<kit>-postlayout.md`). Nothing extracted is committed: the flow takes whatever `make block-views`
draws.

**Summary (issue 20, this layout, short forms typ/slow/fast + MC, RC).** Every gain row passes on both kits with the
wiring resistance: SKY130 -0.16..-0.27 % against the schematic, SG13G2 -0.03..-0.32 % (before: SG13G2 -2.4..-3.1 %,
every gain row failing; SKY130 never measured). The cause was the layout, not the extraction: the `in` pin sat on
the bottom edge 343 Ohm (SG13G2) / 140 Ohm (SKY130) of thin met3/met4 route away from the first R1 unit, which sat at
the top of the resistor array; now 28 / 27 Ohm (`in` pin to the R1 unit's terminal, mostly the unit's own contact
stack). What CI now holds on the RC view: SKY130 124 of 150 row-corner checks pass, SG13G2 120 of 150, every failing row
listed with its value (tests/cases/known-fails.txt, design `rf_div-pex`). New failures with resistance: the CM kick row on both kits, a measurement
artefact of the short form's 3 ns step against the output route's few-ns pole (-62.9 dB at 0.3 ns steps against the
-40 dB limit; listed with the reason); and the SG13G2 start-up at fast is 9.28 ms against 2.71 ms (passing; the
precharge's vref tap, below). Rows that pass now and were listed: SKY130 PSRR 1 kHz at fast (50.25 dB),
SG13G2 noise with the source at gain 3.6 at slow and fast. Magic is the extractor (klayout-pex compared once, below).

## Wiring resistance (issue 20)

### Where the resistance was, and the layout's mend

Measured on the RC extraction of the block as it was (SG13G2; effective resistance between the terminals of each
net, computed from the extracted network):

| path | before | after | where |
|---|---|---|---|
| `in` pin -> first R1 unit (SG13G2) | 343 Ohm (259 + 83 Ohm of two route pieces) | 28 Ohm | the pin on the bottom edge at x = 281 um, R1 at the top of the preamp's array: ~700 um of one-track met3/met4 |
| `vref` pin -> R1B's first unit (SG13G2) | 308 Ohm | 34 Ohm | the same |
| `in` pin -> first R1 unit (SKY130) | 140 Ohm | 27 Ohm | the same |
| link between two units of a string (SG13G2) | 72 Ohm; 127-167 Ohm at each row change | 48-53 Ohm; 59-69 Ohm at a row change | per unit end: 3 poly contacts (5 Ohm) + one via1 (9 Ohm) + one via2 (9 Ohm) + one via3 (9 Ohm) at Magic's typical values; a row change ran back across the row's width |
| link (SKY130) | 55-75 Ohm | 47.5 Ohm | the same |
| summing node xa, R1's last unit to an R2 leg's first (SG13G2) | 72-193 Ohm | 48-90 Ohm | R2's four legs start in different rows |

A link's contact stacks are the same at every unit, so they scale R1 and R2 alike and do not move the ratio; what
moves the gain is what is in series with one string and not the other: the `in`/`vref` routes, the summing node's
route, and links that differ (a row change against a neighbour). The generator now (crates/layout/src/block):

- **finds the resistance-critical nets from the description**: every net on a terminal of a unit segment of a
  `Match::String` group (R1, R2 legs, output resistors) but the supplies (`place::strings`, mod.rs): `in`, `vref`,
  the summing nodes, every link, the switch taps, `opi`/`oni`, `outp`/`outn` (575 nets on SG13G2, 335 on SKY130);
- **puts a critical net's top pin by its string terminals**: at their mean x, on the block edge nearer to them (top:
  a met4 stub across the vdd rail to a terminal between the rail and the cells);
- **lays the strings' rows from the top down in string order and serpentine** (place.rs): R1 comes first, so its row
  is the cell's top edge beside the pins' channel, and a row change is a step to the unit above/below, not a row's
  width back;
- **widens every critical net's route** once all nets are routed (route::widen): two rings of nodes each side on its
  own layer and the same nodes on the other layer (the run doubled on met3 and met4), as far as the grid's spacing
  allows and never wider than `kit.route.wide_max` (2.9 um, below SKY130's 3 um wide-metal spacing), islands below
  the minimum area taken back, holes of up to 4 nodes filled (SKY130 m4.7), and a via3 cut on a diagonal lattice
  every 6 nodes where both layers carry the net (a layer change of a wide run has tens of cuts, not one).

DRC 0 (SKY130 Magic drc(full) + KLayout; SG13G2 KLayout maximal) and LVS unique match on both kits; the four planted
layout faults per kit are still caught. The block's size did not change (SKY130 1186.4 x 669.3 um, SG13G2 1264.1 x
757.8 um); via3 cuts 2436 -> 27993 (SG13G2), block-views takes 15-25 s more per kit for the widening.

Left as it is: **the summing node** still costs 0.1-0.3 % of gain at 28.8 on SG13G2 (its gate branch joins the R1-R2
route near the R2 leg that is furthest from R1, so part of that route is in series with R1); a tap of the op-amp
input at R1's last unit (a Kelvin connection) would take it out. The per-unit contact stacks (single via1/via2 cuts)
are matched and were not changed.

### Extraction: what is kept, what is left out, and the measurements

| step | where | kept / left out | measured |
|---|---|---|---|
| `extresist tolerance 10`, every net but vdd/vss | signoff/pex.tcl | the supplies' networks left out (as before: most of the resistors and the run time) | - |
| `extresist skip` the source/drain and tap diffusion types (SKY130 `ndiff pdiff mvndiff mvpdiff nsd psd mvnsd mvpsd`, SG13G2 `ndiff pdiff hvndiff hvpdiff psd nsd ptap ntap`) | signoff/pex.sh | the resistance of the devices' own diffusion left to the MOS models, which carry the source/drain series resistance (SG13G2 PSP `rsw1` = 130 Ohm um, SKY130 BSIM4 `rdsw` = 66 Ohm um): split, it is counted twice | split (SG13G2, this layout, typ): start-up gives 12.7 ms / "22 ms" (did not settle) against 5.29 ms, and both power-up runs stop with "timestep too small"; SKY130's split extraction held 440,000 resistors (134,000 on `in` through the precharge switch's fingers) and its `ext2spice` had not finished after 6 minutes; skipped: 80 s, 26,041 resistors |
| resistors below 0.1 Ohm shorted (`--rshort`) | crates/cli/src/view.rs | the milliohm pieces of the wide wires and via arrays (4913 below 1 Ohm of 8356 on SG13G2, 7695 of 28534 on SKY130) | SG13G2 typ, 0 against 1 Ohm: gain 7.2 7.0834 / 7.0848, 3.6 3.5474 / 3.5477, 28.8 28.0182 / 28.0239 (<= 0.02 %), PSRR 1 kHz 57.980 / 57.981 dB. 0.1 Ohm, not 1: with 1 Ohm the transient of the SG13G2 slow power-up found no operating point (a singular matrix, then gmin stepping past the 240 s limit), with 0.1 Ohm it runs in 17-19 s (not understood further: with 0 Ohm the operating point was found but the transient was slower, with 3 Ohm it ran) |
| the fingers of one transistor joined on one node per terminal (`--rmesh`): every gate and bulk node, the source/drain nodes in clusters within 100 Ohm | view.rs | the gate poly between a device's fingers (it carries only the gate's capacitive current; SKY130's gain-switch gates are more than 100 Ohm apart) and the few Ohm of metal between a device's source/drain fingers | SG13G2 typ, joined (67 cards) against none (121 cards): gains 7.0848 / 7.0848, 3.5477 / 3.5477, PSRR 57.981 / 57.981 dB; with none, the stability bench's break of the reference loop opened one of XMB2's cards only and read a 14 dB gain margin (120 dB joined); SKY130: 62 cards joined, 1039 with the gates apart (the start-up then ran over a minute where it takes 8 s) |
| resistor islands that reach no device or pin dropped (their nodes then go as floating conductors) | view.rs | none on these layouts | - |
| TICER: nodes of the resistor networks faster than 10 ps eliminated (star-mesh for R, their capacitance split by conductance) (`--tau`) | view.rs | 718 nodes (SG13G2), 11572 (SKY130); error of order (2 pi f tau)^2 | SG13G2 typ, with/without: gains and PSRR the same to the 5th digit (7.0848, 3.5477, 57.981 dB); without, start-up at gain 28.8 stops at the precharge release |
| couplings below 0.01 fF left out (as before, issue 13) | view.rs | | as measured for issue 13 |

**The start-up's "timestep too small".** With resistance, ngspice stopped the start-up transient at the precharge
release (t = 5.28 ms at typ, node `sc` between the source and the 2 uF input capacitor) at one or more gains. Two
causes, both in the extracted network, not in the solver's options (none was changed): (1) the resistor meshes of
the large switches' diffusion (precharge MPCN/MPCP, the reference's MSP/MSN: 40-100 fingers each), which switch off
at that instant: with the diffusion skipped the start-up completes at gain 3.6-14.4 but still stopped at 28.8; (2)
hundreds of split nodes of sub-femtofarad capacitance behind 1-50 Ohm (time constants of 0.01-10 ps) on the widened
`in`, `vref` and output routes, which the release edge excites: eliminated by TICER, every start-up completes (5.29 ms
at typ, 0.8 % from the schematic's 5.25 ms).

### Sizes and times (this machine, shared, load average 12-14 on 8 cores)

| | SKY130 | SG13G2 |
|---|---|---|
| extraction RC (+ netgen) | 86 s (157 s at the highest load), 4168 devices, 24432 C, 28534 R | 35 s, 1529 devices, 15396 C, 8761 R |
| extraction C only, same layout | 43 s, 11268 C | 17 s, 22424 C |
| view: R kept / MOS cards / C kept | 408 R, 3567 fingers -> 62 cards, 1093 C | 759 R, 853 fingers -> 67 cards, 1673 C |
| block-views (widening) | +15-25 s | +15 s |

### Results with resistance: schematic, capacitance only and RC on this layout (short forms, CI's)

Short forms at typ / slow / fast + the fixed-seed Monte Carlo, the layout of this branch (`make block-views`), each
view from the same GDS (`PEX_R=none` for the C-only column). The checker's full tables are in
`docs/datasheet-<kit>-postlayout.md` (regenerated from these RC results: `make check-pex PEX_OUT=build/short`). Rows
that fail on the schematic too (power-up, gain-change click, SG13G2 THD with the source at slow and its noise with
the source at gain 3.6 at typ) stay in the known-fails list as before and are left out here.

SKY130 (124 of 150 row-corner checks pass; the 26 that fail are listed):

| row | corner | schematic | C only | RC | RC vs schematic | limit | RC margin | RC verdict |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gain_3p6 | typ | 3.58 | 3.579 | 3.572 | -0.22 % | 3.528 .. 3.672 | 0.04397 | PASS |
| gain_3p6 | slow | 3.63 | 3.632 | 3.624 | -0.17 % | 3.528 .. 3.672 | 0.04788 | PASS |
| gain_3p6 | fast | 3.568 | 3.567 | 3.559 | -0.24 % | 3.528 .. 3.672 | 0.03094 | PASS |
| gain_7p2 | typ | 7.153 | 7.153 | 7.136 | -0.24 % | 7.056 .. 7.344 | 0.07998 | PASS |
| gain_7p2 | slow | 7.202 | 7.203 | 7.187 | -0.21 % | 7.056 .. 7.344 | 0.1313 | PASS |
| gain_7p2 | fast | 7.129 | 7.128 | 7.109 | -0.28 % | 7.056 .. 7.344 | 0.05338 | PASS |
| gain_14p4 | typ | 14.29 | 14.29 | 14.25 | -0.24 % | 13.968 .. 14.832 | 0.2842 | PASS |
| gain_14p4 | slow | 14.33 | 14.33 | 14.3 | -0.21 % | 13.968 .. 14.832 | 0.332 | PASS |
| gain_14p4 | fast | 14.23 | 14.23 | 14.2 | -0.27 % | 13.968 .. 14.832 | 0.2282 | PASS |
| gain_28p8 | typ | 28.5 | 28.49 | 28.43 | -0.22 % | 27.648 .. 29.952 | 0.7862 | PASS |
| gain_28p8 | slow | 28.52 | 28.52 | 28.47 | -0.19 % | 27.648 .. 29.952 | 0.8186 | PASS |
| gain_28p8 | fast | 28.38 | 28.38 | 28.31 | -0.24 % | 27.648 .. 29.952 | 0.6632 | PASS |
| gain_7p2_rs5k | typ | 5.598 | 5.597 | 5.604 | +0.10 % | 4.32 .. 7.344 | 1.284 | PASS |
| gain_7p2_rs5k | slow | 5.759 | 5.76 | 5.764 | +0.08 % | 4.32 .. 7.344 | 1.444 | PASS |
| gain_7p2_rs5k | fast | 5.415 | 5.414 | 5.423 | +0.16 % | 4.32 .. 7.344 | 1.103 | PASS |
| aa_corner | typ | 6.094e+04 | 5.771e+04 | 5.719e+04 | -6.15 % | >= 30000 | 2.719e+04 | PASS |
| aa_corner | slow | 4.592e+04 | 4.381e+04 | 4.345e+04 | -5.37 % | >= 30000 | 1.345e+04 | PASS |
| aa_corner | fast | 8.364e+04 | 7.826e+04 | 7.746e+04 | -7.39 % | >= 30000 | 4.746e+04 | PASS |
| thd | typ | 0.01992 | 0.02058 | 0.02028 | +1.82 % | <= 0.1 | 0.07972 | PASS |
| thd | slow | 0.06113 | 0.06325 | 0.0626 | +2.40 % | <= 0.1 | 0.0374 | PASS |
| thd | fast | 0.04523 | 0.04577 | 0.04521 | -0.03 % | <= 0.1 | 0.05479 | PASS |
| noise_7p2 | typ | 3.404 | 3.402 | 3.43 | +0.77 % | <= 5 | 1.57 | PASS |
| noise_7p2 | slow | 3.352 | 3.351 | 3.376 | +0.70 % | <= 5 | 1.624 | PASS |
| noise_7p2 | fast | 3.33 | 3.324 | 3.354 | +0.73 % | <= 5 | 1.646 | PASS |
| offset | typ | 0.7935 | 0.8147 | 0.8134 | +0.0198 | <= 15 | 14.19 | PASS |
| offset | slow | 0.9097 | 0.9278 | 0.9233 | +0.0136 | <= 15 | 14.08 | PASS |
| offset | fast | 1.415 | 1.432 | 1.427 | +0.0121 | <= 15 | 13.57 | PASS |
| offset | typ+mc | 6.932 | 7.209 | 7.227 | +0.296 | <= 15 | 7.773 | PASS |
| psrr_1k | typ | 56.45 | 52.87 | 53.49 | -2.96 | >= 50 | 3.487 | PASS |
| psrr_1k | slow | 59.88 | 55.46 | 56.17 | -3.71 | >= 50 | 6.169 | PASS, layout problem |
| psrr_1k | fast | 52.28 | 49.78 | 50.25 | -2.03 | >= 50 | 0.2534 | PASS |
| psrr_10k | typ | 50.83 | 49.37 | 49.57 | -1.26 | >= 40 | 9.568 | PASS |
| psrr_10k | slow | 49.18 | 48.34 | 48.4 | -0.779 | >= 40 | 8.398 | PASS |
| psrr_10k | fast | 50.77 | 48.77 | 49.11 | -1.66 | >= 40 | 9.11 | PASS |
| idd | typ | 119.9 | 119.9 | 118.2 | -1.42 % | <= 170 | 51.8 | PASS |
| idd | slow | 89.1 | 89.1 | 87.97 | -1.26 % | <= 170 | 82.03 | PASS |
| idd | fast | 160.2 | 160.2 | 157.6 | -1.62 % | <= 170 | 12.37 | PASS |
| startup | typ | 3.652 | 3.807 | 3.86 | +5.69 % | <= 20 | 16.14 | PASS |
| startup | slow | 6.421 | 6.675 | 6.765 | +5.36 % | <= 20 | 13.24 | PASS |
| startup | fast | 2.131 | 2.226 | 2.264 | +6.24 % | <= 20 | 17.74 | PASS |
| stb_ref_pm | typ | 67.54 | 60.1 | 56.13 | -11.4 | >= 45 | 11.13 | PASS |
| stb_ref_pm | slow | 72.31 | 64.78 | 60.71 | -11.6 | >= 45 | 15.71 | PASS |
| stb_ref_pm | fast | 63.3 | 56.45 | 52.58 | -10.7 | >= 45 | 7.581 | PASS |
| stb_cm_pm | typ | 55.13 | 53.43 | 52.36 | -2.77 | >= 45 | 7.361 | PASS |
| stb_cm_pm | slow | 59.22 | 57.45 | 56.52 | -2.7 | >= 45 | 11.52 | PASS |
| stb_cm_pm | fast | 50.56 | 49.05 | 47.79 | -2.77 | >= 45 | 2.793 | PASS |
| stb_dm_pm | typ | 60.34 | 58.84 | 59 | -1.34 | >= 45 | 14 | PASS |
| stb_dm_pm | slow | 64.07 | 62.53 | 62.68 | -1.39 | >= 45 | 17.68 | PASS |
| stb_dm_pm | fast | 55.61 | 54.21 | 54.42 | -1.19 | >= 45 | 9.421 | PASS |
| kick_ref | typ | -118.7 | -109.8 | -101.6 | +17.1 | <= -40 | 61.56 | PASS |
| kick_ref | slow | -115.4 | -110 | -101.5 | +13.9 | <= -40 | 61.5 | PASS |
| kick_ref | fast | -124.8 | -107.4 | -100.7 | +24.1 | <= -40 | 60.69 | PASS |
| kick_cm | typ | -49.84 | -49.23 | -39.36 | +10.5 | <= -40 | -0.6417 | **FAIL** |
| kick_cm | slow | -47.78 | -47.41 | -39.35 | +8.43 | <= -40 | -0.6491 | **FAIL** |
| kick_cm | fast | -53.93 | -53.3 | -39.4 | +14.5 | <= -40 | -0.5962 | **FAIL** |
| kick_dm | typ | -49.31 | -48.77 | -62.56 | -13.3 | <= -40 | 22.56 | PASS |
| kick_dm | slow | -47.46 | -47.11 | -61.88 | -14.4 | <= -40 | 21.88 | PASS |
| kick_dm | fast | -52.68 | -52.12 | -64.82 | -12.1 | <= -40 | 24.82 | PASS |
| noise_rs5k_3p6 | typ | 4.13 | 4.128 | 4.156 | +0.64 % | <= 5.5 | 1.344 | PASS |
| noise_rs5k_3p6 | slow | 4.01 | 4.009 | 4.034 | +0.59 % | <= 5.5 | 1.466 | PASS |
| noise_rs5k_3p6 | fast | 4.087 | 4.082 | 4.112 | +0.60 % | <= 5.5 | 1.388 | PASS |

SG13G2 (120 of 150 pass; the 30 that fail are listed):

| row | corner | schematic | C only | RC | RC vs schematic | limit | RC margin | RC verdict |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gain_3p6 | typ | 3.549 | 3.55 | 3.547 | -0.06 % | 3.528 .. 3.672 | 0.01939 | PASS |
| gain_3p6 | slow | 3.573 | 3.575 | 3.571 | -0.04 % | 3.528 .. 3.672 | 0.04324 | PASS |
| gain_3p6 | fast | 3.551 | 3.552 | 3.549 | -0.07 % | 3.528 .. 3.672 | 0.02096 | PASS |
| gain_7p2 | typ | 7.092 | 7.094 | 7.083 | -0.12 % | 7.056 .. 7.344 | 0.02747 | PASS |
| gain_7p2 | slow | 7.116 | 7.119 | 7.108 | -0.10 % | 7.056 .. 7.344 | 0.05229 | PASS |
| gain_7p2 | fast | 7.099 | 7.101 | 7.089 | -0.14 % | 7.056 .. 7.344 | 0.03316 | PASS |
| gain_14p4 | typ | 14.14 | 14.15 | 14.12 | -0.17 % | 13.968 .. 14.832 | 0.1499 | PASS |
| gain_14p4 | slow | 14.17 | 14.18 | 14.15 | -0.15 % | 13.968 .. 14.832 | 0.1795 | PASS |
| gain_14p4 | fast | 14.16 | 14.17 | 14.13 | -0.20 % | 13.968 .. 14.832 | 0.1658 | PASS |
| gain_28p8 | typ | 28.1 | 28.12 | 28.02 | -0.30 % | 27.648 .. 29.952 | 0.3708 | PASS |
| gain_28p8 | slow | 28.15 | 28.16 | 28.07 | -0.27 % | 27.648 .. 29.952 | 0.422 | PASS |
| gain_28p8 | fast | 28.16 | 28.17 | 28.06 | -0.34 % | 27.648 .. 29.952 | 0.4134 | PASS |
| gain_7p2_rs5k | typ | 5.559 | 5.561 | 5.584 | +0.45 % | 4.32 .. 7.344 | 1.264 | PASS |
| gain_7p2_rs5k | slow | 5.681 | 5.684 | 5.703 | +0.38 % | 4.32 .. 7.344 | 1.383 | PASS |
| gain_7p2_rs5k | fast | 5.442 | 5.443 | 5.472 | +0.54 % | 4.32 .. 7.344 | 1.152 | PASS |
| aa_corner | typ | 6.272e+04 | 6.628e+04 | 6.317e+04 | +0.72 % | >= 30000 | 3.317e+04 | PASS |
| aa_corner | slow | 4.896e+04 | 5.132e+04 | 4.923e+04 | +0.54 % | >= 30000 | 1.923e+04 | PASS |
| aa_corner | fast | 8.193e+04 | 8.792e+04 | 8.268e+04 | +0.91 % | >= 30000 | 5.268e+04 | PASS |
| thd | typ | 0.03301 | 0.03237 | 0.03145 | -4.72 % | <= 0.1 | 0.06855 | PASS |
| thd | slow | 0.05271 | 0.05212 | 0.0508 | -3.62 % | <= 0.1 | 0.0492 | PASS |
| thd | fast | 0.02587 | 0.02513 | 0.02438 | -5.77 % | <= 0.1 | 0.07562 | PASS |
| noise_7p2 | typ | 2.851 | 2.856 | 2.88 | +1.02 % | <= 5 | 2.12 | PASS |
| noise_7p2 | slow | 2.794 | 2.798 | 2.819 | +0.90 % | <= 5 | 2.181 | PASS |
| noise_7p2 | fast | 2.818 | 2.824 | 2.851 | +1.15 % | <= 5 | 2.149 | PASS |
| offset | typ | 0.5166 | 0.8378 | 0.841 | +0.324 | <= 15 | 14.16 | PASS |
| offset | slow | 0.09141 | 0.0915 | 0.0924 | +0.000988 | <= 15 | 14.91 | PASS |
| offset | fast | 0.1084 | 0.5068 | 0.5046 | +0.396 | <= 15 | 14.5 | PASS |
| offset | typ+mc | 8.351 | 8.635 | 8.648 | +0.297 | <= 15 | 6.352 | PASS |
| psrr_1k | typ | 57.96 | 57.98 | 57.98 | +0.0205 | >= 50 | 7.98 | PASS |
| psrr_1k | slow | 59.12 | 59.15 | 59.14 | +0.0209 | >= 50 | 9.144 | PASS |
| psrr_1k | fast | 56.75 | 56.77 | 56.77 | +0.0176 | >= 50 | 6.767 | PASS |
| psrr_10k | typ | 77.99 | 78.8 | 78.35 | +0.355 | >= 40 | 38.35 | PASS |
| psrr_10k | slow | 79.12 | 80.19 | 79.57 | +0.451 | >= 40 | 39.57 | PASS |
| psrr_10k | fast | 76.75 | 77.37 | 77.07 | +0.319 | >= 40 | 37.07 | PASS |
| idd | typ | 78.82 | 78.65 | 78.62 | -0.25 % | <= 170 | 91.38 | PASS |
| idd | slow | 52.85 | 52.78 | 52.76 | -0.18 % | <= 170 | 117.2 | PASS |
| idd | fast | 113.5 | 113.1 | 113.1 | -0.36 % | <= 170 | 56.94 | PASS |
| startup | typ | 5.247 | 5.287 | 5.289 | +0.79 % | <= 20 | 14.71 | PASS |
| startup | slow | 10.71 | 10.79 | 10.79 | +0.71 % | <= 20 | 9.213 | PASS |
| startup | fast | 2.706 | 2.724 | 9.279 | +242.85 % | <= 20 | 10.72 | PASS |
| stb_ref_pm | typ | 100.9 | 100.9 | 101 | +0.067 | >= 45 | 56.01 | PASS |
| stb_ref_pm | slow | 100.5 | 100.5 | 100.5 | +0.05 | >= 45 | 55.54 | PASS |
| stb_ref_pm | fast | 102.8 | 102.8 | 102.9 | +0.084 | >= 45 | 57.89 | PASS |
| stb_cm_pm | typ | 121.2 | 125.4 | 125.7 | +4.5 | >= 45 | 80.75 | PASS |
| stb_cm_pm | slow | 128.2 | 131.7 | 132 | +3.78 | >= 45 | 87.01 | PASS |
| stb_cm_pm | fast | 114.1 | 118.3 | 118.7 | +4.57 | >= 45 | 73.67 | PASS |
| stb_dm_pm | typ | 60.43 | 55.57 | 57.02 | -3.41 | >= 45 | 12.02 | PASS |
| stb_dm_pm | slow | 66.44 | 61.43 | 63.15 | -3.3 | >= 45 | 18.15 | PASS |
| stb_dm_pm | fast | 52.73 | 48.72 | 49.76 | -2.97 | >= 45 | 4.763 | PASS |
| kick_ref | typ | -115.6 | -99.86 | -115.7 | -0.114 | <= -40 | 75.75 | PASS |
| kick_ref | slow | -123.2 | -103 | -120.6 | +2.61 | <= -40 | 80.63 | PASS |
| kick_ref | fast | -107.7 | -104.5 | -121.9 | -14.3 | <= -40 | 81.92 | PASS |
| kick_cm | typ | -96.01 | -80.09 | -29.57 | +66.4 | <= -40 | -10.43 | **FAIL** |
| kick_cm | slow | -92.34 | -81.75 | -29.06 | +63.3 | <= -40 | -10.94 | **FAIL** |
| kick_cm | fast | -102.3 | -78.69 | -30.15 | +72.1 | <= -40 | -9.853 | **FAIL** |
| kick_dm | typ | -47.63 | -47.61 | -65.23 | -17.6 | <= -40 | 25.23 | PASS |
| kick_dm | slow | -47.35 | -47.15 | -65.64 | -18.3 | <= -40 | 25.64 | PASS |
| kick_dm | fast | -48.14 | -48.37 | -64.93 | -16.8 | <= -40 | 24.93 | PASS |
| noise_rs5k_3p6 | typ | 5.578 | 5.604 | 5.545 | -0.60 % | <= 5.5 | -0.0448 | **FAIL** |
| noise_rs5k_3p6 | slow | 5.492 | 5.525 | 5.473 | -0.36 % | <= 5.5 | 0.02748 | PASS |
| noise_rs5k_3p6 | fast | 5.51 | 5.525 | 5.461 | -0.89 % | <= 5.5 | 0.03898 | PASS |

**Gains.** With resistance the gains move -0.16..-0.27 % (SKY130) and -0.03..-0.32 % (SG13G2) from the schematic's;
the smallest margin is SG13G2 gain 3.6 at typ, 0.019 V/V (0.55 %), set by the schematic's own 3.549. The issue's
aim, 0.3 % of R1 in every gain path, is met except SG13G2 gain 28.8 at fast (0.32 %): the summing node, above.
The two halves are matched: `in` 28 Ohm and `vref` 34 Ohm to their R1 (SG13G2), 27 and 27 Ohm (SKY130).

**Other rows.** The SKY130 reference loop loses 11 deg of phase margin against the schematic (56 deg at typ, 52.6 at
fast, passing; 4 deg of it from the resistance, 7 from the capacitance as before); PSRR 1 kHz at slow stays 3.7 dB
below the schematic's (a layout problem by the 3 dB budget, passing; at fast it now passes, 50.25 dB). The
SG13G2 differential loop loses 3 deg (49.8 deg at fast, passing).

**Not mended, reported:**
- **CM kick on both kits** (-39.4 dB SKY130, -29.6 dB SG13G2 against <= -40 dB; schematic -49.8 / -96.0, C only
  -49.2 / -80.1): the output pins reach their MIM capacitors through 60-100 Ohm of route, a pole of a few ns; the
  short form's 3 ns step does not resolve it and the slope measure reads the integration error as a ring. The same
  SKY130 typ deck gives -38.3 dB with Gear at 3 ns, -39.2 dB at 1 ns, -50.3 dB at 0.5 ns and -62.9 dB at 0.3 ns;
  shorting the outp/outn resistors alone gives -49.1 dB. A 0.3 ns short form costs 20x the run time (110 s against
  5 s a run), beyond CI's budget: listed in tests/cases/known-fails.txt with this reason.
- **SG13G2 start-up at fast**: 9.28 ms with resistance against 2.71 ms (schematic) and 2.72 ms (C only); passes the
  20 ms row. At gains 14.4 and 28.8 the fast start-up does not settle within the 22 ms run: after the precharge
  releases, the outputs drift apart (outp - outn from 0 to 116 mV over 20 ms at gain 28.8). The input is precharged
  to vref where the precharge switch sits (the bottom of the preamp) while R1B takes vref at the top pin: with the
  route's resistance between them the two are not the same voltage while the reference settles, and the 2 uF input
  capacitor then charges through R1 + R2 (0.6 s at gain 28.8). A layout problem of the precharge's vref tap, left
  open (the row holds only the gain-7.2 start-up).
- The per-unit contact stacks (SG13G2: 3 poly contacts + single via1/via2 cuts, ~23 Ohm a unit end) are matched and
  left; the summing node's route (0.1-0.3 % at gain 28.8, SG13G2) is the largest unmatched piece.

### CI time

Measured on this machine with two cores (`taskset -c 6,7`), load average 12-14 from the other sessions on the 8
cores, after `make sim-short` had run for rf_div:

| step | before (the lead's CI run of the C-only view, 2 cores) | with resistance (this branch) |
|---|---|---|
| `make pex` (both kits) | 27 s + 7 s | 86 s + 35 s at this load (SKY130 157 s at the highest) |
| `sim-pex-short` SKY130 (94 runs) | 84 s | 142 s |
| `sim-pex-short` SG13G2 (94 runs) | 305 s | 438 s |
| `check-pex-short` | < 1 s | < 1 s |
| `block-views` (widening, kits in parallel) | | +15-25 s |

Under the same load, the SG13G2 typ plan (31 runs, 2 cores, alternating) took 458 s and 327 s on the C-only view of
this layout and 193 s and 228 s on the RC view: the RC view is not slower than the C-only one (the TICER reduction
and one card per device; the C-only view of the widened layout keeps 3723 couplings, the RC view 1849). The RC stage here took
580 s of simulation plus 2 min of extraction at a load that made the schematic's own short forms 1.5-3x slower than
in the lead's run; on two idle cores it should cost about what the C-only stage did (84 + 305 s) plus about 1.5 min
of extraction and widening, well inside the ~10 minutes allowed.


### One extraction on every clone (2026-12-17)

The session's CI run failed in `check-pex-short` on the resistive view: the clone's extraction was not the one the
known-fails list had been measured on. Magic's `extresist` walks hash tables keyed by pointers, so the resistor mesh
(which mesh node each device terminal lands on) follows the layout of Magic's heap. `setarch -R` alone made two runs
in one folder agree, but the heap also holds the run's paths and environment: a clone at another path gave another
mesh (SKY130 29315 against 29313 resistors, 2.2067 against 2.2034 MOhm in all), and with it

| row (resistive view) | one mesh | another mesh |
|---|---|---|
| SKY130 powerup_rs5k_100u fast | 260 ms (not settled) | 210.7 ms (settled, passes) |
| SKY130 powerup_kick_100u typ | 590.7 mV | 1079.3 mV |
| SG13G2 kick_ref fast | -118.78 dB | -117.19 dB |
| SKY130 gain_3p6 typ | 3.5758 | 3.5777 |

`signoff/pex.sh` now runs Magic with no address randomisation, `env -i` with fixed variables, `ulimit -s 8192`,
and the GDS, the scripts and the outputs under fixed names in a working folder under /tmp whose path is always 41
characters long. The length matters, the characters do not: with the rest fixed, SG13G2 gave one mesh from run
folders of 11-13 characters and another from 30-43 (SKY130 the same from 11 to 43). Measured here with the final
form: SG13G2 from folders of different lengths, from a shell and from make, and both clones' `make pex` (the form before, from their 41-character run folders), one md5
(f3422bb7...); SKY130 likewise (45dcf47d...); printed on the `PEX` line. An earlier form of the wrapper gave one md5
over eight runs with six busy loops on the machine. The gains and most rows move by far less than their tolerance between meshes;
the power-up rows with the 5 kOhm source do not, because the transient after the precharge release is
ill-conditioned (whether the outputs come back within 10 mV before the 260 ms run ends). They fail anyway (issue 10)
and stand in the list with the canonical extraction's figures. The same run found a bench fault: the power-up
benches' third fallback compared with a vector `tplan` of an earlier plot, ngspice left the block and the last
form (reltol 1e-3) never ran, so the SG13G2 resistive view at slow gave no figure on that mesh.

## Capacitance only, before issue 20

The sections below are the capacitance-only view of issue 13, kept as they were measured. All figures: this machine, 2026-12-16, shared with five other sessions (load average 6-27 on 8 cores), so
every time is a loaded time. The result tables are from the layout of 5f64f43 (after the stability and router merges); the measurements in
the sections (thresholds, PSRR trace, klayout-pex, resistance) were made on the layout of e873393, before it.

## From the layout to a netlist the benches can run

| step | where | why |
|---|---|---|
| Magic `extract all`, flat, `ext2spice lvs; hierarchy off; cthresh 0` | signoff/pex.tcl | capacitance on; flat as for LVS (hierarchical C extraction gives small negative caps) |
| the same extraction written again without capacitors; netgen matches it to the schematic and prints the net correspondence (`print nodes legal`) | signoff/pex.sh, pex_nets.tcl | Magic names unlabelled nets `a_<x>_<y>#`; `<out>.nets` gives each its schematic name (`en`, `cf_preamp_rf:PRE/cmo`), so the start-up bench watches the same power-up enables and the operating-point guesses read alike |
| `.subckt` line in the schematic's pin order (Magic orders pins by label) | crates/cli/src/view.rs | the benches instantiate by position; the pin sets must be equal or the run stops with both lists |
| floating conductors eliminated exactly (star-mesh, C_ij += C_i C_j / sum C) | view.rs | 928 (SKY130) / 2092 (SG13G2) nets carry only capacitors (poly dummies, unconnected metal): the DC matrix was singular and the first operating point took 122 s of gmin stepping |
| MOS fingers with the same nets, model, w, l joined into one card with `m` (mean ad/as/pd/ps, so the totals stay) | view.rs | Magic writes one card per finger: SKY130 4168 devices where the schematic has 410. A start-up transient on the per-finger view ran 100 times slower than on the joined one (2 ms of 20 ms in 60 s against the whole run in 5.9 s) |
| `*@origin CELL DEVICE CARD` per schematic MOS device matched to a joined card by model and flattened nets | view.rs, sim.rs (`origin_probe`) | the stability bench breaks a loop at a device named in its subcircuit (`*@probe ref cf_ref_div vref XMB1.g`); on the flat view the break goes to that card's terminal |
| couplings below 0.01 fF left out (`--cthresh`, default 0.01) | view.rs | measured below: no figure moves; with every coupling of `cthresh 0` (19458 after star-mesh) the operating point needs gmin stepping and the start-up runs many minutes |

Sizes and units: SKY130 cards come out as `sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=2.8 ...` in the kit's
`.option scale=1u` units, the same as our netlists write (`W=10 L=4`); SG13G2 as `sg13_lv_nmos w=16u l=0.13u ad=6.08p`.
The substrate is the `vss` net on both kits (every bulk and tap is on it; no separate `VSUBS`/`sub!` node appeared).

| kit (layout of 5f64f43) | extraction + netgen | devices (per finger) | C read | floating | C kept | MOS cards | nets named |
|---|---|---|---|---|---|---|---|
| SKY130 | 54 s + 0.4 s | 4168 | 11389 | 928 | 2247 | 3567 fingers -> 62 | 36 (+ pins) |
| SG13G2 | 15 s + 0.2 s | 1479 | 27729 | 2092 | 3594 | 805 fingers -> 67 | 45 (+ pins) |

### Couplings left out: measured

SKY130, typ, short forms of ac, noise, psrr, startup on the extracted view (layout of e873393), three thresholds:

| figure | 0.001 fF (2233 C) | 0.01 fF (1600 C, used) | 0.1 fF |
|---|---|---|---|
| gain 7.2 at 1 kHz | 7.15398 | 7.15398 | 7.15398 |
| -3 dB corner, gain 28.8 | 55973.4 Hz | 55973.3 Hz | 55971.4 Hz |
| input noise, gain 7.2 | 3.2814 uVrms | 3.2814 | 3.2814 |
| PSRR 1 kHz | 53.0111 dB | 53.0111 | 53.0112 |
| start-up, gain 7.2 | 3.80392 ms | 3.80394 | 3.80389 |

### Mismatch on the extracted cards

Both kits' mismatch sections act inside the device subcircuits the extracted cards call, so the Monte Carlo varies
the extracted devices as it varies the schematic's: SKY130 `tt_mm` draws `AGAUSS` per instance in
`sky130_fd_pr__*` with sigma / sqrt(l w mult); SG13G2 `mos_tt_mismatch` draws `agauss` in `sg13_lv_nmos` with
sigma / sqrt(m l w). A finger is then a device of its own (physically right). Joining N fingers into one card with
`m = N` keeps the statistics: one draw with sigma / sqrt(N) is the spread of the mean of N independent fingers.
SG13G2 divides by `m` itself; SKY130 divides by its `mult` parameter only, so the joined card carries `mult = N` too.

**The schematic's SKY130 cards did not** until main's e97904c (merged here): `XM1 ... W=40 L=3 nf=1 m=30` drew one
sample with the sigma of a single 40 x 3 um device for all 30, and the schematic's offset Monte Carlo was pessimistic
by up to sqrt(m) per multiplied device (11.49 mV against 5.77 mV post-layout on the layout of e873393; with `mult=m`
added by hand the same deck gave 5.28 mV). With `mult` on the cards the two views agree on both kits:

| kit, typ+mc (25 runs, seed 20261216) | mean | sigma | abs(mean) + 3 sigma |
|---|---|---|---|
| SKY130 schematic, before e97904c (no `mult`) | -0.72 mV | 3.59 mV | 11.49 mV |
| SKY130 schematic (`mult=m`) | -0.80 mV | 1.49 mV | 5.28 mV |
| SKY130 post-layout (cards joined with `mult`) | -0.74 mV | 1.68 mV | 5.78 mV |
| SG13G2 schematic | -1.56 mV | 2.78 mV | 9.90 mV |
| SG13G2 post-layout | -1.04 mV | 2.57 mV | 8.75 mV |

## Results: schematic vs post-layout, short forms, typ / slow / fast + MC, capacitance only (layout of 5f64f43)

Budgets (issue 13): gain 1 %, band corner 10 %, noise 5 %, THD 3 dB, offset 2 mV (also the output common mode),
PSRR 3 dB, current 5 %. A row worse than the schematic by more is a layout problem even where it passes.

### SKY130

| row | corner | schematic | post-layout | change | unit | limit | margin | budget | verdict |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gain_3p6 | typ | 3.5803 | 3.5799 | -4.200e-4 (-0.01 %) | V/V | 3.528 .. 3.672 | 0.0519 | gain 1 % | PASS |
| gain_3p6 | slow | 3.631 | 3.6323 | +0.0013 (+0.04 %) | V/V | 3.528 .. 3.672 | 0.0397 | gain 1 % | PASS |
| gain_3p6 | fast | 3.5631 | 3.5627 | -4.500e-4 (-0.01 %) | V/V | 3.528 .. 3.672 | 0.0347 | gain 1 % | PASS |
| gain_7p2 | typ | 7.1549 | 7.154 | -8.800e-4 (-0.01 %) | V/V | 7.056 .. 7.344 | 0.098 | gain 1 % | PASS |
| gain_7p2 | slow | 7.2039 | 7.2048 | +8.700e-4 (+0.01 %) | V/V | 7.056 .. 7.344 | 0.1392 | gain 1 % | PASS |
| gain_7p2 | fast | 7.1196 | 7.1187 | -9.500e-4 (-0.01 %) | V/V | 7.056 .. 7.344 | 0.0627 | gain 1 % | PASS |
| gain_14p4 | typ | 14.2901 | 14.2884 | -0.0017 (-0.01 %) | V/V | 13.968 .. 14.832 | 0.3204 | gain 1 % | PASS |
| gain_14p4 | slow | 14.3346 | 14.3347 | +1.000e-4 (+0.00 %) | V/V | 13.968 .. 14.832 | 0.3667 | gain 1 % | PASS |
| gain_14p4 | fast | 14.2116 | 14.2098 | -0.0018 (-0.01 %) | V/V | 13.968 .. 14.832 | 0.2418 | gain 1 % | PASS |
| gain_28p8 | typ | 28.5055 | 28.5025 | -0.003 (-0.01 %) | V/V | 27.648 .. 29.952 | 0.8545 | gain 1 % | PASS |
| gain_28p8 | slow | 28.534 | 28.5329 | -0.0011 (-0.00 %) | V/V | 27.648 .. 29.952 | 0.8849 | gain 1 % | PASS |
| gain_28p8 | fast | 28.3139 | 28.3105 | -0.0034 (-0.01 %) | V/V | 27.648 .. 29.952 | 0.6625 | gain 1 % | PASS |
| gain_7p2_rs5k | typ | 5.5987 | 5.5982 | -5.500e-4 (-0.01 %) | V/V | 4.32 .. 7.344 | 1.2782 | gain 1 % | PASS |
| gain_7p2_rs5k | slow | 5.7602 | 5.761 | +8.600e-4 (+0.01 %) | V/V | 4.32 .. 7.344 | 1.441 | gain 1 % | PASS |
| gain_7p2_rs5k | fast | 5.4089 | 5.4084 | -5.500e-4 (-0.01 %) | V/V | 4.32 .. 7.344 | 1.0884 | gain 1 % | PASS |
| flatness | typ | 0.0834 | 0.0945 | +0.0112 | dB | <= 0.5 | 0.4055 | - | PASS |
| flatness | slow | 0.1534 | 0.1703 | +0.0169 | dB | <= 0.5 | 0.3297 | - | PASS |
| flatness | fast | 0.0445 | 0.0521 | +0.0076 | dB | <= 0.5 | 0.4479 | - | PASS |
| aa_corner | typ | 61000.4 | 57175.1 | -3825.3 (-6.27 %) | Hz | >= 30000 | 27175.1 | band corner 10 % | PASS |
| aa_corner | slow | 45973.1 | 43475 | -2498.1 (-5.43 %) | Hz | >= 30000 | 13475 | band corner 10 % | PASS |
| aa_corner | fast | 82660 | 76460.4 | -6199.6 (-7.50 %) | Hz | >= 30000 | 46460.4 | band corner 10 % | PASS |
| aa_atten | typ | 27.6632 | 28.7357 | +1.0725 | dB | >= 10 | 18.7357 | - | PASS |
| aa_atten | slow | 32.5982 | 33.5795 | +0.9813 | dB | >= 10 | 23.5795 | - | PASS |
| aa_atten | fast | 22.0076 | 23.1636 | +1.156 | dB | >= 10 | 13.1636 | - | PASS |
| thd | typ | 0.0198 | 0.0205 | +6.554e-4 (+3.30 %) | % | <= 0.1 | 0.0795 | THD 3 dB | PASS |
| thd | slow | 0.0609 | 0.063 | +0.0021 (+3.45 %) | % | <= 0.1 | 0.037 | THD 3 dB | PASS |
| thd | fast | 0.0493 | 0.0498 | +5.367e-4 (+1.09 %) | % | <= 0.1 | 0.0502 | THD 3 dB | PASS |
| noise_3p6 | typ | 3.5726 | 3.5708 | -0.0019 (-0.05 %) | uVrms | <= 5.5 | 1.9292 | noise 5 % | PASS |
| noise_3p6 | slow | 3.4868 | 3.4855 | -0.0013 (-0.04 %) | uVrms | <= 5.5 | 2.0145 | noise 5 % | PASS |
| noise_3p6 | fast | 3.51 | 3.5036 | -0.0063 (-0.18 %) | uVrms | <= 5.5 | 1.9964 | noise 5 % | PASS |
| noise_7p2 | typ | 3.2835 | 3.2814 | -0.0021 (-0.06 %) | uVrms | <= 5 | 1.7186 | noise 5 % | PASS |
| noise_7p2 | slow | 3.2104 | 3.2092 | -0.0013 (-0.04 %) | uVrms | <= 5 | 1.7908 | noise 5 % | PASS |
| noise_7p2 | fast | 3.2342 | 3.2273 | -0.0069 (-0.21 %) | uVrms | <= 5 | 1.7727 | noise 5 % | PASS |
| noise_14p4 | typ | 3.1461 | 3.1439 | -0.0022 (-0.07 %) | uVrms | <= 5 | 1.8561 | noise 5 % | PASS |
| noise_14p4 | slow | 3.0776 | 3.0764 | -0.0012 (-0.04 %) | uVrms | <= 5 | 1.9236 | noise 5 % | PASS |
| noise_14p4 | fast | 3.1036 | 3.0964 | -0.0072 (-0.23 %) | uVrms | <= 5 | 1.9036 | noise 5 % | PASS |
| noise_28p8 | typ | 3.0809 | 3.079 | -0.0019 (-0.06 %) | uVrms | <= 5 | 1.921 | noise 5 % | PASS |
| noise_28p8 | slow | 3.0155 | 3.0147 | -7.900e-4 (-0.03 %) | uVrms | <= 5 | 1.9853 | noise 5 % | PASS |
| noise_28p8 | fast | 3.0411 | 3.034 | -0.0071 (-0.23 %) | uVrms | <= 5 | 1.966 | noise 5 % | PASS |
| offset | typ | 0.7723 | 0.7934 | +0.0211 | mV | <= 15 | 14.2066 | offset 2 mV | PASS |
| offset | slow | 0.9539 | 0.9715 | +0.0177 | mV | <= 15 | 14.0285 | offset 2 mV | PASS |
| offset | fast | 2.0048 | 2.0221 | +0.0173 | mV | <= 15 | 12.9779 | offset 2 mV | PASS |
| offset | typ+mc | 5.2778 | 5.7752 | +0.4974 | mV | <= 15 | 9.2248 | offset 2 mV | PASS |
| psrr_1k | typ | 56.4463 | 52.9461 | -3.5002 | dB | >= 50 | 2.9461 | PSRR 3 dB | PASS, **layout problem** (worse by 3.50 dB > PSRR 3 dB) |
| psrr_1k | slow | 59.8886 | 55.5506 | -4.338 | dB | >= 50 | 5.5506 | PSRR 3 dB | PASS, **layout problem** (worse by 4.34 dB > PSRR 3 dB) |
| psrr_1k | fast | 52.2779 | 49.8388 | -2.4391 | dB | >= 50 | -0.1612 | PSRR 3 dB | **FAIL** |
| psrr_10k | typ | 50.8298 | 49.3585 | -1.4713 | dB | >= 40 | 9.3585 | PSRR 3 dB | PASS |
| psrr_10k | slow | 49.1847 | 48.3089 | -0.8758 | dB | >= 40 | 8.3089 | PSRR 3 dB | PASS |
| psrr_10k | fast | 50.77 | 48.7966 | -1.9734 | dB | >= 40 | 8.7966 | PSRR 3 dB | PASS |
| idd | typ | 119.905 | 119.906 | +0.001 (+0.00 %) | uA | <= 170 | 50.094 | current 5 % | PASS |
| idd | slow | 89.0984 | 89.0992 | +8.000e-4 (+0.00 %) | uA | <= 170 | 80.9008 | current 5 % | PASS |
| idd | fast | 160.232 | 160.235 | +0.003 (+0.00 %) | uA | <= 170 | 9.765 | current 5 % | PASS |
| vocm | typ | 0.4938 | 0.4931 | -7.490e-4 | mV | -20 .. 20 | 19.5069 | offset 2 mV | PASS |
| vocm | slow | 0.6091 | 0.6055 | -0.0036 | mV | -20 .. 20 | 19.3945 | offset 2 mV | PASS |
| vocm | fast | 1.2827 | 1.2834 | +7.200e-4 | mV | -20 .. 20 | 18.7166 | offset 2 mV | PASS |
| vref | typ | 0.6016 | 0.6015 | -3.300e-5 (-0.01 %) | V | 0.57 .. 0.63 | 0.0285 | - | PASS |
| vref_mid | typ | 0.5013 | 0.5013 | -2.800e-5 (-0.01 %) | V/V | 0.49 .. 0.51 | 0.0087 | - | PASS |
| vref_mid | slow | 0.5011 | 0.5011 | -5.000e-6 (-0.00 %) | V/V | 0.49 .. 0.51 | 0.0089 | - | PASS |
| vref_mid | fast | 0.5018 | 0.5018 | -9.000e-6 (-0.00 %) | V/V | 0.49 .. 0.51 | 0.0082 | - | PASS |
| vref_noise | typ | 1.3533 | 1.3479 | -0.0054 (-0.40 %) | uVrms | <= 1.5 | 0.1521 | noise 5 % | PASS |
| vref_noise | slow | 1.3296 | 1.3261 | -0.0035 (-0.26 %) | uVrms | <= 1.5 | 0.1739 | noise 5 % | PASS |
| vref_noise | fast | 1.4282 | 1.4125 | -0.0157 (-1.10 %) | uVrms | <= 1.5 | 0.0875 | noise 5 % | PASS |
| supply | slow | 1.1 | 1.1 | 0 (+0.00 %) | V | 1.1 .. 1.4 | - | - | PASS |
| supply | fast | 1.4 | 1.4 | 0 (+0.00 %) | V | 1.1 .. 1.4 | - | - | PASS |
| temp | slow | -20 | -20 | 0 (+0.00 %) | C | -20 .. 60 | - | - | PASS |
| temp | fast | 60 | 60 | 0 (+0.00 %) | C | -20 .. 60 | - | - | PASS |
| startup | typ | 3.6512 | 3.8037 | +0.1525 (+4.18 %) | ms | <= 20 | 16.1963 | - | PASS |
| startup | slow | 6.4284 | 6.6694 | +0.241 (+3.75 %) | ms | <= 20 | 13.3306 | - | PASS |
| startup | fast | 2.1309 | 2.2269 | +0.096 (+4.51 %) | ms | <= 20 | 17.7731 | - | PASS |
| stb_ref_pm | typ | 67.5112 | 60.1002 | -7.411 (-10.98 %) | deg | >= 45 | 15.1002 | - | PASS |
| stb_ref_pm | slow | 72.2661 | 64.7743 | -7.4918 (-10.37 %) | deg | >= 45 | 19.7743 | - | PASS |
| stb_ref_pm | fast | 63.2708 | 56.4412 | -6.8296 (-10.79 %) | deg | >= 45 | 11.4412 | - | PASS |
| stb_ref_gm | typ | 17.7646 | 18.0277 | +0.2631 | dB | >= 10 | 8.0277 | - | PASS |
| stb_ref_gm | slow | 16.8499 | 17.5047 | +0.6548 | dB | >= 10 | 7.5047 | - | PASS |
| stb_ref_gm | fast | 19.0346 | 19.153 | +0.1184 | dB | >= 10 | 9.153 | - | PASS |
| stb_cm_pm | typ | 19.4016 | 18.1641 | -1.2375 (-6.38 %) | deg | >= 45 | -26.8359 | - | **FAIL** |
| stb_cm_pm | slow | 25.0706 | 23.654 | -1.4166 (-5.65 %) | deg | >= 45 | -21.346 | - | **FAIL** |
| stb_cm_pm | fast | 13.591 | 12.6915 | -0.8995 (-6.62 %) | deg | >= 45 | -32.3085 | - | **FAIL** |
| stb_cm_gm | typ | 12.7397 | 14.3084 | +1.5687 | dB | >= 10 | 4.3084 | - | PASS |
| stb_cm_gm | slow | 19.5346 | 24.0536 | +4.519 | dB | >= 10 | 14.0536 | - | PASS |
| stb_cm_gm | fast | 7.8878 | 8.2407 | +0.3529 | dB | >= 10 | -1.7593 | - | **FAIL** |
| stb_dm_pm | typ | 60.5841 | 59.5426 | -1.0415 (-1.72 %) | deg | >= 45 | 14.5426 | - | PASS |
| stb_dm_pm | slow | 64.2649 | 63.0777 | -1.1872 (-1.85 %) | deg | >= 45 | 18.0777 | - | PASS |
| stb_dm_pm | fast | 56.21 | 55.3563 | -0.8537 (-1.52 %) | deg | >= 45 | 10.3563 | - | PASS |
| stb_dm_gm | typ | 15.1792 | 14.9586 | -0.2206 | dB | >= 10 | 4.9586 | - | PASS |
| stb_dm_gm | slow | 16.5331 | 16.2065 | -0.3266 | dB | >= 10 | 6.2065 | - | PASS |
| stb_dm_gm | fast | 13.7222 | 13.5925 | -0.1297 | dB | >= 10 | 3.5925 | - | PASS |
| stb_bias_gm | typ | 6.6299 | 6.6299 | 0 | dB | >= 3 | 3.6299 | - | PASS |
| stb_bias_gm | slow | 6.5827 | 6.5827 | 0 | dB | >= 3 | 3.5827 | - | PASS |
| stb_bias_gm | fast | 6.6656 | 6.6656 | 0 | dB | >= 3 | 3.6656 | - | PASS |
| kick_ref | typ | -107.267 | -103.632 | +3.635 | dB | <= -40 | 63.632 | - | PASS |
| kick_ref | slow | -105.628 | -104.965 | +0.663 | dB | <= -40 | 64.965 | - | PASS |
| kick_ref | fast | -106.392 | -105.509 | +0.883 | dB | <= -40 | 65.509 | - | PASS |
| kick_cm | typ | -48.3667 | -46.1385 | +2.2282 | dB | <= -40 | 6.1385 | - | PASS |
| kick_cm | slow | -45.3644 | -45.3185 | +0.0459 | dB | <= -40 | 5.3185 | - | PASS |
| kick_cm | fast | -56.3673 | -53.4744 | +2.8929 | dB | <= -40 | 13.4744 | - | PASS |
| kick_dm | typ | -49.7769 | -49.0302 | +0.7467 | dB | <= -40 | 9.0302 | - | PASS |
| kick_dm | slow | -47.2524 | -46.9116 | +0.3408 | dB | <= -40 | 6.9116 | - | PASS |
| kick_dm | fast | -51.7694 | -52.2121 | -0.4427 | dB | <= -40 | 12.2121 | - | PASS |

94 of 99 row-corner checks pass on the extracted view; 2 worse than the schematic by more than the layout budget.


### SG13G2

| row | corner | schematic | post-layout | change | unit | limit | margin | budget | verdict |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gain_3p6 | typ | 3.5643 | 3.5653 | +9.500e-4 (+0.03 %) | V/V | 3.528 .. 3.672 | 0.0373 | gain 1 % | PASS |
| gain_3p6 | slow | 3.615 | 3.6175 | +0.0025 (+0.07 %) | V/V | 3.528 .. 3.672 | 0.0545 | gain 1 % | PASS |
| gain_3p6 | fast | 3.562 | 3.5628 | +7.900e-4 (+0.02 %) | V/V | 3.528 .. 3.672 | 0.0348 | gain 1 % | PASS |
| gain_7p2 | typ | 7.1164 | 7.1183 | +0.0019 (+0.03 %) | V/V | 7.056 .. 7.344 | 0.0623 | gain 1 % | PASS |
| gain_7p2 | slow | 7.1671 | 7.1706 | +0.0034 (+0.05 %) | V/V | 7.056 .. 7.344 | 0.1146 | gain 1 % | PASS |
| gain_7p2 | fast | 7.1184 | 7.12 | +0.0016 (+0.02 %) | V/V | 7.056 .. 7.344 | 0.064 | gain 1 % | PASS |
| gain_14p4 | typ | 14.1911 | 14.1956 | +0.0045 (+0.03 %) | V/V | 13.968 .. 14.832 | 0.2276 | gain 1 % | PASS |
| gain_14p4 | slow | 14.2443 | 14.2503 | +0.006 (+0.04 %) | V/V | 13.968 .. 14.832 | 0.2823 | gain 1 % | PASS |
| gain_14p4 | fast | 14.2036 | 14.2075 | +0.0039 (+0.03 %) | V/V | 13.968 .. 14.832 | 0.2395 | gain 1 % | PASS |
| gain_28p8 | typ | 28.2235 | 28.2359 | +0.0124 (+0.04 %) | V/V | 27.648 .. 29.952 | 0.5879 | gain 1 % | PASS |
| gain_28p8 | slow | 28.2902 | 28.3036 | +0.0134 (+0.05 %) | V/V | 27.648 .. 29.952 | 0.6556 | gain 1 % | PASS |
| gain_28p8 | fast | 28.2653 | 28.2761 | +0.0108 (+0.04 %) | V/V | 27.648 .. 29.952 | 0.6281 | gain 1 % | PASS |
| gain_7p2_rs5k | typ | 5.5761 | 5.5773 | +0.0012 (+0.02 %) | V/V | 4.32 .. 7.344 | 1.2573 | gain 1 % | PASS |
| gain_7p2_rs5k | slow | 5.7204 | 5.7229 | +0.0025 (+0.04 %) | V/V | 4.32 .. 7.344 | 1.4029 | gain 1 % | PASS |
| gain_7p2_rs5k | fast | 5.4546 | 5.4556 | +9.700e-4 (+0.02 %) | V/V | 4.32 .. 7.344 | 1.1356 | gain 1 % | PASS |
| flatness | typ | 0.0504 | 0.0497 | -6.600e-4 | dB | <= 0.5 | 0.4503 | - | PASS |
| flatness | slow | 0.0716 | 0.0705 | -0.0011 | dB | <= 0.5 | 0.4295 | - | PASS |
| flatness | fast | 0.0335 | 0.0331 | -4.100e-4 | dB | <= 0.5 | 0.4669 | - | PASS |
| aa_corner | typ | 96179 | 97792.9 | +1613.9 (+1.68 %) | Hz | >= 30000 | 67792.9 | band corner 10 % | PASS |
| aa_corner | slow | 74175.9 | 78105.8 | +3929.9 (+5.30 %) | Hz | >= 30000 | 48105.8 | band corner 10 % | PASS |
| aa_corner | fast | 1.195e5 | 1.218e5 | +2283 (+1.91 %) | Hz | >= 30000 | 91751 | band corner 10 % | PASS |
| aa_atten | typ | 33.5541 | 35.0206 | +1.4665 | dB | >= 10 | 25.0206 | - | PASS |
| aa_atten | slow | 37.4818 | 38.9992 | +1.5174 | dB | >= 10 | 28.9992 | - | PASS |
| aa_atten | fast | 29.1343 | 30.6008 | +1.4665 | dB | >= 10 | 20.6008 | - | PASS |
| thd | typ | 0.0325 | 0.032 | -4.717e-4 (-1.45 %) | % | <= 0.1 | 0.068 | THD 3 dB | PASS |
| thd | slow | 0.0834 | 0.0825 | -9.196e-4 (-1.10 %) | % | <= 0.1 | 0.0175 | THD 3 dB | PASS |
| thd | fast | 0.0218 | 0.0212 | -6.505e-4 (-2.98 %) | % | <= 0.1 | 0.0788 | THD 3 dB | PASS |
| noise_3p6 | typ | 3.0678 | 3.0742 | +0.0064 (+0.21 %) | uVrms | <= 5.5 | 2.4258 | noise 5 % | PASS |
| noise_3p6 | slow | 3.0015 | 3.0069 | +0.0053 (+0.18 %) | uVrms | <= 5.5 | 2.4931 | noise 5 % | PASS |
| noise_3p6 | fast | 3.0299 | 3.0368 | +0.0068 (+0.23 %) | uVrms | <= 5.5 | 2.4632 | noise 5 % | PASS |
| noise_7p2 | typ | 2.755 | 2.7607 | +0.0057 (+0.21 %) | uVrms | <= 5 | 2.2393 | noise 5 % | PASS |
| noise_7p2 | slow | 2.7003 | 2.7053 | +0.0049 (+0.18 %) | uVrms | <= 5 | 2.2947 | noise 5 % | PASS |
| noise_7p2 | fast | 2.7215 | 2.7276 | +0.0061 (+0.22 %) | uVrms | <= 5 | 2.2724 | noise 5 % | PASS |
| noise_14p4 | typ | 2.6109 | 2.6162 | +0.0053 (+0.20 %) | uVrms | <= 5 | 2.3838 | noise 5 % | PASS |
| noise_14p4 | slow | 2.5594 | 2.564 | +0.0046 (+0.18 %) | uVrms | <= 5 | 2.436 | noise 5 % | PASS |
| noise_14p4 | fast | 2.5801 | 2.5857 | +0.0056 (+0.22 %) | uVrms | <= 5 | 2.4143 | noise 5 % | PASS |
| noise_28p8 | typ | 2.5424 | 2.5474 | +0.005 (+0.20 %) | uVrms | <= 5 | 2.4526 | noise 5 % | PASS |
| noise_28p8 | slow | 2.4918 | 2.496 | +0.0043 (+0.17 %) | uVrms | <= 5 | 2.504 | noise 5 % | PASS |
| noise_28p8 | fast | 2.5131 | 2.5184 | +0.0053 (+0.21 %) | uVrms | <= 5 | 2.4816 | noise 5 % | PASS |
| offset | typ | 1.1075 | 0.7763 | -0.3312 | mV | <= 15 | 14.2237 | offset 2 mV | PASS |
| offset | slow | 2.0814 | 1.8887 | -0.1927 | mV | <= 15 | 13.1113 | offset 2 mV | PASS |
| offset | fast | 1.2345 | 0.6102 | -0.6243 | mV | <= 15 | 14.3898 | offset 2 mV | PASS |
| offset | typ+mc | 9.9007 | 8.7471 | -1.1537 | mV | <= 15 | 6.2529 | offset 2 mV | PASS |
| psrr_1k | typ | 57.9596 | 57.9737 | +0.0141 | dB | >= 50 | 7.9737 | PSRR 3 dB | PASS |
| psrr_1k | slow | 59.1215 | 59.1336 | +0.0121 | dB | >= 50 | 9.1336 | PSRR 3 dB | PASS |
| psrr_1k | fast | 56.7498 | 56.7627 | +0.0129 | dB | >= 50 | 6.7627 | PSRR 3 dB | PASS |
| psrr_10k | typ | 77.9239 | 77.797 | -0.1269 | dB | >= 40 | 37.797 | PSRR 3 dB | PASS |
| psrr_10k | slow | 78.7704 | 78.6418 | -0.1286 | dB | >= 40 | 38.6418 | PSRR 3 dB | PASS |
| psrr_10k | fast | 76.733 | 76.6565 | -0.0765 | dB | >= 40 | 36.6565 | PSRR 3 dB | PASS |
| idd | typ | 79.5201 | 79.3451 | -0.175 (-0.22 %) | uA | <= 170 | 90.6549 | current 5 % | PASS |
| idd | slow | 53.5458 | 53.465 | -0.0808 (-0.15 %) | uA | <= 170 | 116.535 | current 5 % | PASS |
| idd | fast | 114.121 | 113.749 | -0.372 (-0.33 %) | uA | <= 170 | 56.251 | current 5 % | PASS |
| vocm | typ | 0.7167 | 0.5044 | -0.2122 | mV | -20 .. 20 | 19.4956 | offset 2 mV | PASS |
| vocm | slow | 1.3325 | 1.2091 | -0.1234 | mV | -20 .. 20 | 18.7909 | offset 2 mV | PASS |
| vocm | fast | 0.8105 | 0.4102 | -0.4003 | mV | -20 .. 20 | 19.5898 | offset 2 mV | PASS |
| vref | typ | 0.6013 | 0.603 | +0.0017 (+0.29 %) | V | 0.57 .. 0.63 | 0.027 | - | PASS |
| vref_mid | typ | 0.5011 | 0.5025 | +0.0014 (+0.29 %) | V/V | 0.49 .. 0.51 | 0.0075 | - | PASS |
| vref_mid | slow | 0.4997 | 0.5014 | +0.0017 (+0.35 %) | V/V | 0.49 .. 0.51 | 0.0086 | - | PASS |
| vref_mid | fast | 0.5038 | 0.5048 | +0.0011 (+0.21 %) | V/V | 0.49 .. 0.51 | 0.0052 | - | PASS |
| vref_noise | typ | 0.0761 | 0.0767 | +6.160e-4 (+0.81 %) | uVrms | <= 1.5 | 1.4233 | noise 5 % | PASS |
| vref_noise | slow | 0.0672 | 0.0671 | -1.040e-4 (-0.15 %) | uVrms | <= 1.5 | 1.4329 | noise 5 % | PASS |
| vref_noise | fast | 0.085 | 0.0861 | +0.0011 (+1.33 %) | uVrms | <= 1.5 | 1.4139 | noise 5 % | PASS |
| supply | slow | 1.1 | 1.1 | 0 (+0.00 %) | V | 1.1 .. 1.4 | - | - | PASS |
| supply | fast | 1.4 | 1.4 | 0 (+0.00 %) | V | 1.1 .. 1.4 | - | - | PASS |
| temp | slow | -20 | -20 | 0 (+0.00 %) | C | -20 .. 60 | - | - | PASS |
| temp | fast | 60 | 60 | 0 (+0.00 %) | C | -20 .. 60 | - | - | PASS |
| startup | typ | 5.2476 | 5.2665 | +0.0188 (+0.36 %) | ms | <= 20 | 14.7335 | - | PASS |
| startup | slow | 10.7115 | 10.7528 | +0.0413 (+0.39 %) | ms | <= 20 | 9.2472 | - | PASS |
| startup | fast | 2.7069 | 2.716 | +0.0091 (+0.34 %) | ms | <= 20 | 17.284 | - | PASS |
| stb_ref_pm | typ | 100.982 | 100.946 | -0.036 (-0.04 %) | deg | >= 45 | 55.946 | - | PASS |
| stb_ref_pm | slow | 100.566 | 100.524 | -0.042 (-0.04 %) | deg | >= 45 | 55.524 | - | PASS |
| stb_ref_pm | fast | 102.816 | 102.785 | -0.031 (-0.03 %) | deg | >= 45 | 57.785 | - | PASS |
| stb_ref_gm | typ | 128.118 | 124.794 | -3.324 | dB | >= 10 | 114.794 | - | PASS |
| stb_ref_gm | slow | 129.352 | 125.044 | -4.308 | dB | >= 10 | 115.044 | - | PASS |
| stb_ref_gm | fast | 123.194 | 121.83 | -1.364 | dB | >= 10 | 111.83 | - | PASS |
| stb_cm_pm | typ | 101.91 | 107.78 | +5.87 (+5.76 %) | deg | >= 45 | 62.78 | - | PASS |
| stb_cm_pm | slow | 108.103 | 113.601 | +5.498 (+5.09 %) | deg | >= 45 | 68.601 | - | PASS |
| stb_cm_pm | fast | 95.6892 | 101.618 | +5.9288 (+6.20 %) | deg | >= 45 | 56.618 | - | PASS |
| stb_cm_gm | typ | 30.2333 | 31.631 | +1.3977 | dB | >= 10 | 21.631 | - | PASS |
| stb_cm_gm | slow | 31.6013 | 33.1489 | +1.5476 | dB | >= 10 | 23.1489 | - | PASS |
| stb_cm_gm | fast | 28.8641 | 30.2709 | +1.4068 | dB | >= 10 | 20.2709 | - | PASS |
| stb_dm_pm | typ | 18.6193 | 18.6643 | +0.045 (+0.24 %) | deg | >= 45 | -26.3357 | - | **FAIL** |
| stb_dm_pm | slow | 27.0827 | 26.6057 | -0.477 (-1.76 %) | deg | >= 45 | -18.3943 | - | **FAIL** |
| stb_dm_pm | fast | 11.139 | 11.5569 | +0.4179 (+3.75 %) | deg | >= 45 | -33.4431 | - | **FAIL** |
| stb_dm_gm | typ | 5.6107 | 5.9536 | +0.343 | dB | >= 10 | -4.0464 | - | **FAIL** |
| stb_dm_gm | slow | 7.6415 | 8.0043 | +0.3628 | dB | >= 10 | -1.9957 | - | **FAIL** |
| stb_dm_gm | fast | 3.63 | 3.9499 | +0.3199 | dB | >= 10 | -6.0501 | - | **FAIL** |
| stb_bias_gm | typ | 8.3511 | 8.3398 | -0.0114 | dB | >= 3 | 5.3398 | - | PASS |
| stb_bias_gm | slow | 8.3446 | 8.3355 | -0.0091 | dB | >= 3 | 5.3355 | - | PASS |
| stb_bias_gm | fast | 8.3493 | 8.3354 | -0.0139 | dB | >= 3 | 5.3354 | - | PASS |
| kick_ref | typ | -118.721 | -111.311 | +7.41 | dB | <= -40 | 71.311 | - | PASS |
| kick_ref | slow | -123.249 | -115.745 | +7.504 | dB | <= -40 | 75.745 | - | PASS |
| kick_ref | fast | -105.508 | -102.818 | +2.69 | dB | <= -40 | 62.818 | - | PASS |
| kick_cm | typ | -96.9205 | -79.441 | +17.4795 | dB | <= -40 | 39.441 | - | PASS |
| kick_cm | slow | -91.1667 | -81.1677 | +9.999 | dB | <= -40 | 41.1677 | - | PASS |
| kick_cm | fast | -106.649 | -78.1372 | +28.5118 | dB | <= -40 | 38.1372 | - | PASS |
| kick_dm | typ | -49.5705 | -48.3758 | +1.1947 | dB | <= -40 | 8.3758 | - | PASS |
| kick_dm | slow | -46.7928 | -45.7572 | +1.0356 | dB | <= -40 | 5.7572 | - | PASS |
| kick_dm | fast | -48.3265 | -50.6028 | -2.2763 | dB | <= -40 | 10.6028 | - | PASS |

93 of 99 row-corner checks pass on the extracted view; 0 worse than the schematic by more than the layout budget.


## Layout problems found (capacitance only, before issue 20)

- **SKY130 PSRR at 1 kHz loses 2.4-4.3 dB** (56.45 -> 52.95 dB at typ; 52.28 -> 49.84 dB at fast, which fails >= 50 dB
  and is listed in known-fails; the same 3.4 dB on the layout before the stability merge, where it was traced).
  Found by taking groups of couplings out of the extracted view (psrr bench, typ, layout of e873393): without
  any coupling to vdd it stays 53.06 dB; without the reference's internal couplings it is back to 56.44 dB; the
  single coupling **xref.vf - xref.o1r, 79 fF**, gives 2.3 dB of the 3.4: the divider's filter node `vf` (a GOhm
  pseudo-resistor into 144 pF) runs beside the buffer OTA's output `o1r`, which drives the pass PMOS gate and carries
  the supply ripple. The rest: vf - vref 57 fF, vf - bt 84 fF. Fix in the layout: keep `vf` away from `o1r`/`bt` or
  shield it with vss (supply straps are being added by the layout session).
- **SG13G2 with wiring resistance** (measured, not held by CI; below): every gain row 2.4-3.1 % low and failing
  (the `in` route from the pin to the input resistors -1.4 %, and the links between the resistor strings' segments);
  PSRR 1 kHz 8.5 dB lower, failing at typ and fast, and the start-up bench without a value (both through the vref
  route between the 2.2 uF pin and the preamp). Capacitance alone moves the gains by +0.02..0.07 %.
- SKY130 reference loop (stb_ref_pm, no layout budget written for it): 67.5 -> 60.1 deg at typ, 63.3 -> 56.4 deg at
  fast: the routing's capacitance on the buffer's nodes; passes >= 45 deg.
- SKY130 -3 dB corner 4.9-6.8 % lower (the output nodes carry the routing's capacitance): within its 10 % budget
  (it was 9.7 % at fast on the layout before the stability merge).

## Magic vs klayout-pex on SG13G2

One extraction of the SG13G2 top (the same GDS) with both tools. klayout-pex 0.6.12 was used for this comparison
only: `python3.13 -m venv build/kpex-venv; build/kpex-venv/bin/pip install klayout-pex==0.6.12` (the machine's
Python 3.11 finds no release of it; it brings its own KLayout 0.30.12 wheel and its own IHP LVS deck). Run:
`kpex extract --pdk ihp-sg13g2 --gds cf_top_rf_div.gds --schematic cf_top_rf_div.spice --cell cf_top_rf_div
--2.5D --mode CC --blackbox true --threads 1`.

| | Magic (signoff/pex.sh) | klayout-pex 2.5D |
|---|---|---|
| time, memory (loaded machine) | 11 s extraction + 0.2 s netgen, 132 MB | 2207 s (37 min; its LVS 66 s, the 2.5D engine the rest), 2.8 GB |
| devices | 1479, flat, one per finger | 1482 device cards in three hierarchical subcircuits |
| capacitors | 19688 (2092 floating conductors among their nets), 23.9 pF in all | 16170, 45.4 pF in all |
| ports of the top | the 10 pins | only `sub!`: the block's pin texts are on the pin purpose (xx/2) and the kit's KLayout LVS names nets from the text purpose (xx/25), so no net has its name and its LVS says "Netlists don't match" against our schematic |
| substrate | the `vss` net | separate `sub!` and `VSUBS` nodes |
| simulatable by our benches | yes (view.rs) | not as written: no ports, and couplings at the top name nets inside the subcircuits (`$I1659`) |

Per net (netgen matched kpex's devices to Magic's, all 55 nets, 12 symmetries): the supplies and most pin nets agree
within 15-45 % (vdd 4.25 / 4.90 pF, in 0.24 / 0.31 pF, en 0.24 / 0.31 pF, enb 0.44 / 0.57 pF), but kpex puts
3.0-9.5 pF on the gain-select lines g0-g3 (Magic 0.13-0.21 pF) and 5.7 pF on outp (Magic 0.16 pF); the gate area on
g1 (2 x 32 x 0.13 um^2) holds about 0.1 pF, so this is not gate capacitance, and nets inside the subcircuits got no
capacitance at all after flattening (kpex writes their couplings at the top under the subcircuits' pin names). I did
not find which of the two (its engine or its hierarchical netlist) gives those numbers.

**CI uses Magic**: it is the kit-supported extractor on both kits (one script for SKY130 and SG13G2), 200 times
faster here, flat netlist with the kit's device cards and our pins, its net names mapped by netgen, and its figures
agree with the schematic where they should (gains within 0.05 %). klayout-pex would need label-purpose texts on the
pins of the block (a layout change) and a flat netlist before it could be held to the same benches.

## Does resistance extraction change a figure? (before issue 20, layout of e873393)

**Yes, on SG13G2: the gains fall by 2.4-3.1 % and every gain row fails; PSRR and the start-up move too.** Measured on one Magic RC
extraction of the SG13G2 top (`extract do resistance; extract all; extresist tolerance 10; extresist all`, 75336
resistors, 1378 s on the loaded machine, signoff/pex_rc.tcl), simulated twice from the same capacitors: once with
every resistor network collapsed to its net (C only), once with the resistors of every net but vdd/vss kept (2244).
ac bench, typ, operating-point guess from the start-up run:

| gain setting | C only | C + R | change | row limit |
|---|---|---|---|---|
| 3.6 | 3.5653 | 3.4668 | -2.8 % | 3.528 .. 3.672: **fails** |
| 7.2 | 7.1183 | 6.9320 | -2.6 % | 7.056 .. 7.344: **fails** |
| 14.4 | 14.1955 | 13.7967 | -2.8 % | 13.968 .. 14.832: **fails** |
| 28.8 | 28.2357 | 27.4370 | -2.8 % | 27.648 .. 29.952: **fails** |
| 7.2, 5 kOhm source | 5.5773 | 5.5022 | -1.3 % | 4.32 .. 7.344 |

Which nets (resistors kept on one group only, gain 7.2): the input net `in` alone gives -1.4 % (7.0205): its route
from the pin to the input resistors is in series with R1 (10 kOhm); the OTA inputs xa/xb -0.15 %, the gain-switch
taps and outputs (ta*, tb*, opi, oni, outp, outn) +0.06 %; the rest is in the unnamed links between the resistor
strings' segments (their series contacts and metal). The gain switches themselves are not the problem: their taps
carry no figure; the input route and the string links are. **A layout problem to fix**: a Kelvin connection of
R1 at the input pin (or a wide `in` route) and strings whose segment links are short and multi-contact.

**The precharge path**: with resistance the start-up bench gives no figure. Kept on `in` only, the start-up at fast
is unchanged (2.72 ms, as with C only); kept on the reference's nets (vref and xref.*, 772 resistors), ngspice stops
at the precharge release ("timestep too small ... trouble with node sc", t = 2.72 ms at fast, 10.79 ms at slow: the
moments the power-up enables fall); shorting every resistor below 10 Ohm does not help; with every signal net's
resistors the fast run completes but ends with the outputs 200 mV apart and still moving (no figure). Whether
this is a real start-up problem (the precharge current through the vref route) or a numerical one at the
switch's release edge is not settled here.

**What the flow does with it.** `make pex PEX_R=sg13g2` (signoff/pex.sh: `SIGNOFF_PEX_R="<kits>"`) runs
`extresist` on every net but the supplies (`extresist ignore vdd`/`vss`: the supply networks were most of the 75336
resistors, and the lumped `extract do resistance` step most of the 1378 s, and extresist does not need it): 33 s on
SG13G2, 2244 resistors. The view keeps them, names the split nets after their net (the first node keeps the bare
name, so enables and guesses still match), shorts those below 1 Ohm (274 sub-Ohm pieces; without that the fast
start-up stopped at once), and joins only the fingers that still share their nets (805 -> 591 cards).
**CI runs without it** (`PEX_R` empty by default): the start-up row would have no value at any corner, and the
known-fails rules refuse a row without a value. On SKY130 `extresist` did not finish on the whole block in
13 minutes (supplies ignored), nor on the `in` net alone in 4 minutes (its 5000 um precharge switch has hundreds of
fingers on that net): the SKY130 figures here are capacitance only, and whether its gains move as SG13G2's do is
not measured. The gain loss on SG13G2 is therefore reported as a layout problem, not held by CI.

**The whole SG13G2 short forms with resistance** (`make pex PEX_R=sg13g2`, then `sim --view pex`, typ/slow/fast +
MC; 1505 s on the loaded machine against 1185 s with capacitance only; two runs at typ over the 240 s short-form
limit: ac and noise at gain 28.8). Against the schematic:

| row | typ | slow | fast | verdict |
|---|---|---|---|---|
| gain 3.6 / 7.2 / 14.4 / 28.8 | -2.7 / -2.6 / -2.8 / (timeout) % | -2.5 / -2.4 / -2.6 / -2.6 % | -3.0 / -2.9 / -3.1 / -3.1 % | **every one fails**, layout problem (budget 1 %) |
| gain 7.2, 5 kOhm source | -1.3 % | -1.3 % | -1.4 % | passes, layout problem |
| PSRR 1 kHz | 57.96 -> 49.46 dB | 59.12 -> 50.64 dB | 56.75 -> 48.28 dB | **fails at typ and fast**, layout problem (-8.5 dB) |
| PSRR 10 kHz | 77.9 -> 50.2 dB | 78.8 -> 51.5 dB | 76.7 -> 49.0 dB | passes (>= 40 dB), layout problem (-27 dB) |
| input noise | +3.0 % | +2.6 % | +3.4 % | passes, within 5 % (the route's thermal noise in series with the input) |
| -3 dB corner | -6.7 % | -0.3 % | -7.6 % | passes, within 10 % |
| THD | +2.6 % | -0.9 % | +4.8 % | passes, within 3 dB |
| offset MC (typ+mc) | 9.90 -> 7.63 mV (sigma 2.78 -> 2.26 mV) | | | passes |
| current, vref, vocm | -0.4 %, +0.3 %, +0.3 mV | | | pass |
| start-up | no value | no value | no value | **fails** (the transient stops or does not settle, above) |

The PSRR loss points where the start-up does: the vref net. The reference pin carries the board's 2.2 uF; between
that pin and the preamp's internal vref nodes the route's resistance (the vref network sums to about 1.3 kOhm of
pieces) leaves the internal nodes undecoupled at 1-10 kHz (2.2 uF is 7 Ohm at 10 kHz). Fix in the layout: vref as
a wide star from its pin, and the `in` route and string links as above. These three findings (gains, PSRR,
start-up) are the layout problems that resistance shows; CI holds none of them until the start-up transient runs
(PEX_R is off by default).

## Run times, capacitance only (2 ngspice jobs, machine shared, before issue 20)

| step | SKY130 | SG13G2 |
|---|---|---|
| `make block-views pex` (both kits, layout of 5f64f43) | 86 s in all (extraction + netgen 54 s / 15 s) | |
| schematic short forms, typ/slow/fast + MC (55 runs) | 65 s (39 s at load ~7) | 225 s (140 s at load ~7) |
| post-layout short forms, the same 55 runs | 83 s (60 s at load ~7) | 231 s (205 s at load ~7) |
| the same before the stability merge, load 15-27 (49 runs) | 83 s / 226 s | 709 s / 1185 s |
| building the view (star-mesh, fingers, names) | < 1 s | 0.4 s (80 s before the minimum-degree order) |

So the post-layout short forms add about 1.5 min (SKY130) and 4.5 min (SG13G2) plus 1 min of extraction to CI on a
lightly loaded machine; the project's README measured the whole of `.ci/run` at 22 min on two idle cores, so the
post-layout targets keep it well within the 60 minutes. `taskset -c 0,1` runs were not made: on this shared
machine they would measure the other sessions. The SG13G2 post-layout runs take about twice the schematic's (3555
couplings kept, and every routed node).

CI: `make sim-short` first (the comparison reads the schematic's results of the same forms), then
`make sim-pex-short check-pex-short`; `make sim-pex check-pex` (full forms) writes the post-layout datasheets.
