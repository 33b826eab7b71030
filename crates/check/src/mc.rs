//! Coverage of the mismatch Monte Carlo: a row measured by a Monte Carlo bench fails at an MC corner where it has no
//! record (the Monte Carlo did not run there), instead of being held at the nominal corners only.
use crate::{Record, Spec, Verdict};

/// The benches that run under device mismatch (the rest run nominal at every corner).
pub const MC_BENCHES: [&str; 1] = ["offset"];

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

#[cfg(test)]
mod tests {
    use super::*;

    fn spec() -> Spec {
        Spec::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../../spec/preamp.toml"))).unwrap()
    }
    fn rec(corner: &str, v: f64) -> Record {
        Record { bench: "offset".into(), corner: corner.into(), gain: 7.2, rsrc: 0.0, key: "vod_mv".into(), value: Some(v) }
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
