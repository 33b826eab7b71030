//! ciliafront check: holds bench results against the specification table and writes the datasheet.
pub mod datasheet;
pub mod postlayout;
pub mod results;
pub mod spec;
pub mod svg;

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

/// Hold every applicable row against the records, corner by corner.
pub fn evaluate(spec: &Spec, recs: &[Record], reference: &str, corners: &[(String, f64, f64)]) -> Vec<Verdict> {
    let mut out = vec![];
    for row in &spec.rows {
        if !row.only_for.is_empty() && !row.only_for.iter().any(|r| r == reference) {
            continue;
        }
        if row.bench == "corners" {
            out.extend(corner_coverage(row, corners));
            continue;
        }
        let mut names: Vec<String> = vec![];
        for r in recs.iter().filter(|r| r.bench == row.bench) {
            if !names.contains(&r.corner) {
                names.push(r.corner.clone());
            }
        }
        for (c, vdd, _) in corners {
            if !names.contains(c) {
                names.push(c.clone());
            }
            let _ = vdd;
        }
        for corner in names {
            let vdd = corners.iter().find(|(c, _, _)| *c == corner).map(|x| x.1);
            if row.only_nominal_supply_for.iter().any(|r| r == reference) {
                if let Some(v) = vdd {
                    if (v - spec.nominal_vdd()).abs() > 1e-6 {
                        continue;
                    }
                }
            }
            let matching: Vec<&Record> = recs.iter().filter(|r| r.corner == corner && row.matches(r)).collect();
            out.push(row.judge(&corner, &matching));
        }
    }
    out
}

fn corner_coverage(row: &Row, corners: &[(String, f64, f64)]) -> Vec<Verdict> {
    let vals: Vec<f64> = corners.iter().map(|c| if row.key == "vdd_v" { c.1 } else { c.2 }).collect();
    let lo = vals.iter().cloned().fold(f64::INFINITY, f64::min);
    let hi = vals.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    let (min, max) = (row.min.unwrap_or(lo), row.max.unwrap_or(hi));
    let pass = (lo - min).abs() < 1e-9 && (hi - max).abs() < 1e-9;
    vec![Verdict {
        row: row.id.clone(),
        name: row.name.clone(),
        corner: "all".into(),
        value: None,
        unit: row.unit.clone(),
        limit: row.limit_text(),
        brief: row.brief.clone(),
        margin: None,
        pass,
        note: format!("corners span {lo}..{hi} {}", row.unit),
    }]
}
