//! The one list of figures not yet met (tests/cases/known-fails.txt), held against a run's verdicts.
//!
//! A row line records what the row measured when it was listed, and how far it may move:
//!   `kit design row corner measured=VALUE tol=TOL  # reason`
//! An unmet item of the brief that no row can show (a planted fault the topology cannot feel) is listed as
//!   `unmet FAULT ROW  # reason`
//! and printed by the planted-fault run (tests/faults.sh). Any other line is an error naming file and line.
use crate::datasheet::fmt_val;
use crate::{Spec, Verdict};

/// One listed failing row.
#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub line: usize,
    pub kit: String,
    pub design: String,
    pub row: String,
    pub corner: String,
    pub measured: f64,
    pub tol: f64,
    pub reason: String,
}

/// An item of the brief that stays unmet, with its reason (printed, never held).
#[derive(Clone, Debug, PartialEq)]
pub struct Unmet {
    pub line: usize,
    pub fault: String,
    pub row: String,
    pub reason: String,
}

#[derive(Clone, Debug, Default)]
pub struct KnownFails {
    pub path: String,
    pub rows: Vec<Entry>,
    pub unmet: Vec<Unmet>,
}

/// The tolerance rule, the one place it is written. The short forms are deterministic (the same deck gives the same
/// figure to four digits), so the tolerance only absorbs changes elsewhere in the design that do not address the
/// row: 5 % of the listed figure, or 1 dB for figures in dB (a ratio already logarithmic, where 5 % of the number
/// has no meaning). Every listed failure is further than that from its limit or from its fix (e.g. SG13G2 cfia_div
/// gain 28.8 is 11 % low), so a row that moves more has changed and must be looked at again.
pub fn tolerance(unit: &str, measured: f64) -> f64 {
    if unit == "dB" {
        1.0
    } else {
        0.05 * measured.abs()
    }
}

/// A tolerance as the list writes it: four significant digits, rounded down, so the written figure never exceeds
/// the rule (0.00596 stays 0.00596, not the datasheet's 0.006).
pub fn fmt_tol(t: f64) -> String {
    if !(t.is_finite() && t > 0.0) {
        return format!("{t}");
    }
    let e = t.log10().floor() as i32 - 3;
    let v = (t / 10f64.powi(e) * (1.0 + 1e-12)).floor();
    if e >= 0 {
        format!("{}", v * 10f64.powi(e))
    } else {
        format!("{:.*}", (-e) as usize, v * 10f64.powi(e)).trim_end_matches('0').trim_end_matches('.').to_string()
    }
}

fn num(path: &str, line: usize, key: &str, tok: &str) -> Result<f64, String> {
    let v = tok
        .strip_prefix(&format!("{key}="))
        .ok_or_else(|| format!("{path}:{line}: want `{key}=VALUE`, got `{tok}`"))?;
    match v.parse::<f64>() {
        Ok(x) if x.is_finite() => Ok(x),
        _ => Err(format!("{path}:{line}: `{key}`: `{v}` is not a finite number (a row with no value cannot be listed: it fails)")),
    }
}

