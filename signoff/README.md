# Sign-off scripts (DRC, LVS, PEX) for SKY130 and IHP SG13G2

Thin wrappers around the kits' own decks and setup files, read where they lie under `$PDK_ROOT`
(nothing from the kit is copied into the repo; anything a tool needs at run time is written under `<rundir>`).
All paths may be relative; the scripts make them absolute. `<cell>` may be any cell of the GDS (top or a subcell:
one GDS holding many variant cells is fine; DRC of a top cell includes the errors inside its subcells). `<rundir>` is created; use a fresh one per run
(e.g. `build/signoff/<kit>/<cell>/`). `<kit>` is `sky130` or `sg13g2`.

| command | exit 0 | exit 1 | exit 2 |
|---|---|---|---|
| `signoff/drc.sh <kit> <gds> <cell> <rundir>` | zero DRC errors on every deck | at least one error (per-rule counts printed) | bad arguments, tool missing/crashed, no report, cell not in GDS |
| `signoff/lvs.sh <kit> <gds> <cell> <schematic.spice> <rundir>` | "Circuits match uniquely", no property errors, pins matched | mismatch / property error / pin failure (details printed) | bad arguments, extraction or netgen failed, no report |
| `signoff/pex.sh <kit> <gds> <cell> <out.spice> <rundir> [schematic.spice]` | netlist written with devices (and `<out>.nets` with a schematic) | - | failure (no devices extracted, tool error, extracted devices do not match the schematic) |
| `signoff/lef_check.sh <kit> <gds> <lef> <cell>` | the LEF agrees with the GDS: MACRO, SIZE/ORIGIN on the outline, every pin on its label's metal and inside its pin shape, every pin label with its pin | a disagreement (each pin or item named, per-pin table printed) | missing or unreadable file, cell not in the GDS, LEF construct not modelled (POLYGON/VIA/PATH pins, offset FOREIGN), checker not built |

Every script prints one summary line last: `SIGNOFF <step> <kit> <cell> PASS|FAIL|ERROR ...`.

## DRC
- sky130: Magic `drc(full)` (euclidean on, box grown 2 um beyond the cell before `drc listall why`) AND KLayout
  `libs.tech/klayout/drc/sky130A_mr.drc` with `feol=1 beol=1 offgrid=1`, absolute report path. Density is not run
  (unfinished tile). Both must report 0. Magic catches latch-up tap distance (LU.2/LU.3) that the KLayout deck lacks.
- sg13g2: `$PYTHON_EXE libs.tech/klayout/tech/drc/run_drc.py --no_density` (main deck + the extra "maximal" deck, which
  holds LU.a/LU.c/LU.d; `--disable_extra_rules` is never passed). Items in the .lyrdb are counted per rule; the
  script's exit code is cross-checked against the count.
- Antenna rules, a step of their own in every DRC run (neither Magic drc(full) nor the KLayout sky130A_mr deck holds
  them; run_drc.py leaves them out unless asked):
  - sg13g2: `signoff/sg13g2/antenna.sh`, `run_drc.py --antenna_only` (rule_decks/antenna.drc: Ant.a-Ant.i; Ant.b
    cumulative metal/gate area <= 200 without a diode, Ant.e <= 20000 with one; a net has a diode when > 0.16 um^2 of
    non-gate Activ joins it). Verdict from `*_antenna.lyrdb`; the log must say "Completed running Antenna checks";
    exit code and item count are cross-checked.
  - sky130: `signoff/sky130/antenna.sh` + `antenna.tcl`, Magic `extract no all; extract all; antennacheck` on the
    flat cell with the sky130A tech file's antenna section (`model partial`, metal sidewall ratios 400 without a diode,
    2200 + 400 x diode area with one). Magic marks each violation as feedback; the script counts the feedback
    antennacheck added (not what extraction left before it), cross-checks that count against the "Feedback #i:
    Antenna error ..." lines Magic printed, and needs its DONE line.
  - markers: `DRC <kit> antenna marker <rule> at <cell> (x0,y0)-(x1,y1)` (um), the first `SIGNOFF_MARKERS` (40).
- `SIGNOFF_DRC_ONLY=klayout|antenna` runs one deck only (planted-fault checks); sign-off runs all.
- Output lines: `DRC <kit> <tool> <rule> <count>` then `DRC <kit> <tool> total <N>`.
- Reports: `<rundir>/magic_drc.txt`, `<rundir>/klayout_drc.lyrdb` (sky130); `<rundir>/*.lyrdb` (sg13g2).

