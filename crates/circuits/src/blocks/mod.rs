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
    lib.add(top);
    Ok(lib)
}
