//! Sub-1 V bandgap reference (issue 3): a current-mode (Banba) core, a low-pass, and the two-stage unity-gain buffer
//! of the divider reference.
//!
//! Core: a PMOS mirror feeds node `a` (pnp Q1 || R1) and node `b` (R0 + m-times pnp Q2 || R1); an NMOS-input OTA
//! (tail from the bias block's `nb`) holds `a` = `b`, so each branch carries I = VBE/R1 + VT ln(m)/R0 and a third
//! mirror leg drives it into R2: vd = (R2/R1) (VBE + (R1/R0) VT ln m), about 0.6 V, below 1 V, with a few tenths of a
//! volt of headroom above VBE. All core resistors are strings of one unit resistor (`ref.runit`), so their ratios
//! are exact by construction and the resistor TC cancels to first order. Start-up: a weak PMOS holds `su` high
//! while `a` is at 0 V, so MS1 pulls the mirror gate down; once `a` reaches VBE, MS2 pulls `su` low.
//!
//! The core node vd has a Thevenin resistance of R2 (hundreds of kOhm): its thermal noise alone would exceed the
//! noise budget, so it is low-passed before the buffer. Variants:
//! - `pseudo` (SKY130): a replica-biased MOS pseudo-resistor (about 1 GOhm) and a MIM, bypassed at power-up by the
//!   reference's own timer, whose en/enb also drive the preamp's input precharge (as the divider reference does);
//! - `en_bypass` (SG13G2): a poly resistor and a MIM, bypassed by a transmission gate while the bias block's power-on
//!   `en` is high.
use super::parts::res_string;
use crate::design::Ctx;
use crate::netlist::Subckt;

