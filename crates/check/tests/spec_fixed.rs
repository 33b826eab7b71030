//! The table is fixed after milestone 1: every row of the brief stays, and a limit changes only together with its
//! written reason and the lock file (tests/cases/spec-limits.lock), so a silent edit to pass fails here.
use ciliafront_check::Spec;
use std::path::Path;

fn root() -> &'static Path {
    Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../.."))
}

fn spec() -> Spec {
    Spec::load(&root().join("spec/preamp.toml")).expect("spec/preamp.toml loads")
}

#[test]
fn every_row_of_the_brief_is_present() {
    let s = spec();
    // THD at 80 mV 1 kHz gain 7.2; input noise; output offset; PSRR; current; the four gains; the band; supply.
    for id in ["thd", "noise_7p2", "offset", "psrr_1k", "idd", "gain_3p6", "gain_7p2", "gain_14p4", "gain_28p8", "flatness", "aa_corner", "supply", "vref"] {
        assert!(s.row(id).is_some(), "row `{id}` of the brief is missing from spec/preamp.toml");
    }
    let idd = s.row("idd").unwrap();
    assert_eq!(idd.max, Some(170.0), "the brief's 170 uA is the limit itself");
    let thd = s.row("thd").unwrap();
    assert!(matches!(thd.gain, Some(ciliafront_check::spec::GainSel::One(g)) if (g - 7.2).abs() < 1e-9), "THD is at gain 7.2");
}

#[test]
fn every_revised_limit_has_its_reason_and_the_brief_figure_beside_it() {
    for r in spec().rows {
        assert!(!r.brief.trim().is_empty(), "row {}: the brief's figure must be printed beside the limit", r.id);
        // Rows that are not the brief's own figure must say why (the brief fixes only the 170 uA and the ranges).
        let brief_own = ["idd", "supply"].contains(&r.id.as_str());
        assert!(brief_own || !r.revised.trim().is_empty(), "row {}: a limit other than the brief's own needs its reason in `revised`", r.id);
    }
}

#[test]
fn limits_match_the_lock() {
    let lock = std::fs::read_to_string(root().join("tests/cases/spec-limits.lock")).expect("lock file");
    let s = spec();
    let mut n = 0;
    for line in lock.lines().filter(|l| !l.starts_with('#') && !l.trim().is_empty()) {
        let f: Vec<&str> = line.split(',').collect();
        let row = s.row(f[0]).unwrap_or_else(|| panic!("row `{}` in the lock is gone from the table", f[0]));
        let p = |x: &str| if x == "-" { None } else { Some(x.parse::<f64>().unwrap()) };
        assert_eq!((row.min, row.max), (p(f[1]), p(f[2])), "row `{}`: limit differs from the lock (milestone 1 fixed it)", f[0]);
        n += 1;
    }
    assert_eq!(n, s.rows.len(), "every row of the table must be in the lock");
}
