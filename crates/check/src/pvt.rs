//! The PVT section of the datasheet: every row held at every point of the PVT grid (process corners x temperatures x
//! supplies), summarised as min / typ / max with the worst point, and the mismatch Monte Carlo at its corners.
use crate::datasheet::fmt_val;
use crate::{mc, Record, Spec, Verdict};
use std::fmt::Write;

/// One point of the grid: its corner name, supply and temperature.
#[derive(Clone, Debug)]
pub struct Point {
    pub name: String,
    pub vdd: f64,
    pub temp_c: f64,
}

/// One row over the grid.
#[derive(Clone, Debug)]
pub struct Span {
    pub row: String,
    pub name: String,
    pub unit: String,
    pub limit: String,
    /// (value, point) of the smallest and largest figure.
    pub min: Option<(f64, String)>,
    pub max: Option<(f64, String)>,
    /// The figure at the nominal point.
    pub typ: Option<f64>,
    /// The point with the least margin (a failing or unmeasured point first).
    pub worst: Option<Verdict>,
    /// Points the row is held at (rows held at nominal supply only skip the others).
    pub held: usize,
    pub fails: Vec<Verdict>,
}

fn applies(row: &crate::Row, reference: &str) -> bool {
    crate::spec::row_applies(row, reference)
}

/// The grid's points where no bench ran at all (a subset run); the caller fails the run on any.
pub fn not_run(recs: &[Record], points: &[Point]) -> Vec<String> {
    points.iter().filter(|p| !recs.iter().any(|r| r.corner == p.name)).map(|p| p.name.clone()).collect()
}

/// Hold every row at every point that ran (there, a row without its figure fails as not measured).
pub fn spans(spec: &Spec, recs: &[Record], reference: &str, points: &[Point], typ_point: &str) -> Vec<Span> {
    let missing = not_run(recs, points);
    let points: Vec<&Point> = points.iter().filter(|p| !missing.contains(&p.name)).collect();
    let mut out = vec![];
    for row in spec.rows.iter().filter(|r| r.bench != "corners" && applies(r, reference)) {
        let mut s = Span { row: row.id.clone(), name: row.name.clone(), unit: row.unit.clone(), limit: row.limit_text(), min: None, max: None, typ: None, worst: None, held: 0, fails: vec![] };
        for p in &points {
            if row.only_nominal_supply_for.iter().any(|r| crate::spec::has_kind(reference, r)) && (p.vdd - spec.nominal_vdd()).abs() > 1e-6 {
                continue;
            }
            let m: Vec<&Record> = recs.iter().filter(|r| r.corner == p.name && row.matches(r)).collect();
            let v = row.judge(&p.name, &m);
            s.held += 1;
            if let Some(x) = v.value {
                if s.min.as_ref().is_none_or(|(a, _)| x < *a) {
                    s.min = Some((x, p.name.clone()));
                }
                if s.max.as_ref().is_none_or(|(a, _)| x > *a) {
                    s.max = Some((x, p.name.clone()));
                }
                if p.name == typ_point {
                    s.typ = Some(x);
                }
            }
            let key = |v: &Verdict| v.margin.unwrap_or(f64::NEG_INFINITY);
            if s.worst.as_ref().is_none_or(|w| key(&v) < key(w)) {
                s.worst = Some(v.clone());
            }
            if !v.pass {
                s.fails.push(v);
            }
        }
        out.push(s);
    }
    out
}

/// The Monte Carlo rows at their corners: the verdict of each, and every other figure the bench printed there
/// (sigma, mean, sample count); a corner where it did not run fails.
pub fn mc_verdicts(spec: &Spec, recs: &[Record], reference: &str, mc_corners: &[&str]) -> Vec<(Verdict, String)> {
    let mut out = vec![];
    let missing = mc::missing(spec, recs, reference, mc_corners);
    for row in spec.rows.iter().filter(|r| mc::MC_BENCHES.contains(&r.bench.as_str()) && applies(r, reference)) {
        for c in mc_corners {
            let l = mc::label(c);
            let m: Vec<&Record> = recs.iter().filter(|r| r.corner == l && row.matches(r)).collect();
            if m.is_empty() {
                if let Some(v) = missing.iter().find(|v| v.row == row.id && v.corner == l) {
                    out.push((v.clone(), String::new()));
                }
                continue;
            }
            let others: Vec<String> = recs
                .iter()
                .filter(|r| r.corner == l && r.bench == row.bench && r.key != row.key && (r.gain - m[0].gain).abs() < 1e-9)
                .map(|r| format!("{} {}", r.key, fmt_val(r.value)))
                .collect();
            out.push((row.judge(&l, &m), others.join(", ")));
        }
    }
    out
}

