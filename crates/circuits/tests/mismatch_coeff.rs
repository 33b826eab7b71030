//! The kits' pair mismatch coefficients (`Kit::pair_avt_mv_um`, the floor the offset row's Monte Carlo spread is held
//! against) agree with the kits' own mismatch sections: sigma of the Vgs difference of two diode-connected devices,
//! W 10 L 2 um at 1 uA, over a fixed-seed Monte Carlo in ngspice.
use ciliafront_circuits::netlist::{device_card, Device};
use ciliafront_kits::KitId;
use std::process::Command;

/// Samples per device kind, and the agreement asked: the sigma of a 60-sample estimate is ~9 % of sigma.
const RUNS: usize = 60;
const TOL: f64 = 0.25;

#[test]
fn pair_mismatch_matches_the_kit_models() {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    for id in KitId::ALL {
        let kit = id.kit();
        for (kind, avt) in kit.pair_avt_mv_um {
            let dir = std::env::temp_dir().join(format!("cf_avt_{}_{}_{}", id.name(), kind.name(), std::process::id()));
            std::fs::create_dir_all(&dir).unwrap();
            std::fs::write(dir.join(".spiceinit"), kit.spiceinit(&root)).unwrap();
            let typ = kit.corner("typ").unwrap();
            // n-channel: source and body at ground, current into the diode; p-channel: at vdd, current out of it
            let (rail, i1, i2) = if kind.is_pmos() { ("vdd", "I1 g1 0 1u", "I2 g2 0 1u") } else { ("0", "I1 0 g1 1u", "I2 0 g2 1u") };
            let dev = |n: &str, g: &str| Device { name: n.into(), kind: *kind, w_nm: 10_000, l_nm: 2000, nf: 1, m: 1, nets: vec![g.into(), g.into(), rail.into(), rail.into()] };
            let deck = format!(
                "* pair mismatch\n{}Vdd vdd 0 1.2\n{i1}\n{i2}\n{}\n{}\n.control\nsetseed 11\nmc_source\nlet runs = {RUNS}\nlet d = vector(runs)\nlet k = 0\n\
                 dowhile k < runs\n  op\n  let d[k] = (v(g1)-v(g2))*1e3\n  mc_source\n  let k = k + 1\nend\nlet mu = mean(d)\n\
                 let sd = sqrt(mean((d-mu)^2)*runs/(runs-1))\necho \"SIGMA $&sd\"\n.endc\n.end\n",
                kit.model_lines(&root, typ, true),
                device_card(kit, &dev("M1", "g1")),
                device_card(kit, &dev("M2", "g2")),
            );
            std::fs::write(dir.join("pair.cir"), deck).unwrap();
            let out = Command::new("ngspice").arg("-b").arg("pair.cir").current_dir(&dir).output().expect("ngspice on PATH");
            let text = String::from_utf8_lossy(&out.stdout);
            let sim: f64 = text.lines().find_map(|l| l.strip_prefix("SIGMA ").and_then(|v| v.trim().parse().ok())).unwrap_or_else(|| panic!("{id} {kind:?}: no sigma in\n{text}"));
            let want = kit.pair_sigma_mv(*kind, 20.0).unwrap();
            assert!((sim / want - 1.0).abs() < TOL, "{id} {kind:?}: A = {avt} mV um gives {want:.3} mV at 20 um^2, the kit's mismatch gives {sim:.3} mV");
            std::fs::remove_dir_all(&dir).ok();
        }
    }
}
