//! Bias: constant-gm (beta-multiplier) reference with a start-up branch; `nb` is the NMOS gate of a unit sink.
//! Variant `beta_por` adds a power-on timer (`en` high, `enb` low for the first milliseconds) that the
//! reference and the preamp use to precharge their slow nodes.
use super::parts::{inverter, res_string};
use crate::design::Ctx;
use crate::netlist::Subckt;

pub fn cf_bias(ctx: &Ctx) -> Subckt {
    let por = ctx.variant("bias", &["beta", "beta_por"]) == "beta_por";
    let pins: &[&str] = if por { &["vdd", "vss", "nb", "pb", "en", "enb"] } else { &["vdd", "vss", "nb", "pb"] };
    let mut s = Subckt::new("cf_bias", pins);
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
    if por {
        // a starved PMOS mirror charges the timer cap; two inverters square it up into en / enb
        s.devices.push(ctx.dev("por.src", "MPOR", &["por", "pb", "vdd", "vdd"]));
        s.devices.push(ctx.dev("por.cap", "CPOR", &["por", "vss"]));
        // `por` rises over milliseconds, so one inverter gives an `en` edge of ~0.3 ms; with roles `por.sq` two more
        // stages square it to ns, and switches driven by en and by enb then open together (no rail fights the other)
        let first = if ctx.kind("por.sq.n").is_some() { "e1" } else { "en" };
        s.devices.push(ctx.dev("por.inv1p", "MI1P", &[first, "por", "vdd", "vdd"]));
        s.devices.push(ctx.dev("por.inv1n", "MI1N", &[first, "por", "vss", "vss"]));
        if first == "e1" {
            inverter(&mut s, ctx, "por.sq", "MQ1", "e1", "e2", "vdd", "vss");
            inverter(&mut s, ctx, "por.sq", "MQ2", "e2", "en", "vdd", "vss");
        }
        s.devices.push(ctx.dev("por.inv2p", "MI2P", &["enb", "en", "vdd", "vdd"]));
        s.devices.push(ctx.dev("por.inv2n", "MI2N", &["enb", "en", "vss", "vss"]));
        s.group(crate::netlist::Match::Switching, &["MI1P", "MI1N", "MI2P", "MI2N"]);
    }
    s
}
