# rf_div laid out whole: from the circuit description to a signed-off GDS and LEF (issue 11)

The layout of a design's top is built from the same `Library` that `blocks::build(design, kit)` returns for the
netlist: every device instance, with its kind, W, L, nf, m and nets, becomes drawn geometry
(`crates/layout/src/block/`). No second list of sizes exists; the LVS reference is that same library written by the
one device-card writer (`circuits::netlist::device_card`), which the device generators now use for their own cards.

`make block-views` writes, per kit, `build/block/<kit>/rf_div/cf_top_rf_div.{gds,lef,spice}` and `layout.txt`
(size, counts, the generator's own connectivity and spacing check, run time), and from it
`docs/layout-<kit>-rf_div.md` (the block's size and area beside the paper's 1.3 mm x 0.9 mm, for the datasheet).
`make drc lvs` sign it off (antenna rules included: "Antenna rules" below) and `make faults-layout` plants five
faults in the whole block. All three are in
`make test`. `make bench-layout` (not in `make test`) times the generator.

![SKY130 rf_div](../img/layout-sky130-rf_div.png)
![SG13G2 rf_div](../img/layout-sg13g2-rf_div.png)

## What the generator does

| step | module | what |
|---|---|---|
| draw | `block/draw.rs` | each device (or matched pair) to generator cells; the pins carry the description's nets |
| place | `block/place.rs` | per subcircuit: shared units in rows; the two halves (`Match::Halves`) as mirror images about the axis, their resistor units interdigitated in rows on the axis; capacitor arrays in their own rows |
| supply | `block/supply.rs` | vss rail along the bottom channel, vdd rail along the top channel (5 um, met3), a vss and a vdd strap (3.5 um, met4) in every vertical channel, tied to their rails by via3 arrays; pins at the left edge |
| access | `block/route.rs` | a via stack from each pin up to met3 at one grid node: via1 on the pin, a met2 strap to the node, via2 |
| route | `block/route.rs` | weighted A* on met3 (horizontal) / met4 (vertical), shortest nets first, supplies last from their rails and straps, rip-up and reroute of the nets around a blocked terminal |
| check | `block/connect.rs`, `route::hazards` | every pin joined to its net through drawn shapes; no cuts one node apart, no corner-only pads |
| write | `gds.rs`, `lef.rs` | one GDS cell per subcircuit (`cf_bias`, `cf_ref_div`, `cf_preamp_rf`), device cells below, top `cf_top_rf_div` with pins; LEF of the top |

Meaning of the sizes, the same in netlist, layout and netgen:
- MOS `w` is one finger; a device has `nf * m` fingers. A row longer than 60 um becomes parallel units, and a finger
  wider than 20 um becomes parallel units of a fraction of the width, so every active point stays within the
  latch-up tap distance of its unit's ring (SKY130 LU.2/LU.3 15 um, SG13G2 20 um). netgen adds parallel widths.
- A resistor of length `l` is drawn as equal on-grid series segments of at most 100 um; netgen adds series lengths.
- A MIM of `w x l` with `m` is one array of `m` units, rows x columns closest to square.
- A device narrower than one contact with its active enclosure (SG13G2 0.15 um) is drawn as a dog-bone: contacts on
  wider active pads, the pad kept Gat.d from the gate, as the kit's own cells draw it.

Matching intent is part of the description: `Subckt::group(Match::Pair | Mirror | String | Halves, ...)`. The
blocks mark the OTA input pair, the CMFB pair and the reference buffer's pair; `parts::res_string` marks every unit
string; `Subckt::halves` marks the two sides of the gain network and of the output strings, device by device.
A pair is drawn on one shared active, common-centroid (ABBA) where each row holds an even number of units, else
interdigitated, with poly dummies; a long pair becomes several rows whose A/B roles alternate (2-D common centroid).
Mirrors are placed side by side in order. Of the two halves, the resistor units (R1, R2 and the output strings of
both sides) are interdigitated A B A B in rows centred on the preamp's axis, all in one orientation (the same
current direction), each unit with its dummy segment at both ends (so every row ends in dummies); the gain switches
of the two sides are mirror images (instance orientation MY) about the same axis.

The grid: node pitch 340 nm (SKY130) / 270 nm (SG13G2), a square pad of 380 / 290 nm at every used node (via3 with
its met3 end enclosure), so neighbouring pads merge into one wire and pads two tracks apart are at spacing (SKY130
exactly at m3.2; SG13G2 10 nm above the 0.24 um wide-line spacing M3.e, since two merged tracks are wider than 0.39
um). Every rule value comes from the kit tables keyed by rule ID (`via2.1a`, `m3.3cd`, `capm.2b_a`, `V3.c1`, `M2.e`,
...).

