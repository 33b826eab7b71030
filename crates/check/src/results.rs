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

/// Start-up settling time (ms) from the start-up bench's `wrdata` columns: (t, v) pairs of outp, outn, vref, then
/// one per power-up enable. The later of the power-up release (every enable below half the supply for good) and the
/// last time either output is more than 10 mV from its final value. When the run ends still moving or still held
/// (in its last tenth), or in a wrong state (outputs apart by more than the offset budget, or their common mode away
/// from vref), the chip has not started up within the run: the figure is the run's length, a lower bound (the
/// start-up bench runs longer than the row's limit, so such a run fails the row with a value CI can hold).
pub fn startup_settle_ms(text: &str, vdd: f64) -> Result<Option<f64>, String> {
    let rows: Vec<Vec<f64>> = text.lines().map(|l| l.split_whitespace().filter_map(|t| t.parse().ok()).collect()).filter(|v: &Vec<f64>| v.len() >= 6).collect();
    let last = rows.last().ok_or("no samples")?;
    let (fp, fn_) = (last[1], last[3]);
    let half = vdd / 2.0;
    let mut t_set = 0.0;
    for r in &rows {
        let held = (7..r.len()).step_by(2).any(|k| r[k] > half);
        if held || (r[1] - fp).abs() > 0.01 || (r[3] - fn_).abs() > 0.01 {
            t_set = r[0];
        }
    }
    let tstop = last[0];
    let wrong = (fp - fn_).abs() > 0.05 || ((fp + fn_) / 2.0 - last[5]).abs() > 0.05;
    Ok(Some(if t_set > 0.9 * tstop || wrong { tstop * 1e3 } else { t_set * 1e3 }))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// 20 ms of samples: outputs (outp, outn) and vref as functions of time, one enable.
    fn wave(out: impl Fn(f64) -> (f64, f64), vref: f64, en: impl Fn(f64) -> f64) -> String {
        (0..=2000)
            .map(|i| {
                let t = i as f64 * 1e-5;
                let (p, n) = out(t);
                format!("{t:e} {p} {t:e} {n} {t:e} {vref} {t:e} {}\n", en(t))
            })
            .collect()
    }

    #[test]
    fn settling_is_the_later_of_release_and_the_last_excursion() {
        // outputs reach 0.6 V at 3 ms (a 100 mV step before), enable releases at 1 ms
        let w = wave(|t| if t < 3e-3 { (0.5, 0.7) } else { (0.6, 0.6) }, 0.6, |t| if t < 1e-3 { 1.2 } else { 0.0 });
        let t = startup_settle_ms(&w, 1.2).unwrap().unwrap();
        assert!((t - 2.99).abs() < 0.011, "{t}");
        // the enable holds until 5 ms though the outputs sat still from 3 ms
        let w = wave(|t| if t < 3e-3 { (0.5, 0.7) } else { (0.6, 0.6) }, 0.6, |t| if t < 5e-3 { 1.2 } else { 0.0 });
        assert!((startup_settle_ms(&w, 1.2).unwrap().unwrap() - 4.99).abs() < 0.011);
        // an excursion of 5 mV is settled, one of 20 mV is not
        let w = wave(|t| if (4e-3..5e-3).contains(&t) { (0.605, 0.6) } else { (0.6, 0.6) }, 0.6, |_| 0.0);
        assert_eq!(startup_settle_ms(&w, 1.2).unwrap(), Some(0.0));
        let w = wave(|t| if (4e-3..5e-3).contains(&t) { (0.62, 0.6) } else { (0.6, 0.6) }, 0.6, |_| 0.0);
        assert!((startup_settle_ms(&w, 1.2).unwrap().unwrap() - 4.99).abs() < 0.011);
    }

    #[test]
    fn unsettled_held_or_wrong_states_give_the_run_length() {
        // still held by the power-up enable at the end
        assert_eq!(startup_settle_ms(&wave(|_| (0.6, 0.6), 0.6, |_| 1.2), 1.2).unwrap(), Some(20.0));
        // still moving in the last tenth of the run
        assert_eq!(startup_settle_ms(&wave(|t| if t < 19e-3 { (0.55, 0.65) } else { (0.6, 0.6) }, 0.6, |_| 0.0), 1.2).unwrap(), Some(20.0));
        // settled, but the outputs 100 mV apart
        assert_eq!(startup_settle_ms(&wave(|_| (0.55, 0.65), 0.6, |_| 0.0), 1.2).unwrap(), Some(20.0));
        // settled together, but their common mode 100 mV from vref
        assert_eq!(startup_settle_ms(&wave(|_| (0.7, 0.7), 0.6, |_| 0.0), 1.2).unwrap(), Some(20.0));
        assert!(startup_settle_ms("", 1.2).is_err());
    }
    #[test]
    fn reads_results_and_fourier() {
        let log = "RESULT gain_1k 7.2\nRESULT f3db \n  No. Harmonics: 9, THD: 0.0123 %, Gridsize: 1024\n";
        let r = parse_log(log);
        assert_eq!(r[0], ("gain_1k".into(), Some(7.2)));
        assert_eq!(r[1], ("f3db".into(), None));
        assert_eq!(r[2], ("thd_pct".into(), Some(0.0123)));
    }
}
