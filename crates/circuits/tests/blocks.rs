//! Electrical facts of the generated netlists, and the parameter-set validator's errors.
use ciliafront_circuits::{blocks, Design};
use ciliafront_kits::{DevKind, KitId};
use std::collections::HashMap;
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn designs() -> Vec<PathBuf> {
    let mut v: Vec<PathBuf> = std::fs::read_dir(root().join("designs")).unwrap().map(|e| e.unwrap().path()).filter(|p| p.extension().map(|e| e == "toml").unwrap_or(false)).collect();
    v.sort();
    assert!(!v.is_empty(), "no designs/*.toml");
    v
}

/// Sum of resistor unit segments on the path between two nets of a string (segments are in series by construction).
fn units_between(sub: &ciliafront_circuits::Subckt, from: &str, to: &str) -> Option<u32> {
    let mut adj: HashMap<&str, Vec<&str>> = HashMap::new();
    for d in sub.devices.iter().filter(|d| matches!(d.kind, DevKind::ResPrec | DevKind::ResHigh)) {
        adj.entry(&d.nets[0]).or_default().push(&d.nets[1]);
        adj.entry(&d.nets[1]).or_default().push(&d.nets[0]);
    }
    // breadth-first: shortest path in segments
    let mut seen = HashMap::from([(from, 0u32)]);
    let mut q = std::collections::VecDeque::from([from]);
    while let Some(n) = q.pop_front() {
        if n == to {
            return seen.get(n).copied();
        }
        for &m in adj.get(n).into_iter().flatten() {
            if !seen.contains_key(m) {
                seen.insert(m, seen[n] + 1);
                q.push_back(m);
            }
        }
    }
    None
}

#[test]
fn r2_over_r1_is_each_gain_exactly_on_both_sides() {
    for p in designs() {
        let d = Design::load(&p, &[]).unwrap();
        if d.preamp != ciliafront_circuits::design::Preamp::Rf {
            continue;
        }
        for k in KitId::ALL {
            let lib = blocks::build(&d, k).unwrap();
            let pre = lib.cell("cf_preamp_rf").unwrap();
            for (side, src, x) in [("a", "in", "xa"), ("b", "vref", "xb")] {
                let r1 = units_between(pre, src, x).expect("R1 path");
                for (i, g) in d.gains.iter().enumerate() {
                    let r2 = units_between(pre, x, &format!("t{side}{i}")).expect("R2 path");
                    assert!((r2 as f64 / r1 as f64 - g).abs() < 1e-9, "{k} side {side}: R2/R1 = {r2}/{r1}, gain {g}");
                }
                // every unit of one side has one size (matching)
                let sizes: std::collections::BTreeSet<_> = pre.devices.iter().filter(|d| d.name.starts_with(&format!("R1{}", side.to_uppercase())) || d.name.starts_with(&format!("R2{}", side.to_uppercase()))).map(|d| (d.w_nm, d.l_nm)).collect();
                assert_eq!(sizes.len(), 1, "{k} side {side}: unit segments differ: {sizes:?}");
            }
        }
    }
}

#[test]
fn every_design_builds_on_both_kits_with_only_kit_devices() {
    for p in designs() {
        let d = Design::load(&p, &[]).unwrap();
        for k in KitId::ALL {
            let lib = blocks::build(&d, k).unwrap();
            let text = lib.to_spice(k.kit(), "t");
            let top = lib.cell(&format!("cf_top_{}", d.name)).expect("top cell");
            assert_eq!(top.pins, blocks::TOP_PINS.map(String::from).to_vec());
            // no behavioural or ideal element: every card is an X-card of a kit model or of our own subcircuit
            for line in text.lines().filter(|l| !l.starts_with('*') && !l.starts_with('.') && !l.trim().is_empty()) {
                assert!(line.starts_with('X'), "{k}: non-device card `{line}`");
            }
        }
    }
}

