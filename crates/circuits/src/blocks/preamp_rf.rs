//! Inverting resistive-feedback preamp: R1 on both sides, tapped R2 chain with transmission gates on the output
//! side, two-stage Miller OTA (NMOS pair, CMFB on the first-stage loads), output series resistors.
use super::parts::{gain_network, inverter, res_string};
use crate::design::Ctx;
use crate::netlist::Subckt;

pub fn cf_preamp_rf(ctx: &Ctx) -> Subckt {
    let mut s = Subckt::new("cf_preamp_rf", &["vdd", "vss", "in", "vref", "outp", "outn", "g0", "g1", "g2", "g3", "nb"]);
    let sel = [("g0", "gb0"), ("g1", "gb1"), ("g2", "gb2"), ("g3", "gb3")];
    // signal side: in -> R1 -> xa (inverting input of the outp half); reference side: vref -> R1 -> xb
    // 1: one tapped R2 chain per side; 0: one R2 leg per gain
    let tapped = ctx.count("r2_tapped", 0, 1) == 1;
    gain_network(&mut s, ctx, "a", "in", "xa", "opi", &sel, tapped, "vdd", "vss");
    gain_network(&mut s, ctx, "b", "vref", "xb", "oni", &sel, tapped, "vdd", "vss");
    for (i, (g, gb)) in sel.iter().enumerate() {
        inverter(&mut s, ctx, &format!("I{i}"), g, gb, "vdd", "vss");
    }
    // stage 1
    s.devices.push(ctx.dev("ota.in", "M1", &["o1a", "xa", "tl", "vss"]));
    s.devices.push(ctx.dev("ota.in", "M2", &["o1b", "xb", "tl", "vss"]));
    s.devices.push(ctx.dev("ota.tail", "MT", &["tl", "nb", "vss", "vss"]));
    s.devices.push(ctx.dev("ota.load", "M3", &["o1a", "vcmfb", "vdd", "vdd"]));
    s.devices.push(ctx.dev("ota.load", "M4", &["o1b", "vcmfb", "vdd", "vdd"]));
    // stage 2: o1a drives the n output, o1b the p output
    s.devices.push(ctx.dev("ota.cs", "M5", &["oni", "o1a", "vdd", "vdd"]));
    s.devices.push(ctx.dev("ota.cs", "M6", &["opi", "o1b", "vdd", "vdd"]));
    s.devices.push(ctx.dev("ota.sink", "M7", &["oni", "nb", "vss", "vss"]));
    s.devices.push(ctx.dev("ota.sink", "M8", &["opi", "nb", "vss", "vss"]));
    s.devices.push(ctx.dev("ota.cc", "CCA", &["oni", "o1a"]));
    s.devices.push(ctx.dev("ota.cc", "CCB", &["opi", "o1b"]));
    // CMFB: resistive common-mode sense, NMOS pair against vref, diode loads; vcmfb sets the stage-1 loads
    s.devices.push(ctx.dev("cmfb.rsense", "RCP", &["opi", "cms", "vss"]));
    s.devices.push(ctx.dev("cmfb.rsense", "RCN", &["oni", "cms", "vss"]));
    s.devices.push(ctx.dev("cmfb.csense", "CSP", &["opi", "cms"]));
    s.devices.push(ctx.dev("cmfb.csense", "CSN", &["oni", "cms"]));
    s.devices.push(ctx.dev("cmfb.in", "MC1", &["cx", "vref", "ct", "vss"]));
    s.devices.push(ctx.dev("cmfb.in", "MC2", &["vcmfb", "cms", "ct", "vss"]));
    s.devices.push(ctx.dev("cmfb.tail", "MCT", &["ct", "nb", "vss", "vss"]));
    s.devices.push(ctx.dev("cmfb.load", "MC3", &["cx", "cx", "vdd", "vdd"]));
    s.devices.push(ctx.dev("cmfb.load", "MC4", &["vcmfb", "vcmfb", "vdd", "vdd"]));
    // output series resistors: with the output MIM they form an anti-alias pole outside the loop
    let n = ctx.count("rout_units", 1, 100);
    res_string(&mut s, ctx, "rout", "ROP", "opi", "outp", n, "vss");
    res_string(&mut s, ctx, "rout", "RON", "oni", "outn", n, "vss");
    s
}
