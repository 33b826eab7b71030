//! The run plan (`sim --dry-run`, nothing written): every row that applies to a design is measured at every corner
//! asked for, at each of its gains and sources; the Monte Carlo runs once at the kit's MC corner; a start-up run
//! precedes the runs of each gain at each corner; rows of another reference are not run.
use ciliafront_check::spec::GainSel;
use ciliafront_check::Spec;
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// (label, bench, gain, rsrc, mismatch) of every planned run, in run order.
fn plan(args: &[&str]) -> Result<Vec<(String, String, f64, f64, bool)>, String> {
    let out_dir = std::env::temp_dir().join(format!("cf-plan-{}", std::process::id()));
    let o = Command::new(env!("CARGO_BIN_EXE_ciliafront")).current_dir(root()).args(["sim", "--dry-run", "--short"]).args(args).arg("--out").arg(&out_dir).output().unwrap();
    assert!(!out_dir.exists(), "a dry run writes nothing");
    if o.status.code() != Some(0) {
        return Err(String::from_utf8_lossy(&o.stderr).to_string());
    }
    Ok(String::from_utf8_lossy(&o.stdout)
        .lines()
        .map(|l| {
            let f: Vec<&str> = l.split_whitespace().collect();
            (f[1].to_string(), f[2].to_string(), f[3].parse().unwrap(), f[4].parse().unwrap(), f.get(5) == Some(&"mismatch"))
        })
        .collect())
}

fn spec() -> Spec {
    Spec::load(&root().join("spec/preamp.toml")).unwrap()
}

const GAINS: [f64; 4] = [3.6, 7.2, 14.4, 28.8];

fn check_design(design: &str, kinds: &str, kit: &str) {
    let jobs = plan(&["--kit", kit, "--design", design, "--corner", "typ,slow,fast"]).unwrap();
    let s = spec();
    let applies = |r: &ciliafront_check::Row| ciliafront_check::spec::row_applies(r, kinds);
    for r in s.rows.iter().filter(|r| r.bench != "corners") {
        // a row of another reference runs nothing unless a row that applies shares its bench
        let shared = s.rows.iter().any(|o| applies(o) && o.bench == r.bench);
        let applies = applies(r);
        let gains: Vec<f64> = match &r.gain {
            Some(GainSel::One(g)) => vec![*g],
            _ => GAINS.to_vec(),
        };
        let labels: Vec<String> = if r.bench == "offset" { vec!["typ+mc".into()] } else { ["typ", "slow", "fast"].map(String::from).to_vec() };
        for l in &labels {
            for g in &gains {
                let n = jobs.iter().filter(|j| &j.0 == l && j.1 == r.bench && (j.2 - g).abs() < 1e-9 && (j.3 - r.rsrc).abs() < 1e-9).count();
                if applies {
                    assert_eq!(n, 1, "{kit} {design}: row `{}` wants one {} run at {l}, gain {g}, rsrc {}", r.id, r.bench, r.rsrc);
                } else if !shared {
                    assert_eq!(n, 0, "{kit} {design}: row `{}` (only for {:?}) must not run", r.id, r.only_for);
                }
            }
        }
    }
    // the Monte Carlo exactly once, at the MC corner with mismatch on, with its cross-check (the same draws read
    // again, benches/xcheck_mc.spice); nothing else with mismatch
    let mc: Vec<(&str, &str)> = jobs.iter().filter(|j| j.4).map(|j| (j.0.as_str(), j.1.as_str())).collect();
    assert_eq!(mc, vec![("typ+mc", "offset"), ("typ+mc", "xcheck_mc")], "{kit} {design}");
    // the cross-check benches at typ only (ciliafront_check::xcheck::CORNERS), once per setting the rows need
    let xc: Vec<_> = jobs.iter().filter(|j| j.1.starts_with("xcheck_") && !j.4).collect();
    assert!(!xc.is_empty() && xc.iter().all(|j| j.0 == "typ"), "{kit} {design}: {xc:?}");
    for (b, g, r) in ciliafront_check::xcheck::needs(&s, kinds, &GAINS) {
        let n = jobs.iter().filter(|j| j.1 == b && (j.2 - g).abs() < 1e-9 && (j.3 - r).abs() < 1e-9).count();
        assert_eq!(n, 1, "{kit} {design}: cross-check {b} at gain {g}, source {r}");
    }
    // every gain run at a corner has its start-up there, and start-ups come first
    let first_other = jobs.iter().position(|j| j.1 != "startup").unwrap();
    assert!(jobs[first_other..].iter().all(|j| j.1 != "startup"), "start-up runs first");
    for c in ["typ", "slow", "fast"] {
        let gains: BTreeSet<String> = jobs.iter().filter(|j| j.0 == c && j.1 != "startup").map(|j| j.2.to_string()).collect();
        let starts: BTreeSet<String> = jobs.iter().filter(|j| j.0 == c && j.1 == "startup").map(|j| j.2.to_string()).collect();
        assert_eq!(gains, starts, "{kit} {design} {c}: one start-up per gain run");
    }
    // no run at a corner not asked for
    assert!(jobs.iter().all(|j| ["typ", "slow", "fast", "typ+mc"].contains(&j.0.as_str())));
}

