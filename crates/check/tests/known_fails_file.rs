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

const PVT_POINTS: &str = "tests/cases/pvt-points.txt";

/// CI's PVT points name real kits, designs, grid points and benches (a typo would be a point that never runs).
#[test]
fn every_pvt_point_names_a_real_point_and_bench() {
    let text = std::fs::read_to_string(root().join(PVT_POINTS)).unwrap();
    let points = ciliafront_check::ci_points::parse(PVT_POINTS, &text).unwrap_or_else(|e| panic!("{e}"));
    let designs = design_names();
    for p in &points {
        let at = format!("{PVT_POINTS}:{}", p.line);
        let kit = KitId::parse(&p.kit).unwrap_or_else(|| panic!("{at}: `{}` is not a kit", p.kit)).kit();
        assert!(designs.contains(&p.design), "{at}: no design `{}`", p.design);
        assert!(kit.pvt().iter().any(|c| c.name == p.base()), "{at}: `{}` is not a PVT point of {}", p.base(), p.kit);
        assert!(p.benches.iter().any(|b| b == "startup"), "{at}: no start-up (the other benches' operating-point guess)");
        for b in &p.benches {
            assert!(root().join("benches").join(format!("{b}.spice")).is_file(), "{at}: no bench `{b}`");
        }
    }
}

#[test]
fn every_listed_line_names_a_real_row_and_keeps_the_rule() {
    let path = "tests/cases/known-fails.txt";
    let text = std::fs::read_to_string(root().join(path)).unwrap();
    let kf = parse(path, &text).unwrap_or_else(|e| panic!("{e}"));
    let spec = Spec::load(&root().join("spec/preamp.toml")).unwrap();
    let designs = design_names();
    let points = ciliafront_check::ci_points::parse(PVT_POINTS, &std::fs::read_to_string(root().join(PVT_POINTS)).unwrap()).unwrap_or_else(|e| panic!("{e}"));
    assert!(!kf.rows.is_empty());
    for e in &kf.rows {
        let at = format!("{path}:{}", e.line);
        let kit = KitId::parse(&e.kit).unwrap_or_else(|| panic!("{at}: `{}` is not a kit", e.kit)).kit();
        // `<design>-pex`: the same design held on the netlist extracted from its layout (ciliafront --view pex)
        let design = e.design.strip_suffix("-pex").unwrap_or(&e.design).to_string();
        assert!(designs.contains(&design), "{at}: no design `{}` in designs/", e.design);
        let row = spec.row(&e.row).unwrap_or_else(|| panic!("{at}: no row `{}` in spec/preamp.toml", e.row));
        let mc = format!("{}+mc", kit.mc_corner);
        // a PVT point is held only where CI's list runs it (tests/cases/pvt-points.txt), for that kit and design
        let on_list = points.iter().any(|p| p.kit == e.kit && p.design == e.design && p.point == e.corner && kit.any_corner(p.base()).is_some());
        let corner_ok = kit.corner(&e.corner).is_some() || e.corner == mc || on_list;
        assert!(corner_ok, "{at}: `{}` is not a corner of {} nor a point of {} for {} {}", e.corner, e.kit, PVT_POINTS, e.kit, e.design);
        if on_list {
            let p = points.iter().find(|p| p.kit == e.kit && p.design == e.design && p.point == e.corner).unwrap();
            let by_op = p.benches.iter().any(|b| b == "op") && ciliafront_check::mc::MC_BENCHES.contains(&row.bench.as_str());
            assert!(p.benches.contains(&row.bench) || by_op, "{at}: {PVT_POINTS}:{} does not run bench `{}` of row `{}` at {}", p.line, row.bench, e.row, e.corner);
        }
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
