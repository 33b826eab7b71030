//! The kits' nominal resistor values (`Kit::res_ohm`, what `common.r1_ohm` is checked against) agree with the kit's
//! own model cards in ngspice at the typical corner, 27 C, for every resistor kind and the sizes our designs use.
use ciliafront_circuits::netlist::{device_card, Device};
use ciliafront_kits::{DevKind, KitId};
use std::process::Command;

/// (kind, w nm, l nm): the unit segments and single resistors of designs/*.toml, and narrow and wide extremes.
const SIZES: [(DevKind, i64, i64); 9] = [
    (DevKind::ResPrec, 1410, 7500),
    (DevKind::ResPrec, 1000, 7470),
    (DevKind::ResPrec, 1000, 233_000),
    (DevKind::ResPrec, 12_000, 7500),
    (DevKind::ResPrec, 700, 2000),
    (DevKind::ResHigh, 350, 136_000),
    (DevKind::ResHigh, 1000, 1500_000),
    (DevKind::ResHigh, 1000, 2000),
    (DevKind::ResHigh, 2850, 20_000),
];

/// Agreement asked of the nominal formula: a tenth of the 1 % within which `r1_ohm` must be realised.
const TOL: f64 = 1e-3;

#[test]
fn nominal_resistance_matches_the_kit_models() {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    for id in KitId::ALL {
        let kit = id.kit();
        let dir = std::env::temp_dir().join(format!("cf_res_model_{}_{}", id.name(), std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join(".spiceinit"), kit.spiceinit(&root)).unwrap();
        let typ = kit.corner("typ").unwrap();
        let mut deck = format!("* resistor values\n{}", kit.model_lines(&root, typ, false));
        let sizes: Vec<_> = SIZES.iter().filter(|(_, w, _)| *w >= kit.model(DevKind::ResPrec).unwrap().min_w_nm).collect();
        for (i, (kind, w, l)) in sizes.iter().enumerate() {
            let d = Device { name: format!("R{i}"), kind: *kind, w_nm: *w, l_nm: *l, nf: 1, m: 1, nets: vec![format!("a{i}"), "0".into(), "0".into()] };
            deck += &format!("{}\nV{i} a{i} 0 0.1\n", device_card(kit, &d));
        }
        deck += ".temp 27\n.control\nop\n";
        for i in 0..sizes.len() {
            deck += &format!("let r = -0.1/i(V{i})\necho \"RES {i} $&r\"\n");
        }
        deck += ".endc\n.end\n";
        std::fs::write(dir.join("res.cir"), deck).unwrap();
        let out = Command::new("ngspice").arg("-b").arg("res.cir").current_dir(&dir).output().expect("ngspice on PATH");
        let text = String::from_utf8_lossy(&out.stdout);
        for (i, (kind, w, l)) in sizes.iter().enumerate() {
            let sim: f64 = text
                .lines()
                .find_map(|ln| ln.strip_prefix(&format!("RES {i} ")).and_then(|v| v.trim().parse().ok()))
                .unwrap_or_else(|| panic!("{id}: no value for R{i} in\n{text}"));
            let nom = kit.res_ohm(*kind, *w, *l).unwrap();
            assert!((nom / sim - 1.0).abs() < TOL, "{id} {kind:?} {w}x{l} nm: formula {nom:.2} Ohm, ngspice {sim:.2} Ohm");
        }
        std::fs::remove_dir_all(&dir).ok();
    }
}
