//! The PVT points CI holds beyond its classic corners (tests/cases/pvt-points.txt), chosen from the last whole grid
//! (`make pvt`): every row that passes at the grid's nominal point is held in CI at its worst point and at every point
//! where it fails, and the Monte Carlo rows at their worst screened point. A row that fails at the nominal point is
//! held failing at `typ` already. At a listed point CI runs the benches of the listed rows plus the start-up (the
//! other benches' operating-point guess at each gain they run) and `op` (current, output common mode, reference,
//! nominal offset: the supply and temperature rows read its common mode there), and holds every row of those
//! benches; a Monte Carlo point runs the start-up and the Monte Carlo bench.
//!
//! A line: `kit design point bench,bench,..  # rows that put the point here`; a Monte Carlo point is `<point>+mc`.
//! Any other line is an error naming file and line.
use crate::pvt::Span;
use crate::{mc, Spec};
use std::collections::BTreeMap;

/// Benches every listed (non-Monte-Carlo) point runs besides those of its rows.
pub const ALWAYS: [&str; 2] = ["startup", "op"];

/// One listed point of one kit and design.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub line: usize,
    pub kit: String,
    pub design: String,
    /// A PVT point (`fs_60_1p1`) or its Monte Carlo label (`sf_m20_1p1+mc`).
    pub point: String,
    pub benches: Vec<String>,
    pub reason: String,
}

impl Point {
    /// The PVT point's name without the Monte Carlo suffix.
    pub fn base(&self) -> &str {
        self.point.strip_suffix(&mc::label("")).unwrap_or(&self.point)
    }
    pub fn is_mc(&self) -> bool {
        self.point.ends_with(&mc::label(""))
    }
}

/// Read the list; a malformed line, a point listed twice or a name with other characters is an error.
pub fn parse(path: &str, text: &str) -> Result<Vec<Point>, String> {
    let name_ok = |s: &str| !s.is_empty() && s.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '+');
    let mut out: Vec<Point> = vec![];
    for (i, line) in text.lines().enumerate() {
        let n = i + 1;
        let (body, reason) = match line.split_once('#') {
            Some((b, r)) => (b.trim(), r.trim()),
            None => (line.trim(), ""),
        };
        if body.is_empty() {
            continue;
        }
        let f: Vec<&str> = body.split_whitespace().collect();
        if f.len() != 4 || reason.is_empty() {
            return Err(format!("{path}:{n}: want `kit design point bench,bench,..  # rows`"));
        }
        let benches: Vec<String> = f[3].split(',').map(String::from).collect();
        if let Some(b) = f[..3].iter().chain(benches.iter().map(|b| b.as_str()).collect::<Vec<_>>().iter()).find(|s| !name_ok(s)) {
            return Err(format!("{path}:{n}: `{b}` is not a name"));
        }
        let p = Point { line: n, kit: f[0].into(), design: f[1].into(), point: f[2].into(), benches, reason: reason.into() };
        if let Some(o) = out.iter().find(|o| (&o.kit, &o.design, &o.point) == (&p.kit, &p.design, &p.point)) {
            return Err(format!("{path}:{n}: point listed twice (first at line {})", o.line));
        }
        out.push(p);
    }
    Ok(out)
}

/// The points of one kit and design, chosen from the grid's spans (`pvt::spans`) and the Monte Carlo screen's worst
/// point per MC row (`pvt::worst_mc`): (point, benches, reason) in the grid's order, Monte Carlo points last.
pub fn choose(spec: &Spec, spans: &[Span], grid: &[String], typ_point: &str, mc_worst: &[(String, String)]) -> Vec<(String, Vec<String>, String)> {
    let mut why: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for s in spans {
        if s.fails.iter().any(|v| v.corner == typ_point) {
            continue;
        }
        if let Some(w) = &s.worst {
            why.entry(w.corner.clone()).or_default().push(format!("{} worst", s.row));
        }
        for v in s.fails.iter().filter(|v| Some(&v.corner) != s.worst.as_ref().map(|w| &w.corner)) {
            why.entry(v.corner.clone()).or_default().push(format!("{} fails", s.row));
        }
    }
    let mut out = vec![];
    for g in grid {
        let Some(rows) = why.get(g) else { continue };
        let mut benches: Vec<String> = ALWAYS.iter().map(|s| s.to_string()).collect();
        for r in rows {
            let id = r.split_whitespace().next().unwrap_or("");
            // the Monte Carlo benches' nominal figure comes from `op` (their own bench runs only at `+mc` points)
            if let Some(b) = spec.row(id).map(|x| x.bench.clone()).filter(|b| !mc::MC_BENCHES.contains(&b.as_str())) {
                if !benches.contains(&b) {
                    benches.push(b);
                }
            }
        }
        out.push((g.clone(), benches, rows.join(", ")));
    }
    for (row, p) in mc_worst {
        if let Some(b) = spec.row(row).map(|x| x.bench.clone()) {
            out.push((mc::label(p), vec!["startup".to_string(), b], format!("{row} Monte Carlo worst")));
        }
    }
    out
}

