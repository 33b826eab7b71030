//! Coverage of the mismatch Monte Carlo: a row measured by a Monte Carlo bench fails at an MC corner where it has no
//! record (the Monte Carlo did not run there), instead of being held at the nominal corners only.
use crate::{Record, Spec, Verdict};

/// The benches that run under device mismatch (the rest run nominal at every corner).
pub const MC_BENCHES: [&str; 1] = ["offset"];

/// The records a Monte Carlo bench gives beside its figure: the samples' sigma and their count (benches/offset.spice).
pub const SPREAD_KEY: &str = "vod_sigma_mv";
pub const RUNS_KEY: &str = "mc_runs";
/// Fewest samples a 3-sigma figure is taken from: the sigma of a 20-sample estimate is itself uncertain by ~16 %.
pub const MIN_RUNS: f64 = 20.0;
/// The spread a mismatch Monte Carlo must show, as a fraction of the preamp input pair's own Pelgrom sigma: the
/// pair's offset reaches the output with a gain of at least 1 (rf: (2 + 2G)/(2 + G) at DC, docs/hand-analysis.md
/// sec. 6; the CFIA: G), every other device adds in quadrature, and a 20-sample estimate falls below half its sigma
/// with a probability of about 1e-4. A Monte Carlo below it varied nothing (mismatch off in the model lines).
pub const FLOOR_FRACTION: f64 = 0.5;

/// The corner label of a Monte Carlo run at `corner`.
pub fn label(corner: &str) -> String {
    format!("{corner}+mc")
}

/// A failing verdict for every row of an MC bench and every MC corner without a record of that row; the rows that
/// have records there are judged by `evaluate` like any other corner.
pub fn missing(spec: &Spec, recs: &[Record], reference: &str, mc_corners: &[&str]) -> Vec<Verdict> {
    let mut out = vec![];
    for row in spec.rows.iter().filter(|r| MC_BENCHES.contains(&r.bench.as_str())) {
        if !crate::spec::row_applies(row, reference) {
            continue;
        }
        for c in mc_corners {
            let l = label(c);
            if !recs.iter().any(|r| r.corner == l && row.matches(r)) {
                let mut v = row.judge(&l, &[]);
                v.note = format!("not measured: the Monte Carlo did not run at {c}");
                out.push(v);
            }
        }
    }
    out
}