#[test]
fn bad_parameter_sets_name_file_field_and_reason() {
    let good = std::fs::read_to_string(root().join("designs/rf_div.toml")).unwrap();
    let cases = [
        ("design.preamp", good.replacen("preamp = \"rf\"", "preamp = \"opamp\"", 1)),
        ("common.gains", good.replacen("gains = [3.6, 7.2, 14.4, 28.8]", "gains = [3.6, 7.2]", 1)),
        ("w", good.replacen("w = 1.41", "w = 1.413", 1)),
    ];
    for (field, text) in cases {
        let e = Design::parse_str("tests/cases/bad.toml", &text).err().unwrap_or_else(|| panic!("{field}: accepted"));
        assert_eq!(e.file, "tests/cases/bad.toml");
        assert!(e.field.contains(field), "{field}: error names `{}`: {e}", e.field);
        assert!(!e.reason.is_empty());
    }
    // a device below the kit's minimum length: the first MOS role of the sky130 table given L = 0.1 um
    let i = good.find("[sky130.dev]").unwrap();
    let j = i + good[i..].find("\"ota.in\" = ").unwrap();
    let end = j + good[j..].find('\n').unwrap();
    let text = format!("{}\"ota.in\" = {{ kind = \"nmos_lvt\", w = 10, l = 0.1 }}{}", &good[..j], &good[end..]);
    let e = Design::parse_str("x.toml", &text).unwrap_err();
    assert!(e.field.contains("ota.in") && e.field.ends_with(".l") && e.reason.contains("minimum"), "{e}");
}

/// `common.r1_ohm` is the R1 the kit sections draw (within 1 %), or the file is refused naming it: never accepted and
/// ignored. The rf preamp needs it; the CFIA, which has no R1, refuses it.
#[test]
fn r1_is_what_the_kit_sections_draw() {
    use ciliafront_circuits::blocks::{build, input_ohm};
    use ciliafront_kits::KitId;
    let good = std::fs::read_to_string(root().join("designs/rf_div.toml")).unwrap();
    let d = Design::parse_str("rf.toml", &good).unwrap();
    for kit in KitId::ALL {
        let lib = build(&d, kit).unwrap();
        // five units of ~2 kOhm: 10.03 kOhm on SKY130, 9.95 kOhm on SG13G2
        let r = input_ohm(&lib, kit).unwrap();
        assert!((r / 10_000.0 - 1.0).abs() < 0.01, "{kit}: R1 {r}");
    }
    for (v, ok) in [("10040.0", true), ("9960.0", true), ("10110.0", false), ("9860.0", false), ("10200.0", false), ("20000.0", false), ("5.0", false), ("1e6", false)] {
        let d = Design::parse_str("rf.toml", &good.replacen("r1_ohm = 10000.0", &format!("r1_ohm = {v}"), 1)).unwrap();
        let res: Vec<_> = KitId::ALL.iter().map(|k| build(&d, *k)).collect();
        if ok {
            assert!(res.iter().all(|r| r.is_ok()), "{v}: refused");
        } else {
            let e = res.into_iter().find_map(|r| r.err()).unwrap_or_else(|| panic!("{v}: accepted"));
            assert_eq!(e.field, "common.r1_ohm", "{v}: {e}");
        }
    }
    // twice the units on SKY130 realise 20 kOhm there (SG13G2 still draws 10 kOhm and refuses)
    let two = good.replacen("r1_ohm = 10000.0", "r1_ohm = 20000.0", 1).replacen("r1_units = 5\nr2_tapped = 1", "r1_units = 10\nr2_tapped = 1", 1);
    let d = Design::parse_str("rf.toml", &two).unwrap();
    let r = input_ohm(&build(&d, KitId::Sky130).unwrap(), KitId::Sky130).unwrap();
    assert!((r / 20_000.0 - 1.0).abs() < 0.01, "{r}");
    assert_eq!(build(&d, KitId::Sg13g2).unwrap_err().field, "common.r1_ohm");
    // missing for rf, refused for cfia
    let e = Design::parse_str("rf.toml", &good.replacen("r1_ohm = 10000.0\n", "", 1)).unwrap_err();
    assert!(e.field == "common.r1_ohm" && e.reason.contains("missing"), "{e}");
    let cfia = std::fs::read_to_string(root().join("designs/cfia_div.toml")).unwrap();
    let e = Design::parse_str("cfia.toml", &cfia.replacen("[common]", "[common]\nr1_ohm = 10000.0", 1)).unwrap_err();
    assert!(e.field == "common.r1_ohm" && e.reason.contains("no R1"), "{e}");
    // the CFIA's input resistance is its bias string to vref (megaohms), not an R1
    let d = Design::parse_str("cfia.toml", &cfia).unwrap();
    assert!(input_ohm(&build(&d, KitId::Sky130).unwrap(), KitId::Sky130).unwrap() > 1e6);
}

