//! Kit-neutral parts shared by the blocks: resistor strings of unit segments, the gain network, switch drivers.
use crate::design::Ctx;
use crate::netlist::{Match, Subckt};

/// `n` unit segments of role `role` in series from `a` to `b`, body on `body`; inner nodes `<prefix>_<i>`.
pub fn res_string(s: &mut Subckt, ctx: &Ctx, role: &str, prefix: &str, a: &str, b: &str, n: u32, body: &str) {
    let first = s.devices.len();
    for i in 0..n {
        let from = if i == 0 { a.to_string() } else { format!("{prefix}_{i}") };
        let to = if i + 1 == n { b.to_string() } else { format!("{prefix}_{}", i + 1) };
        s.devices.push(ctx.dev(role, &format!("{prefix}{i}"), &[&from, &to, body]));
    }
    let names: Vec<String> = s.devices[first..].iter().map(|d| d.name.clone()).collect();
    s.group(Match::String, &names.iter().map(|n| n.as_str()).collect::<Vec<_>>());
}

/// Units of R2 per gain step: R1 units times each gain (legs) or times the step between gains (tapped string).
/// Errors (through ctx) unless every count is a whole number of units, so that R2/R1 is exact by construction.
/// A tapped string puts g0's tap nearest the summing node, so its gains must rise from g0 to g3: any other order is
/// refused on `common.gains` (the cause), not on the unit count it would make negative.
pub fn gain_units(ctx: &Ctx, r1_units: u32, gains: &[f64], tapped: bool) -> Vec<u32> {
    if tapped {
        if let Some(i) = (1..gains.len()).find(|&i| gains[i] <= gains[i - 1]) {
            ctx.fail_common(
                "common.gains",
                format!(
                    "{gains:?} with {}.param.r2_tapped = 1: one tapped R2 string per side has its taps rising from the summing node, so the gains must rise strictly from g0 to g3 (g{} = {} is not above g{} = {}); order them so, or set r2_tapped = 0 (one R2 leg per gain, any order)",
                    ctx.kit,
                    i,
                    gains[i],
                    i - 1,
                    gains[i - 1]
                ),
            );
            return vec![1; gains.len()];
        }
    }
    let mut out = vec![];
    let mut prev = 0.0;
    for (i, g) in gains.iter().enumerate() {
        let step = if tapped { g - prev } else { *g };
        let u = step * r1_units as f64;
        let what = if tapped && i > 0 { format!("gain {g}: the tapped string's step from gain {prev}'s tap is") } else { format!("gain {g}: R2 =") };
        if !(1.0..=ciliafront_kits::limits::STRING_MAX_UNITS as f64).contains(&u) {
            // no string is built longer than the generator draws (a huge gain would ask for billions of units)
            ctx.fail("param.r1_units", format!("{what} {u:.3} units of R1/{r1_units}, outside 1..={} units", ciliafront_kits::limits::STRING_MAX_UNITS));
            out.push(1);
            prev = *g;
            continue;
        }
        if (u - u.round()).abs() > 1e-6 {
            ctx.fail("param.r1_units", format!("{what} {u:.3} units of R1/{r1_units}; pick r1_units so every R2 is whole units"));
        }
        out.push(u.round().max(1.0) as u32);
        prev = *g;
    }
    out
}

/// A CMOS transmission gate between `a` and `b`, on when `en` is high (`enb` its complement).
pub fn tgate(s: &mut Subckt, ctx: &Ctx, name: &str, a: &str, b: &str, en: &str, enb: &str, vdd: &str, vss: &str) {
    s.devices.push(ctx.dev("sw.n", &format!("{name}N"), &[a, en, b, vss]));
    s.devices.push(ctx.dev("sw.p", &format!("{name}P"), &[a, enb, b, vdd]));
}

/// An inverter of roles `<role>.n`/`<role>.p` (the gain-select drivers are `inv`).
#[allow(clippy::too_many_arguments)]
pub fn inverter(s: &mut Subckt, ctx: &Ctx, role: &str, name: &str, a: &str, y: &str, vdd: &str, vss: &str) {
    s.devices.push(ctx.dev(&format!("{role}.n"), &format!("{name}N"), &[y, a, vss, vss]));
    s.devices.push(ctx.dev(&format!("{role}.p"), &format!("{name}P"), &[y, a, vdd, vdd]));
    s.group(Match::Switching, &[&format!("{name}N"), &format!("{name}P")]);
}

/// The inverting gain network of one side: R1 from `src` to the summing node `x`, R2 per gain to a switch on `out`.
/// `tapped`: one R2 string from `x` with a tap per gain; else one R2 leg per gain from `x`.
/// Roles `r1<side>` and `r2<side>` carry the unit segments of each side, so one side can be mis-sized alone.
#[allow(clippy::too_many_arguments)]
pub fn gain_network(s: &mut Subckt, ctx: &Ctx, side: &str, src: &str, x: &str, out: &str, sel: &[(&str, &str)], tapped: bool, vdd: &str, vss: &str) {
    let r1_units = ctx.count("r1_units", 1, 1000);
    let gains = ctx.design.gains.clone();
    let units = gain_units(ctx, r1_units, &gains, tapped);
    let up = side.to_uppercase();
    let (r1, r2) = (format!("r1{side}"), format!("r2{side}"));
    res_string(s, ctx, &r1, &format!("R1{up}"), src, x, r1_units, vss);
    let mut from = x.to_string();
    for (i, n) in units.iter().enumerate() {
        let tap = format!("t{side}{i}");
        let start = if tapped { from.clone() } else { x.to_string() };
        res_string(s, ctx, &r2, &format!("R2{up}{i}"), &start, &tap, *n, vss);
        tgate(s, ctx, &format!("S{up}{i}"), &tap, out, sel[i].0, sel[i].1, vdd, vss);
        from = tap;
    }
}