## LVS
- Extraction with Magic from the GDS (`extract all; ext2spice lvs`), the kit's magicrc
  (sky130A.magicrc / ihp-sg13g2.magicrc). Ports come only from text on the **pin purpose**:
  sky130 `xx/16` (e.g. met1 68/16, with a pin shape under the text); sg13g2 `xx/2` (e.g. Metal1 8/2).
  Text on 68/5 (sky130) or 8/25 (sg13g2) names a net but does not make a port.
- netgen with the kit's setup file (`sky130A_setup.tcl`, `ihp-sg13g2_setup.tcl`), sourced from
  `signoff/netgen_setup.tcl`, which then tightens the W/L (and resistor/capacitor W/L) property tolerance from the
  kit's 1 % to `SIGNOFF_TOL` (default 1e-5, relative) for w, l, area and perimeter of the MOS, poly-resistor and MIM
  families (sky130 `sky130_fd_pr__{nfet,pfet,special,res_high_po,res_xhigh_po,cap_mim}*`, sg13g2 `sg13_lv_* sg13_hv_*
  rppd rhigh rsil cap_cmim`). Reason: the layout and the schematic come from the same generator and must agree exactly;
  with 1 % a device drawn one grid step (5 nm) narrower than W = 1 um (0.5 %) passes silently (measured). Properties
  the kit gives no tolerance (e.g. pnpMPA `a`, `p`) are compared exactly by netgen.
- The schematic is a SPICE file holding `.subckt <cell> <pins...>` with the same cell name as the GDS top cell and
  pin names equal to the pin texts. Device forms:
  - sky130: `XM1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 m=1` (um, no unit suffix); fixed-width resistors
    must use the fixed-width name Magic emits (`sky130_fd_pr__res_xhigh_po_0p35 ... L=20`).
  - sg13g2: `XM1 d g s b sg13_lv_nmos w=1u l=0.5u ng=1 m=1`.
  Device subcircuits need not be defined in the file.
- PASS needs all of: "Circuits match uniquely" in the final result, no "Property errors", no pin-matching failure.
  The script prints the property-error lines and pin mismatches it found.
- Files: `<rundir>/<cell>_lvs.spice` (extracted), `<rundir>/netgen.out`, `<rundir>/netgen.json`.

## PEX
- `signoff/pex.tcl`, flat like LVS. Magic RC extraction: `extract all` (capacitance on; never `extract no all`), `ext2spice lvs; ext2spice cthresh 0;
  ext2spice hierarchy off; ext2spice subcircuit top on`, and the wiring resistance (below). The same extraction is also written without capacitors;
  given the schematic, netgen matches it (`signoff/pex_nets.tcl`, `print nodes legal`) and `<out>.nets` maps each
  extracted net (`a_7750_24599#`) to the schematic's (`en`, `cf_preamp_rf:PRE/cmo`): `ciliafront sim --view pex`
  names the nets as the schematic does (docs/reports/postlayout.md).
- Resistance on every kit by default (issue 20); `SIGNOFF_PEX_R="<kits>"` (`sg13g2`, `all`; `none` for the
  capacitance-only view; `make pex` sets it from `PEX_R`, `all` by default: docs/reports/postlayout.md) names the kits.
  Before the RC netlist is written, `ext2sim; extresist tolerance 10; extresist ignore vdd; extresist ignore vss;
  extresist skip <type>` for each source/drain and tap diffusion type of the kit (pex.sh: SKY130 `ndiff pdiff mvndiff
  mvpdiff nsd psd mvnsd mvpsd`, SG13G2 `ndiff pdiff hvndiff hvpdiff psd nsd ptap ntap`; `SIGNOFF_PEX_R_SKIP` overrides;
  an unknown type name fails the script), `extresist all; ext2spice extresist on` (`SIGNOFF_PEX_R_IGNORE` overrides
  the ignored nets). The diffusion is left to the MOS models, which carry its series resistance; split, it gave a
  resistor mesh per finger (134,000 resistors on SKY130's `in` through the precharge switch, and an `ext2spice` that
  did not finish). Nets are split into `<net>.n<k>`/`<net>.t<k>` nodes joined by `R` cards. No lumped
  `extract do resistance` step: on the whole SG13G2 block it took most of a 23-minute run and extresist does not
  need it (33 s without it, supplies ignored). Output is a `.subckt <cell>` with the kit device subcircuits
  (`sky130_fd_pr__*`, `sg13_lv_nmos`...) and `C` parasitics, to be included in an ngspice deck after the kit models
  (sky130: `.lib .../combined/sky130.lib.spice tt`; sg13g2: `.lib .../cornerMOSlv.lib mos_tt` + the OSDI models).

