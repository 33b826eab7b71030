//! Inverting resistive-feedback preamp (paper 000, Fig. 2): R1 on both sides, R2 per gain with a transmission gate
//! on the output side, a two-stage Miller OTA with an NMOS input pair, CMFB to vref, output series resistors that
//! make the anti-alias pole with the output MIM outside the loop.
//! Variants of the OTA's common-mode control:
//! - `cmfb_loads`: the CMFB amplifier drives the first-stage PMOS loads; the input node is precharged to vref at
//!   power-up (SKY130 design);
//! - `cmfb_sinks`: the first stage holds its own CM with resistor-averaged loads, and the CMFB amplifier drives the
//!   second-stage sinks (SG13G2 design).
//! Both precharge the input node to vref while the power-on timer's `en` is high.
use super::parts::{gain_network, inverter, res_string};
use crate::design::Ctx;
use crate::netlist::{Match, Subckt};

pub fn cf_preamp_rf(ctx: &Ctx) -> Subckt {
    let sinks = ctx.variant("preamp", &["cmfb_loads", "cmfb_sinks"]) == "cmfb_sinks";
    let mut pins = vec!["vdd", "vss", "in", "vref", "outp", "outn", "g0", "g1", "g2", "g3", "nb"];
    pins.extend(["en", "enb"]);
    let mut s = Subckt::new("cf_preamp_rf", &pins);
    let sel = [("g0", "gb0"), ("g1", "gb1"), ("g2", "gb2"), ("g3", "gb3")];
    // 1: one tapped R2 chain per side; 0: one R2 leg per gain
    let tapped = ctx.count("r2_tapped", 0, 1) == 1;
    // signal side: in -> R1 -> xa (inverting input of the outp half); reference side: vref -> R1 -> xb
    let a0 = s.devices.len();
    gain_network(&mut s, ctx, "a", "in", "xa", "opi", &sel, tapped, "vdd", "vss");
    let a1 = s.devices.len();
    gain_network(&mut s, ctx, "b", "vref", "xb", "oni", &sel, tapped, "vdd", "vss");
    let b1 = s.devices.len();
    for (i, (g, gb)) in sel.iter().enumerate() {
        inverter(&mut s, ctx, "inv", &format!("I{i}"), g, gb, "vdd", "vss");
    }
    // stage 1: xa drives o1a, which drives the n output (and o1b the p output): inverting from xa to opi
    s.devices.push(ctx.dev("ota.in", "M1", &["o1a", "xa", "tl", "vss"]));
    s.devices.push(ctx.dev("ota.in", "M2", &["o1b", "xb", "tl", "vss"]));
    s.devices.push(ctx.dev("ota.tail", "MT", &["tl", "nb", "vss", "vss"]));
    s.group(Match::Pair, &["M1", "M2"]);
    let (load_gate, sink_gate) = if sinks { ("vcx", "cmo") } else { ("vcmfb", "nb") };
    s.devices.push(ctx.dev("ota.load", "M3", &["o1a", load_gate, "vdd", "vdd"]));
    s.devices.push(ctx.dev("ota.load", "M4", &["o1b", load_gate, "vdd", "vdd"]));
    if sinks {
        // the loads' gate sits at the average of the two first-stage outputs: local CM feedback of stage 1
        s.devices.push(ctx.dev("ota.ravg", "RX1", &["o1a", "vcx", "vss"]));
        s.devices.push(ctx.dev("ota.ravg", "RX2", &["o1b", "vcx", "vss"]));
        s.devices.push(ctx.dev("ota.cavg", "CX1", &["o1a", "vcx"]));
        s.devices.push(ctx.dev("ota.cavg", "CX2", &["o1b", "vcx"]));
    }
    s.group(Match::Mirror, &["M3", "M4"]);
    // stage 2
    s.devices.push(ctx.dev("ota.cs", "M5", &["oni", "o1a", "vdd", "vdd"]));
    s.devices.push(ctx.dev("ota.cs", "M6", &["opi", "o1b", "vdd", "vdd"]));
    s.devices.push(ctx.dev("ota.sink", "M7", &["oni", sink_gate, "vss", "vss"]));
    s.devices.push(ctx.dev("ota.sink", "M8", &["opi", sink_gate, "vss", "vss"]));
    if sinks {
        // Miller capacitors with nulling resistors
        s.devices.push(ctx.dev("ota.rz", "RZA", &["o1a", "za", "vss"]));
        s.devices.push(ctx.dev("ota.cc", "CCA", &["za", "oni"]));
        s.devices.push(ctx.dev("ota.rz", "RZB", &["o1b", "zb", "vss"]));
        s.devices.push(ctx.dev("ota.cc", "CCB", &["zb", "opi"]));
    } else {
        s.devices.push(ctx.dev("ota.cc", "CCA", &["oni", "o1a"]));
        s.devices.push(ctx.dev("ota.cc", "CCB", &["opi", "o1b"]));
    }
    // CMFB: resistive common-mode sense of the outputs, NMOS pair against vref
    s.devices.push(ctx.dev("cmfb.rsense", "RCP", &["opi", "cms", "vss"]));
    s.devices.push(ctx.dev("cmfb.rsense", "RCN", &["oni", "cms", "vss"]));
    s.devices.push(ctx.dev("cmfb.csense", "CSP", &["opi", "cms"]));
    s.devices.push(ctx.dev("cmfb.csense", "CSN", &["oni", "cms"]));
    s.devices.push(ctx.dev("cmfb.tail", "MCT", &["ct", "nb", "vss", "vss"]));
    if sinks {
        // sense-side diode mirrored into an NMOS diode that sets the second-stage sinks
        s.devices.push(ctx.dev("cmfb.in", "MC1", &["c1", "cms", "ct", "vss"]));
        s.devices.push(ctx.dev("cmfb.in", "MC2", &["c2", "vref", "ct", "vss"]));
        s.devices.push(ctx.dev("cmfb.load", "MC3", &["c1", "c1", "vdd", "vdd"]));
        s.devices.push(ctx.dev("cmfb.load", "MC4", &["c2", "c2", "vdd", "vdd"]));
        s.devices.push(ctx.dev("cmfb.load", "MC5", &["cmo", "c1", "vdd", "vdd"]));
        s.devices.push(ctx.dev("cmfb.diode", "MC6", &["cmo", "cmo", "vss", "vss"]));
        s.group(Match::Pair, &["MC1", "MC2"]);
    } else {
        // diode loads; vcmfb sets the stage-1 loads
        s.devices.push(ctx.dev("cmfb.in", "MC1", &["cx", "vref", "ct", "vss"]));
        s.devices.push(ctx.dev("cmfb.in", "MC2", &["vcmfb", "cms", "ct", "vss"]));
        s.devices.push(ctx.dev("cmfb.load", "MC3", &["cx", "cx", "vdd", "vdd"]));
        s.devices.push(ctx.dev("cmfb.load", "MC4", &["vcmfb", "vcmfb", "vdd", "vdd"]));
        s.group(Match::Pair, &["MC1", "MC2"]);
    }
    // power-up precharge of the AC-coupled input node to vref (the coupling cap would take R1+R2 x 2 uF = 150 ms);
    // to vref and not to a separate divider: a divider whose switches open on the same slow edge drags the input off
    s.devices.push(ctx.dev("pre.inn", "MPCN", &["in", "en", "vref", "vss"]));
    s.devices.push(ctx.dev("pre.inp", "MPCP", &["in", "enb", "vref", "vdd"]));
    // output series resistors: with the output MIM they form an anti-alias pole outside the loop
    let n = ctx.count("rout_units", 1, 100);
    let o0 = s.devices.len();
    res_string(&mut s, ctx, "rout", "ROP", "opi", "outp", n, "vss");
    let o1 = s.devices.len();
    res_string(&mut s, ctx, "rout", "RON", "oni", "outn", n, "vss");
    let o2 = s.devices.len();
    // the two sides of the differential path, gain network and output string, mirrored in the layout
    s.halves(a0..a1, a1..b1);
    s.halves(o0..o1, o1..o2);
    s
}
