//! `ciliafront check --known-fails` end to end on bench results written here (no simulator): CI fails on a missing
//! Monte Carlo, on a listed row that got worse, went unmeasured or was not run, and on a list line in the old form.
use ciliafront_check::spec::GainSel;
use ciliafront_check::{Record, Spec};
use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// A figure inside a row's limits.
fn inside(min: Option<f64>, max: Option<f64>) -> f64 {
    match (min, max) {
        (Some(a), Some(b)) => (a + b) / 2.0,
        (None, Some(b)) => b - b.abs().max(1.0) * 0.5,
        (Some(a), None) => a + a.abs().max(1.0) * 0.5,
        (None, None) => 0.0,
    }
}

/// Results of rf_div on sky130 at typ, slow, fast and the Monte Carlo with every figure in range.
fn good_results(spec: &Spec) -> Vec<Record> {
    let gains = [3.6, 7.2, 14.4, 28.8];
    let mut out = vec![];
    for r in spec.rows.iter().filter(|r| r.bench != "corners" && (r.only_for.is_empty() || r.only_for.iter().any(|x| x == "div"))) {
        let gs: Vec<f64> = match &r.gain {
            Some(GainSel::One(g)) => vec![*g],
            _ => gains.to_vec(),
        };
        let mut corners = vec!["typ", "slow", "fast"];
        if r.bench == "offset" {
            corners.push("typ+mc");
        }
        for c in corners {
            for g in &gs {
                out.push(Record { bench: r.bench.clone(), corner: c.into(), gain: *g, rsrc: r.rsrc, key: r.key.clone(), value: Some(inside(r.min, r.max)) });
                if c.ends_with("+mc") {
                    // a Monte Carlo with the spread of the real block (25 samples, sigma 2 mV): check::mc::hold_spread
                    for (k, v) in [("vod_sigma_mv", 2.0), ("mc_runs", 25.0)] {
                        out.push(Record { bench: r.bench.clone(), corner: c.into(), gain: *g, rsrc: r.rsrc, key: k.into(), value: Some(v) });
                    }
                }
            }
        }
    }
    out
}

struct Run {
    dir: PathBuf,
}

impl Run {
    fn new(tag: &str) -> Run {
        let dir = std::env::temp_dir().join(format!("cf-checker-{tag}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(dir.join("out/sky130/rf_div")).unwrap();
        Run { dir }
    }
    /// Check `recs` against the list `kf`: exit code and stdout + stderr.
    fn check(&self, recs: &[Record], kf: &str) -> (i32, String) {
        std::fs::write(self.dir.join("out/sky130/rf_div/results.json"), serde_json::to_string(recs).unwrap()).unwrap();
        let list = self.dir.join("known-fails.txt");
        std::fs::write(&list, kf).unwrap();
        let o = Command::new(env!("CARGO_BIN_EXE_ciliafront"))
            .current_dir(root())
            .args(["check", "--kit", "sky130", "--design", "designs/rf_div.toml", "--out"])
            .arg(self.dir.join("out"))
            .arg("--known-fails")
            .arg(&list)
            .output()
            .unwrap();
        (o.status.code().unwrap_or(-1), format!("{}{}", String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr)))
    }
}

impl Drop for Run {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.dir);
    }
}

fn spec() -> Spec {
    Spec::load(&root().join("spec/preamp.toml")).unwrap()
}

fn set(recs: &mut [Record], bench: &str, key: &str, corner: &str, gain: f64, v: Option<f64>) {
    let r = recs.iter_mut().find(|r| r.bench == bench && r.key == key && r.corner == corner && r.gain == gain).expect("record");
    r.value = v;
}

#[test]
fn a_clean_run_passes_and_a_missing_monte_carlo_fails() {
    let run = Run::new("mc");
    let good = good_results(&spec());
    let (rc, out) = run.check(&good, "# nothing listed\n");
    assert_eq!(rc, 0, "{out}");
    // the Monte Carlo wrote nothing: its row fails instead of vanishing
    let no_mc: Vec<Record> = good.iter().filter(|r| r.corner != "typ+mc").cloned().collect();
    let (rc, out) = run.check(&no_mc, "# nothing listed\n");
    assert_eq!(rc, 1, "{out}");
    assert!(out.contains("NEW FAIL sky130 rf_div offset typ+mc"), "{out}");
    // a bench that did not run at slow: its rows fail as not measured
    let no_slow_ac: Vec<Record> = good.iter().filter(|r| !(r.bench == "ac" && r.corner == "slow")).cloned().collect();
    let (rc, out) = run.check(&no_slow_ac, "# nothing listed\n");
    assert_eq!(rc, 1, "{out}");
    assert!(out.contains("NEW FAIL sky130 rf_div gain_7p2 slow") && out.contains("not measured"), "{out}");
    // ... and the block is not shown to work at 1.1 V / -20 C
    assert!(out.contains("NEW FAIL sky130 rf_div supply slow") && out.contains("NEW FAIL sky130 rf_div temp slow"), "{out}");
}

#[test]
fn listed_rows_are_held_to_their_value() {
    let run = Run::new("kf");
    let mut recs = good_results(&spec());
    set(&mut recs, "noise", "vin_rms_uv", "typ", 7.2, Some(6.0));
    let listed = "sky130 rf_div noise_7p2 typ measured=6.0 tol=0.3  # test\n";
    let (rc, out) = run.check(&recs, listed);
    assert_eq!(rc, 0, "{out}");
    assert!(out.contains("KNOWN FAIL sky130 rf_div noise_7p2 typ"), "{out}");
    // worse than listed by more than the tolerance
    set(&mut recs, "noise", "vin_rms_uv", "typ", 7.2, Some(6.5));
    let (rc, out) = run.check(&recs, listed);
    assert_eq!(rc, 1, "{out}");
    assert!(out.contains("WORSE sky130 rf_div noise_7p2 typ"), "{out}");
    // no longer measured
    set(&mut recs, "noise", "vin_rms_uv", "typ", 7.2, None);
    let (rc, out) = run.check(&recs, listed);
    assert_eq!(rc, 1, "{out}");
    assert!(out.contains("UNMEASURED sky130 rf_div noise_7p2 typ"), "{out}");
    // passes again: the line must go
    set(&mut recs, "noise", "vin_rms_uv", "typ", 7.2, Some(3.0));
    let (rc, out) = run.check(&recs, listed);
    assert_eq!(rc, 1, "{out}");
    assert!(out.contains("NOW PASSES sky130 rf_div noise_7p2 typ"), "{out}");
    // listed at a corner that did not run
    let (rc, out) = run.check(&good_results(&spec()), "sky130 rf_div noise_7p2 sf measured=6.0 tol=0.3  # test\n");
    assert_eq!(rc, 1, "{out}");
    assert!(out.contains("NOT HELD sky130 rf_div noise_7p2 sf"), "{out}");
    // a line in the old form is an error naming file and line
    let (rc, out) = run.check(&good_results(&spec()), "# c\nsky130 rf_div noise_7p2 typ  # measured 6 uVrms\n");
    assert_eq!(rc, 2, "{out}");
    assert!(out.contains("known-fails.txt:2:") && out.contains("old form"), "{out}");
}