/// Read the list; a line in another form (the older `kit design row corner  # reason` among them) is an error.
pub fn parse(path: &str, text: &str) -> Result<KnownFails, String> {
    let mut kf = KnownFails { path: path.into(), ..Default::default() };
    for (i, line) in text.lines().enumerate() {
        let n = i + 1;
        let (body, reason) = match line.split_once('#') {
            Some((b, r)) => (b.trim(), r.trim()),
            None => (line.trim(), ""),
        };
        if body.is_empty() {
            continue;
        }
        if reason.is_empty() {
            return Err(format!("{path}:{n}: a listed item needs its reason after `#`"));
        }
        let f: Vec<&str> = body.split_whitespace().collect();
        if f[0] == "unmet" {
            if f.len() != 3 {
                return Err(format!("{path}:{n}: want `unmet FAULT ROW  # reason`"));
            }
            kf.unmet.push(Unmet { line: n, fault: f[1].into(), row: f[2].into(), reason: reason.into() });
            continue;
        }
        if f.len() == 4 {
            return Err(format!("{path}:{n}: old form `kit design row corner  # reason`: write `{body} measured=VALUE tol=TOL  # reason` (tol from the rule in crates/check/src/known_fails.rs)"));
        }
        if f.len() != 6 {
            return Err(format!("{path}:{n}: want `kit design row corner measured=VALUE tol=TOL  # reason`"));
        }
        let (measured, tol) = (num(path, n, "measured", f[4])?, num(path, n, "tol", f[5])?);
        if tol <= 0.0 {
            return Err(format!("{path}:{n}: `tol`: must be above 0"));
        }
        let e = Entry { line: n, kit: f[0].into(), design: f[1].into(), row: f[2].into(), corner: f[3].into(), measured, tol, reason: reason.into() };
        if let Some(o) = kf.rows.iter().find(|o| (&o.kit, &o.design, &o.row, &o.corner) == (&e.kit, &e.design, &e.row, &e.corner)) {
            return Err(format!("{path}:{n}: listed twice (first at line {})", o.line));
        }
        kf.rows.push(e);
    }
    Ok(kf)
}

/// Distance of `v` to the nearest limit of a row (negative outside).
fn margin(min: Option<f64>, max: Option<f64>, v: f64) -> f64 {
    let lo = min.map(|m| v - m).unwrap_or(f64::INFINITY);
    let hi = max.map(|m| m - v).unwrap_or(f64::INFINITY);
    lo.min(hi)
}

/// What holding the list against one kit and design's verdicts found: a line per listed or failing row-corner.
#[derive(Clone, Debug, Default)]
pub struct Outcome {
    pub lines: Vec<String>,
    pub ok: bool,
}

