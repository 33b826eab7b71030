//! Current-feedback instrumentation amplifier (issue 3): not drawn yet.
use crate::design::Ctx;
use crate::netlist::Subckt;

pub fn cf_preamp_cfia(ctx: &Ctx) -> Subckt {
    ctx.fail("design.preamp", "the CFIA is not in the generator yet".into());
    Subckt::new("cf_preamp_cfia", &["vdd", "vss", "in", "vref", "outp", "outn", "g0", "g1", "g2", "g3", "nb"])
}
