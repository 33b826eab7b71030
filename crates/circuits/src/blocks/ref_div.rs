//! Divider reference: mid-rail divider, a low-pass that sets its PSRR and noise, two-stage unity-gain buffer.
//! Variants: `pseudo` filters with a MOS pseudo-resistor and a MIM, bypassed at power-up by a timer whose en/enb
//! also drive the preamp's input precharge; `rc` filters with the divider's own resistance and a MIM (the timer is
//! in the bias block).
use crate::design::Ctx;
use crate::netlist::Subckt;

pub fn cf_ref_div(ctx: &Ctx) -> Subckt {
    let pre = ctx.variant("ref", &["pseudo", "rc"]) == "rc";
    // pseudo: the timer's en/enb also drive the preamp's input precharge
    let pins: &[&str] = if pre { &["vdd", "vss", "vref", "nb", "pb"] } else { &["vdd", "vss", "vref", "nb", "pb", "en", "enb"] };
    let mut s = Subckt::new("cf_ref_div", pins);
    s.devices.push(ctx.dev("ref.rdiv", "RD1", &["vdd", "vd", "vss"]));
    s.devices.push(ctx.dev("ref.rdiv", "RD2", &["vd", "vss", "vss"]));
    // the filtered mid-rail the buffer follows
    let vf = if pre { "vd" } else { "vf" };
    if pre {
        s.devices.push(ctx.dev("ref.cfilt", "CF", &["vd", "vss"]));
    } else {
        // pseudo-resistor (Vsg = 0, sub-threshold, ~1e10-1e12 ohm) with the MIM: the pole that gives PSRR and low noise
        s.devices.push(ctx.dev("ref.pseudo", "MPR", &["vf", "vd", "vd", "vd"]));
        // power-on bypass: a few nA from pb charge CPOR; while pc is low a TG shorts the pseudo-resistor
        s.devices.push(ctx.dev("ref.por_src", "MPC", &["pc", "pb", "vdd", "vdd"]));
        s.devices.push(ctx.dev("ref.por_cap", "CPOR", &["pc", "vss"]));
        s.devices.push(ctx.dev("ref.por_invn", "MPI1", &["en", "pc", "vss", "vss"]));
        s.devices.push(ctx.dev("ref.por_invp", "MPI2", &["en", "pc", "vdd", "vdd"]));
        s.devices.push(ctx.dev("ref.byp_n", "MSWN", &["vf", "en", "vd", "vss"]));
        s.devices.push(ctx.dev("ref.byp_p", "MSWP", &["vf", "enb", "vd", "vdd"]));
        // second inverter: a sharp enb for the bypass and the preamp's precharge (pc itself ramps slowly)
        s.devices.push(ctx.dev("ref.por_invn", "MPI3", &["enb", "en", "vss", "vss"]));
        s.devices.push(ctx.dev("ref.por_invp", "MPI4", &["enb", "en", "vdd", "vdd"]));
        s.devices.push(ctx.dev("ref.cfilt", "CF", &["vf", "vss"]));
    }
    buffer(&mut s, ctx, vf, !pre);
    s
}

/// The reference's two-stage unity-gain buffer from `vin` to `vref` (roles `ref.in/load/tail/out/sink/rz/cc`,
/// optional `ref.cout`): shared by the divider and the bandgap reference.
pub fn buffer(s: &mut Subckt, ctx: &Ctx, vin: &str, cout: bool) {
    s.devices.push(ctx.dev("ref.in", "MB1", &["bx", "vref", "bt", "vss"]));
    s.devices.push(ctx.dev("ref.in", "MB2", &["o1r", vin, "bt", "vss"]));
    s.devices.push(ctx.dev("ref.load", "MB3", &["bx", "bx", "vdd", "vdd"]));
    s.devices.push(ctx.dev("ref.load", "MB4", &["o1r", "bx", "vdd", "vdd"]));
    s.devices.push(ctx.dev("ref.tail", "MBT", &["bt", "nb", "vss", "vss"]));
    s.devices.push(ctx.dev("ref.out", "MB5", &["vref", "o1r", "vdd", "vdd"]));
    s.devices.push(ctx.dev("ref.sink", "MB6", &["vref", "nb", "vss", "vss"]));
    // Miller compensation with a nulling resistor: the zero it moves into the left half-plane keeps the buffer
    // stable with the tens of pF of gates on vref (without it, SKY130 rang at 1.2 MHz once the signal moved vref)
    s.devices.push(ctx.dev("ref.rz", "RBZ", &["o1r", "bz", "vss"]));
    s.devices.push(ctx.dev("ref.cc", "CCR", &["bz", "vref"]));
    if cout {
        s.devices.push(ctx.dev("ref.cout", "CV", &["vref", "vss"]));
    }
}
