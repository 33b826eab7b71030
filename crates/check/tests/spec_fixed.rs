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

fn lock() -> String {
    std::fs::read_to_string(root().join("tests/cases/spec-limits.lock")).expect("lock file")
}

fn problems(s: &Spec) -> Vec<String> {
    ciliafront_check::spec::check_lock(s, "tests/cases/spec-limits.lock", &lock())
}

#[test]
fn whole_rows_match_the_lock() {
    let p = problems(&spec());
    assert!(p.is_empty(), "spec/preamp.toml differs from its lock:\n{}", p.join("\n"));
}

/// Every way of changing what a row holds is caught: its limits, and its scope (dropping it from a design, moving it
/// to another gain, bench, key or source), and removing it.
#[test]
fn a_changed_row_fails_the_lock() {
    use ciliafront_check::spec::GainSel;
    type Edit = fn(&mut Spec);
    let edits: [(&str, Edit); 9] = [
        ("loosened max", |s| s.rows.iter_mut().find(|r| r.id == "thd").unwrap().max = Some(0.2)),
        ("narrowed min", |s| s.rows.iter_mut().find(|r| r.id == "psrr_1k").unwrap().min = Some(60.0)),
        ("scope: only the bandgap design", |s| s.rows.iter_mut().find(|r| r.id == "noise_7p2").unwrap().only_for = vec!["bgr".into()]),
        ("scope: only at nominal supply", |s| s.rows.iter_mut().find(|r| r.id == "offset").unwrap().only_nominal_supply_for = vec!["div".into()]),
        ("scope: one gain instead of all", |s| s.rows.iter_mut().find(|r| r.id == "flatness").unwrap().gain = Some(GainSel::One(3.6))),
        ("another gain", |s| s.rows.iter_mut().find(|r| r.id == "thd").unwrap().gain = Some(GainSel::One(3.6))),
        ("another bench", |s| s.rows.iter_mut().find(|r| r.id == "idd").unwrap().bench = "psrr".into()),
        ("another key", |s| s.rows.iter_mut().find(|r| r.id == "offset").unwrap().key = "vod_mean_mv".into()),
        ("removed", |s| s.rows.retain(|r| r.id != "startup")),
    ];
    for (what, edit) in edits {
        let mut s = spec();
        edit(&mut s);
        let p = problems(&s);
        assert!(!p.is_empty(), "{what}: the lock did not see it");
    }
    // a source resistance moved
    let mut s = spec();
    s.rows.iter_mut().find(|r| r.id == "gain_7p2_rs5k").unwrap().rsrc = 0.0;
    assert!(problems(&s).iter().any(|p| p.contains("gain_7p2_rs5k") && p.contains("rsrc")));
    // a row added without its lock line: the message gives the line to add
    let mut s = spec();
    let mut r = s.rows[0].clone();
    r.id = "new_row".into();
    s.rows.push(r);
    assert!(problems(&s).iter().any(|p| p.contains("new_row") && p.contains("{\"id\":\"new_row\"")));
}