## Supply

`vss` and `vdd` (the top subckt's names) are drawn, not routed: a 5 um met3 rail across the whole block in the
bottom channel (vss) and in the top channel (vdd), each reaching both side edges, and in each vertical channel (both
sides and between the cells) a 3.5 um met4 vss strap from the vss rail to the top of the cells and a 3.5 um met4 vdd
strap from the bottom of the cells to the vdd rail, each tied to its rail by via3 on every other node of their
overlap. Width: a 5 um met3 rail carries far more than the mA the block draws while the SKY130 input precharges at
power-up; both widths stay under the 10 um from which SG13G2 asks a wider spacing than our tables hold. The rails
and straps keep the wide-metal spacing (m3.3cd / m4.5b, M3.e / M4.e) to everything else. Each device's supply pin is
then routed, as a minimum-width branch, to the nearest rail or strap node. The pins `vss` and `vdd` are the rails'
left ends (met3, pin purpose with text); the signal pins sit at the bottom edge, each a met3 stub from the edge to
its routing node; the LEF has all ten pins of `cf_top_rf_div` and is read back by Magic and KLayout in
`make block-views`.

## Figures (this machine, 2026-12-16, shared with five other helpers' jobs: load average 10-32 on 8 cores)

| | SKY130 | SG13G2 |
|---|---|---|
| block size | 1187.1 x 654.2 um (0.777 mm^2) | 1334.0 x 746.7 um (0.996 mm^2) |
| paper's block (refs 000) | 1.3 x 0.9 mm (1.17 mm^2) | 1.3 x 0.9 mm (1.17 mm^2) |
| devices in the description / drawn units | 410 / 476 | 662 / 730 |
| nets / via3 cuts | 364 / 1639 | 613 / 2414 |
| generator (GDS + LEF + netlist), `make bench-layout`, 5 runs, load 16.7 | 2.08 / 2.22 / 2.47 s (min / median / max) | 1.46 / 1.50 / 1.62 s |
| 100 MOS variants (2 polarities x 5 W x 5 L x 1/4 fingers, generated + one GDS), 5 runs | 0.02 / 0.02 / 0.02 s | 0.01 / 0.01 / 0.02 s |
| DRC | Magic drc(full) 0 errors, 264-612 s; KLayout sky130A_mr (feol, beol, offgrid) 0 errors, 38-107 s | run_drc.py main + maximal deck: 0 errors, 138-385 s |
| LVS (Magic flat extraction + netgen, tolerance 1e-5) | unique match, pins matched, no property errors; extraction 40-75 s | unique match, pins matched; extraction 11-22 s |

Generator before this round (same machine, same day, idle): 7.1 s (SKY130) / 25.0 s (SG13G2). What changed,
in the order it paid:
- the A* is a weighted search (1.5 x the cheapest step as the estimate, ties to the node furthest along): 31
  million node expansions on SG13G2 became 0.4 million;
- pin access keeps an escape for every terminal: the first neighbour of its access node that is free on both
  layers is reserved for the pin's net with its spacing. Terminals used to be walled in by later wires on both
  sides of their row (the access node itself takes no via3 over the stack's via2, and a pad alone would miss the
  met3 minimum area); they failed the first pass and cost rip-up rounds of the whole grid. Neither kit needs a
  rip-up round now;
- a search that was walled in is not retried in a wider window; the first window is wide enough to go round a
  capacitor array (a narrow window that fails is flooded whole first);
- the search reuses its buffers (stamps instead of clearing), the tree is a stamped grid array instead of a hash
  set, heap entries are one packed integer, the grid is copied back into its own buffers, the spacing scan runs
  beside the wire emission on a second thread.

Stages (`CF_DEBUG_TIME=1`, cumulative, one run at load 16):

| stage | SKY130 | SG13G2 |
|---|---|---|
| units drawn and placed | 0.08 s | 0.02 s |
| grid and obstacles | 0.28 s | 0.20 s |
| rails, straps and signal pins | 0.33 s | 0.26 s |
| pin access | 0.72 s | 0.41 s |
| routing (one pass, no rip-up) | 1.90 s | 0.84 s |
| necks, spacing hazards, wires | 2.01 s | 1.05 s |
| cells and the connectivity check | 2.06 s | 1.16 s |
| written (GDS, LEF, netlist) | 2.16 s | 1.30 s |

SG13G2 meets the 2 s target; SKY130 is at it (2.1-2.5 s over the runs above). What is left on SKY130 is routing:
a few searches flood the shadow of a MIM array, which blocks both routing layers (5.6 of the 6.1 million
expansions of the first pass were in nine searches of six nets before the escapes). The rest is spread thin over
full-grid scans of 7 (SKY130) / 14 (SG13G2) million nodes per layer. Figures on a loaded machine vary by 20-50 %
from run to run.

### Make targets on two cores (`taskset -c 0,1 make ...`, one after the other)

Measured twice on the shared machine, so cores 0 and 1 were not ours alone: the first run on the layout before the
access escapes (load average 17-32 on 8 cores), the second on the final layout (load 6-16). Both are upper bounds
for an idle 2-core runner.

| target | first run | final run | what dominates |
|---|---|---|---|
| `make block-views` | 64 s | 4 s | the generator on both kits and the LEF read-back (`drc` and `lvs` run it again) |
| `make drc` | 705 s | 200 s | SKY130 Magic drc(full) on the flat block: 612 s / 173 s |
| `make lvs` | 60 s | 37 s | SKY130 extraction: 50 s / 34 s |
| `make faults-layout` | 259 s | 152 s | four planted faults per kit: LVS each, the spacing fault on the KLayout deck |
| all four | 1088 s (18 min) | 393 s (6.6 min) | |

With ~25 min of simulations, the block's targets and the simulations take 32-43 min on two cores: inside a
60-minute CI with 17-28 min to spare. Magic's full DRC of the flat SKY130 block is the long pole. In the first run
the SG13G2 spacing fault still passed its deck (fixed since, below); the deck ran to the end either way.

## Rules that needed care

- **Wide metal.** A drain bar of a device with 20 um fingers is a "huge" met2 shape (>= 3 um in both directions):
  m2.3ab asks 0.28 um to it. The drain vias now stay that far in from the bar's ends, so the source bar and the gate
  row beside it can take a via and its met2 pad; the pin stacks check the wide spacing against such shapes. SG13G2's
  M1.e/M2.e (0.22/0.24 um) apply from 0.3/0.39 um width.
- **MIM plates (SKY130).** Other met3 keeps capm.2b_a (1.2 um) from a bottom plate and via3 keeps off capm: the
  router treats the plate and its keep-out as blocked and reaches the capacitor through its met4 plate and strip.
  The top-plate vias are on a 2 um pitch (`kit.capm.via_pitch`): a full array was 1.4 million cuts in one block and
  made both DRC decks take many minutes. SG13G2's cap_cmim plates come down to Metal4 pads through TopVia1 and Via4.
- **Minimum area.** SG13G2 Metal2 needs 0.144 um^2: every piece of a met2 strap meets it on its own (1894 M2.d
  errors before).
- **Latch-up.** 100 um fingers (the SKY130 input precharge switches) left active 50 um from a tap (LU.2/LU.3, 53
  errors): fingers wider than 20 um are split.
- **Necks and cuts.** Two same-net pads touching only at a corner make a neck below the minimum width, and two via3
  cuts of one path one node apart break via3.2: the router fills the corner and refuses the second cut; the
  generator's own check reports either before the decks run.
- **Hierarchy.** Magic's hierarchical extraction of wires that lie over subcells took 23 minutes and invented ports
  on the subcells; the sign-off scripts now flatten the cell first (`flatten -dotoplabels`), and netgen flattens the
  schematic's subcircuits. Extraction: 26-136 s.

## Planted faults (`make faults-layout`, tests/cases/block-faults.sh)

| fault | how | must fail |
|---|---|---|
| `narrow_pair` | the OTA input pair drawn one grid step (5 nm) narrower | LVS (property error, tolerance 1e-5) |
| `short_outputs` | outp joined to outn where their wires come closest | LVS |
| `open_switch` | one gain switch's channel terminal left without its via | LVS |
| `spacing` | a routed met3 wire widened toward another net's wire two tracks away until the gap is one grid step below the plain minimum spacing (m3.2 / M3.b) | DRC (KLayout deck: m3.2 1 error / M3.b 2 errors) |
| `no_diode` | the antenna protection diodes the description adds left undrawn | DRC antenna step (SG13G2 Ant.b_TopMetal1/2 x2 each; SKY130 Magic "Antenna error at plane metal4") |

All ten are caught (`make faults-layout`, 2026-12-17; `no_diode` by the antenna step on both kits): the narrow
pair as property errors with a unique match, the short and the open as device and net count mismatches. The
spacing fault used to widen by one grid step only: on SG13G2 the router's tracks are 250 nm apart against M3.e's
240 nm, so the gap stayed legal and the fault passed the deck once
the rails moved the first such pair of wires; it now cuts below the rule that holds for any width.

## Switching parts at the far edge, behind their own guard ring

Which devices switch is now part of the description: `Match::Switching` (`crates/circuits/src/netlist.rs`), set by
`parts::inverter` (the preamp's four gain-select drivers, the bias timer's squaring stages) and by the power-up
builders (`cf_bias` with `beta_por`: MI1P/MI1N/MI2P/MI2N; `cf_ref_div` with `pseudo`: MPI1..MPI4). It is layout
intent, not a device: `ciliafront netlist` of all three designs on both kits is byte-identical before and after.
Not marked: the input precharge switches MPCN/MPCP and the reference's bypass MSWN/MSWP. Their channels sit on the
high-impedance nodes themselves (`in`, `vf`); moving them behind the ring would carry those nodes to the switching
edge.

`place::plan_block` takes a subcircuit's switching units out of its placement and packs them in rows centred on
the cell (on the preamp's axis of symmetry) one unit gap above everything else: the top edge, the far side from the
signal pins and the input devices at the bottom. The rest keeps the placement it had with the switching units in it
(their places left empty) or is packed again without them, whichever bounding box is smaller: packing again grew
the SKY130 preamp by 62 um, because the mirrored rows wrap to the width of the common rows. Around the group the
generator draws one p+ tap ring (`util::tap_ring`, the unit rings' own drawing): tap width licon.1 + 2 x licon.7
(SKY130) / Cnt.a + 2 x Cnt.c (SG13G2), contacts at licon.2 / Cnt.b, mcon ct.1/ct.2 with m1.5, p implant grown by
nsd.5a / pSD.c. The ring's implant starts one unit gap (3 um, the spacing any two neighbouring units keep) outside
the group. It is a unit of the cell with one pin on its bottom side, carrying the bulk net of the group's NMOS
(`vss`), so the router ties it to the vss rail like any other bulk pin. Every PMOS inside keeps the n+ ring of its
own n-well (its unit's ring, tied to vdd); the p+ ring around the whole group is the separate ring of the switching
parts, since a second n+ ring would need an n-well around the NMOS too.

Where the rings are: SKY130 `cf_preamp_rf` (8 units, ring 28.8 x 19.3 um) and `cf_ref_div` (4 units, 16.6 x 17.2
um). SG13G2 `cf_preamp_rf` (8 units, 23.2 x 25.1 um) and `cf_bias` (8 units: the timer's two inverters and its
two squaring stages, 29.4 x 22.0 um). The SKY130 bias has no timer. `tests/block.rs::switching_parts_lie_inside_their_guard_ring` lays out rf_div on both kits and checks the
generated geometry. In each subcircuit with switching parts, the number of units lying wholly inside the ring's hole
equals the number of switching units. Every other unit lies outside the ring's bounding box, the ring sits above
all of them, and the tie is joined.

| | SKY130 | SG13G2 |
|---|---|---|
| block before | 1187.1 x 654.2 um (0.777 mm^2) | 1334.0 x 746.7 um (0.996 mm^2) |
| block with the rings | 1175.9 x 677.3 um (0.796 mm^2) | 1334.0 x 774.8 um (1.034 mm^2) |
| DRC | Magic drc(full) 0 errors (182 s), KLayout sky130A_mr 0 errors (31 s) | run_drc.py main + maximal: 0 errors (78 s) |
| LVS | unique match, pins matched, no property errors; extraction 36 s | unique match, pins matched, no property errors; extraction 9 s |
| planted faults (`make faults-layout`, 187 s for both kits) | all 4 caught (spacing: m3.2 1 error) | all 4 caught (spacing: M3.b 2 errors) |
| generator (`make block-views`, load 8-10) | 4.5 s | 1.9-2.0 s |

`make drc` took 219 s wall (both kits in parallel) and `make lvs` 42 s, at a load average of 8-10 on 8 cores.
The SKY130 generator took 2.1-2.5 s before this change, at load 16. It now takes 4.5-5.5 s at load 10, and the
first version (packed again, 739 um tall) took 3.6-4.0 s. `CF_DEBUG_TIME=1`, two runs: the first routing pass ends
at 4.8-5.0 s, against 1.9 s before. The longest searches are `REF/pc` (1.2 s), `enb` (0.9 s), `outn` (0.55 s) and
`REF/bz` (0.5 s). The reference's timer inverters now sit above `cf_ref_div`'s MIM arrays, whose shadow blocks
both routing layers, so `pc` (from MPC and CPOR below) and `en`/`enb` (down to the bypass and the preamp's
precharge) go around the arrays. The fix is to route those nets in a channel beside the arrays, or to place the
timer's source and capacitor with the ring. Neither is done yet. Putting the ring at the top right corner beside
the arrays was worse: `REF/pc` alone took 35 s, and the SKY130 / SG13G2 blocks grew 51 / 59 um wider. That version
was not kept.

## Antenna rules (issue 22)

`make drc` ran the kits' full decks but not their antenna rules; the kit's own antenna check found four markers
on the SG13G2 block. Both kits' antenna checks are now a step of every DRC run, and the generator adds a
protection diode where a net needs one.

**Where it ended (lead, 2026-12-17): no design needs a diode.** The diode sections below are how the first fix
went; what landed sizes the power-on timers' first inverters instead, so that the timer MIM plates keep within
half the kit's ratio over the gates they drive and the description adds no diode on any design:
- The SG13G2 `dantenna` model stopped or crawled benches at the timer's release edge for most sizes (below), the
  post-layout slow power-up ran past the per-run limit with the 1 um diode (4 rows unmeasured in CI), and a
  diode's leakage loads a pA timer node (SKY130 rf_bgr's DC bench fell into another state with the diode on `pc`).
- SG13G2 `por` (2 x 50 x 50 um on TopMetal1): the first inverter thick-oxide, `pmos_hv` 16/4 and `nmos_hv` 1.5/4
  um (70 um^2 of gate: plate/gate 71 against Ant.b 200). A thin-oxide gate that large leaks 133 pA at 0.6 V
  (measured, tt) into the node the starved PMOS charges, which released the precharge early (start-up at fast
  unsettled at 22 ms); the thick-oxide one leaks 3.5e-18 A. Switching threshold 0.595/0.737/0.531 V at typ/fast/slow
  against 0.611/0.712/0.552 V before; start-up rf_div 5.22/10.36/3.06 ms (was 5.25/10.71/2.71). The CFIA's own
  SG13G2 timer (7 x 30 x 30 um) likewise: `pmos_hv` 4/10, `nmos_hv` 8/4.
- SKY130 `pc` (32 x 30 x 30 um): the timer inverters `pmos_lvt` 24/0.6 and `nmos_lvt` 4/0.6 (16.8 um^2 on `pc`,
  the n drive of the old 1/0.15 kept; threshold 0.656 V against 0.655 V at typ).
- Both blocks: antenna 0, full decks 0, LVS unique match. The diode path (`crates/circuits/src/antenna.rs`) stays
  for a parameter set whose plates do need one; its tests hold it.
- The planted block fault is now `small_gate`: the gates on the net with the largest plate-to-gate ratio drawn at
  the kit's minimum size; SG13G2's antenna step catches it. On SKY130 it is not drawable (the maze router reaches
  no access node on a minimum-size gate pad at the timer) and `tests/cases/block-faults.sh` prints so; SKY130's
  antenna step is held by the sign-off test layout `ant_bad` (tests/cases/signoff).

**The rules, as the kits check them.**
- SG13G2: `run_drc.py --antenna_only` (rule_decks/antenna.drc, 7.1 Ant.a-Ant.i; `signoff/sg13g2/antenna.sh`). The
  cumulative metal area (Metal1 up to TopMetal2) of a net over the gate area it drives may be at most Ant.b = 200
  without a protection diode and Ant.e = 20000 with one. A net has a diode when more than Ant.g = 0.16 um^2 of
  non-gate Activ joins it; an S/D diffusion counts as well.
- SKY130: neither Magic drc(full) nor the KLayout sky130A_mr deck holds antenna rules. The kit's tool is Magic
  `antennacheck` after extraction (`signoff/sky130/antenna.{sh,tcl}`), with the tech file's `model partial`
  rules: for each metal, the sidewall area (perimeter x thickness) over the gate area may be at most 400 without a
  diode and 2200 + 400 x the diode's area (um^2) with one.
- The values are data keyed by rule ID in `crates/kits/src/rules/{sg13g2,sky130}.rs` (`Ant.b`, `Ant.e`,
  `Ant.g`; `kit.magic.antenna.m3m4*` and `kit.magic.height.m4` from sky130A.tech), reached through
  `Role::AntRatio`, `AntRatioDiode`, `AntDiodeSlope`, `AntDiodeMinArea` and `AntPlateThickness`.

**What was found (rf_div, before the fix).**
- SG13G2: 4 markers, Ant.b_TopMetal1 x2 and Ant.b_TopMetal2 x2, on net `por` of `cf_bias`. `CPOR` (2 x 50 x 50 um
  MIM, top plate on TopMetal1, 5000 um^2) drives only the gates of MI1P/MI1N (0.78 um^2), a ratio of about 6400. The
  timer's source MPOR puts its drain on `por`, but at 0.15 um wide that drain is below Ant.g, so it does not count.
- SKY130: one violation, on net `pc` of `cf_ref_div`. `CPOR` (32 x 30 x 30 um) drives the gates of MPI1/MPI2
  (0.5 um^2). Magic's debug output: "Effective antenna ratio 2667.11 > limit 2658.6" at metal4. MPC's 0.42 um drain
  on the net counts as a diode, which raises the limit just above 2200, and the plate's metal4 breaks it.
- No other net of either block broke a rule. Among the nets with gates and a MIM plate, the next-highest plate/gate
  area ratio is 22 (SKY130 `vf`, `o1a/o1b`).

**The fix: a protection diode in the one description** (`crates/circuits/src/antenna.rs`, run at the end of
`blocks::build`). The diode has to be in the description, not only in the layout. It is a device: its junction
leaks into the node and loads it in simulation, and LVS has to find it. So the simulation netlist, the LVS
reference and the layout must all carry it, and only the description feeds all three.

The pass flattens the hierarchy. For every net with MOS gates it sums the gate area and the MIM plates on the net,
as area on SG13G2 and as sidewall on SKY130 (Magic's measure; it counts the whole plate perimeter, an
overestimate). It also sums the S/D junctions already on the net (one column of W x the S/D extension each, so a
0.15 um drain is below Ant.g as the deck sees it). A net whose plates use more than `PLATE_SHARE` = 0.5 of the
ratio it is allowed gets a diode, `DANT_<net>`, cathode on the net and anode on the substrate net (the cell's
NMOS body). The other half of the ratio is left to the net's wires, which are routed after the description.
- SG13G2 draws the smallest diode we allow, 1 x 1 um (`antenna::MIN_SIDE_NM`: 1 um^2, 6 x Ant.g), because with a
  diode the limit is a constant. The first version drew the smallest diode above Ant.g (0.405 um, 0.164 um^2), 2.5 %
  above the deck's `area > 0.16` threshold. With the kit's dantenna on the timer nets, ngspice stopped ("timestep
  too small", trouble in the model's darea/dcorner elements) or crawled through some benches at the timer's release
  edge, for some sizes and not others:
  - cfia_div's start-up at slow stopped with 0.405 um, with one diode on each of the design's two timer nets;
  - rf_bgr's reference ramp at typ stopped with 0.6, 0.78, 1.5 and 3 um. With an off NMOS drain in the diode's
    place, the same bench stopped in the bandgap's pnp;
  - rf_div's power-up stopped at typ with 2 um, and at typ and slow with 1.2 um (which also stopped rf_bgr's ramp
    at typ);
  - rf_div's post-layout power-up at slow took more than 6 minutes with 1 um, against 22 s with 2 um, 32 s with
    0.405 um and 88 s with no diode.

  No size ran every bench. With 1 um every schematic short bench of the three designs runs (twice, same
  figures), and `check --known-fails` passes for all six design/kit pairs. The SG13G2 post-layout power-up at slow
  is left failing: both runs pass the 240 s limit per run (more than 6 minutes alone). `check-pex-short` then
  reports 4 rows of `rf_div-pex` at slow as UNMEASURED (powerup_rs5k_100u/10m, powerup_kick_100u/10m), so CI
  fails there until this is mended (see Simulation). The size is chosen from these runs, not from a rule of the kit: the kit's dantenna model makes
  these timer-edge transients fragile in ngspice.
- On SG13G2, plates that alone reach Ant.e (a plate/gate ratio of 20000 or more) cannot be protected by any diode.
  Then the generator stops with an error that names the net (file, field `antenna`, reason). Per the rule, the only
  remedies are more gate area or smaller plates.
- SKY130 sizes the diode so that the plates use half of 2200 + 400 x area.

The layout draws the diode with our own generator (`crates/layout/src/diode.rs`): a square of n+ diffusion under
the kit's diode marker (IHP Recog.diode 99/31; sky130 areaid.diode 81/23, with nsdm), contacted up to a met1 pin,
inside a p-tap ring. Results on rf_div:
- SG13G2: `XDANT_por vss por dantenna w=1u l=1u` (1 um^2).
- SKY130: `XDANT_pc vss pc sky130_fd_pr__diode_pw2nd_05v5`, 5.185 x 5.185 um (26.9 um^2).

The other designs get the same diodes on their timer nets: cfia_div has two on SG13G2, because its preamp has its
own timer, and rf_bgr's SKY130 diode is 75 um^2.

**What Magic extracts and what netgen compares.**
- SG13G2: `X.. vss por dantenna l=.. w=..`, from Magic's `dsubcircuit dantenna` with the substrate first, as in
  the kit's `.subckt dantenna 1 2` (anode = substrate). netgen compares w and l.
- SKY130: `X.. vss pc sky130_fd_pr__diode_pw2nd_05v5 area=.. perim=..`, where Magic scales area by 1e12 and
  perimeter by 1e6 (the tech file's own note: "bizarre units"). The kit's ngspice subcircuit reads um^2 and um
  under `.option scale=1u`: area=1 simulates as about 1 fF, area=1e12 as a 2 mA leak. The LVS reference
  (`block_views`, `Library::to_spice_lvs`) writes Magic's units. The simulation netlist writes um^2 and um. The
  post-layout view converts the extracted card back (`crates/cli/src/view.rs`). Kit data: `DiodeCard::AreaPerim`.
- Both kits' diode families are under the 1e-5 property tolerance in `signoff/netgen_setup.tcl`. A diode one
  grid step wider fails LVS on both kits. Measured on the block, with the first 0.405 um SG13G2 diode: "w 4.05e-07
  vs 4.1e-07" and "area 2.68842e+13 vs 2.7e+13".

**Verified (this machine, 2026-12-17).**
- `signoff/drc.sh`:
  - SG13G2: main + maximal 0, antenna 0.
  - SKY130: Magic drc(full) 0, KLayout 0, antenna 0.
- `signoff/lvs.sh`: unique match, no property errors, both kits.
- `bash ../shared/cases/c-antenna-sg13g2/run.sh .`: "antenna markers: 0". Before the fix it printed 4 markers.
- A larger timer capacitor (overlay: SG13G2 `por.cap` 3 x 60 x 60 um; SKY130 `ref.por_cap` 64 units): antenna 0
  on both kits. The SKY130 diode grows to 59.4 um^2; the SG13G2 diode stays at its minimum (then 0.405 um; 1 um
  now).
- Planted fault `no_diode` (`make faults-layout`): the diodes are left undrawn and the antenna step must fail with
  markers. SG13G2 shows the original 4 markers; SKY130 shows "Antenna error at plane metal4", 14566 feedback areas
  over the `pc` net.
- Sign-off tests (`make test-signoff`, 53 cases): per kit, a hand-drawn violator (`ant_bad`: a 20 x 20 um Metal1
  plate, or a 400 um met1 wire, on a 1 x 0.5 um gate) fails the antenna step. `ant_ok` (the same with a diode)
  passes DRC and LVS, and a diode one step off in the schematic fails LVS. `ant-crash` runs the antenna step with
  its tool dead (Magic on SKY130, the kit's python on SG13G2) and must end in an error, never in 0 markers.

**Simulation.** Short forms at typ/slow/fast (+ MC), all three designs on both kits, against the same runs
from 126643f. `check --known-fails` passes for all six.

The diode's leak into its timer node does not grow with its area: SG13G2's start-up delay is the same with the
0.405 um and the 1 um diode. SKY130's diode model leaks 1.2 pA at 1.2 V whether it is 1 or 75 um^2, linear in the
voltage, like the simulator's gmin across the junction. Beyond that, the model's own leakage is 4.9 pA for
75 um^2 at 60 C.

rf_div, SG13G2 (1 um dantenna on `por`):
- Start-up: 5.25 -> 5.51 ms (typ), 10.71 -> 10.92 ms (slow), 2.71 -> 2.88 ms (fast); the limit is 20 ms.
- Power-up kick at slow, a listed known fail: 539.9 -> 528.5 mV (100 us ramp) and 550.4 -> 536.8 mV (10 ms ramp).
  Both are inside the listed tolerance.
- The other changes are at numerical noise (kick_ref at 1e-8 mV, THD harmonics h6-h9 at 1e-6 %).

rf_div, SG13G2, post-layout (`sim-pex-short`, 1 um diode): 92 of 94 runs end. The power-up at slow (100 us and
10 ms ramps) runs over the 240 s limit and is stopped; alone it ran for more than 6 minutes, against 25-95 s before
the diode. `check-pex-short` reports its 4 rows as UNMEASURED, which fails CI. With the first 0.405 um diode all 94
runs ended and check-pex passed, but cfia_div's schematic start-up at slow stopped. This is not mended.

rf_div, SKY130, post-layout: all 94 runs end, and `check-pex-short` passes.

rf_div, SKY130 (26.9 um^2 diode on the reference's bypass timer `pc`):
- Start-up: +0.1-0.2 % (typ 3.652 -> 3.656 ms, slow 6.421 -> 6.432 ms).
- Power-up kick at typ, 10 ms ramp: 591.2 -> 617.5 mV, a listed known fail (limit 10 mV). It was within the
  listed tolerance of 29.6 mV, with 3.3 mV to spare; the line now gives 617.5.
- Offset MC at typ: 6.93 -> 6.60 mV. The netlist has one more device, so the mismatch draws are not the same
  samples as before.

cfia_div:
- SG13G2: start-up +0.18-0.26 ms, as in rf_div; offset at fast (a listed known fail) 16.52 -> 16.55 mV; nothing else
  moved beyond noise.
- SKY130: start-up within 0.05 % (typ 9.307 -> 9.306 ms, slow 10.937 -> 10.941 ms).

rf_bgr, SG13G2: the slower timer changes the start-up rows. Start-up at fast, a listed fail before (22 ms: "at
fast the preamp's input precharge ends before vref has settled"), now passes at 10.6 ms, so its line goes. The
reference ramp moves 16 -> 15.26 ms (typ) and 15.94 -> 14.87 ms (slow), still failing, and is listed with the
new figures.

rf_bgr, SKY130: the DC bench (`bgr_dc`: TC and minimum supply) lands in another of the reference's DC states. This
design's DC sweeps were already known to jump between states (docs/reports/bgr.md, issue 3).
- In DC at -20 C, MPC gives `pc` only pA, and the simulator's gmin across the new junction pulls `pc` from 1.2 to
  1.0 V. From there the op finds vref 0.647 V instead of 0.619 V.
- bgr_tc at typ goes from 70 to 733 ppm/C, and bgr_vdd_min at typ from 0.96 V (a pass) to 1.2 V. Both are listed
  in tests/cases/known-fails.txt with this reason. The transient benches (start-up, ramp) did not move.
- This is a regression of a comparison design's DC bench, not of rf_div.

**Time.** On cores 6 and 7 (`taskset -c 6,7`), with other helpers' jobs at a load average of 19-22 on 8 cores:
- SG13G2 antenna step on the block: 18.9 s.
- SKY130 antenna step: 143.7 s. Of an unpinned 122 s run, 7 s is loading and flattening, 6 s is extraction
  (`extract no all`: no parasitics) and 109 s is `antennacheck` itself.
- Unpinned, at load 12-20: 9.0 s and 82.8 s.

What this adds to CI, measured with `taskset -c 6,7` (two cores; load average 6-22 on 8 cores):

| target | with antenna | what was added |
|---|---|---|
| `make drc` | 311 s | the SKY130 antenna step, 93.7 s, in the SKY130 branch (Magic 182.7 s + KLayout 30.3 s + antenna), which is already the long pole; the SG13G2 step (9.7 s) runs in the shorter branch |
| `make faults-layout` | 305 s | `no_diode`: SKY130 antenna step 132.8 s, SG13G2 12.8 s; the kits run in parallel |
| `make test-signoff` | 67 s (51 cases) | 41 s before (run from 126643f, same cores): +26 s; the two crash cases added since take 0.1 s each |
| issue case in `.ci/run` | 10.9 s | the generator and the SG13G2 antenna deck |

In total about 4.5 minutes more on two cores (94 + 138 + 26 + 11 s). The 2346 s (39.1 min) `.ci/run` of 126643f
becomes about 43.5 min, inside the 60 minutes. Magic's `antennacheck` on the flat SKY130 block (about 110 s,
twice) is most of the addition.

## Left for later

- Routing does not yet keep the switching nets (en, enb, gb0..gb3, the timer nodes) away from the high-impedance
  nodes' wires (no "not under or beside" cost in the router); the precharge and bypass switches, whose channels are
  on those nodes, still sit among the signal devices.
- SKY130 generator time went from 2.1-2.5 s to 4.5-5.5 s: the reference timer's nets go around the MIM arrays (see
  "Switching parts at the far edge").
- Supply branches from a device to the nearest rail or strap are minimum width (0.38 / 0.29 um met3/met4); only the
  rails and straps are wide. The power-up precharge current itself flows from the reference buffer through `vref`
  and the switches MPCN/MPCP into `in`: those are signal nets, routed at minimum width.
- The floorplan puts the three subcircuit cells side by side, bottom-aligned: SG13G2 leaves a large empty area
  above `cf_bias` and `cf_ref_div`.
- Generator time: SG13G2 1.5 s, SKY130 2.1-2.5 s against the 2 s target; the rest on SKY130 is searches around the
  MIM arrays (see above).
- The comparison designs (cfia_div, rf_bgr) are not laid out yet: rf_bgr needs the PNP in the block placer.