/// The worst Monte Carlo point of a row among the grid's points (least margin of `<point>+mc`), from a screen run
/// at every point; None when no point has a figure.
pub fn worst_mc(spec: &Spec, recs: &[Record], row_id: &str, points: &[Point]) -> Option<(String, f64)> {
    let row = spec.row(row_id)?;
    let mut best: Option<(String, f64, f64)> = None;
    for p in points {
        let l = mc::label(&p.name);
        let m: Vec<&Record> = recs.iter().filter(|r| r.corner == l && row.matches(r)).collect();
        let v = row.judge(&l, &m);
        if let (Some(x), Some(mg)) = (v.value, v.margin) {
            if best.as_ref().is_none_or(|b| mg < b.2) {
                best = Some((p.name.clone(), x, mg));
            }
        }
    }
    best.map(|b| (b.0, b.1))
}

/// The Monte Carlo figure of a row at every point that has one (`<point>+mc`): the screen over the grid.
pub fn mc_screen(spec: &Spec, recs: &[Record], row_id: &str, points: &[Point]) -> Vec<(String, f64)> {
    let Some(row) = spec.row(row_id) else { return vec![] };
    points
        .iter()
        .filter_map(|p| {
            let l = mc::label(&p.name);
            recs.iter().find(|r| r.corner == l && row.matches(r)).and_then(|r| r.value).map(|v| (p.name.clone(), v))
        })
        .collect()
}

/// The markdown section: one line per row (min, typ, max over the points, worst point and its margin, failures),
/// the Monte Carlo table, and every failing point.
pub fn section(title: &str, points: &[Point], missing: &[String], spans: &[Span], mc: &[(Verdict, String)], screen: &[(String, f64)]) -> String {
    let mut s = format!("## {title}: PVT\n\n");
    let temps: Vec<String> = uniq(points.iter().map(|p| format!("{}", p.temp_c)));
    let vdds: Vec<String> = uniq(points.iter().map(|p| format!("{}", p.vdd)));
    let procs: Vec<String> = uniq(points.iter().map(|p| p.name.split('_').next().unwrap_or("").to_string()));
    let _ = writeln!(
        s,
        "{} points: process {} x {} C x {} V (short forms of the benches). typ is the nominal point; min and max name their point.\n",
        points.len(),
        procs.join("/"),
        temps.join("/"),
        vdds.join("/")
    );
    if !missing.is_empty() {
        let _ = writeln!(s, "**{} of {} points not run** (a subset run; the run fails): {}.\n", missing.len(), points.len(), missing.join(", "));
    }
    s += "| row | unit | limit | min | typ | max | worst point | margin | held | failing |\n|---|---|---|---|---|---|---|---|---|---|\n";
    for r in spans {
        let at = |x: &Option<(f64, String)>| x.as_ref().map(|(v, p)| format!("{} ({p})", fmt_val(Some(*v)))).unwrap_or("-".into());
        let (wp, wm) = r.worst.as_ref().map(|w| (w.corner.clone(), fmt_val(w.margin))).unwrap_or(("-".into(), "-".into()));
        let _ = writeln!(
            s,
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
            r.row,
            r.unit,
            r.limit,
            at(&r.min),
            fmt_val(r.typ),
            at(&r.max),
            wp,
            wm,
            r.held,
            if r.fails.is_empty() { "0".to_string() } else { format!("**{}**", r.fails.len()) }
        );
    }
    if !mc.is_empty() {
        s += "\nMismatch Monte Carlo (fixed seed):\n\n";
        let lo = screen.iter().min_by(|a, b| a.1.total_cmp(&b.1));
        let hi = screen.iter().max_by(|a, b| a.1.total_cmp(&b.1));
        if let (Some(lo), Some(hi)) = (lo, hi) {
            let _ = writeln!(s, "Screen at {} points (the short form's samples; the corners below re-run with more): {} ({}) .. {} ({}).\n", screen.len(), fmt_val(Some(lo.1)), lo.0, fmt_val(Some(hi.1)), hi.0);
        }
        s += "| row | corner | value | unit | limit | margin | verdict | figures |\n|---|---|---|---|---|---|---|---|\n";
        for (v, other) in mc {
            let _ = writeln!(
                s,
                "| {} | {} | {} | {} | {} | {} | {} | {} |",
                v.row,
                v.corner,
                fmt_val(v.value),
                v.unit,
                v.limit,
                fmt_val(v.margin),
                if v.pass { "PASS" } else { "**FAIL**" },
                if other.is_empty() { v.note.clone() } else { other.clone() }
            );
        }
    }
    let fails: Vec<&Verdict> = spans.iter().flat_map(|r| r.fails.iter()).collect();
    if !fails.is_empty() {
        s += "\nFailing points:\n\n| row | point | value | unit | limit | margin | note |\n|---|---|---|---|---|---|---|\n";
        for v in fails {
            let _ = writeln!(s, "| {} | {} | {} | {} | {} | {} | {} |", v.row, v.corner, fmt_val(v.value), v.unit, v.limit, fmt_val(v.margin), v.note);
        }
    }
    s
}

