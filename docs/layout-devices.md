# Layout devices: generators, sign-off sweep, run times

Generators live in `crates/layout` (Rust, integer nm on the 5 nm grid of both kits); rule values come only from
`crates/kits/src/rules/{sky130,sg13g2}.rs`, one table per kit keyed by the foundry rule IDs (`licon.1`, `Cnt.a`, ...),
with the GDS layer map (drawing / pin / label purposes) beside it. No kit PCell, fixed cell or macro is called.

API: `mos(kit, &MosParams)`, `mos_pair(kit, &PairParams)`, `res(kit, &ResParams)`, `mim(kit, &MimParams)`, `pnp(kit, &PnpParams)`, each
`-> Result<(Cell, NetlistFragment), LayoutError>`; `gds::write_gds(rules, cells, path)`, `write_lef(rules, cell, path)`.
`NetlistFragment::subckt(name)` gives the X-card schematic netgen compares against.

| device | sky130 | sg13g2 |
|---|---|---|
| MOS | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt | sg13_lv_nmos, sg13_lv_pmos; thick oxide sg13_hv_nmos, sg13_hv_pmos (ThickGateOx with TGO.a/c around the active and gates, TGO.b to the tap, NW.c1, pSD.i1/j1; single devices, not pairs) |
| matched MOS pair | same models, interdigitated or common-centroid, common source | same |
| poly resistor | res_xhigh_po / res_high_po, fixed widths 0.35/0.69/1.41/2.85/5.73 | rhigh / rppd |
| MIM | cap_mim_m3_1, units <= 30x30 um, arrays on shared plates | cap_cmim, units <= 5625 um^2 (75x75), arrays |
| PNP | pnp_05v5_W3p40L3p40 / _W0p68L0p68 (named by emitter area), 1..64 in parallel | pnpMPA (a, p), 1..64 in parallel |

MOS: W per finger, L, fingers, multiplier (more fingers), poly dummies at both ends, gate strap on met1 over a
poly bar, source strap on met1, drain strap on met2, optional tap ring (p-tap / n-tap in the well) that gives pin B.
Pair: devices A and B share the active and the source; units of two fingers around one drain column are placed
ABAB (interdigitated) or ABBA (common centroid, even units); gate A strapped above, gate B below, S/DA/DB on three
met2 bars over the active (so W >= three strap rows). Pins DA DB GA GB S B.
Resistor: segments in series by met1 straps (serpentine), plain-poly dummies, p-tap ring as SUB; `from_squares`.

## Sign-off (`make -f mk/layout.mk test-layout`)
`views` writes `build/layout/<kit>/sweep.gds` (every variant + top `sweep_<kit>`), one GDS and LEF per cell,
schematics, and `faults.gds`. `crates/layout/scripts/signoff_sweep.sh` then, per kit (both kits in parallel):
DRC once over the sweep top cell with `signoff/drc.sh` (sky130 Magic drc(full) + KLayout sky130A_mr; sg13g2
run_drc.py main + maximal deck, density off), LVS per variant cell with `signoff/lvs.sh` (Magic extraction + netgen,
tolerance tightened by the sign-off scripts), the planted faults, and LEF read-back in Magic and KLayout.

Variants signed off on 2026-12-16 (DRC 0 errors, LVS unique match without property errors):

| device | sky130 | sg13g2 |
|---|---|---|
| MOS | 14 (n, p, n-lvt, p-lvt; W 0.42-10 um, L 0.15-4 um, 1-6 fingers, mult 2) | 16 (n, p, n-hv, p-hv; W 0.3-10 um, L 0.13-4 um, 1-8 fingers, mult 2) |
| matched pair | 10 (n, p, p-lvt; ABAB and ABBA, 1-4 units of two fingers, W 1.5-10 um) | 10 (n, p; same patterns) |
| poly resistor | 10 (xhigh_po and high_po, W 0.35/0.69/1.41, 1-6 segments, with/without dummies) | 10 (rhigh and rppd, W 0.5/1/2 um, 1-6 segments) |
| MIM | 10 (2x2 um to 30x30 um units, arrays up to 3x2 and 2x2 of 15x15 um) | 10 (2x2 um to 75x75 um units, arrays up to 3x2) |
| PNP | 10 (W3p40 and W0p68 emitters, 1-8 in parallel) | 10 (pnpMPA, emitter 0.7-1.1 x 2-10 um, 1-8 in parallel) |

