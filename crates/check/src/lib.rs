//! ciliafront check: holds bench results against the specification table and writes the datasheet.
pub mod ci_points;
pub mod datasheet;
pub mod postlayout;
pub mod known_fails;
pub mod mc;
pub mod pvt;
pub mod results;
pub mod spec;
pub mod state;
pub mod svg;
pub mod xcheck;

pub use results::Record;
pub use spec::{Row, Spec};

/// One row held at one corner.
#[derive(Clone, Debug, serde::Serialize)]
pub struct Verdict {
    pub row: String,
    pub name: String,
    pub corner: String,
    pub value: Option<f64>,
    pub unit: String,
    pub limit: String,
    pub brief: String,
    /// Distance to the nearest limit, in the row's unit (negative when failing).
    pub margin: Option<f64>,
    pub pass: bool,
    pub note: String,
}

/// Rows that show the block works at a corner: every closed-loop gain and the output common mode in range
/// (bench, key). The supply and temperature rows pass at an extreme only if these pass there.
pub const WORKS: [(&str, &str); 2] = [("ac", "gain_1k"), ("op", "vocm_err_mv")];

/// A Monte Carlo run's label (`mc::label`): only rows of the Monte Carlo benches (`mc::MC_BENCHES`) are held there;
/// those are held at every corner too (nominal, from the op bench).
fn is_mc(label: &str) -> bool {
    label.ends_with(&mc::label(""))
}

/// Hold every applicable row against the records at every corner in `corners` (name, supply, temperature): the
/// corners run, always including those the checker requires (a row with no value at one of them fails as not
/// measured; a `+mc` label there makes the Monte Carlo required). Corners only the records name are held too.
pub fn evaluate(spec: &Spec, recs: &[Record], reference: &str, corners: &[(String, f64, f64)]) -> Vec<Verdict> {
    evaluate_where(spec, recs, reference, corners, &|_, _| true)
}

/// `evaluate`, holding a row at a corner only where `held(corner, bench)` says its bench belongs (CI's PVT points run
/// some benches only, `ci_points`); there a row of a held bench without a value still fails as not measured.
pub fn evaluate_where(spec: &Spec, recs: &[Record], reference: &str, corners: &[(String, f64, f64)], held: &dyn Fn(&str, &str) -> bool) -> Vec<Verdict> {
    let applies = |row: &Row| spec::row_applies(row, reference);
    let mut per_row: Vec<Vec<Verdict>> = vec![];
    for row in &spec.rows {
        let mut out = vec![];
        if !applies(row) || row.bench == "corners" {
            per_row.push(out);
            continue;
        }
        let mut names: Vec<String> = vec![];
        for c in corners.iter().map(|c| &c.0).chain(recs.iter().filter(|r| r.bench == row.bench).map(|r| &r.corner)) {
            if !names.contains(c) && (!is_mc(c) || mc::MC_BENCHES.contains(&row.bench.as_str())) && held(c, &row.bench) {
                names.push(c.clone());
            }
        }
        for corner in names {
            let vdd = corners.iter().find(|(c, _, _)| *c == corner).map(|x| x.1);
            if row.only_nominal_supply_for.iter().any(|r| spec::has_kind(reference, r)) {
                if let Some(v) = vdd {
                    if (v - spec.nominal_vdd()).abs() > 1e-6 {
                        continue;
                    }
                }
            }
            let matching: Vec<&Record> = recs.iter().filter(|r| r.corner == corner && row.matches(r)).collect();
            out.push(row.judge(&corner, &matching));
        }
        per_row.push(out);
    }
    // supply and temperature: measured at the corners that sit at the range's ends, from their own results
    for (i, row) in spec.rows.iter().enumerate() {
        if applies(row) && row.bench == "corners" {
            let v = range_row(spec, row, corners, &per_row);
            per_row[i] = v;
        }
    }
    per_row.into_iter().flatten().collect()
}

