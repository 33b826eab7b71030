//! Bench results: one record per figure a bench printed (`RESULT key value`).
use serde::{Deserialize, Serialize};

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Record {
    pub bench: String,
    pub corner: String,
    pub gain: f64,
    pub rsrc: f64,
    pub key: String,
    /// None when the bench ran but did not produce the figure (a failed measure counts as a failed row).
    pub value: Option<f64>,
}

/// Read the `RESULT key value` lines and the THD line of ngspice's `fourier` from a bench log.
pub fn parse_log(log: &str) -> Vec<(String, Option<f64>)> {
    let mut out = vec![];
    for line in log.lines() {
        let t = line.trim();
        if let Some(rest) = t.strip_prefix("RESULT ") {
            let mut it = rest.split_whitespace();
            if let Some(k) = it.next() {
                out.push((k.to_string(), it.next().and_then(|v| v.parse::<f64>().ok()).filter(|v| v.is_finite())));
            }
        } else if let Some(i) = t.find("THD: ") {
            // "No. Harmonics: 9, THD: 3.95e-07 %, Gridsize: ..."
            let v = t[i + 5..].split_whitespace().next().and_then(|v| v.parse::<f64>().ok());
            out.push(("thd_pct".to_string(), v));
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn reads_results_and_fourier() {
        let log = "RESULT gain_1k 7.2\nRESULT f3db \n  No. Harmonics: 9, THD: 0.0123 %, Gridsize: 1024\n";
        let r = parse_log(log);
        assert_eq!(r[0], ("gain_1k".into(), Some(7.2)));
        assert_eq!(r[1], ("f3db".into(), None));
        assert_eq!(r[2], ("thd_pct".into(), Some(0.0123)));
    }
}
