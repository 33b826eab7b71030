//! Post-layout columns: every row at every corner held on the schematic and on the netlist extracted from the layout,
//! the change, and the layout budget: a row worse on the extracted view than on the schematic by more than its
//! budget is a layout problem to fix, even where it still passes.
use crate::datasheet::fmt_val;
use crate::{evaluate, Record, Spec, Verdict};
use std::fmt::Write;

/// How a change is measured against its budget.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Measure {
    /// fraction of the schematic value
    Rel(f64),
    /// in the row's own unit
    Abs(f64),
    /// ratio of the two values in dB (a figure given in %, such as THD)
    Db(f64),
}

/// The written budget of the row's figure (issue 13): gain 1 %, band corner 10 %, noise 5 %, THD 3 dB, offset 2 mV,
/// PSRR 3 dB, current 5 %. The output common-mode error is an offset and takes the offset's 2 mV. Rows without a
/// budget (reference voltage, flatness, attenuation, start-up) are compared and held to their limits only.
pub fn budget(key: &str) -> Option<(&'static str, Measure)> {
    Some(match key {
        "gain_1k" => ("gain 1 %", Measure::Rel(0.01)),
        "f3db" => ("band corner 10 %", Measure::Rel(0.10)),
        "vin_rms_uv" | "vref_rms_uv" => ("noise 5 %", Measure::Rel(0.05)),
        "thd_pct" => ("THD 3 dB", Measure::Db(3.0)),
        "vod_mv" | "vocm_err_mv" => ("offset 2 mV", Measure::Abs(2.0)),
        "psrr_1k_db" | "psrr_10k_db" => ("PSRR 3 dB", Measure::Abs(3.0)),
        "idd_ua" => ("current 5 %", Measure::Rel(0.05)),
        _ => return None,
    })
}

/// One row at one corner on both views.
#[derive(Clone, Debug, serde::Serialize)]
pub struct Compare {
    pub row: String,
    pub corner: String,
    pub unit: String,
    pub schematic: Option<f64>,
    pub postlayout: Option<f64>,
    /// post-layout minus schematic, in the row's unit
    pub change: Option<f64>,
    pub limit: String,
    pub brief: String,
    /// post-layout margin to the nearest limit
    pub margin: Option<f64>,
    pub pass: bool,
    pub budget: String,
    /// how much worse than the schematic, in the budget's measure (None where it is not worse or has no budget)
    pub worse_by: Option<f64>,
    pub layout_problem: bool,
}

/// The amount by which `pex` is worse than `sch` in the budget's measure; worse means less margin to the limits.
fn worse_by(m: Measure, sch: f64, pex: f64, sch_margin: f64, pex_margin: f64) -> Option<f64> {
    if pex_margin >= sch_margin {
        return None;
    }
    Some(match m {
        Measure::Rel(_) if sch != 0.0 => ((pex - sch) / sch).abs(),
        Measure::Rel(_) => f64::INFINITY,
        Measure::Abs(_) => (pex - sch).abs(),
        Measure::Db(_) if sch > 0.0 && pex > 0.0 => (20.0 * (pex / sch).log10()).abs(),
        Measure::Db(_) => f64::INFINITY,
    })
}

fn limit_of(m: Measure) -> f64 {
    match m {
        Measure::Rel(x) | Measure::Abs(x) | Measure::Db(x) => x,
    }
}

/// Hold both record sets against the table and pair their verdicts row by row and corner by corner.
pub fn compare(spec: &Spec, sch: &[Record], pex: &[Record], reference: &str, corners: &[(String, f64, f64)]) -> Vec<Compare> {
    let vs_sch = evaluate(spec, sch, reference, corners);
    let vs_pex = evaluate(spec, pex, reference, corners);
    vs_pex.iter().filter(|v| v.corner != "all").map(|p| pair(spec, vs_sch.iter().find(|s| s.row == p.row && s.corner == p.corner), p)).collect()
}

fn pair(spec: &Spec, s: Option<&Verdict>, p: &Verdict) -> Compare {
    let key = spec.row(&p.row).map(|r| r.key.as_str()).unwrap_or("");
    let b = budget(key);
    let sv = s.and_then(|s| s.value);
    let mut c = Compare {
        row: p.row.clone(),
        corner: p.corner.clone(),
        unit: p.unit.clone(),
        schematic: sv,
        postlayout: p.value,
        change: sv.zip(p.value).map(|(a, b)| b - a),
        limit: p.limit.clone(),
        brief: p.brief.clone(),
        margin: p.margin,
        pass: p.pass,
        budget: b.map(|x| x.0.to_string()).unwrap_or_else(|| "-".into()),
        worse_by: None,
        layout_problem: false,
    };
    if let (Some((_, m)), Some(sv), Some(pv), Some(sm), Some(pm)) = (b, sv, p.value, s.and_then(|s| s.margin), p.margin) {
        c.worse_by = worse_by(m, sv, pv, sm, pm);
        c.layout_problem = c.worse_by.is_some_and(|w| w > limit_of(m));
    }
    c
}

fn change_text(c: &Compare) -> String {
    match (c.change, c.schematic) {
        (Some(d), Some(s)) if s != 0.0 && c.unit != "dB" && c.unit != "mV" => format!("{} ({:+.2} %)", fmt_signed(d), 100.0 * d / s.abs()),
        (Some(d), _) => fmt_signed(d),
        _ => "-".into(),
    }
}

fn fmt_signed(d: f64) -> String {
    let t = fmt_val(Some(d));
    if d > 0.0 { format!("+{t}") } else { t }
}