/// A supply or temperature row: at each end of its range, every corner run there must show the block working
/// (the `WORKS` rows pass there); an end with no corner run fails as not measured.
fn range_row(spec: &Spec, row: &Row, corners: &[(String, f64, f64)], per_row: &[Vec<Verdict>]) -> Vec<Verdict> {
    let at = |c: &(String, f64, f64)| if row.key == "vdd_v" { c.1 } else { c.2 };
    let works: Vec<&Verdict> = spec
        .rows
        .iter()
        .zip(per_row)
        .filter(|(r, _)| WORKS.iter().any(|(b, k)| r.bench == *b && r.key == *k))
        .flat_map(|(_, vs)| vs.iter())
        .collect();
    let mut out = vec![];
    for end in [row.min, row.max].into_iter().flatten() {
        let base = Verdict {
            row: row.id.clone(),
            name: row.name.clone(),
            corner: String::new(),
            value: None,
            unit: row.unit.clone(),
            limit: row.limit_text(),
            brief: row.brief.clone(),
            margin: None,
            pass: false,
            note: String::new(),
        };
        let here: Vec<&(String, f64, f64)> = corners.iter().filter(|c| !is_mc(&c.0) && (at(c) - end).abs() < 1e-9).collect();
        if here.is_empty() {
            out.push(Verdict { corner: format!("at {end}"), note: format!("not measured: no corner run at {end} {}", row.unit), ..base });
            continue;
        }
        for c in here {
            let held: Vec<&&Verdict> = works.iter().filter(|v| v.corner == c.0).collect();
            let failing: Vec<String> = held.iter().filter(|v| !v.pass).map(|v| format!("{} {}", v.row, crate::datasheet::fmt_val(v.value))).collect();
            let pass = !held.is_empty() && failing.is_empty();
            let note = if held.is_empty() {
                "nothing held shows the block works here (no gain or output common-mode row)".to_string()
            } else if pass {
                format!("works at {} {}: {} rows (gains, output CM) pass", end, row.unit, held.len())
            } else {
                format!("does not work at {} {}: {}", end, row.unit, failing.join(", "))
            };
            out.push(Verdict { corner: c.0.clone(), value: Some(at(c)), pass, note, ..base.clone() });
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    const SPEC: &str = r#"
[meta]
version = 1
fixed_at = "t"
temperature_range_c = [-20.0, 60.0]
supply_range_v = [1.1, 1.4]
sampling_rate_hz = 1.0
[[row]]
id = "gain"
block = "pre"
name = "g"
condition = "c"
unit = "V/V"
min = 7.0
max = 7.4
brief = "-"
paper = "-"
revised = "r"
bench = "ac"
key = "gain_1k"
gain = 7.2
[[row]]
id = "vocm"
block = "pre"
name = "v"
condition = "c"
unit = "mV"
min = -20.0
max = 20.0
brief = "-"
paper = "-"
revised = "r"
bench = "op"
key = "vocm_err_mv"
gain = 7.2
[[row]]
id = "offset"
block = "pre"
name = "o"
condition = "c"
unit = "mV"
max = 15.0
brief = "-"
paper = "-"
revised = "r"
bench = "offset"
key = "vod_mv"
gain = 7.2
[[row]]
id = "tc"
block = "ref"
name = "t"
condition = "c"
unit = "ppm/C"
max = 50.0
brief = "-"
paper = "-"
revised = "r"
bench = "bgr_dc"
key = "tc_ppm"
gain = 7.2
only_for = ["bgr"]
[[row]]
id = "supply"
block = "top"
name = "s"
condition = "c"
unit = "V"
min = 1.1
max = 1.4
brief = "-"
paper = "-"
revised = ""
bench = "corners"
key = "vdd_v"
[[row]]
id = "temp"
block = "top"
name = "t"
condition = "c"
unit = "C"
min = -20.0
max = 60.0
brief = "-"
paper = "-"
revised = ""
bench = "corners"
key = "temp_c"
"#;

    fn spec() -> Spec {
        toml::from_str(SPEC).unwrap()
    }
    fn rec(bench: &str, corner: &str, key: &str, v: f64) -> Record {
        Record { bench: bench.into(), corner: corner.into(), gain: 7.2, rsrc: 0.0, key: key.into(), value: Some(v) }
    }
    fn corners() -> Vec<(String, f64, f64)> {
        vec![("typ".into(), 1.2, 27.0), ("slow".into(), 1.1, -20.0), ("fast".into(), 1.4, 60.0), ("typ+mc".into(), 1.2, 27.0)]
    }
    /// Every figure in range at typ, slow and fast, and the Monte Carlo's.
    fn good() -> Vec<Record> {
        let mut r = vec![];
        for c in ["typ", "slow", "fast"] {
            r.push(rec("ac", c, "gain_1k", 7.2));
            r.push(rec("op", c, "vocm_err_mv", 1.0));
            r.push(rec("offset", c, "vod_mv", 0.5));
        }
        r.push(rec("offset", "typ+mc", "vod_mv", 11.0));
        r
    }
    fn find<'a>(vs: &'a [Verdict], row: &str, corner: &str) -> Option<&'a Verdict> {
        vs.iter().find(|v| v.row == row && v.corner == corner)
    }

    #[test]
    fn all_in_range_passes_and_rows_of_another_reference_are_not_held() {
        let vs = evaluate(&spec(), &good(), "div", &corners());
        assert!(vs.iter().all(|v| v.pass), "{vs:#?}");
        assert!(vs.iter().all(|v| v.row != "tc"));
        // 3 corners x 3 rows, the MC, supply and temperature at both ends
        assert_eq!(vs.len(), 9 + 1 + 4);
        // only the Monte Carlo's row is held at the MC label
        assert!(vs.iter().filter(|v| v.corner == "typ+mc").all(|v| v.row == "offset"));
        // a design with the bandgap is held to its row, and fails it unmeasured
        let vs = evaluate(&spec(), &good(), "bgr", &corners());
        assert!(!find(&vs, "tc", "slow").unwrap().pass);
    }

    #[test]
    fn a_row_without_a_value_at_a_corner_run_fails() {
        let mut r = good();
        r.retain(|x| !(x.bench == "ac" && x.corner == "fast"));
        let vs = evaluate(&spec(), &r, "div", &corners());
        let v = find(&vs, "gain", "fast").expect("the row is held at fast though it has no record");
        assert!(!v.pass && v.note == "not measured", "{v:?}");
        // a bench that ran and printed no value fails too
        let mut r = good();
        r[0].value = None;
        assert!(!find(&evaluate(&spec(), &r, "div", &corners()), "gain", "typ").unwrap().pass);
    }

    #[test]
    fn a_missing_monte_carlo_fails_its_row() {
        let mut r = good();
        r.retain(|x| x.corner != "typ+mc");
        let vs = evaluate(&spec(), &r, "div", &corners());
        let v = find(&vs, "offset", "typ+mc").expect("the MC row is held though the MC wrote nothing");
        assert!(!v.pass);
        // MC records beyond the limit fail as well
        let mut r = good();
        r.last_mut().unwrap().value = Some(16.0);
        assert!(!find(&evaluate(&spec(), &r, "div", &corners()), "offset", "typ+mc").unwrap().pass);
    }

    #[test]
    fn supply_and_temperature_pass_only_where_the_block_works() {
        let vs = evaluate(&spec(), &good(), "div", &corners());
        let s = find(&vs, "supply", "slow").unwrap();
        assert_eq!((s.value, s.pass), (Some(1.1), true));
        assert_eq!(find(&vs, "temp", "fast").unwrap().value, Some(60.0));
        // gain out of range at slow (1.1 V, -20 C): the low supply and the cold end fail, the others pass
        let mut r = good();
        r.iter_mut().filter(|x| x.bench == "ac" && x.corner == "slow").for_each(|x| x.value = Some(6.0));
        let vs = evaluate(&spec(), &r, "div", &corners());
        assert!(!find(&vs, "supply", "slow").unwrap().pass && !find(&vs, "temp", "slow").unwrap().pass);
        assert!(find(&vs, "supply", "fast").unwrap().pass && find(&vs, "temp", "fast").unwrap().pass);
        // output common mode lost at fast
        let mut r = good();
        r.iter_mut().filter(|x| x.bench == "op" && x.corner == "fast").for_each(|x| x.value = Some(40.0));
        assert!(!find(&evaluate(&spec(), &r, "div", &corners()), "supply", "fast").unwrap().pass);
        // no corner at the high end: not measured, not read from a table
        let c: Vec<_> = corners().into_iter().filter(|c| c.0 != "fast").collect();
        let vs = evaluate(&spec(), &good(), "div", &c);
        let v = find(&vs, "supply", "at 1.4").expect("the missing end is a verdict");
        assert!(!v.pass && v.value.is_none());
    }

    #[test]
    fn a_point_that_runs_some_benches_holds_their_rows_only_and_fails_them_unmeasured() {
        let mut c = corners();
        c.push(("fs_60_1p1".into(), 1.1, 60.0));
        let mut r = good();
        r.push(rec("op", "fs_60_1p1", "vocm_err_mv", 2.0));
        let at_point = |corner: &str, bench: &str| corner != "fs_60_1p1" || ["op", "ac"].contains(&bench);
        let vs = evaluate_where(&spec(), &r, "div", &c, &at_point);
        // the offset bench did not run there and is not held there; the gain's bench should have and fails unmeasured
        assert!(find(&vs, "offset", "fs_60_1p1").is_none());
        let g = find(&vs, "gain", "fs_60_1p1").expect("gain held at the point");
        assert!(!g.pass && g.note == "not measured", "{g:?}");
        assert!(find(&vs, "vocm", "fs_60_1p1").unwrap().pass);
        // the supply and temperature rows see the point (1.1 V, 60 C) and fail there, since the gain is not shown
        assert!(!find(&vs, "supply", "fs_60_1p1").unwrap().pass && !find(&vs, "temp", "fs_60_1p1").unwrap().pass);
        r.push(rec("ac", "fs_60_1p1", "gain_1k", 7.2));
        let vs = evaluate_where(&spec(), &r, "div", &c, &at_point);
        assert!(find(&vs, "gain", "fs_60_1p1").unwrap().pass && find(&vs, "supply", "fs_60_1p1").unwrap().pass);
    }
}