pub fn cf_ref_bgr(ctx: &Ctx) -> Subckt {
    let en_bypass = ctx.variant("ref", &["pseudo", "en_bypass"]) == "en_bypass";
    // en/enb: inputs from the bias block's timer (en_bypass) or outputs of the reference's own timer (pseudo)
    let pins: &[&str] = &["vdd", "vss", "vref", "nb", "pb", "en", "enb"];
    let mut s = Subckt::new("cf_ref_bgr", pins);

    // --- Banba core ---
    s.devices.push(ctx.dev("ref.mp", "MP1", &["a", "pg", "vdd", "vdd"]));
    s.devices.push(ctx.dev("ref.mp", "MP2", &["b", "pg", "vdd", "vdd"]));
    s.devices.push(ctx.dev("ref.mp", "MP3", &["vd", "pg", "vdd", "vdd"]));
    // pnp: collector, base at vss (substrate pnp), emitter at the branch node
    s.devices.push(ctx.dev("ref.q1", "Q1", &["vss", "vss", "a"]));
    s.devices.push(ctx.dev("ref.q2", "Q2", &["vss", "vss", "e2"]));
    let n0 = ctx.count("bgr_r0_units", 1, 200);
    let n1 = ctx.count("bgr_r1_units", 1, 2000);
    let n2 = ctx.count("bgr_r2_units", 1, 2000);
    res_string(&mut s, ctx, "ref.runit", "RZ", "b", "e2", n0, "vss");
    res_string(&mut s, ctx, "ref.runit", "RA", "a", "vss", n1, "vss");
    res_string(&mut s, ctx, "ref.runit", "RB", "b", "vss", n1, "vss");
    res_string(&mut s, ctx, "ref.runit", "RO", "vd", "vss", n2, "vss");
    // error amplifier: NMOS pair, PMOS mirror load; `b` on the diode side is the non-inverting input, the output
    // drives the mirror gate (gate up -> less current -> b falls more than a: negative feedback)
    s.devices.push(ctx.dev("ref.ea_in", "MEA1", &["ed", "b", "et", "vss"]));
    s.devices.push(ctx.dev("ref.ea_in", "MEA2", &["pg", "a", "et", "vss"]));
    s.devices.push(ctx.dev("ref.ea_load", "MEL1", &["ed", "ed", "vdd", "vdd"]));
    s.devices.push(ctx.dev("ref.ea_load", "MEL2", &["pg", "ed", "vdd", "vdd"]));
    s.devices.push(ctx.dev("ref.ea_tail", "MET", &["et", "nb", "vss", "vss"]));
    s.devices.push(ctx.dev("ref.ea_cc", "CEA", &["vdd", "pg"]));
    // start-up
    s.devices.push(ctx.dev("ref.su_pull", "MS1", &["pg", "su", "vss", "vss"]));
    s.devices.push(ctx.dev("ref.su_sense", "MS2", &["su", "a", "vss", "vss"]));
    s.devices.push(ctx.dev("ref.su_weak", "MS3", &["su", "vss", "vdd", "vdd"]));

    // --- low-pass vd -> vf ---
    if en_bypass {
        s.devices.push(ctx.dev("ref.rfilt", "RF", &["vd", "vf", "vss"]));
        s.devices.push(ctx.dev("ref.byp_n", "MSWN", &["vf", "en", "vd", "vss"]));
        s.devices.push(ctx.dev("ref.byp_p", "MSWP", &["vf", "enb", "vd", "vdd"]));
        s.devices.push(ctx.dev("ref.cfilt", "CF", &["vf", "vss"]));
    } else {
        // pseudo-resistor biased by a replica: MPRR (diode, source at vc, a copy of vd) carries (vc - Vsg)/RREP,
        // MPR sees the same Vsg at Vds ~ 0, so its resistance is VT/(I_rep x its W/L ratio to the replica): about a
        // GOhm that tracks process and temperature (a gate tied to its source would spread 1000x over the corners)
        s.devices.push(ctx.dev("ref.pseudo", "MPR", &["vf", "pgr", "vd", "vd"]));
        // the replica hangs on its own copy of vd (a fourth mirror leg into an R2 string): fed from vref it would form
        // a loop with a second DC state (vref high -> MPR off -> vf held by leakage alone)
        s.devices.push(ctx.dev("ref.mp", "MP4", &["vc", "pg", "vdd", "vdd"]));
        res_string(&mut s, ctx, "ref.runit", "RC", "vc", "vss", n2, "vss");
        s.devices.push(ctx.dev("ref.rep", "MPRR", &["pgr", "pgr", "vc", "vc"]));
        s.devices.push(ctx.dev("ref.rrep", "RREP", &["pgr", "vss", "vss"]));
        s.devices.push(ctx.dev("ref.por_src", "MPC", &["pc", "pb", "vdd", "vdd"]));
        s.devices.push(ctx.dev("ref.por_cap", "CPOR", &["pc", "vss"]));
        // the timer restarts while the core's start-up is active (su high: node a still below an NMOS threshold), so
        // a slow supply ramp cannot run it out before the core has settled
        s.devices.push(ctx.dev("ref.por_rst", "MPRS", &["pc", "su", "vss", "vss"]));
        // three inverters: the slow timer node drives one small gate; en and enb, which also drive the preamp's
        // large precharge switches, come from squared-up stages
        s.devices.push(ctx.dev("ref.por_invn", "MPI1", &["en0", "pc", "vss", "vss"]));
        s.devices.push(ctx.dev("ref.por_invp", "MPI2", &["en0", "pc", "vdd", "vdd"]));
        s.devices.push(ctx.dev("ref.por_invn", "MPI5", &["en", "enb", "vss", "vss"]));
        s.devices.push(ctx.dev("ref.por_invp", "MPI6", &["en", "enb", "vdd", "vdd"]));
        s.devices.push(ctx.dev("ref.byp_n", "MSWN", &["vf", "en", "vd", "vss"]));
        s.devices.push(ctx.dev("ref.byp_p", "MSWP", &["vf", "enb", "vd", "vdd"]));
        s.devices.push(ctx.dev("ref.por_invn", "MPI3", &["enb", "en0", "vss", "vss"]));
        s.devices.push(ctx.dev("ref.por_invp", "MPI4", &["enb", "en0", "vdd", "vdd"]));
        s.devices.push(ctx.dev("ref.cfilt", "CF", &["vf", "vss"]));
    }

    // --- unity-gain buffer of the divider reference ---
    super::ref_div::buffer(&mut s, ctx, "vf", !en_bypass);
    s
}
