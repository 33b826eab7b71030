//! The CLI refuses a bad parameter set with file, field and reason, and writes no view at all.
use std::process::Command;

#[test]
fn bad_design_writes_nothing_and_names_the_field() {
    let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let good = std::fs::read_to_string(root.join("designs/rf_div.toml")).unwrap();
    let tmp = std::env::temp_dir().join(format!("cf-cli-{}", std::process::id()));
    std::fs::create_dir_all(&tmp).unwrap();
    // valid for sky130, invalid for sg13g2 (the second kit): the first kit's netlist must not be written either
    let i = good.find("[sg13g2.param]").unwrap();
    let bad = format!("{}{}", &good[..i], good[i..].replacen("r1_units = ", "r1_units = 0.5 + ", 0).replacen("r1_units", "r1_units_typo", 1));
    let f = tmp.join("bad.toml");
    std::fs::write(&f, bad).unwrap();
    let out = Command::new(env!("CARGO_BIN_EXE_ciliafront"))
        .args(["netlist", "--kit", "all", "--design", f.to_str().unwrap(), "--out", tmp.join("build").to_str().unwrap()])
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&out.stderr);
    assert_eq!(out.status.code(), Some(2), "{err}");
    assert!(err.contains("bad.toml") && err.contains("sg13g2.param"), "error must name file and field: {err}");
    assert!(!tmp.join("build").exists(), "a refused design must leave no view behind");
    std::fs::remove_dir_all(&tmp).unwrap();
}
