//! Block builders: one typed description per block; sizes come from the parameter set, topology from here.
pub mod bias;
pub mod parts;
pub mod preamp_cfia;
pub mod preamp_rf;
pub mod ref_bgr;
pub mod ref_div;

use crate::design::{Design, DesignError, Preamp, Reference};
use crate::netlist::{Library, Subckt};
use ciliafront_kits::KitId;

/// Top-level pins, the benches' interface.
pub const TOP_PINS: [&str; 10] = ["vdd", "vss", "in", "outp", "outn", "vref", "g0", "g1", "g2", "g3"];

/// Build every subcircuit of a design for one kit, or the first parameter error found.
pub fn build(d: &Design, kit: KitId) -> Result<Library, DesignError> {
    let ctx = d.ctx(kit);
    let mut lib = Library::default();
    let bias = bias::cf_bias(&ctx);
    let reference = match d.reference {
        Reference::Div => ref_div::cf_ref_div(&ctx),
        Reference::Bgr => ref_bgr::cf_ref_bgr(&ctx),
    };
    let pre = match d.preamp {
        Preamp::Rf => preamp_rf::cf_preamp_rf(&ctx),
        Preamp::Cfia => preamp_cfia::cf_preamp_cfia(&ctx),
    };
    let mut top = Subckt::new(&format!("cf_top_{}", d.name), &TOP_PINS);
    // children connect by pin name: every pin of a block is the top-level net of the same name
    for (name, cell) in [("BIAS", &bias), ("REF", &reference), ("PRE", &pre)] {
        let nets: Vec<&str> = cell.pins.iter().map(|p| p.as_str()).collect();
        top.inst(name, cell, &nets);
    }
    // the anti-alias capacitors at the outputs (ADC side): to ground, and optionally one across the outputs
    top.devices.push(ctx.dev("top.cout", "COP", &["outp", "vss"]));
    top.devices.push(ctx.dev("top.cout", "CON", &["outn", "vss"]));
    if ctx.variant("top", &["shunt", "shunt_diff"]) == "shunt_diff" {
        top.devices.push(ctx.dev("top.cdiff", "CD", &["outp", "outn"]));
    }
    ctx.finish()?;
    if let Some(r1) = d.r1_ohm {
        check_r1(d, kit, &pre, r1)?;
    }
    lib.add(bias);
    lib.add(reference);
    lib.add(pre);
    let top_name = top.name.clone();
    lib.add(top);
    // protection diodes where MIM plates on gate-only nets break the kit's antenna ratio (crates/circuits/src/antenna.rs)
    crate::antenna::protect(&mut lib, kit, &top_name).map_err(|reason| DesignError { file: d.file.clone(), field: "antenna".into(), reason })?;
    Ok(lib)
}

/// How far the drawn R1 may lie from the `common.r1_ohm` the file states: R1 sets the input impedance the electret
/// works into and the input noise, and the gain is R2/R1 in whole units whatever R1 is, so 1 % keeps the stated
/// value the design's own (the kits' nominal values are checked against their models to 0.1 %, tests/res_model.rs).
pub const R1_TOL: f64 = 0.01;

/// The rf preamp's R1 as drawn (the resistor chain from `in`, kit model at typ and 27 C) must be `common.r1_ohm`.
fn check_r1(d: &Design, kit: KitId, pre: &Subckt, r1: f64) -> Result<(), DesignError> {
    let k = kit.kit();
    let fail = |why: String| Err(DesignError { file: d.file.clone(), field: "common.r1_ohm".into(), reason: why });
    let Some((drawn, end, units)) = pre.chain_ohm(k, "in", false) else {
        return fail(format!("{kit}: no single resistor chain starts at `in` to realise R1"));
    };
    if (drawn / r1 - 1.0).abs() > R1_TOL {
        let show = |v: f64| if v.abs() >= 1e6 || v.abs() < 1e-3 { format!("{v:e}") } else { format!("{v}") };
        return fail(format!(
            "{} Ohm is not what {kit} draws: R1 from `in` to `{end}` is {units} resistors ({kit}.param.r1_units, {kit}.dev.\"r1a\") = {:.1} Ohm \
             (kit model, typ, 27 C), {:+.1} % off (at most {} %); change r1_ohm or the {kit} section",
            show(r1),
            drawn,
            (r1 / drawn - 1.0) * 100.0,
            R1_TOL * 100.0
        ));
    }
    Ok(())
}

/// The resistance the signal source works into at `in` (kit model, typ, 27 C): R1 of the rf preamp, the bias
/// string to `vref` of the CFIA. What the gain-change click is referred to the input through.
pub fn input_ohm(lib: &Library, kit: KitId) -> Option<f64> {
    // the rf preamp's summing node is a virtual ground; the CFIA's string midpoint only feeds a gate
    [("cf_preamp_rf", false), ("cf_preamp_cfia", true)]
        .iter()
        .find_map(|(n, through)| lib.cell(n).map(|c| (c, *through)))
        .and_then(|(c, through)| c.chain_ohm(kit.kit(), "in", through))
        .map(|x| x.0)
}

/// sigma (mV) of the preamp input pair's Vgs difference under the kit's mismatch (Pelgrom, the kit's coefficient and
/// the pair's drawn gate area): the least spread a mismatch Monte Carlo of the block can show (check::mc).
/// The input pair is the preamp's first matched pair (`Match::Pair`).
pub fn input_pair_sigma_mv(lib: &Library, kit: KitId) -> Option<f64> {
    let pre = ["cf_preamp_rf", "cf_preamp_cfia"].iter().find_map(|n| lib.cell(n))?;
    let g = pre.groups.iter().find(|g| g.kind == crate::netlist::Match::Pair)?;
    let d = pre.device(g.devices.first()?)?;
    let area = (d.w_nm as f64 / 1e3) * d.nf as f64 * (d.l_nm as f64 / 1e3) * d.m as f64;
    kit.kit().pair_sigma_mv(d.kind, area)
}

/// The power-up enable nets (`en`, high while the power-on timer holds the precharge switches) as paths below the
/// top instance: `en` where blocks share it at the top (one makes it, another uses it), `x<inst>.en` where a block
/// keeps its own timer inside. The start-up bench reads them: an output that looks settled while the precharge still
/// holds it is not settled. A timer whose `en` nothing else uses holds nothing and is left out.
pub fn powerup_enables(lib: &Library, top: &str) -> Vec<String> {
    let Some(t) = lib.cell(top) else { return vec![] };
    let mut out = vec![];
    let shared = t.instances.iter().filter(|i| i.nets.iter().any(|n| n == "en")).count();
    if shared >= 2 {
        out.push("en".to_string());
    }
    for i in &t.instances {
        let Some(c) = lib.cell(&i.cell) else { continue };
        let inside = c.devices.iter().any(|d| d.nets.iter().any(|n| n == "en"));
        if inside && !c.pins.iter().any(|p| p == "en") {
            out.push(format!("x{}.en", i.name.to_lowercase()));
        }
    }
    out
}
