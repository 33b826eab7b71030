//! The datasheet: one table per kit and design, every row at every corner, with the brief's figure and the margin.
use crate::Verdict;
use std::fmt::Write;

pub fn fmt_val(v: Option<f64>) -> String {
    match v {
        None => "-".into(),
        Some(x) if x == 0.0 => "0".into(),
        Some(x) if x.abs() >= 1e5 || x.abs() < 1e-3 => format!("{x:.3e}"),
        Some(x) => format!("{:.4}", x).trim_end_matches('0').trim_end_matches('.').to_string(),
    }
}

/// Plain-text table for the terminal.
pub fn text_table(title: &str, vs: &[Verdict]) -> String {
    let mut s = format!("== {title}\n");
    let _ = writeln!(s, "{:<14} {:<6} {:>12} {:<8} {:<16} {:>11} {:<5} {}", "row", "corner", "value", "unit", "limit", "margin", "", "brief / note");
    for v in vs {
        let _ = writeln!(
            s,
            "{:<14} {:<6} {:>12} {:<8} {:<16} {:>11} {:<5} {}{}",
            v.row,
            v.corner,
            fmt_val(v.value),
            v.unit,
            v.limit,
            fmt_val(v.margin),
            if v.pass { "PASS" } else { "FAIL" },
            v.brief,
            if v.note.is_empty() { String::new() } else { format!(" [{}]", v.note) }
        );
    }
    let fails = vs.iter().filter(|v| !v.pass).count();
    let _ = writeln!(s, "{} rows x corners held, {} failed", vs.len(), fails);
    s
}

/// Markdown table for docs/datasheet-<kit>.md.
pub fn md_table(vs: &[Verdict]) -> String {
    let mut s = String::from("| row | corner | value | unit | limit | brief's figure | margin | verdict | note |\n|---|---|---|---|---|---|---|---|---|\n");
    for v in vs {
        let _ = writeln!(
            s,
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} |",
            v.row,
            v.corner,
            fmt_val(v.value),
            v.unit,
            v.limit,
            v.brief,
            fmt_val(v.margin),
            if v.pass { "PASS" } else { "**FAIL**" },
            v.note
        );
    }
    s
}
