//! Sub-1 V bandgap reference (issue 3): not drawn yet.
use crate::design::Ctx;
use crate::netlist::Subckt;

pub fn cf_ref_bgr(ctx: &Ctx) -> Subckt {
    ctx.fail("design.reference", "the bandgap reference is not in the generator yet".into());
    Subckt::new("cf_ref_bgr", &["vdd", "vss", "vref", "nb"])
}