fn verdict_text(c: &Compare) -> String {
    let v = if c.pass { "PASS" } else { "**FAIL**" };
    if c.layout_problem {
        format!("{v}, **layout problem** (worse by {} > {})", worse_text(c), c.budget)
    } else {
        v.to_string()
    }
}

fn worse_text(c: &Compare) -> String {
    match (c.worse_by, c.budget.as_str()) {
        (Some(w), b) if b.ends_with('%') => format!("{:.2} %", w * 100.0),
        (Some(w), b) if b.ends_with("dB") => format!("{w:.2} dB"),
        (Some(w), _) => format!("{w:.3} {}", c.unit),
        (None, _) => "-".into(),
    }
}

/// Markdown table for the datasheet: per row and corner the schematic and post-layout values, the change, the
/// limit, the brief's figure, the post-layout margin, the budget and the verdict.
pub fn md_table(cs: &[Compare]) -> String {
    let mut s = String::from("| row | corner | schematic | post-layout | change | unit | limit | brief's figure | margin | budget | verdict |\n|---|---|---|---|---|---|---|---|---|---|---|\n");
    for c in cs {
        let _ = writeln!(
            s,
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
            c.row,
            c.corner,
            fmt_val(c.schematic),
            fmt_val(c.postlayout),
            change_text(c),
            c.unit,
            c.limit,
            c.brief,
            fmt_val(c.margin),
            c.budget,
            verdict_text(c)
        );
    }
    let (n, fails, probs) = (cs.len(), cs.iter().filter(|c| !c.pass).count(), cs.iter().filter(|c| c.layout_problem).count());
    let _ = writeln!(s, "\n{} of {n} row-corner checks pass on the extracted view; {probs} worse than the schematic by more than the layout budget.", n - fails);
    s
}

/// Plain-text table for the terminal (CI log).
pub fn text_table(title: &str, cs: &[Compare]) -> String {
    let mut s = format!("== post-layout vs schematic: {title}\n");
    let _ = writeln!(s, "{:<14} {:<7} {:>11} {:>11} {:>22} {:<6} {:<16} {:>10} {}", "row", "corner", "schematic", "postlayout", "change", "unit", "limit", "margin", "verdict");
    for c in cs {
        let _ = writeln!(
            s,
            "{:<14} {:<7} {:>11} {:>11} {:>22} {:<6} {:<16} {:>10} {}",
            c.row,
            c.corner,
            fmt_val(c.schematic),
            fmt_val(c.postlayout),
            change_text(c),
            c.unit,
            c.limit,
            fmt_val(c.margin),
            verdict_text(c).replace("**", "")
        );
    }
    for c in cs.iter().filter(|c| c.layout_problem) {
        let _ = writeln!(s, "LAYOUT PROBLEM {} {}: {} -> {} {} (worse by {}, budget {})", c.row, c.corner, fmt_val(c.schematic), fmt_val(c.postlayout), c.unit, worse_text(c), c.budget);
    }
    s
}

#[cfg(test)]
mod tests {
    use super::*;
    fn spec() -> Spec {
        Spec::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../../spec/preamp.toml"))).unwrap()
    }
    fn rec(bench: &str, key: &str, gain: f64, v: f64) -> Record {
        Record { bench: bench.into(), corner: "typ".into(), gain, rsrc: 0.0, key: key.into(), value: Some(v) }
    }
    /// A gain 1.5 % low and an offset 3 mV worse pass their rows but break their budgets; a current 2 % higher
    /// stays inside; a PSRR that got better is no problem however far it moved.
    #[test]
    fn budget_flags_worse_rows_even_when_passing() {
        let s = spec();
        let corners = vec![("typ".to_string(), 1.2, 27.0)];
        let sch = vec![rec("ac", "gain_1k", 7.2, 7.2), rec("offset", "vod_mv", 7.2, 1.0), rec("op", "idd_ua", 7.2, 100.0), rec("psrr", "psrr_1k_db", 7.2, 60.0)];
        let pex = vec![rec("ac", "gain_1k", 7.2, 7.092), rec("offset", "vod_mv", 7.2, 4.0), rec("op", "idd_ua", 7.2, 102.0), rec("psrr", "psrr_1k_db", 7.2, 70.0)];
        let cs = compare(&s, &sch, &pex, "div", &corners);
        let get = |r: &str| cs.iter().find(|c| c.row == r && c.corner == "typ").unwrap();
        let g = get("gain_7p2");
        assert!(g.pass && g.layout_problem, "{g:?}");
        assert!((g.worse_by.unwrap() - 0.015).abs() < 1e-9);
        let o = get("offset");
        assert!(o.pass && o.layout_problem && (o.worse_by.unwrap() - 3.0).abs() < 1e-9);
        let i = get("idd");
        assert!(i.pass && !i.layout_problem && i.worse_by.is_some());
        let p = get("psrr_1k");
        assert!(p.pass && !p.layout_problem && p.worse_by.is_none());
        // a row the extracted view did not measure fails there, with no change
        let n = get("noise_7p2");
        assert!(!n.pass && n.change.is_none());
        assert!(md_table(&cs).contains("**layout problem** (worse by 1.50 % > gain 1 %)"));
    }
    #[test]
    fn thd_in_db() {
        assert!((worse_by(Measure::Db(3.0), 0.01, 0.02, 0.09, 0.08).unwrap() - 6.0206).abs() < 1e-3);
        assert!(worse_by(Measure::Db(3.0), 0.02, 0.01, 0.08, 0.09).is_none());
    }
}