/// Hold each Monte Carlo verdict to the spread its samples show: a row measured at an MC corner fails unless that
/// run records at least MIN_RUNS samples and a sigma of at least FLOOR_FRACTION x `pair_sigma_mv` (the input pair's
/// Pelgrom sigma from the kit's coefficient and the description's sizes): |mean| + 3 sigma of samples that did not
/// vary is the nominal offset, not the row's figure.
pub fn hold_spread(spec: &Spec, vs: &mut [Verdict], recs: &[Record], pair_sigma_mv: f64) {
    let floor = FLOOR_FRACTION * pair_sigma_mv;
    for v in vs.iter_mut().filter(|v| v.corner.ends_with(&label(""))) {
        let Some(row) = spec.rows.iter().find(|r| r.id == v.row && MC_BENCHES.contains(&r.bench.as_str())) else { continue };
        let get = |key: &str| {
            let probe = crate::spec::Row { key: key.into(), ..row.clone() };
            recs.iter().find(|r| r.corner == v.corner && probe.matches(r)).and_then(|r| r.value)
        };
        let why = match (get(SPREAD_KEY), get(RUNS_KEY)) {
            (_, None) => Some(format!("no `{RUNS_KEY}` record: how many samples the figure rests on is unknown")),
            (_, Some(n)) if n < MIN_RUNS => Some(format!("{n} samples, fewer than the {MIN_RUNS} a 3-sigma figure needs")),
            (None, _) => Some(format!("no `{SPREAD_KEY}` record: the samples' spread is unknown")),
            (Some(sd), Some(n)) if !(sd >= floor) => Some(format!(
                "no mismatch in the Monte Carlo: sigma {sd:.3e} mV over {n} samples, below {floor:.3} mV ({FLOOR_FRACTION} x the input pair's own Pelgrom sigma {pair_sigma_mv:.3} mV)"
            )),
            _ => None,
        };
        if let Some(w) = why {
            v.pass = false;
            v.note = if v.note.is_empty() { w } else { format!("{w}; {}", v.note) };
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spec() -> Spec {
        Spec::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../../spec/preamp.toml"))).unwrap()
    }
    fn rec(corner: &str, v: f64) -> Record {
        Record { bench: "offset".into(), corner: corner.into(), gain: 7.2, rsrc: 0.0, key: "vod_mv".into(), value: Some(v) }
    }

    fn mc_recs(sigma: f64, runs: f64) -> Vec<Record> {
        let mut r = vec![rec("typ+mc", 0.79 + 3.0 * sigma)];
        for (k, v) in [(SPREAD_KEY, sigma), (RUNS_KEY, runs)] {
            r.push(Record { key: k.into(), ..rec("typ+mc", v) });
        }
        r
    }

    /// A Monte Carlo whose samples are all the nominal offset (mismatch off: sigma 3.4e-16 mV, the shared case
    /// c-mc-spread) fails the offset row; one with the block's real spread passes; too few samples fail.
    #[test]
    fn a_monte_carlo_without_spread_fails() {
        let s = spec();
        let corners = vec![("typ".to_string(), 1.2, 27.0), ("typ+mc".to_string(), 1.2, 27.0)];
        let judge = |recs: Vec<Record>| {
            let mut vs = crate::evaluate(&s, &recs, "rf+div", &corners);
            hold_spread(&s, &mut vs, &recs, 0.09);
            vs.into_iter().find(|v| v.row == "offset" && v.corner == "typ+mc").unwrap()
        };
        let v = judge(mc_recs(3.4e-16, 25.0));
        assert!(!v.pass && v.note.contains("no mismatch"), "{v:?}");
        // 0.04 mV is below half the pair's 0.09 mV: a Monte Carlo with most of its mismatch off
        assert!(!judge(mc_recs(0.04, 25.0)).pass);
        let v = judge(mc_recs(1.77, 25.0));
        assert!(v.pass, "{v:?}");
        assert!(!judge(mc_recs(1.77, 5.0)).pass);
        // no sigma or count recorded: not held as a Monte Carlo figure
        let mut r = mc_recs(1.77, 25.0);
        r.retain(|x| x.key != SPREAD_KEY);
        assert!(!judge(r).pass);
        let mut r = mc_recs(1.77, 25.0);
        r.retain(|x| x.key != RUNS_KEY);
        assert!(!judge(r).pass);
    }

    #[test]
    fn a_row_without_its_monte_carlo_fails() {
        let s = spec();
        // nominal offsets at typ/slow/fast but no Monte Carlo record: the offset row fails at typ+mc
        let recs = vec![rec("typ", 0.1), rec("slow", 0.2), rec("fast", 0.1)];
        let v = missing(&s, &recs, "div", &["typ"]);
        assert_eq!(v.len(), 1, "{v:?}");
        assert_eq!((v[0].row.as_str(), v[0].corner.as_str(), v[0].pass), ("offset", "typ+mc", false));
        assert!(v[0].note.contains("did not run"));
        // with the Monte Carlo at typ but not at the worst corner asked for: that one fails
        let recs = vec![rec("typ", 0.1), rec("typ+mc", 6.0)];
        let v = missing(&s, &recs, "div", &["typ", "ss_m20_1p1"]);
        assert_eq!(v.iter().map(|x| x.corner.as_str()).collect::<Vec<_>>(), vec!["ss_m20_1p1+mc"]);
        // both ran: nothing added (evaluate judges them)
        let recs = vec![rec("typ+mc", 6.0), rec("ss_m20_1p1+mc", 7.0)];
        assert!(missing(&s, &recs, "div", &["typ", "ss_m20_1p1"]).is_empty());
        // a record of another gain is not the row's
        let mut r = rec("typ+mc", 6.0);
        r.gain = 3.6;
        assert_eq!(missing(&s, &[r], "div", &["typ"]).len(), 1);
    }
}
