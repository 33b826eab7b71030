//! The antenna pass (crates/circuits/src/antenna.rs): which nets get a protection diode, how large, and its cards.
use ciliafront_circuits::netlist::{card, Form};
use ciliafront_circuits::{antenna, blocks, Design, Device, Library, Subckt};
use ciliafront_kits::{DevKind, KitId};
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn dev(name: &str, kind: DevKind, w_nm: i64, l_nm: i64, m: u32, nets: &[&str]) -> Device {
    Device { name: name.into(), kind, w_nm, l_nm, nf: 1, m, nets: nets.iter().map(|s| s.to_string()).collect() }
}

/// A top holding one inverter whose gate net `x` carries a MIM plate (`m` units of w x w um) and, optionally, the drain
/// of a current source `w_src` nm wide.
fn timer(w_um: i64, m: u32, w_src: Option<i64>) -> Library {
    let mut t = Subckt::new("cf_top_t", &["vdd", "vss", "y"]);
    // 2 um^2 + 1 um^2 of gate
    t.devices.push(dev("MN", DevKind::Nmos, 2000, 1000, 1, &["y", "x", "vss", "vss"]));
    t.devices.push(dev("MP", DevKind::Pmos, 2000, 500, 1, &["y", "x", "vdd", "vdd"]));
    t.devices.push(dev("C1", DevKind::Mim, w_um * 1000, w_um * 1000, m, &["x", "vss"]));
    if let Some(w) = w_src {
        t.devices.push(dev("MS", DevKind::Pmos, w, 2000, 1, &["x", "vss", "vdd", "vdd"]));
    }
    let mut lib = Library::default();
    lib.add(t);
    lib
}

fn diodes(lib: &Library) -> Vec<Device> {
    lib.cells.iter().flat_map(|c| c.devices.iter().filter(|d| d.kind == DevKind::Diode).cloned()).collect()
}

