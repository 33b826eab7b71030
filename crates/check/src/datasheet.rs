//! The datasheet: one table per kit and design, every row at every corner, with the brief's figure and the margin.
use crate::Verdict;
use std::collections::BTreeMap;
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

/// How far a committed datasheet's figure may lie from the one the same benches give now before the datasheet is
/// stale: 1 % of the figure (or a thousandth of the row's limit, for figures near zero such as a nominal offset) and
/// 0.2 dB; the last digits of a transient can move between machines, a figure that moved further was not rewritten.
pub const STALE_REL: f64 = 0.01;
pub const STALE_LIMIT_FRACTION: f64 = 1e-3;
pub const STALE_DB: f64 = 0.2;
/// Columns derived from others (or free text) that are not compared: the margin follows the value, the note and
/// the schematic/post-layout change are words or differences.
const DERIVED: [&str; 3] = ["margin", "note", "change"];

/// Every table of a datasheet (markdown): (section heading, header cells, rows of cells), tables keyed by the
/// heading above them and their header.
fn tables(md: &str) -> Vec<(String, Vec<String>, Vec<Vec<String>>)> {
    let cells = |l: &str| -> Vec<String> { l.trim().trim_matches('|').split('|').map(|c| c.trim().to_string()).collect() };
    let mut out: Vec<(String, Vec<String>, Vec<Vec<String>>)> = vec![];
    let mut section = String::new();
    let mut path: Vec<String> = vec![];
    let mut in_table = false;
    let lines: Vec<&str> = md.lines().collect();
    for (i, l) in lines.iter().enumerate() {
        if l.starts_with('#') {
            // the heading path (a `###` below its `##`): the cross-check section repeats under every design
            let level = l.chars().take_while(|c| *c == '#').count();
            path.truncate(level.saturating_sub(1));
            path.resize(level.saturating_sub(1), String::new());
            path.push(l.trim_start_matches('#').trim().to_string());
            section = path.iter().filter(|p| !p.is_empty()).cloned().collect::<Vec<_>>().join(" / ");
            in_table = false;
        } else if l.starts_with('|') {
            if !in_table {
                in_table = true;
                // a section may hold several tables of one header (the cross-check's, one per design): numbered
                let head = cells(l);
                let n = out.iter().filter(|(s, h, _)| s.split(" #").next() == Some(section.as_str()) && *h == head).count();
                let key = if n == 0 { section.clone() } else { format!("{section} #{}", n + 1) };
                out.push((key, head, vec![]));
            } else if !(lines[i - 1].starts_with('|') && l.starts_with("|---")) {
                out.last_mut().unwrap().2.push(cells(l));
            }
        } else {
            in_table = false;
        }
    }
    out
}

/// A text cell's words with each figure replaced by `#`, and the figures, each marked when "dB" follows it.
fn split_figures(s: &str) -> (String, Vec<(f64, bool)>) {
    let (mut text, mut figs) = (String::new(), vec![]);
    let b = s.as_bytes();
    let mut i = 0;
    while i < b.len() {
        let starts = b[i].is_ascii_digit() || (b[i] == b'-' && i + 1 < b.len() && b[i + 1].is_ascii_digit() && (i == 0 || !b[i - 1].is_ascii_alphanumeric()));
        if starts && (i == 0 || !(b[i - 1].is_ascii_alphabetic() || b[i - 1] == b'_')) {
            let mut j = i + 1;
            while j < b.len() && (b[j].is_ascii_digit() || b[j] == b'.' || ((b[j] == b'e' || b[j] == b'E') && j + 1 < b.len() && (b[j + 1].is_ascii_digit() || b[j + 1] == b'-'))) {
                j += if b[j] == b'e' || b[j] == b'E' { 2 } else { 1 };
            }
            if let Ok(v) = s[i..j].parse::<f64>() {
                figs.push((v, s[j..].trim_start().starts_with("dB")));
                text.push('#');
                i = j;
                continue;
            }
        }
        text.push(b[i] as char);
        i += 1;
    }
    (text, figs)
}