## Traps found while building these (all measured here)
- netgen exits 0 on every mismatch; with a W error it still prints "Final result: Circuits match uniquely." followed
  by "Property errors were found." The verdict comes from `parse_netgen.py`.
- Hierarchical LVS (layout subcells matched to schematic subckts): a property error inside a subcell does NOT
  produce "Property errors were found."; netgen prints "Netlists match uniquely with property errors." in that
  subcell's section, then "Final result: Circuits match uniquely." and "The following cells had property errors:".
  A parser that greps only the flat-run sentence passes a wrong W (measured; test case pair_hwbad).
- Kit tolerances: sky130/sg13g2 MOS and resistors 1 % on w/l; sg13g2 `cap_cmim` deletes w/l and compares only the
  derived area/perimeter at 1 %, so a 10 um MIM one grid step wider passed until area/perimeter were tightened too.
- `run_drc.py` (sg13g2) exits 1 both on violations and when KLayout crashes (e.g. unknown top cell); `drc.sh` decides
  from the merged `*_full.lyrdb`, requires "Completed running Sg13g2_maximal checks" in the log, and cross-checks
  exit code against item count.
- Magic `load <name>` of a cell that is not in the GDS silently creates an empty (clean) cell: both Magic scripts
  check `cellname list allcells` first and exit as a tool failure.
- Off-grid geometry (a met1 edge 1 nm off the 5 nm grid): Magic snaps it on GDS read and reports 0; only the
  KLayout decks catch it (sky130 `m1_OFFGRID`, sg13g2 `metal1_drw_Offgrid`). Hence both decks on sky130.
- Magic `drc listall why` counts error tiles (6 for one met1.2 violation) while `drc list count total` says 2; both are
  reported and either being non-zero fails.
- Ports: a pin-purpose shape (sky130 68/16, sg13g2 8/2) with a text on it becomes a port; the text may be on the pin
  or on the label purpose (68/5 text over a 68/16 box was a port). A label-purpose text with no pin shape under it
  names the net but makes no port, and LVS then fails pin matching (cases nfet_nopins, nmos_nopins). KLayout's sg13g2
  LVS reads 8/25 texts, so draw 8/2 shape + 8/2 text + 8/25 text.
- sg13g2 rppd: rule Rppd.c is "min. and max." 0.20 Cont to SalBlock, i.e. exactly 0.20 um.
- Instantiating an IHP PCell in `klayout -zz` (SG13_dev library) to look at its geometry ran away to 18.7 GB RSS
  and had to be killed; read rules from `sg13g2_tech_mod.json` instead.
- Density is deliberately off (unfinished tile); antenna rules are on (issue 22). `extresist`: see PEX above.
- sky130 protection diodes: Magic extracts `sky130_fd_pr__diode_pw2nd_05v5` with `area` x 1e12 and `perim` x 1e6
  (the tech file's `a=area*1E12 p=perim*1E6`), while the kit's ngspice models (`.option scale=1u`) read um^2 and um
  (area=1 is about 1 fF; area=1e12 simulates as a 2 mA leak). The LVS reference is written in Magic's units
  (`Library::to_spice_lvs`) and the post-layout view converts them back (`crates/cli/src/view.rs`, `sim_diode`).
- Magic `antennacheck` needs `extract` first; `feedback why` prints instead of returning, hence the log
  cross-check.

## Times (2-core machine, shared; unloaded / load average ~20 from other jobs)
| step | sky130 | sg13g2 |
|---|---|---|
| DRC, small cell | Magic 0.8 s + KLayout 2.9-3.3 s / 15-21 s total | 9.6-11 s / 35-47 s |
| LVS (extract + netgen) | 0.5 s + 0.02 s / ~2 s | 0.4 s + 0.02 s / ~1.5 s |
| PEX (+ ngspice op proof) | 0.5 s (+ 4.9 s model load) | 0.4 s (+ 0.3 s) |
| `make test-signoff` (both kits in parallel, 43 cases) | 39-44 s unloaded, 92-171 s loaded | |
| antenna step, whole rf_div block (2 cores, load 6-22) | Magic antennacheck 94-144 s (109 s of it antennacheck itself) | run_drc.py --antenna_only 10-19 s |
| `make test-signoff` with the antenna cases (53) | 67 s on 2 cores (41 s before, 43 cases) | |

## Environment
`PDK_ROOT` must be set (default /opt/pdk is not assumed); `PYTHON_EXE` must point to a Python with `klayout`
(sg13g2 DRC). Tools on PATH: magic, netgen, klayout.

## Tests
`make test-signoff` (mk/signoff.mk) draws hand-made test layouts (tests/cases/signoff/*.py, GDS into build/) and asserts
the expected PASS/FAIL of each case.
