//! Bias: constant-gm (beta-multiplier) reference with a start-up branch; `nb` is the NMOS gate of a unit sink.
use super::parts::res_string;
use crate::design::Ctx;
use crate::netlist::Subckt;

pub fn cf_bias(ctx: &Ctx) -> Subckt {
    let mut s = Subckt::new("cf_bias", &["vdd", "vss", "nb", "pb"]);
    s.devices.push(ctx.dev("bias.p", "MP1", &["nb", "pb", "vdd", "vdd"]));
    s.devices.push(ctx.dev("bias.p", "MP2", &["pb", "pb", "vdd", "vdd"]));
    s.devices.push(ctx.dev("bias.n", "MN1", &["nb", "nb", "vss", "vss"]));
    // K-times wider source-degenerated device: gm = 2(1 - 1/sqrt K)/Rs in strong inversion, ~ln K/Rs weak
    s.devices.push(ctx.dev("bias.nk", "MN2", &["pb", "nb", "rs", "vss"]));
    let n = ctx.count("bias_rs_units", 1, 200);
    res_string(&mut s, ctx, "bias.rs", "RS", "rs", "vss", n, "vss");
    // start-up: a weak pull-up holds su high (MS1 pulls pb down) until the mirror MS2 runs and pulls su low
    s.devices.push(ctx.dev("bias.su_pull", "MS1", &["pb", "su", "vss", "vss"]));
    s.devices.push(ctx.dev("bias.su_sense", "MS2", &["su", "nb", "vss", "vss"]));
    s.devices.push(ctx.dev("bias.su_weak", "MS3", &["su", "vss", "vdd", "vdd"]));
    s.devices.push(ctx.dev("bias.cap", "CB1", &["nb", "vss"]));
    s.devices.push(ctx.dev("bias.cap", "CB2", &["vdd", "pb"]));
    s
}