/// The differences between a committed datasheet and the one the current results give: rows missing on either
/// side, and per row every cell that differs (numbers beyond the STALE_* tolerance, text word for word with its
/// figures to the same tolerance, limits exactly), derived columns left out. Empty when the committed datasheet says
/// what the benches give today.
pub fn stale(committed: &str, generated: &str) -> Vec<String> {
    let (a, b) = (tables(committed), tables(generated));
    let mut out = vec![];
    let num = |s: &str| s.trim_matches('*').parse::<f64>().ok();
    for (sec, head, rows) in &b {
        let Some((_, _, old)) = a.iter().find(|(s, h, _)| s == sec && h == head) else {
            out.push(format!("[{sec}] table `{}` is not in the committed datasheet", head.join(" | ")));
            continue;
        };
        // a row is keyed by its first two cells and, where those repeat (one row per gain), its place among them
        let keyed = |rows: &Vec<Vec<String>>| -> Vec<(String, Vec<String>)> {
            let mut seen: BTreeMap<String, usize> = BTreeMap::new();
            rows.iter()
                .map(|r| {
                    let k = r.iter().take(2).cloned().collect::<Vec<_>>().join(" ");
                    let n = seen.entry(k.clone()).or_insert(0);
                    *n += 1;
                    (if *n == 1 { k } else { format!("{k} #{n}") }, r.clone())
                })
                .collect()
        };
        let (rows, old) = (&keyed(rows), &keyed(old));
        let col = |name: &str| head.iter().position(|h| h == name);
        for (k, r) in rows {
            let Some((_, o)) = old.iter().find(|(ko, _)| ko == k) else {
                out.push(format!("[{sec}] {k}: not in the committed datasheet"));
                continue;
            };
            let unit = col("unit").and_then(|i| r.get(i)).map(String::as_str).unwrap_or("");
            let limit = col("limit").and_then(|i| r.get(i)).map(|l| l.split(|c: char| c == ' ' || c == '=' || c == '<' || c == '>').filter_map(num).fold(0.0f64, |m, x| m.max(x.abs()))).unwrap_or(0.0);
            for (i, h) in head.iter().enumerate().skip(2) {
                if DERIVED.contains(&h.as_str()) {
                    continue;
                }
                let (x, y) = (o.get(i).map(String::as_str).unwrap_or(""), r.get(i).map(String::as_str).unwrap_or(""));
                let close = |p: f64, q: f64, db: bool| if db { (p - q).abs() <= STALE_DB } else { (p - q).abs() <= (STALE_REL * q.abs()).max(STALE_LIMIT_FRACTION * limit) };
                let same = match (num(x), num(y)) {
                    (Some(p), Some(q)) => close(p, q, unit == "dB"),
                    // a limit is the table's, not a measurement: exactly
                    _ if h == "limit" => x == y,
                    // text with figures in it (a verdict's "worse by 3.69 dB"): the words exactly, each figure to the
                    // same tolerance as a cell (dB where the text says dB)
                    _ => {
                        let ((tx, nx), (ty, ny)) = (split_figures(x), split_figures(y));
                        tx == ty && nx.len() == ny.len() && nx.iter().zip(&ny).all(|(&(p, db), &(q, _))| close(p, q, db || unit == "dB"))
                    }
                };
                if !same {
                    out.push(format!("[{sec}] {k} {h}: committed `{x}`, the benches give `{y}`"));
                }
            }
        }
        for (ko, _) in old {
            if !rows.iter().any(|(k, _)| k == ko) {
                out.push(format!("[{sec}] {ko}: in the committed datasheet, not in the results"));
            }
        }
    }
    for (sec, head, _) in &a {
        if !b.iter().any(|(s, h, _)| s == sec && h == head) {
            out.push(format!("[{sec}] table `{}` is committed but the results give none", head.join(" | ")));
        }
    }
    out
}

#[cfg(test)]
mod stale_tests {
    use super::stale;

    const HEAD: &str = "## sky130: rf_div\n\n| row | corner | value | unit | limit | brief's figure | margin | verdict | note |\n|---|---|---|---|---|---|---|---|---|\n";

    fn sheet(rows: &[&str]) -> String {
        format!("{HEAD}{}\n", rows.join("\n"))
    }