/// Hold the verdicts of one kit and design against the list. CI fails on: a failing row not listed; a listed row
/// that passes, has no value, or is worse than listed by more than its tolerance; a listed row that was not held
/// (its corner did not run, or the row does not apply to the design); a tolerance looser than the rule.
pub fn hold(kf: &KnownFails, spec: &Spec, kit: &str, design: &str, vs: &[Verdict]) -> Outcome {
    let mut out = Outcome { lines: vec![], ok: true };
    let listed: Vec<&Entry> = kf.rows.iter().filter(|e| e.kit == kit && e.design == design).collect();
    let bad = |out: &mut Outcome, s: String| {
        out.lines.push(s);
        out.ok = false;
    };
    for v in vs.iter().filter(|v| !v.pass) {
        let Some(e) = listed.iter().find(|e| e.row == v.row && e.corner == v.corner) else {
            let suggest = match v.value {
                Some(x) => format!("add `{kit} {design} {} {} measured={} tol={}  # reason` to {}", v.row, v.corner, fmt_val(Some(x)), fmt_tol(tolerance(&v.unit, x)), kf.path),
                None => "no value: a row that is not measured cannot be listed".into(),
            };
            bad(&mut out, format!("NEW FAIL {kit} {design} {} {}: {} {} against {} [{}]; {suggest}", v.row, v.corner, fmt_val(v.value), v.unit, v.limit, v.note));
            continue;
        };
        let at = format!("{}:{}", kf.path, e.line);
        let Some(x) = v.value else {
            bad(&mut out, format!("UNMEASURED {kit} {design} {} {}: listed at {} {} ({at}), now no value [{}]", v.row, v.corner, fmt_val(Some(e.measured)), v.unit, v.note));
            continue;
        };
        let rule = tolerance(&v.unit, e.measured);
        if e.tol > rule * (1.0 + 1e-9) {
            bad(&mut out, format!("TOLERANCE {kit} {design} {} {}: tol={} is looser than the rule's {} {} ({at})", v.row, v.corner, fmt_val(Some(e.tol)), fmt_val(Some(rule)), v.unit));
            continue;
        }
        let (min, max) = spec.row(&v.row).map(|r| (r.min, r.max)).unwrap_or((None, None));
        let (now, then) = (margin(min, max, x), margin(min, max, e.measured));
        if now < then - e.tol {
            bad(&mut out, format!("WORSE {kit} {design} {} {}: {} {} against {}, listed at {} tol {} ({at})", v.row, v.corner, fmt_val(Some(x)), v.unit, v.limit, fmt_val(Some(e.measured)), fmt_val(Some(e.tol))));
        } else if now > then + e.tol {
            out.lines.push(format!("KNOWN FAIL {kit} {design} {} {}: {} {} (better than the listed {}: write measured={} at {at})", v.row, v.corner, fmt_val(Some(x)), v.unit, fmt_val(Some(e.measured)), fmt_val(Some(x))));
        } else {
            out.lines.push(format!("KNOWN FAIL {kit} {design} {} {}: {} {} (listed {} tol {})", v.row, v.corner, fmt_val(Some(x)), v.unit, fmt_val(Some(e.measured)), fmt_val(Some(e.tol))));
        }
    }
    for e in &listed {
        let at = format!("{}:{}", kf.path, e.line);
        match vs.iter().find(|v| v.row == e.row && v.corner == e.corner) {
            Some(v) if v.pass => bad(&mut out, format!("NOW PASSES {kit} {design} {} {}: {} {}: remove {at}", e.row, e.corner, fmt_val(v.value), v.unit)),
            Some(_) => {}
            None => bad(&mut out, format!("NOT HELD {kit} {design} {} {}: listed at {at} but not held in this run (corner not run, or the row does not apply to the design)", e.row, e.corner)),
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spec() -> Spec {
        let t = r#"
[meta]
version = 1
fixed_at = "t"
temperature_range_c = [-20.0, 60.0]
supply_range_v = [1.1, 1.4]
sampling_rate_hz = 1.0
[[row]]
id = "noise"
block = "pre"
name = "n"
condition = "c"
unit = "uVrms"
max = 5.0
brief = "-"
paper = "-"
revised = "r"
bench = "noise"
key = "k"
[[row]]
id = "psrr"
block = "pre"
name = "p"
condition = "c"
unit = "dB"
min = 50.0
brief = "-"
paper = "-"
revised = "r"
bench = "psrr"
key = "k"
"#;
        toml::from_str(t).unwrap()
    }

    fn v(row: &str, corner: &str, unit: &str, value: Option<f64>, pass: bool) -> Verdict {
        Verdict { row: row.into(), name: String::new(), corner: corner.into(), value, unit: unit.into(), limit: String::new(), brief: String::new(), margin: None, pass, note: String::new() }
    }

    const LIST: &str = "# c\nsky130 d noise typ measured=6.0 tol=0.3  # why\nsky130 d psrr slow measured=43 tol=1  # why\nunmet f1 offset  # brief\n";

    fn list() -> KnownFails {
        parse("kf.txt", LIST).unwrap()
    }

    #[test]
    fn parses_rows_and_unmet_items() {
        let k = list();
        assert_eq!(k.rows.len(), 2);
        assert_eq!((k.rows[0].measured, k.rows[0].tol, k.rows[0].line), (6.0, 0.3, 2));
        assert_eq!(k.unmet, vec![Unmet { line: 4, fault: "f1".into(), row: "offset".into(), reason: "brief".into() }]);
    }

    #[test]
    fn old_form_and_bad_values_name_file_and_line() {
        let e = parse("kf.txt", "\nsky130 d noise typ  # measured 6 uVrms\n").unwrap_err();
        assert!(e.starts_with("kf.txt:2:") && e.contains("old form"), "{e}");
        for bad in ["sky130 d noise typ measured=- tol=1  # r", "sky130 d noise typ measured=nan tol=1  # r", "sky130 d noise typ measured=6 tol=0  # r", "sky130 d noise typ measured=6 tol=1", "sky130 d noise typ tol=1 measured=6  # r"] {
            let e = parse("kf.txt", bad).unwrap_err();
            assert!(e.starts_with("kf.txt:1:"), "{bad}: {e}");
        }
        let e = parse("kf.txt", "a b c d measured=1 tol=0.01  # r\na b c d measured=1 tol=0.01  # r\n").unwrap_err();
        assert!(e.contains("kf.txt:2") && e.contains("twice"), "{e}");
    }

    #[test]
    fn the_listed_failures_as_listed_pass() {
        let vs = [v("noise", "typ", "uVrms", Some(6.1), false), v("psrr", "slow", "dB", Some(43.5), false), v("noise", "slow", "uVrms", Some(4.0), true)];
        let o = hold(&list(), &spec(), "sky130", "d", &vs);
        assert!(o.ok, "{:?}", o.lines);
        assert_eq!(o.lines.iter().filter(|l| l.starts_with("KNOWN FAIL")).count(), 2);
    }

    #[test]
    fn worse_beyond_tolerance_fails_in_the_row_direction() {
        // noise has a max: higher is worse; psrr a min: lower is worse
        let o = hold(&list(), &spec(), "sky130", "d", &[v("noise", "typ", "uVrms", Some(6.31), false), v("psrr", "slow", "dB", Some(43.0), false)]);
        assert!(!o.ok && o.lines.iter().any(|l| l.starts_with("WORSE") && l.contains("noise")), "{:?}", o.lines);
        let o = hold(&list(), &spec(), "sky130", "d", &[v("noise", "typ", "uVrms", Some(6.0), false), v("psrr", "slow", "dB", Some(41.9), false)]);
        assert!(!o.ok && o.lines.iter().any(|l| l.starts_with("WORSE") && l.contains("psrr")), "{:?}", o.lines);
        // better by more than the tolerance is no failure, but says so
        let o = hold(&list(), &spec(), "sky130", "d", &[v("noise", "typ", "uVrms", Some(5.5), false), v("psrr", "slow", "dB", Some(45.0), false)]);
        assert!(o.ok && o.lines.iter().filter(|l| l.contains("better than")).count() == 2, "{:?}", o.lines);
    }

    #[test]
    fn unmeasured_unlisted_passing_and_unheld_rows_fail() {
        let kf = list();
        let psrr = v("psrr", "slow", "dB", Some(43.0), false);
        let cases: [(&[Verdict], &str); 4] = [
            (&[v("noise", "typ", "uVrms", None, false), psrr.clone()], "UNMEASURED"),
            (&[v("noise", "typ", "uVrms", Some(6.0), false), psrr.clone(), v("noise", "fast", "uVrms", Some(7.0), false)], "NEW FAIL"),
            (&[v("noise", "typ", "uVrms", Some(4.0), true), psrr.clone()], "NOW PASSES"),
            // the corner of a listed row was not run
            (&[psrr.clone()], "NOT HELD"),
        ];
        for (vs, word) in cases {
            let o = hold(&kf, &spec(), "sky130", "d", vs);
            assert!(!o.ok && o.lines.iter().any(|l| l.starts_with(word)), "{word}: {:?}", o.lines);
        }
        // other kits' and designs' lines are not held here
        let o = hold(&kf, &spec(), "sg13g2", "d", &[]);
        assert!(o.ok && o.lines.is_empty());
    }

    #[test]
    fn a_tolerance_looser_than_the_rule_fails() {
        let kf = parse("kf.txt", "sky130 d noise typ measured=6.0 tol=0.5  # r\n").unwrap();
        let o = hold(&kf, &spec(), "sky130", "d", &[v("noise", "typ", "uVrms", Some(6.0), false)]);
        assert!(!o.ok && o.lines[0].starts_with("TOLERANCE"), "{:?}", o.lines);
        assert_eq!(tolerance("dB", 43.0), 1.0);
        assert!((tolerance("uVrms", 6.0) - 0.3).abs() < 1e-12);
    }

    #[test]
    fn a_written_tolerance_never_exceeds_the_rule() {
        for (t, w) in [(0.00596, "0.00596"), (0.0088199, "0.008819"), (1.0, "1"), (26.7117, "26.71"), (12.5984, "12.59"), (0.05 * 0.1192, "0.00596")] {
            assert_eq!(fmt_tol(t), w);
            assert!(fmt_tol(t).parse::<f64>().unwrap() <= t * (1.0 + 1e-9));
        }
    }
}