/// rf_div's and cfia_div's timers are sized so that their MIM plates keep within half the kit's ratio over the gates
/// they drive: they carry no protection diode. rf_bgr keeps its old timer sizes (its bandgap's DC bench jumps
/// between DC states with either fix, docs/reports/bgr.md) and carries one per kit. With rf_div's timer inverters
/// back at their old sizes the same description gets one on the timer net (the pass still finds it).
#[test]
fn the_designs_need_no_diode_and_their_old_timer_sizes_would() {
    for (name, want) in [("rf_div", 0), ("cfia_div", 0), ("rf_bgr", 1)] {
        let d = Design::load(&root().join(format!("designs/{name}.toml")), &[]).unwrap();
        for k in KitId::ALL {
            let lib = blocks::build(&d, k).unwrap();
            assert_eq!(diodes(&lib).len(), want, "{name} {k}: {:?}", diodes(&lib));
        }
    }
    let text = std::fs::read_to_string(root().join("designs/rf_div.toml")).unwrap();
    let old = text
        .replace(r#""por.inv1p" = { kind = "pmos_hv", w = 16, l = 4, nf = 1, m = 1 }"#, r#""por.inv1p" = { kind = "pmos", w = 4, l = 0.13, nf = 1, m = 1 }"#)
        .replace(r#""por.inv1n" = { kind = "nmos_hv", w = 1.5, l = 4, nf = 1, m = 1 }"#, r#""por.inv1n" = { kind = "nmos", w = 2, l = 0.13, nf = 1, m = 1 }"#)
        .replace(r#""ref.por_invn" = { kind = "nmos_lvt", w = 4, l = 0.6, nf = 1, m = 1 }"#, r#""ref.por_invn" = { kind = "nmos_lvt", w = 1, l = 0.15, nf = 1, m = 1 }"#)
        .replace(r#""ref.por_invp" = { kind = "pmos_lvt", w = 24, l = 0.6, nf = 1, m = 1 }"#, r#""ref.por_invp" = { kind = "pmos_lvt", w = 1, l = 0.35, nf = 1, m = 1 }"#);
    assert_ne!(old, text, "designs/rf_div.toml no longer holds the timer sizes this test replaces");
    let d = Design::parse_str("old.toml", &old).unwrap();
    for (k, cell, net) in [(KitId::Sg13g2, "cf_bias", "por"), (KitId::Sky130, "cf_ref_div", "pc")] {
        let lib = blocks::build(&d, k).unwrap();
        let ds = diodes(&lib);
        assert_eq!(ds.len(), 1, "{k}: {ds:?}");
        assert_eq!(ds[0].nets, vec!["vss".to_string(), net.to_string()], "{k}");
        assert!(lib.cell(cell).unwrap().device(&format!("DANT_{net}")).is_some(), "{k}: the diode lives where the net does");
        // the simulation netlist and the LVS reference carry it
        let sim = lib.to_spice(k.kit(), "t");
        let lvs = lib.to_spice_lvs(k.kit(), "t");
        assert!(sim.contains(&format!("XDANT_{net} vss {net} ")) && lvs.contains(&format!("XDANT_{net} vss {net} ")), "{k}");
    }
}

#[test]
fn a_plate_on_a_gate_only_net_gets_a_diode_sized_by_the_kit() {
    // SG13G2: 2 x 50 x 50 um on 3 um^2 of gate (ratio 1667, above Ant.b): the smallest diode we draw (1 um square)
    let mut lib = timer(50, 2, None);
    let p = antenna::protect(&mut lib, KitId::Sg13g2, "cf_top_t").unwrap();
    assert_eq!(p.len(), 1);
    let d = &diodes(&lib)[0];
    assert!(d.w_nm == d.l_nm && d.w_nm == antenna::MIN_SIDE_NM && d.w_nm * d.l_nm > 160_000, "{d:?}");
    // a second run adds nothing
    assert!(antenna::protect(&mut lib, KitId::Sg13g2, "cf_top_t").unwrap().is_empty());
    // SKY130: the diode grows with the plate (Magic's limit 2200 + 400 x diode area)
    let (mut small, mut big) = (timer(30, 8, None), timer(30, 64, None));
    antenna::protect(&mut small, KitId::Sky130, "cf_top_t").unwrap();
    antenna::protect(&mut big, KitId::Sky130, "cf_top_t").unwrap();
    let (a, b) = (diodes(&small)[0].w_nm, diodes(&big)[0].w_nm);
    assert!(b > a, "{a} {b}");
}

#[test]
fn small_plates_and_protecting_drains_need_no_diode() {
    // 10 x 10 um on 3 um^2: ratio 33, under half of Ant.b
    let mut lib = timer(10, 1, None);
    assert!(antenna::protect(&mut lib, KitId::Sg13g2, "cf_top_t").unwrap().is_empty());
    // a 4 um wide drain on the net is a diode to the kit (4 x 0.23 um^2 > Ant.g); a 0.15 um one is not
    let mut lib = timer(50, 2, Some(4000));
    assert!(antenna::protect(&mut lib, KitId::Sg13g2, "cf_top_t").unwrap().is_empty());
    let mut lib = timer(50, 2, Some(150));
    assert_eq!(antenna::protect(&mut lib, KitId::Sg13g2, "cf_top_t").unwrap().len(), 1);
}

#[test]
fn a_ratio_no_diode_can_hold_is_an_error_naming_the_net() {
    // SG13G2's ratio with a diode is a constant (Ant.e 20000): 20 x 75 x 75 um on 3 um^2 (37500) is beyond it
    let mut lib = timer(75, 20, None);
    let e = antenna::protect(&mut lib, KitId::Sg13g2, "cf_top_t").unwrap_err();
    assert!(e.contains("net x") && e.contains("20000"), "{e}");
}

#[test]
fn diode_cards_in_the_kits_forms() {
    let d = dev("D1", DevKind::Diode, 2000, 2000, 1, &["vss", "x"]);
    assert_eq!(card(KitId::Sg13g2.kit(), &d, Form::Sim), "XD1 vss x dantenna w=2u l=2u");
    assert_eq!(card(KitId::Sg13g2.kit(), &d, Form::Lvs), "XD1 vss x dantenna w=2u l=2u");
    // sky130: um^2 and um for the simulator (.option scale=1u), Magic's scaled units for LVS
    assert_eq!(card(KitId::Sky130.kit(), &d, Form::Sim), "XD1 vss x sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8");
    assert_eq!(card(KitId::Sky130.kit(), &d, Form::Lvs), "XD1 vss x sky130_fd_pr__diode_pw2nd_05v5 area=4e12 perim=8e6");
}
