# How a block is described (for whoever adds or ports a block)

- A design is `designs/<name>.toml`: `[design]` (name, preamp = rf|cfia, reference = div|bgr), `[common]`
  (kit-neutral: `gains`; `r1_ohm` for the rf preamp, which must be the R1 the kit sections draw within 1 % or the
  file is refused, and which the CFIA refuses), and per kit `[sky130.dev]`, `[sky130.param]`, `[sg13g2.dev]`, `[sg13g2.param]`.
  `dev` maps a *role* (e.g. `"ota.in"`) to `{ kind, w, l, nf, m }` in um (kinds: nmos, nmos_lvt, pmos, pmos_lvt,
  res_prec, res_high, mim, pnp); `param` holds numbers (counts of unit segments, etc.).
- A block is a Rust function `fn x(ctx: &Ctx) -> Subckt` in `src/blocks/`. It writes the topology (nets) and takes
  every size from the design through `ctx.dev(role, instance_name, &[nets])` and `ctx.count(name, lo, hi)` /
  `ctx.param(name)`. Missing sizes, kinds that do not fit, and sizes nobody used all become errors that name the
  file and the field; no netlist is written then.
- `w` is the width of ONE finger; the card writer prints the total (w * nf) as both kits expect.
- Kit-neutral parts live in `src/blocks/parts.rs` (resistor strings of unit segments, the gain network, TG, inverter).
- Where the two kits need a different topology, the block has one function per variant and the design's
  `param` selects it; keep the variants visible and named for what they are.
- `blocks::build(design, kit)` returns the `Library` (children first); the top cell is `cf_top_<design name>` with
  pins `vdd vss in outp outn vref g0 g1 g2 g3` (the benches' interface).
