# rf_div laid out whole: from the circuit description to a signed-off GDS and LEF (issue 11)

The layout of a design's top is built from the same `Library` that `blocks::build(design, kit)` returns for the
netlist: every device instance, with its kind, W, L, nf, m and nets, becomes drawn geometry
(`crates/layout/src/block/`). No second list of sizes exists; the LVS reference is that same library written by the
one device-card writer (`circuits::netlist::device_card`), which the device generators now use for their own cards.

`make block-views` writes, per kit, `build/block/<kit>/rf_div/cf_top_rf_div.{gds,lef,spice}` and `layout.txt`
(size, counts, the generator's own connectivity and spacing check, run time). `make drc lvs` sign it off and
`make faults-layout` plants four faults in the whole block. All three are in `make test`.

![SKY130 rf_div](../img/layout-sky130-rf_div.png)
![SG13G2 rf_div](../img/layout-sg13g2-rf_div.png)

## What the generator does

| step | module | what |
|---|---|---|
| draw | `block/draw.rs` | each device (or matched pair) to generator cells; the pins carry the description's nets |
| place | `block/place.rs` | per subcircuit, rows in the description's group order; capacitor arrays in their own rows |
| access | `block/route.rs` | a via stack from each pin up to met3 at one grid node: via1 on the pin, a met2 strap to the node, via2 |
| route | `block/route.rs` | A* on met3 (horizontal) / met4 (vertical), shortest nets first, rip-up and reroute of blockers |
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

Matching intent is part of the description: `Subckt::group(Match::Pair | Mirror | String, ...)`. The blocks mark
the OTA input pair, the CMFB pair and the reference buffer's pair; `parts::res_string` marks every unit string.
A pair is drawn on one shared active, common-centroid (ABBA) where each row holds an even number of units, else
interdigitated, with poly dummies; a long pair becomes several rows whose A/B roles alternate (2-D common centroid).
Mirrors and strings are placed side by side in order.

The grid: node pitch 340 nm (SKY130) / 270 nm (SG13G2), a square pad of 380 / 290 nm at every used node
(via3 with its met3 end enclosure), so neighbouring pads merge into one wire and pads two tracks apart are exactly at
spacing (SG13G2 at the 0.24 um wide-line spacing M3.e, since two merged tracks are wider than 0.39 um). Every rule
value comes from the kit tables keyed by rule ID (`via2.1a`, `m3.3cd`, `capm.2b_a`, `V3.c1`, `M2.e`, ...).

## Figures (this machine, 2026-12-16, shared with five simulation jobs: load average 16-18 on 8 cores)

| | SKY130 | SG13G2 |
|---|---|---|
| block size | 1352.9 x 591.1 um (0.80 mm^2) | 1431.0 x 618.1 um (0.88 mm^2) |
| paper's block (refs 000) | 1.3 x 0.9 mm | |
| devices in the description / drawn units | 410 / 476 | 662 / 730 |
| nets / via3 cuts | 364 / 1166 | 613 / 1680 |
| generator (GDS + LEF + netlist) | 21-47 s | 45-115 s |
| DRC | Magic drc(full): see below; KLayout sky130A_mr (feol, beol, offgrid): 0 errors, 84 s | run_drc.py main + maximal deck: 0 errors, 231 s |
| LVS (Magic flat extraction + netgen, tolerance 1e-5) | match, pins matched, no property errors; extraction 102-136 s | match; extraction 26-62 s |

The generator is far from the issue's 2 s target: A* over a grid of 4-5 million nodes per layer, with rip-up. The
time goes to the few nets whose terminals sit among many others (`en`, `enb`, `nb`), not to the supplies.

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
| `spacing` | a routed met3 wire widened one grid step toward another net two tracks away | DRC (KLayout deck) |

## Left for later

- The floorplan is rows in the description's order per subcircuit, not yet the mirrored halves of the differential
  path about one axis that a reviewer expects (`layout-practice.md`); the unit strings are not interdigitated between
  the two sides. The router, pin access and sign-off do not depend on it.
- No supply straps: vdd/vss are routed like signals at the minimum width (the SKY130 input precharge carries mA only
  at power-up).
- The comparison designs (cfia_div, rf_bgr) are not laid out yet: rf_bgr needs the PNP in the block placer.