    /// The issue 25 row: 260 ms FAIL committed, 248.9 ms PASS measured: stale. Equal sheets and last-digit moves are not.
    #[test]
    fn a_datasheet_that_no_longer_says_what_the_benches_give_is_stale() {
        let old = sheet(&["| powerup_rs5k_10m | slow | 260 | ms | <= 250 | - | -10 | **FAIL** |  |", "| psrr_1k | typ | 56.5 | dB | >= 50 | PSRR | 6.5 | PASS |  |"]);
        let new = sheet(&["| powerup_rs5k_10m | slow | 248.9 | ms | <= 250 | - | 1.1 | PASS |  |", "| psrr_1k | typ | 56.6 | dB | >= 50 | PSRR | 6.6 | PASS |  |"]);
        let d = stale(&old, &new);
        assert_eq!(d.len(), 2, "{d:?}");
        assert!(d[0].contains("value") && d[1].contains("verdict"), "{d:?}");
        assert!(stale(&old, &old).is_empty());
        // a figure 0.5 % off and a dB figure 0.1 dB off: the same datasheet
        let near = sheet(&["| powerup_rs5k_10m | slow | 261.3 | ms | <= 250 | - | -11.3 | **FAIL** |  |", "| psrr_1k | typ | 56.4 | dB | >= 50 | PSRR | 6.4 | PASS |  |"]);
        assert!(stale(&old, &near).is_empty(), "{:?}", stale(&old, &near));
        // a factor of 2 is stale; so is a row missing on either side, and a changed limit
        let twice = sheet(&["| powerup_rs5k_10m | slow | 520 | ms | <= 250 | - | -270 | **FAIL** |  |", "| psrr_1k | typ | 56.5 | dB | >= 50 | PSRR | 6.5 | PASS |  |"]);
        assert_eq!(stale(&old, &twice).len(), 1);
        let one = sheet(&["| psrr_1k | typ | 56.5 | dB | >= 50 | PSRR | 6.5 | PASS |  |"]);
        assert_eq!(stale(&old, &one).len(), 1);
        assert_eq!(stale(&one, &old).len(), 1);
        let limit = sheet(&["| powerup_rs5k_10m | slow | 260 | ms | <= 300 | - | 40 | PASS |  |", "| psrr_1k | typ | 56.5 | dB | >= 50 | PSRR | 6.5 | PASS |  |"]);
        assert!(stale(&old, &limit).iter().any(|l| l.contains("limit")));
        let nudged = sheet(&["| powerup_rs5k_10m | slow | 260 | ms | <= 250.5 | - | -9.5 | **FAIL** |  |", "| psrr_1k | typ | 56.5 | dB | >= 50 | PSRR | 6.5 | PASS |  |"]);
        assert!(stale(&old, &nudged).iter().any(|l| l.contains("limit")), "a limit moved by 0.2 %");
        // a nominal offset near zero moves by far more than 1 % of itself but not by a thousandth of its limit
        let a = sheet(&["| offset | typ | 2.6e-5 | mV | <= 15 | output offset | 15 | PASS |  |"]);
        let b = sheet(&["| offset | typ | 3.1e-5 | mV | <= 15 | output offset | 15 | PASS |  |"]);
        assert!(stale(&a, &b).is_empty());
    }

    /// A verdict with a figure in it: the figure to the cell's tolerance, the words exactly.
    #[test]
    fn figures_inside_a_verdict_are_held_to_the_tolerance_and_words_exactly() {
        let v = |t: &str| sheet(&[&format!("| psrr_1k | slow | 56.19 | dB | >= 50 | PSRR | 6.2 | {t} |  |")]);
        let base = v("PASS, **layout problem** (worse by 3.69 dB > PSRR 3 dB)");
        assert!(stale(&base, &v("PASS, **layout problem** (worse by 3.68 dB > PSRR 3 dB)")).is_empty());
        assert_eq!(stale(&base, &v("PASS, **layout problem** (worse by 7.38 dB > PSRR 3 dB)")).len(), 1);
        assert_eq!(stale(&base, &v("PASS")).len(), 1);
        assert_eq!(stale(&base, &v("**FAIL**, **layout problem** (worse by 3.69 dB > PSRR 3 dB)")).len(), 1);
        let ms = |t: &str| sheet(&[&format!("| t_pu | typ | 10 | ms | <= 250 | - | 240 | {t} |  |")]);
        assert!(stale(&ms("PASS (was 120.0 ms)"), &ms("PASS (was 120.5 ms)")).is_empty());
        assert_eq!(stale(&ms("PASS (was 120 ms)"), &ms("PASS (was 240 ms)")).len(), 1);
    }
}
