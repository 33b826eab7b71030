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
    lib.add(bias);
    lib.add(reference);
    lib.add(pre);
    let top_name = top.name.clone();
    lib.add(top);
    // protection diodes where MIM plates on gate-only nets break the kit's antenna ratio (crates/circuits/src/antenna.rs)
    crate::antenna::protect(&mut lib, kit, &top_name).map_err(|reason| DesignError { file: d.file.clone(), field: "antenna".into(), reason })?;
    Ok(lib)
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
