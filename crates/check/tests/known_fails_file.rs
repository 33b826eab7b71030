//! The one list of figures not yet met (tests/cases/known-fails.txt) reads whole, and every line names a real kit,
//! design, row and corner with a tolerance within the rule: a typo cannot make a line that is never held.
use ciliafront_check::known_fails::{parse, tolerance};
use ciliafront_check::Spec;
use ciliafront_kits::KitId;
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn design_names() -> Vec<String> {
    let mut v = vec![];
    for e in std::fs::read_dir(root().join("designs")).unwrap() {
        let p = e.unwrap().path();
        if p.extension().is_some_and(|x| x == "toml") {
            let t: toml::Value = std::fs::read_to_string(&p).unwrap().parse().unwrap();
            v.push(t["design"]["name"].as_str().unwrap().to_string());
        }
    }
    v
}

#[test]
fn every_listed_line_names_a_real_row_and_keeps_the_rule() {
    let path = "tests/cases/known-fails.txt";
    let text = std::fs::read_to_string(root().join(path)).unwrap();
    let kf = parse(path, &text).unwrap_or_else(|e| panic!("{e}"));
    let spec = Spec::load(&root().join("spec/preamp.toml")).unwrap();
    let designs = design_names();
    assert!(!kf.rows.is_empty());
    for e in &kf.rows {
        let at = format!("{path}:{}", e.line);
        let kit = KitId::parse(&e.kit).unwrap_or_else(|| panic!("{at}: `{}` is not a kit", e.kit)).kit();
        // `<design>-pex`: the same design held on the netlist extracted from its layout (ciliafront --view pex)
        let design = e.design.strip_suffix("-pex").unwrap_or(&e.design).to_string();
        assert!(designs.contains(&design), "{at}: no design `{}` in designs/", e.design);
        let row = spec.row(&e.row).unwrap_or_else(|| panic!("{at}: no row `{}` in spec/preamp.toml", e.row));
        let mc = format!("{}+mc", kit.mc_corner);
        let corner_ok = kit.corner(&e.corner).is_some() || e.corner == mc;
        assert!(corner_ok, "{at}: `{}` is not a corner of {}", e.corner, e.kit);
        let rule = tolerance(&row.unit, e.measured);
        assert!(e.tol <= rule * (1.0 + 1e-9), "{at}: tol={} is looser than the rule's {rule} {}", e.tol, row.unit);
        // a listed figure fails its own limit: a line for a passing figure is a mistake
        let inside = row.min.is_none_or(|m| e.measured >= m) && row.max.is_none_or(|m| e.measured <= m);
        let range_row = row.bench == "corners";
        assert!(range_row || !inside, "{at}: measured={} is within the limit {}", e.measured, row.limit_text());
    }
    for u in &kf.unmet {
        let at = format!("{path}:{}", u.line);
        assert!(root().join("tests/cases/faults").join(format!("{}.toml", u.fault)).is_file(), "{at}: no planted fault `{}`", u.fault);
        assert!(spec.row(&u.row).is_some(), "{at}: no row `{}`", u.row);
    }
}

/// A planted fault must make a row fail that passes without it: a fault whose row is listed as failing already
/// proves nothing (tests/faults.sh fails on it too, after simulating; this finds it before).
#[test]
fn no_planted_fault_names_a_row_that_already_fails() {
    let path = "tests/cases/known-fails.txt";
    let kf = parse(path, &std::fs::read_to_string(root().join(path)).unwrap()).unwrap();
    let mut n = 0;
    for e in std::fs::read_dir(root().join("tests/cases/faults")).unwrap() {
        let p = e.unwrap().path();
        if p.extension().is_none_or(|x| x != "toml") {
            continue;
        }
        let text = std::fs::read_to_string(&p).unwrap();
        let get = |k: &str| text.lines().find_map(|l| l.strip_prefix(&format!("#@ {k} = "))).unwrap_or_else(|| panic!("{}: no `#@ {k}`", p.display())).to_string();
        let design: toml::Value = std::fs::read_to_string(root().join(get("design"))).unwrap().parse().unwrap();
        let dname = design["design"]["name"].as_str().unwrap().to_string();
        let (kit, row, corner) = (get("kit"), get("fails"), get("corner"));
        let listed = kf.rows.iter().find(|e| e.kit == kit && e.design == dname && e.row == row && e.corner == corner);
        assert!(listed.is_none(), "{}: {kit} {dname} {row} {corner} already fails ({path}:{}): the fault proves nothing", p.display(), listed.unwrap().line);
        n += 1;
    }
    assert!(n >= 2, "planted faults found: {n}");
}