#[test]
fn every_applicable_row_is_planned_at_every_corner() {
    check_design("designs/rf_div.toml", "rf+div", "sky130");
    check_design("designs/rf_bgr.toml", "rf+bgr", "sg13g2");
    // rows held for rf_div alone (`only_for = ["rf", "div"]`) run nothing for the CFIA with the same divider
    check_design("designs/cfia_div.toml", "cfia+div", "sky130");
}

#[test]
fn a_bench_with_start_up_plans_the_start_ups_of_its_gains_only() {
    let jobs = plan(&["--kit", "sky130", "--design", "designs/rf_div.toml", "--corner", "typ", "--bench", "startup,thd"]).unwrap();
    let got: Vec<(String, String, f64)> = jobs.iter().map(|j| (j.0.clone(), j.1.clone(), j.2)).collect();
    assert_eq!(got, vec![("typ".into(), "startup".into(), 7.2), ("typ".into(), "thd".into(), 7.2)]);
    // a bench alone runs without its start-up (the planted-fault runs name `startup` with their bench)
    let jobs = plan(&["--kit", "sky130", "--design", "designs/rf_div.toml", "--corner", "typ", "--bench", "thd"]).unwrap();
    assert_eq!(jobs.len(), 1);
    // the offset bench alone at a corner other than the MC's plans nothing, and says so
    let e = plan(&["--kit", "sky130", "--design", "designs/rf_div.toml", "--corner", "slow", "--bench", "offset"]).unwrap_err();
    assert!(e.contains("nothing to run"), "{e}");
}

#[test]
fn a_row_naming_a_missing_bench_is_refused() {
    let t = std::env::temp_dir().join(format!("cf-plan-spec-{}", std::process::id()));
    std::fs::create_dir_all(&t).unwrap();
    let s = std::fs::read_to_string(root().join("spec/preamp.toml")).unwrap().replacen("bench = \"thd\"", "bench = \"thd_gone\"", 1);
    std::fs::write(t.join("spec.toml"), s).unwrap();
    let e = plan(&["--kit", "sky130", "--design", "designs/rf_div.toml", "--spec", t.join("spec.toml").to_str().unwrap()]).unwrap_err();
    assert!(e.contains("row `thd`") && e.contains("field `bench`") && e.contains("thd_gone"), "{e}");
    std::fs::remove_dir_all(&t).unwrap();
}

#[test]
fn pvt_points_are_corners_and_unknown_names_are_refused() {
    let jobs = plan(&["--kit", "sky130", "--design", "designs/rf_div.toml", "--corner", "sf_m20_1p1", "--bench", "op"]).unwrap();
    assert_eq!(jobs.iter().map(|j| (j.0.as_str(), j.1.as_str())).collect::<Vec<_>>(), vec![("sf_m20_1p1", "op")]);
    let n = plan(&["--kit", "sg13g2", "--design", "designs/rf_div.toml", "--corner", "pvt", "--bench", "op"]).unwrap().len();
    assert_eq!(n, 45, "the PVT grid is 45 points");
    let e = plan(&["--kit", "sky130", "--design", "designs/rf_div.toml", "--corner", "sf_m30_1p1"]).unwrap_err();
    assert!(e.contains("--corner") && e.contains("sf_m30_1p1"), "{e}");
}