#[test]
fn unused_roles_are_refused() {
    let good = std::fs::read_to_string(root().join("designs/rf_div.toml")).unwrap();
    let text = good.replacen("[sky130.dev]", "[sky130.dev]\n\"ota.typo\" = { kind = \"nmos\", w = 1, l = 1 }", 1);
    let d = Design::parse_str("x.toml", &text).unwrap();
    let e = blocks::build(&d, KitId::Sky130).unwrap_err();
    assert!(e.field.contains("ota.typo") && e.reason.contains("not used"), "{e}");
}

#[test]
fn drawn_area_sums_each_device_once() {
    // the output capacitors of the top: two `top.cout` MIMs of W x L x m as the parameter set gives them
    let d = Design::load(&root().join("designs/rf_div.toml"), &[]).unwrap();
    let lib = blocks::build(&d, KitId::Sky130).unwrap();
    let top = lib.areas().into_iter().find(|a| a.0 == "cf_top_rf_div").expect("top has devices");
    let cout = lib.cell("cf_top_rf_div").unwrap().device("COP").unwrap();
    let one = cout.w_nm as f64 / 1e3 * cout.l_nm as f64 / 1e3 * cout.m as f64;
    assert!((top.3 - 2.0 * one).abs() < 1e-6, "top MIM area {} against 2 x {one}", top.3);
    assert_eq!((top.1, top.2), (0.0, 0.0), "the top holds only the output capacitors");
}

/// The SG13G2 reference of rf_div (`ext`): a follower whose only compensation is the board capacitor, a self-cascoded
/// mirror, and a power-up precharge switched at both rails by thick-oxide devices on the squared en/enb.
#[test]
fn ext_reference_is_a_follower_with_no_capacitor_on_chip() {
    let d = Design::load(&root().join("designs/rf_div.toml"), &[]).unwrap();
    let lib = blocks::build(&d, KitId::Sg13g2).unwrap();
    let r = lib.cell("cf_ref_div").unwrap();
    assert!(r.devices.iter().all(|x| x.kind != DevKind::Mim), "the ext reference has an on-chip capacitor");
    // the output-side device's gate is vref (negative feedback), the diode side takes the divider
    assert_eq!(r.device("MB2").unwrap().nets[..2], ["vref".to_string(), "vref".to_string()]);
    assert_eq!(r.device("MB1").unwrap().nets[1], "vd");
    // self-cascode: both branches' drain-side devices share the diode gate, and the output one drives vref
    assert_eq!(r.device("MB3C").unwrap().nets[..2], ["bx".to_string(), "bx".to_string()]);
    assert_eq!(r.device("MB4C").unwrap().nets[..3], ["vref".to_string(), "bx".to_string(), "xc4".to_string()]);
    // precharge: thick-oxide PMOS at vdd on enb, thick-oxide NMOS at vss on en
    let (p, n) = (r.device("MSP").unwrap(), r.device("MSN").unwrap());
    assert_eq!((p.kind, p.nets[1].as_str(), p.nets[2].as_str()), (DevKind::PmosHv, "enb", "vdd"));
    assert_eq!((n.kind, n.nets[1].as_str(), n.nets[2].as_str()), (DevKind::NmosHv, "en", "vss"));
    // en is squared by two more inverter stages after the timer's first (so en and enb switch within ns)
    let b = lib.cell("cf_bias").unwrap();
    assert_eq!(b.device("MI1N").unwrap().nets[..2], ["e1".to_string(), "por".to_string()]);
    assert_eq!(b.device("MQ2N").unwrap().nets[..2], ["en".to_string(), "e2".to_string()]);
    // divider arms and precharge arms of one size each (the ratio is the matching)
    let size = |n: &str| r.device(n).map(|x| (x.w_nm, x.l_nm)).unwrap();
    assert_eq!(size("RD1"), size("RD2"));
    assert_eq!(size("RB1"), size("RB2"));
    // SKY130 of the same file keeps the pseudo-resistor reference
    let s = blocks::build(&d, KitId::Sky130).unwrap();
    assert!(s.cell("cf_ref_div").unwrap().device("MPR").is_some());
}

