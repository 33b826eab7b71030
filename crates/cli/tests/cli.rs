//! The CLI refuses a bad parameter set with file, field and reason, and writes no view at all; the hostile files of
//! tests/cases/bad/ are each refused that way by `netlist` and by `sim`.
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn tmp(tag: &str) -> PathBuf {
    let t = std::env::temp_dir().join(format!("cf-cli-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&t);
    std::fs::create_dir_all(&t).unwrap();
    t
}

fn cli(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_ciliafront")).current_dir(root()).args(args).output().unwrap()
}

/// Valid for sky130, refused only while building sg13g2 (the second kit): the first kit's netlist must not be
/// written either.
#[test]
fn bad_design_writes_nothing_and_names_the_field() {
    let good = std::fs::read_to_string(root().join("designs/rf_div.toml")).unwrap();
    let i = good.find("[sg13g2.param]").unwrap();
    let (head, tail) = good.split_at(i);
    assert!(tail.contains("r1_units = 5\n"), "rf_div's sg13g2 section sets r1_units = 5");
    // 7 units of R1: R2 of gain 3.6 would be 25.2 units, found only when the sg13g2 gain network is built
    let cases = [
        (tail.replacen("r1_units = 5\n", "r1_units = 7\n", 1), "sg13g2.param.r1_units", "whole units"),
        (tail.replacen("r1_units = 5\n", "r1_units = 5\nr1_units_typo = 5\n", 1), "sg13g2.param.r1_units_typo", "not used by the circuit"),
    ];
    for (n, (bad_tail, field, reason)) in cases.into_iter().enumerate() {
        assert_ne!(bad_tail, tail, "case {n}: the edit must change the file");
        let t = tmp(&format!("bad{n}"));
        let f = t.join("bad.toml");
        std::fs::write(&f, format!("{head}{bad_tail}")).unwrap();
        let out = cli(&["netlist", "--kit", "all", "--design", f.to_str().unwrap(), "--out", t.join("build").to_str().unwrap()]);
        let err = String::from_utf8_lossy(&out.stderr);
        assert_eq!(out.status.code(), Some(2), "{err}");
        assert!(err.contains("bad.toml") && err.contains(field) && err.contains(reason), "error must name file, field and reason: {err}");
        assert!(!t.join("build").exists(), "a refused design must leave no view behind");
        std::fs::remove_dir_all(&t).unwrap();
    }
}

/// Every hostile file is refused by `netlist` and `sim` with exit 2, an error naming the file, the field and the
/// reason its `#@ field` / `#@ reason` lines give, no panic, and nothing written under --out.
#[test]
fn every_hostile_file_is_refused_cleanly() {
    let dir = root().join("tests/cases/bad");
    let mut files: Vec<PathBuf> = std::fs::read_dir(&dir).unwrap().map(|e| e.unwrap().path()).filter(|p| p.extension().is_some_and(|x| x == "toml")).collect();
    files.sort();
    assert!(files.len() >= 30, "tests/cases/bad holds {} files", files.len());
    let mut failures = vec![];
    for f in &files {
        let text = std::fs::read_to_string(f).unwrap();
        let get = |k: &str| text.lines().find_map(|l| l.strip_prefix(&format!("#@ {k} = "))).map(str::to_string).unwrap_or_else(|| panic!("{}: no `#@ {k} = ` line", f.display()));
        let (field, reason) = (get("field"), get("reason"));
        let rel = format!("tests/cases/bad/{}", f.file_name().unwrap().to_str().unwrap());
        for cmd in ["netlist", "sim"] {
            let t = tmp("hostile");
            let out_dir = t.join("out");
            let mut args = vec![cmd, "--kit", "all", "--design", "designs/rf_div.toml", "--overlay", &rel, "--out", out_dir.to_str().unwrap()];
            if cmd == "sim" {
                args.extend(["--short", "--corner", "typ", "--jobs", "1"]);
            }
            let out = cli(&args);
            let err = String::from_utf8_lossy(&out.stderr).to_string();
            let want = format!("field `{field}`");
            let ok = out.status.code() == Some(2) && err.starts_with("error: ") && err.contains(&rel) && err.contains(&want) && err.contains(&reason) && !err.contains("panicked") && !out_dir.exists();
            if !ok {
                failures.push(format!("{rel} ({cmd}): exit {:?}, wrote {}, stderr: {err}", out.status.code(), out_dir.exists()));
            }
            let _ = std::fs::remove_dir_all(&t);
        }
    }
    assert!(failures.is_empty(), "hostile files not refused cleanly:\n{}", failures.join("\n"));
}

/// `sim` checks its whole plan before writing: a table row at a gain the design lacks stops the run with nothing
/// written (no netlist of either kit).
#[test]
fn sim_writes_nothing_before_the_plan_is_valid() {
    let t = tmp("plan");
    let spec = std::fs::read_to_string(root().join("spec/preamp.toml")).unwrap();
    let i = spec.find("id = \"thd\"").unwrap();
    let j = i + spec[i..].find("gain = 7.2").unwrap();
    let bad = format!("{}gain = 5.0{}", &spec[..j], &spec[j + "gain = 7.2".len()..]);
    std::fs::write(t.join("spec.toml"), bad).unwrap();
    let out_dir = t.join("out");
    let out = cli(&["sim", "--short", "--corner", "typ", "--jobs", "1", "--kit", "all", "--design", "designs/rf_div.toml", "--spec", t.join("spec.toml").to_str().unwrap(), "--out", out_dir.to_str().unwrap()]);
    let err = String::from_utf8_lossy(&out.stderr);
    assert_eq!(out.status.code(), Some(2), "{err}");
    assert!(err.contains("spec.toml") && err.contains("row `thd`") && err.contains("gain 5"), "{err}");
    assert!(!out_dir.exists(), "nothing may be written before the plan is valid");
    std::fs::remove_dir_all(&t).unwrap();
}

/// Arguments that name folders or runs are held to names too: no path out of --out, no unknown corner or bench.
#[test]
fn arguments_cannot_leave_out_or_name_what_does_not_exist() {
    for (args, what) in [
        (vec!["sim", "--tag", "../../x"], "--tag"),
        (vec!["sim", "--corner", "typ,slwo"], "--corner"),
        (vec!["sim", "--bench", "../../etc/x"], "--bench"),
        (vec!["sim", "--jobs", "0"], "--jobs"),
        (vec!["check", "--datasheet", "/tmp/cf-elsewhere.md"], "--datasheet"),
        (vec!["check", "--datasheet", "OUT/../../x.md"], "--datasheet"),
    ] {
        let t = tmp("args");
        let o = t.join("out");
        let o_s = o.to_str().unwrap().to_string();
        let mut a: Vec<String> = args.iter().map(|x| x.replace("OUT", &o_s)).collect();
        a.extend(["--design", "designs/rf_div.toml", "--out", &o_s].map(String::from));
        let a: Vec<&str> = a.iter().map(String::as_str).collect();
        let out = cli(&a);
        let err = String::from_utf8_lossy(&out.stderr);
        assert_eq!(out.status.code(), Some(2), "{what}: {err}");
        assert!(err.contains(what), "{what}: {err}");
        assert!(!o.exists());
        std::fs::remove_dir_all(&t).unwrap();
    }
}
