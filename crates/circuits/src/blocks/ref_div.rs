//! Divider reference: mid-rail divider, pseudo-resistor + MIM low-pass, two-stage unity-gain buffer.
use crate::design::Ctx;
use crate::netlist::Subckt;

pub fn cf_ref_div(ctx: &Ctx) -> Subckt {
    let mut s = Subckt::new("cf_ref_div", &["vdd", "vss", "vref", "nb"]);
    s.devices.push(ctx.dev("ref.rdiv", "RD1", &["vdd", "vd", "vss"]));
    s.devices.push(ctx.dev("ref.rdiv", "RD2", &["vd", "vss", "vss"]));
    // pseudo-resistor (Vsg = 0, sub-threshold, ~1e10-1e12 ohm) with the MIM: the pole that gives PSRR and low noise
    s.devices.push(ctx.dev("ref.pseudo", "MPR", &["vf", "vd", "vd", "vd"]));
    s.devices.push(ctx.dev("ref.cfilt", "CF", &["vf", "vss"]));
    s.devices.push(ctx.dev("ref.in", "MB1", &["bx", "vref", "bt", "vss"]));
    s.devices.push(ctx.dev("ref.in", "MB2", &["o1r", "vf", "bt", "vss"]));
    s.devices.push(ctx.dev("ref.load", "MB3", &["bx", "bx", "vdd", "vdd"]));
    s.devices.push(ctx.dev("ref.load", "MB4", &["o1r", "bx", "vdd", "vdd"]));
    s.devices.push(ctx.dev("ref.tail", "MBT", &["bt", "nb", "vss", "vss"]));
    s.devices.push(ctx.dev("ref.out", "MB5", &["vref", "o1r", "vdd", "vdd"]));
    s.devices.push(ctx.dev("ref.sink", "MB6", &["vref", "nb", "vss", "vss"]));
    s.devices.push(ctx.dev("ref.cc", "CCR", &["vref", "o1r"]));
    s.devices.push(ctx.dev("ref.cout", "CV", &["vref", "vss"]));
    s
}