/// A thick-oxide device asked of a kit that has none here is a parameter error naming the field.
#[test]
fn thick_oxide_on_sky130_is_refused() {
    let good = std::fs::read_to_string(root().join("designs/rf_div.toml")).unwrap();
    let text = good.replacen(r#""ref.pseudo" = { kind = "pmos_lvt""#, r#""ref.pseudo" = { kind = "pmos_hv""#, 1);
    assert_ne!(text, good);
    let e = Design::parse_str("x.toml", &text).unwrap_err();
    assert!(e.field.contains("ref.pseudo") && e.reason.contains("pmos_hv"), "{e}");
}

#[test]
fn ext_reference_without_its_board_capacitor_is_refused() {
    let good = std::fs::read_to_string(root().join("designs/rf_div.toml")).unwrap();
    let text = good.replacen("ext_cref_nf = 2200.0", "ext_cref_nf = 0.0", 1);
    let d = Design::parse_str("x.toml", &text).unwrap();
    let e = blocks::build(&d, KitId::Sg13g2).unwrap_err();
    assert!(e.field.contains("ext_cref_nf") && e.reason.contains("external capacitor"), "{e}");
}

/// The start-up bench watches the enables that hold something: the shared `en` of rf_div, the CFIA's own timer inside
/// its preamp; a timer whose `en` no other block takes (SKY130 cfia_div's reference timer) is not watched.
#[test]
fn powerup_enables_are_the_ones_that_hold_a_switch() {
    let rf = Design::load(&root().join("designs/rf_div.toml"), &[]).unwrap();
    for k in [KitId::Sky130, KitId::Sg13g2] {
        let lib = blocks::build(&rf, k).unwrap();
        assert_eq!(blocks::powerup_enables(&lib, "cf_top_rf_div"), ["en"], "{k:?}");
    }
    let cf = Design::load(&root().join("designs/cfia_div.toml"), &[]).unwrap();
    let lib = blocks::build(&cf, KitId::Sky130).unwrap();
    let top = lib.cell("cf_top_cfia_div").unwrap();
    // the reference makes en, and no other block takes it
    assert_eq!(top.instances.iter().filter(|i| i.nets.iter().any(|n| n == "en")).count(), 1);
    assert_eq!(blocks::powerup_enables(&lib, "cf_top_cfia_div"), ["xpre.en"]);
    // SG13G2: the bias timer's en holds the reference's precharge, and the CFIA keeps its own
    let lib = blocks::build(&cf, KitId::Sg13g2).unwrap();
    assert_eq!(blocks::powerup_enables(&lib, "cf_top_cfia_div"), ["en", "xpre.en"]);
}

/// A tapped R2 string (rf_div's SKY130 section) needs the gains rising from g0 to g3: any other order is refused on
/// `common.gains` with the kit parameter that makes it so, never as a unit count of R1; one leg per gain (SG13G2)
/// takes any order and keeps each select line on its own gain.
#[test]
fn gain_order_is_refused_on_the_gains_where_the_string_is_tapped() {
    use ciliafront_circuits::blocks::build;
    use ciliafront_kits::KitId;
    let good = std::fs::read_to_string(root().join("designs/rf_div.toml")).unwrap();
    assert!(good.contains("gains = [3.6, 7.2, 14.4, 28.8]") && good.contains("r1_units = 5\nr2_tapped = 1"));
    for order in ["[3.6, 14.4, 7.2, 28.8]", "[28.8, 14.4, 7.2, 3.6]", "[7.2, 3.6, 14.4, 28.8]", "[3.6, 7.2, 28.8, 14.4]"] {
        let d = Design::parse_str("rf.toml", &good.replacen("[3.6, 7.2, 14.4, 28.8]", order, 1)).unwrap();
        let e = build(&d, KitId::Sky130).unwrap_err();
        assert_eq!(e.field, "common.gains", "{order}: {e}");
        assert!(e.reason.contains("sky130.param.r2_tapped = 1") && e.reason.contains("rise strictly"), "{order}: {e}");
        // legs: accepted, and each select line's leg is R1 units x its own gain
        let lib = build(&d, KitId::Sg13g2).unwrap_or_else(|e| panic!("{order}: legs refused: {e}"));
        let pre = lib.cell("cf_preamp_rf").expect("preamp cell");
        for (i, g) in d.gains.iter().enumerate() {
            let n = pre.devices.iter().filter(|x| x.name.starts_with(&format!("R2A{i}"))).count();
            assert_eq!(n, (g * 5.0).round() as usize, "{order}: leg of g{i} = {g}");
        }
    }
    // in order, but two taps closer than one unit segment: the step is named, on r1_units, not as a negative R2
    let d = Design::parse_str("rf.toml", &good.replacen("[3.6, 7.2, 14.4, 28.8]", "[3.6, 3.7, 14.4, 28.8]", 1)).unwrap();
    let e = build(&d, KitId::Sky130).unwrap_err();
    assert!(e.field == "sky130.param.r1_units" && e.reason.contains("step from gain 3.6's tap is 0.500 units"), "{e}");
}
