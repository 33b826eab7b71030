//! Divider reference: mid-rail divider, a low-pass that sets its PSRR and noise, two-stage unity-gain buffer.
//! Variants: `pseudo` filters with a MOS pseudo-resistor and a MIM, bypassed at power-up by a timer whose en/enb
//! also drive the preamp's input precharge; `rc` filters with the divider's own resistance and a MIM (the timer is
//! in the bias block); `ext` is for a reference pin with an external capacitor (the VMID/VCOM pin of audio codecs):
//! one degenerated transconductance stage charges that capacitor, whose Gm/C pole (a few Hz) filters the divider, the
//! pair and the supply, so no on-chip filter node meets the LV gates' leakage (docs/reports/closure-sg13g2.md, session 3).
use crate::design::Ctx;
use crate::netlist::{Match, Subckt};

pub fn cf_ref_div(ctx: &Ctx) -> Subckt {
    let v = ctx.variant("ref", &["pseudo", "rc", "ext"]);
    if v == "ext" {
        return ext(ctx);
    }
    let pre = v == "rc";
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
        s.group(Match::Switching, &["MPI1", "MPI2", "MPI3", "MPI4"]);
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
    s.group(Match::Pair, &["MB1", "MB2"]);
    s.group(Match::Mirror, &["MB3", "MB4"]);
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

/// `ext`: the divider drives one degenerated NMOS pair whose mirror output is vref itself (no Miller capacitor, no
/// output stage); the external capacitor on the pin is the only compensation. At power-up a low-ohm divider, switched
/// at both rails, charges that capacitor in a fraction of the timer's pulse.
fn ext(ctx: &Ctx) -> Subckt {
    let mut s = Subckt::new("cf_ref_div", &["vdd", "vss", "vref", "nb", "en", "enb"]);
    // the board part is a bench element at the pin; it must be named so that every bench carries it
    if ctx.param("ext_cref_nf") <= 0.0 {
        ctx.fail("param.ext_cref_nf", "variant `ext` needs the external capacitor on vref (nF, > 0)".into());
    }
    s.devices.push(ctx.dev("ref.rdiv", "RD1", &["vdd", "vd", "vss"]));
    s.devices.push(ctx.dev("ref.rdiv", "RD2", &["vd", "vss", "vss"]));
    // follower: vd on the diode side (non-inverting), vref on the output side (inverting)
    s.devices.push(ctx.dev("ref.in", "MB1", &["bx", "vd", "s1", "vss"]));
    s.devices.push(ctx.dev("ref.in", "MB2", &["vref", "vref", "s2", "vss"]));
    // degeneration sets Gm (and so the pole with the external C) nearly independent of the MOS corner
    s.devices.push(ctx.dev("ref.rdeg", "RS1", &["s1", "bt", "vss"]));
    s.devices.push(ctx.dev("ref.rdeg", "RS2", &["s2", "bt", "vss"]));
    // self-cascoded mirror: the wide drain-side device holds the source-side one at equal Vds in both branches, so the
    // mirror's systematic error (diode Vsg against VDD - vref) does not offset vref from the divider
    s.devices.push(ctx.dev("ref.load", "MB3", &["xc3", "bx", "vdd", "vdd"]));
    s.devices.push(ctx.dev("ref.load_c", "MB3C", &["bx", "bx", "xc3", "vdd"]));
    s.devices.push(ctx.dev("ref.load", "MB4", &["xc4", "bx", "vdd", "vdd"]));
    s.devices.push(ctx.dev("ref.load_c", "MB4C", &["vref", "bx", "xc4", "vdd"]));
    s.devices.push(ctx.dev("ref.tail", "MBT", &["bt", "nb", "vss", "vss"]));
    // power-up precharge: thick-oxide switches at the rails (their off-leakage, nA against the core devices' uA at
    // ff/60 C, would otherwise flow into vref and offset it by I/Gm), opened together by the squared en/enb edges
    s.devices.push(ctx.dev("ref.pre_p", "MSP", &["t1", "enb", "vdd", "vdd"]));
    s.devices.push(ctx.dev("ref.pre_r", "RB1", &["t1", "vref", "vss"]));
    s.devices.push(ctx.dev("ref.pre_r", "RB2", &["vref", "t2", "vss"]));
    s.devices.push(ctx.dev("ref.pre_n", "MSN", &["t2", "en", "vss", "vss"]));
    s
}
