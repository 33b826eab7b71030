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
        // a positive maximum (THD, noise, current): half of it, a physical figure (a ratio such as THD cannot be <= 0)
        (None, Some(b)) if b > 0.0 => b * 0.5,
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
    with_second(out)
}

/// The cross-check benches' figures (ciliafront_check::xcheck) that agree with every typ figure of `recs`: the same
/// value where the second measurement is read directly; for the noise and PSRR rows, the output noise and supply gain
/// that give the same figure through the transient gain.
fn with_second(mut recs: Vec<Record>) -> Vec<Record> {
    use ciliafront_check::xcheck::{Second, RECIPES};
    let typ: Vec<Record> = recs.iter().filter(|r| r.corner == "typ").cloned().collect();
    let mk = |b: &str, k: &str, g: f64, rs: f64, v: f64| Record { bench: b.into(), corner: "typ".into(), gain: g, rsrc: rs, key: k.into(), value: Some(v) };
    let mut add: Vec<Record> = vec![];
    // the transient gain first: the gain rows' own figure, else 1 (noise and PSRR are referred by it)
    let gain_at = |g: f64, rs: f64| typ.iter().find(|r| r.bench == "ac" && r.key == "gain_1k" && r.gain == g && r.rsrc == rs).and_then(|r| r.value);
    for r in &typ {
        let Some(rc) = RECIPES.iter().find(|x| x.bench == r.bench && x.key == r.key) else { continue };
        let Some(v) = r.value else { continue };
        let gt = gain_at(r.gain, r.rsrc).unwrap_or(1.0);
        match rc.second {
            Second::Rec(b, k) | Second::Abs(b, k) => add.push(mk(b, k, r.gain, r.rsrc, v)),
            Second::NoiseIn => add.push(mk("xcheck_noise", "xc_vout_rms_uv", r.gain, r.rsrc, v * gt)),
            Second::NoiseChip => {
                let src = (4.0 * 1.380649e-23 * 300.15 * r.rsrc * 9900.0).sqrt() * 1e6;
                add.push(mk("xcheck_noise", "xc_vout_rms_uv", r.gain, r.rsrc, (v * v + src * src).sqrt() * gt));
            }
            Second::Psrr(hi) => add.push(mk("xcheck_psrr", if hi { "xc_vdd_vod_10k" } else { "xc_vdd_vod_1k" }, r.gain, r.rsrc, gt / 10f64.powf(v / 20.0))),
            Second::RefPsrr => add.push(mk("xcheck_psrr", "xc_vdd_vref_1k", r.gain, r.rsrc, 10f64.powf(-v / 20.0))),
        }
        if rc.needs.contains(&"xcheck_tone") && gain_at(r.gain, r.rsrc).is_none() && !add.iter().any(|a| a.bench == "xcheck_tone" && a.gain == r.gain && a.rsrc == r.rsrc) {
            add.push(mk("xcheck_tone", "xc_gain_1k", r.gain, r.rsrc, 1.0));
            add.push(mk("xcheck_tone", "xc_gain_10k", r.gain, r.rsrc, 1.0));
        }
        if r.bench == "ac" && r.key == "gain_1k" {
            add.push(mk("xcheck_tone", "xc_gain_10k", r.gain, r.rsrc, v));
        }
    }
    // the Monte Carlo's own second figure (the same draws read again) at its label
    for r in recs.iter().filter(|r| r.corner.ends_with("+mc")) {
        if let (Some(Second::Rec(b, k)), Some(v)) = (RECIPES.iter().find(|x| x.bench == r.bench && x.key == r.key).and_then(|x| x.mc), r.value) {
            add.push(Record { corner: r.corner.clone(), ..mk(b, k, r.gain, r.rsrc, v) });
        }
    }
    recs.extend(add);
    recs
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

/// Set one figure as if the circuit measured it: its second measurements move with it.
fn set(recs: &mut Vec<Record>, bench: &str, key: &str, corner: &str, gain: f64, v: Option<f64>) {
    let r = recs.iter_mut().find(|r| r.bench == bench && r.key == key && r.corner == corner && r.gain == gain).expect("record");
    r.value = v;
    let prim: Vec<Record> = recs.iter().filter(|r| !r.bench.starts_with("xcheck_")).cloned().collect();
    *recs = with_second(prim);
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
fn a_figure_off_its_second_measurement_fails_the_check_with_both_named() {
    let run = Run::new("xc");
    let good = good_results(&spec());
    let (rc, out) = run.check(&good, "# nothing listed\n");
    assert_eq!(rc, 0, "{out}");
    assert!(out.contains("XCHECK ok   idd at typ") && out.contains("XCHECK NONE supply"), "{out}");
    // the supply current printed at half its value: inside the limit, so only the cross-check sees it
    let mut half = good.clone();
    let r = half.iter_mut().find(|r| r.bench == "op" && r.key == "idd_ua" && r.corner == "typ").unwrap();
    let v = r.value.unwrap();
    r.value = Some(v / 2.0);
    let (rc, out) = run.check(&half, "# nothing listed\n");
    assert_eq!(rc, 1, "{out}");
    assert!(out.contains("XCHECK FAIL idd at typ") && out.contains("CROSS-CHECK FAILED") && !out.contains("NEW FAIL"), "{out}");
    // the cross-check benches did not run: every paired row fails as lacking its second figure
    let none: Vec<Record> = good.iter().filter(|r| !r.bench.starts_with("xcheck_")).cloned().collect();
    let (rc, out) = run.check(&none, "# nothing listed\n");
    assert_eq!(rc, 1, "{out}");
    assert!(out.contains("XCHECK FAIL gain_7p2 at typ") && out.contains("no second measurement"), "{out}");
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