Planted faults, each asserted to fail for the expected reason, plus an unfaulted control that must pass both checks:
MOS active, resistor segment length and MIM unit width each one grid step (5 nm) smaller than the netlist (LVS
property error: `w`/`l`, sg13g2 cmim by `area`), source strap cut (LVS, netlists do not
match), source shorted to gate (LVS pin matching fails), met1 one grid step below its spacing rule (DRC m1.2 / M1.b).
LEF: every cell read by Magic (`lef read`, no reader message, port count = pins) and KLayout (pins as labels);
the unmended lef21 output (`MACRO name ;`) is read as a negative control and must be flagged by Magic.
GDS: the Rust test writes all variants twice a second apart and requires identical bytes, 1 nm units, 2000-01-01 dates;
`test-layout` also runs the writer a second time into `build/layout/repro/` and `cmp`s every GDS and LEF file.

## Run times (2 cores, both kits in parallel, other sessions also running)
Measured 2026-12-16 (`time make -f mk/layout.mk test-layout`, warm cargo cache): **3 min 16 s** wall in all
for 54 sky130 and 52 sg13g2 cells plus 7 fault cells per kit (sky130 sweep script 153 s, sg13g2 188 s, run in
parallel; release build, `cargo test` and the reproducibility re-run before them).
Inside: DRC of the whole sweep GDS once per kit (sky130 Magic 3-5 s + KLayout 10-20 s; sg13g2 run_drc.py 45-95 s,
the largest single step), LVS about 1-3 s per cell (44 and 42 cells), faults: 2 DRC + 4 LVS runs per kit, LEF read-back
under 2 s. Earlier full runs on the same day took 3 min 12 s and 4 min 12 s when other sessions loaded the cores.

Rule table entries whose ID starts `kit.` are not foundry rules but limits read off the kit's own generators or
extraction (the sky130 resistor slot spacing and npc enclosure, the 30 um cap_mim unit side, the pnpMPA island width);
each entry says where it comes from.

## Rules that needed care
- sky130 `licon.9` (psdm to poly licon 0.11): the PMOS gate contact row sits `nsd.5a + licon.9` above the active,
  not only `licon.14`. Magic reports it as "poly contact spacing to P-diffusion < 0.235um".
- sky130 li on a single narrow gate contact: the contact region is square, so the li end-enclosure (`li.5`) must be put
  on the horizontal axis explicitly, or the gate li comes within `li.3` of the source/drain li.
- sky130 resistors: segment gap `rpm.3 + rpm.7` (0.4 um) because the plain-poly end of a neighbour's head counts as
  unrelated poly; dummies must sit `rpm.7` outside the urpm/rpm, which is widened to `rpm.1a` (1.27 um) for narrow
  resistors. Magic names a resistor only at the fixed widths, and the schematic must use the `_0pXX` name without W.
- sky130 MIM: the bottom-plate met4 strip must keep `m4.5b` (0.4 um) from the wide top plate, not `m4.2`.
- sky130 PNP: Magic takes the device from nwell AND the pnp marker (82/44) and names it by emitter area
  (11.55-11.57 um^2 for W3p40, 0.45-0.47 for W0p68); parallel units need their collector psdm rings `nsd.2` apart.
- sg13g2 pnpMPA: Magic's cifinput recognises it only on an nBuLay/NWell island no wider than 2.28 um (shrink/grow
  1.14 um), so the emitter width is limited to about 1.1 um; the collector P+ ring keeps `NBL.f` (0.5 um) from nBuLay.
  The card carries `a=` (emitter area) and `p=` (perimeter).
- sg13g2 rppd/rhigh: the contact row sits exactly `Rppd.c` (0.2 um, min and max) from the SalBlock edge; adjacent
  segments' SalBlocks merge; head met1 grown for `M1.d` area sets the segment gap.
- sg13g2 PMOS: pSD encloses the active by `pSD.i` (0.3 um, gate enclosure) rather than `pSD.c`; the p-tap ring's
  pSD keeps `pSD.j` from NMOS gates; resistor EXTBlock keeps `EXTB.c` (0.31 um) from the tap ring's pSD.
- sg13g2 cmim: netgen compares `cap_cmim` by area/perimeter, not W/L (the sign-off owner tightened that tolerance
  after a note in signoff/NOTE-from-layout.md).

## Not done yet
- Matched pairs share one source; a pair with separate sources (e.g. a cascode mirror) is not generated.
- MOS without a tap ring has no B pin; such a cell is not LVS-checked on its own.
- sky130 cap_mim_m3_2 (met4/met5) and sg13g2 rsil are not generated.