fn uniq(it: impl Iterator<Item = String>) -> Vec<String> {
    let mut v: Vec<String> = vec![];
    for x in it {
        if !v.contains(&x) {
            v.push(x);
        }
    }
    v
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spec() -> Spec {
        Spec::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../../spec/preamp.toml"))).unwrap()
    }
    fn rec(bench: &str, key: &str, corner: &str, gain: f64, v: f64) -> Record {
        Record { bench: bench.into(), corner: corner.into(), gain, rsrc: 0.0, key: key.into(), value: Some(v) }
    }
    fn pts() -> Vec<Point> {
        vec![
            Point { name: "tt_27_1p2".into(), vdd: 1.2, temp_c: 27.0 },
            Point { name: "ss_m20_1p1".into(), vdd: 1.1, temp_c: -20.0 },
            Point { name: "ff_60_1p4".into(), vdd: 1.4, temp_c: 60.0 },
        ]
    }

    #[test]
    fn min_typ_max_worst_and_failing_points() {
        let s = spec();
        // idd (op, <= 170 uA): 100 at typ, 90 at ss, 180 at ff (fails)
        let recs = vec![rec("op", "idd_ua", "tt_27_1p2", 7.2, 100.0), rec("op", "idd_ua", "ss_m20_1p1", 7.2, 90.0), rec("op", "idd_ua", "ff_60_1p4", 7.2, 180.0)];
        let sp = spans(&s, &recs, "div", &pts(), "tt_27_1p2");
        let idd = sp.iter().find(|r| r.row == "idd").unwrap();
        assert_eq!(idd.row, "idd");
        let lim = s.row("idd").unwrap();
        assert_eq!(lim.key, "idd_ua", "the test's key must be the row's");
        assert_eq!(idd.min, Some((90.0, "ss_m20_1p1".to_string())));
        assert_eq!(idd.max, Some((180.0, "ff_60_1p4".to_string())));
        assert_eq!(idd.typ, Some(100.0));
        assert_eq!(idd.held, 3);
        assert_eq!(idd.fails.len(), 1);
        assert_eq!(idd.worst.as_ref().unwrap().corner, "ff_60_1p4");
        // a row with no figure anywhere fails at every point, as not measured
        let thd = sp.iter().find(|r| r.row == "thd").unwrap();
        assert_eq!((thd.fails.len(), thd.min.is_none()), (3, true));
        assert!(thd.fails.iter().all(|v| v.note == "not measured"));
        let md = section("sky130 rf_div", &pts(), &[], &sp, &[], &[]);
        assert!(md.contains("| idd | uA |") && md.contains("180 (ff_60_1p4)") && md.contains("Failing points"), "{md}");
    }

    #[test]
    fn a_point_that_did_not_run_is_named_not_held() {
        let s = spec();
        let recs = vec![rec("op", "idd_ua", "tt_27_1p2", 7.2, 100.0), rec("op", "idd_ua", "ss_m20_1p1", 7.2, 90.0)];
        assert_eq!(not_run(&recs, &pts()), vec!["ff_60_1p4".to_string()]);
        let sp = spans(&s, &recs, "div", &pts(), "tt_27_1p2");
        let idd = sp.iter().find(|r| r.row == "idd").unwrap();
        assert_eq!((idd.held, idd.fails.len()), (2, 0));
        let md = section("x", &pts(), &not_run(&recs, &pts()), &sp, &[], &[]);
        assert!(md.contains("1 of 3 points not run") && md.contains("ff_60_1p4"), "{md}");
    }

    #[test]
    fn worst_monte_carlo_point_and_missing_monte_carlo() {
        let s = spec();
        let recs = vec![
            rec("offset", "vod_mv", "tt_27_1p2+mc", 7.2, 6.0),
            rec("offset", "vod_mv", "ss_m20_1p1+mc", 7.2, 8.5),
            rec("offset", "vod_mv", "ff_60_1p4+mc", 7.2, 5.0),
            rec("offset", "vod_sigma_mv", "tt_27_1p2+mc", 7.2, 1.9),
        ];
        assert_eq!(worst_mc(&s, &recs, "offset", &pts()), Some(("ss_m20_1p1".to_string(), 8.5)));
        assert_eq!(mc_screen(&s, &recs, "offset", &pts()).len(), 3);
        let mcv = mc_verdicts(&s, &recs, "div", &["tt_27_1p2", "sf_m20_1p1"]);
        assert_eq!(mcv.len(), 2);
        assert!(mcv[0].0.pass && mcv[0].1.contains("vod_sigma_mv 1.9"), "{mcv:?}");
        assert!(!mcv[1].0.pass && mcv[1].0.corner == "sf_m20_1p1+mc", "{mcv:?}");
    }
}