/// The file's text with the lines of one kit and design replaced by `lines` (the others kept in order, this kit and
/// design's block where its first line was, else at the end).
pub fn rewrite(text: &str, kit: &str, design: &str, lines: &[(String, Vec<String>, String)]) -> String {
    let mine = |l: &str| {
        let f: Vec<&str> = l.split('#').next().unwrap_or("").split_whitespace().collect();
        f.len() >= 2 && f[0] == kit && f[1] == design
    };
    let block: Vec<String> = lines.iter().map(|(p, b, r)| format!("{kit} {design} {p} {}  # {r}", b.join(","))).collect();
    let mut out: Vec<String> = vec![];
    let mut placed = false;
    for l in text.lines() {
        if mine(l) {
            if !placed {
                out.extend(block.iter().cloned());
                placed = true;
            }
            continue;
        }
        out.push(l.to_string());
    }
    if !placed {
        out.extend(block);
    }
    out.join("\n") + "\n"
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::Verdict;

    fn v(row: &str, corner: &str, pass: bool) -> Verdict {
        Verdict { row: row.into(), name: String::new(), corner: corner.into(), value: Some(1.0), unit: "%".into(), limit: String::new(), brief: String::new(), margin: Some(if pass { 0.1 } else { -0.1 }), pass, note: String::new() }
    }
    fn span(row: &str, worst: &str, fails: &[&str]) -> Span {
        let w = v(row, worst, !fails.contains(&worst));
        Span { row: row.into(), name: String::new(), unit: "%".into(), limit: String::new(), min: None, max: None, typ: None, worst: Some(w), held: 3, fails: fails.iter().map(|c| v(row, c, false)).collect() }
    }
    fn spec() -> Spec {
        Spec::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../../spec/preamp.toml"))).unwrap()
    }

    #[test]
    fn worst_and_failing_points_with_their_benches_and_rows_failing_at_nominal_left_to_typ() {
        let grid: Vec<String> = ["tt_27_1p2", "fs_60_1p1", "fs_60_1p4", "ss_m20_1p1"].map(String::from).to_vec();
        let spans = vec![
            span("thd", "fs_60_1p1", &["fs_60_1p1", "fs_60_1p4"]),
            span("psrr_1k", "fs_60_1p4", &["fs_60_1p4"]),
            span("noise_3p6", "ss_m20_1p1", &[]),
            // fails at the nominal point: held at typ, not here
            span("gainstep_spike_zc", "fs_60_1p1", &["tt_27_1p2", "fs_60_1p1", "ss_m20_1p1"]),
        ];
        let got = choose(&spec(), &spans, &grid, "tt_27_1p2", &[("offset".into(), "ss_m20_1p1".into())]);
        let names: Vec<&str> = got.iter().map(|g| g.0.as_str()).collect();
        assert_eq!(names, ["fs_60_1p1", "fs_60_1p4", "ss_m20_1p1", "ss_m20_1p1+mc"]);
        assert_eq!(got[0].1, ["startup", "op", "thd"]);
        assert_eq!(got[1].1, ["startup", "op", "thd", "psrr"], "thd fails at fs_60_1p4 too: {got:?}");
        assert!(got[1].2.contains("thd fails") && got[1].2.contains("psrr_1k worst"));
        assert_eq!(got[2].1, ["startup", "op", "noise"]);
        assert_eq!(got[3].1, ["startup", "offset"]);
        assert!(got.iter().all(|g| !g.2.contains("gainstep")));
    }

    #[test]
    fn the_file_round_trips_and_rejects_bad_lines() {
        let lines = vec![("fs_60_1p1".to_string(), vec!["startup".to_string(), "thd".to_string()], "thd worst".to_string())];
        let text = rewrite("# head\nsg13g2 rf_div x_1 op  # a\nsky130 rf_div old op  # b\n", "sky130", "rf_div", &lines);
        assert_eq!(text, "# head\nsg13g2 rf_div x_1 op  # a\nsky130 rf_div fs_60_1p1 startup,thd  # thd worst\n");
        let p = parse("f", &text).unwrap();
        assert_eq!(p.len(), 2);
        assert_eq!((p[1].point.as_str(), p[1].benches.len(), p[1].line), ("fs_60_1p1", 2, 3));
        let m = parse("f", "sky130 rf_div sf_m20_1p1+mc offset  # offset Monte Carlo worst\n").unwrap();
        assert!(m[0].is_mc() && m[0].base() == "sf_m20_1p1");
        for bad in ["sky130 rf_div p op\n", "sky130 rf_div p  # r\n", "sky130 rf_div ../p op  # r\n", "a b c d  # r\na b c e  # r\n"] {
            assert!(parse("f", bad).is_err(), "{bad:?} accepted");
        }
    }
}
