//! GDS writer: same parameters give the same bytes, 1 nm units, fixed dates; generator input errors.

use ciliafront_layout::gds::gds_bytes;
use ciliafront_layout::sweep::variants;
use ciliafront_layout::{for_kit, mos, KitId, MosKind, MosParams};

#[test]
fn same_parameters_give_identical_bytes() {
    for id in KitId::ALL {
        let kit = id.kit();
        let a: Vec<_> = variants(kit).unwrap().into_iter().map(|v| v.cell).collect();
        std::thread::sleep(std::time::Duration::from_millis(1100));
        let b: Vec<_> = variants(kit).unwrap().into_iter().map(|v| v.cell).collect();
        let ba = gds_bytes(for_kit(id), &a, "t").unwrap();
        let bb = gds_bytes(for_kit(id), &b, "t").unwrap();
        assert!(ba.len() > 1000);
        assert_eq!(ba, bb, "{id}: GDS bytes differ between two runs");
        let lib = gds21::GdsLibrary::from_bytes(ba).unwrap();
        assert_eq!(lib.units.db_unit(), 1e-9);
        assert_eq!(lib.units.user_unit(), 1e-3 / 1e-9);
        assert_eq!(lib.dates.modified.to_string(), "2000-01-01 00:00:00");
        assert!(lib.structs.iter().all(|s| s.dates.modified.to_string() == "2000-01-01 00:00:00"));
        assert_eq!(lib.structs.len(), a.len());
    }
}

#[test]
fn different_parameters_give_different_bytes() {
    let kit = KitId::Sky130.kit();
    let (a, _) = mos(kit, &MosParams::new(MosKind::Nmos, 1000, 500, 2)).unwrap();
    let mut p = MosParams::new(MosKind::Nmos, 1005, 500, 2);
    p.name = Some(a.name.clone());
    let (b, _) = mos(kit, &p).unwrap();
    assert_ne!(gds_bytes(for_kit(KitId::Sky130), &[a], "t").unwrap(), gds_bytes(for_kit(KitId::Sky130), &[b], "t").unwrap());
}

#[test]
fn bad_parameters_name_the_field() {
    let kit = KitId::Sky130.kit();
    let e = mos(kit, &MosParams::new(MosKind::Nmos, 1003, 500, 1)).unwrap_err();
    assert_eq!(e.field, "w_nm");
    assert!(e.file.ends_with("mos.rs"));
    let e = mos(kit, &MosParams::new(MosKind::Nmos, 1000, 100, 1)).unwrap_err();
    assert_eq!(e.field, "l_nm");
    let e = mos(kit, &MosParams::new(MosKind::Nmos, 1000, 500, 0)).unwrap_err();
    assert_eq!(e.field, "fingers");
    let e = mos(kit, &MosParams::new(MosKind::PmosLvt, 1000, 150, 1)).unwrap_err();
    assert_eq!(e.field, "l_nm");
    assert!(e.reason.contains("poly.1b"));
    let e = mos(KitId::Sg13g2.kit(), &MosParams::new(MosKind::NmosLvt, 1000, 500, 1)).unwrap_err();
    assert_eq!(e.field, "kind");
}

#[test]
fn mos_netlist_carries_total_width_and_fingers() {
    let (_, n) = mos(KitId::Sky130.kit(), &MosParams::new(MosKind::Pmos, 1500, 500, 4)).unwrap();
    assert_eq!(n.cards, vec!["XM1 D G S B sky130_fd_pr__pfet_01v8 W=6 L=0.5 nf=4".to_string()]);
    let (_, n) = mos(KitId::Sg13g2.kit(), &MosParams::new(MosKind::Nmos, 1500, 500, 4)).unwrap();
    assert_eq!(n.cards, vec!["XM1 D G S B sg13_lv_nmos w=6u l=0.5u ng=4".to_string()]);
}

#[test]
fn resistor_by_squares_and_series_cards() {
    use ciliafront_layout::{res, ResKind, ResParams};
    let kit = KitId::Sg13g2.kit();
    let p = ResParams::from_squares(kit, ResKind::Prec, 1000, 40.0, 4).unwrap();
    assert_eq!(p.seg_l_nm, 10000);
    let (_, n) = res(kit, &p).unwrap();
    assert_eq!(n.cards.len(), 4);
    assert_eq!(n.cards[0], "XR1 A n1 SUB rppd w=1u l=10u");
    assert_eq!(n.cards[3], "XR4 n3 B SUB rppd w=1u l=10u");
    let kit = KitId::Sky130.kit();
    let (_, n) = res(kit, &ResParams::new(ResKind::High, 350, 5000, 1)).unwrap();
    assert_eq!(n.cards, vec!["XR1 A B SUB sky130_fd_pr__res_xhigh_po_0p35 L=5".to_string()]);
    let e = res(kit, &ResParams::new(ResKind::High, 400, 5000, 1)).unwrap_err();
    assert_eq!(e.field, "w_nm");
}

#[test]
fn lef_macro_line_is_mended_and_pins_listed() {
    use ciliafront_layout::lef::{lef_string, mend_macro_line};
    assert_eq!(mend_macro_line("MACRO abc ;\n  SIZE 1 BY 2 ;\n"), "MACRO abc\n  SIZE 1 BY 2 ;\n");
    let (c, _) = mos(KitId::Sky130.kit(), &MosParams::new(MosKind::Nmos, 1000, 500, 2)).unwrap();
    let s = lef_string(for_kit(KitId::Sky130), &c).unwrap();
    assert!(s.lines().any(|l| l.trim_end() == format!("MACRO {}", c.name)), "{s}");
    assert!(!s.lines().any(|l| l.trim_start().starts_with("MACRO") && l.trim_end().ends_with(';')));
    for p in ["PIN D", "PIN G", "PIN S", "PIN B", "LAYER met2", "OBS", "SIZE"] {
        assert!(s.contains(p), "missing {p}");
    }
}

#[test]
fn pnp_emitter_sizes_and_cards() {
    use ciliafront_layout::{pnp, PnpParams};
    let (_, n) = pnp(KitId::Sky130.kit(), &PnpParams::new(3400, 3400)).unwrap();
    assert_eq!(n.cards, vec!["XQ1 C B E sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1".to_string()]);
    assert_eq!(pnp(KitId::Sky130.kit(), &PnpParams::new(2000, 2000)).unwrap_err().field, "emitter_w_nm");
    let mut p8 = PnpParams::new(680, 680);
    p8.count = 8;
    let (c8, n8) = pnp(KitId::Sky130.kit(), &p8).unwrap();
    assert_eq!(n8.cards.len(), 8);
    assert_eq!(n8.cards[7], "XQ8 C B E sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1");
    assert_eq!(c8.ports.len(), 3);
    let (_, n) = pnp(KitId::Sg13g2.kit(), &PnpParams::new(700, 2000)).unwrap();
    assert_eq!(n.cards, vec!["XQ1 C B E pnpMPA a=1.4p p=5.4u m=1".to_string()]);
    assert_eq!(pnp(KitId::Sg13g2.kit(), &PnpParams::new(2000, 2000)).unwrap_err().field, "emitter_w_nm");
}

#[test]
fn pair_patterns_are_balanced_and_centred() {
    use ciliafront_layout::{mos_pair, PairParams, PairPattern};
    for u in [2u32, 4, 6] {
        let p = PairParams::new(MosKind::Nmos, 2000, 1000, u, PairPattern::CommonCentroid);
        let s = p.sequence();
        let ca: Vec<f64> = s.iter().enumerate().filter(|(_, a)| **a).map(|(i, _)| i as f64).collect();
        let cb: Vec<f64> = s.iter().enumerate().filter(|(_, a)| !**a).map(|(i, _)| i as f64).collect();
        assert_eq!(ca.len(), cb.len());
        let m = |v: &[f64]| v.iter().sum::<f64>() / v.len() as f64;
        assert!((m(&ca) - m(&cb)).abs() < 1e-9, "{s:?}");
    }
    let e = mos_pair(KitId::Sky130.kit(), &PairParams::new(MosKind::Nmos, 2000, 1000, 3, PairPattern::CommonCentroid)).unwrap_err();
    assert_eq!(e.field, "units");
    let e = mos_pair(KitId::Sky130.kit(), &PairParams::new(MosKind::Nmos, 420, 1000, 2, PairPattern::Interdigitated)).unwrap_err();
    assert_eq!(e.field, "w_nm");
    let (_, n) = mos_pair(KitId::Sg13g2.kit(), &PairParams::new(MosKind::Pmos, 2000, 500, 2, PairPattern::Interdigitated)).unwrap();
    assert_eq!(n.cards[0], "XMA DA GA S B sg13_lv_pmos w=8u l=0.5u ng=4");
}

/// A thick-oxide device: ThickGateOx (from the kit's table) encloses the active by TGO.a and the gates by TGO.c, the
/// tap ring's active stays TGO.b outside it, a PMOS's NWell encloses its active by NW.c1; the card names the hv model;
/// a kit without thick oxide refuses the kind, naming it.
#[test]
fn thick_oxide_devices_sit_inside_their_oxide() {
    use ciliafront_kits::rules::{LayerKey as L, Role as R};
    let kit = KitId::Sg13g2.kit();
    let k = for_kit(KitId::Sg13g2);
    for kind in [MosKind::NmosHv, MosKind::PmosHv] {
        let l = if kind == MosKind::NmosHv { 450 } else { 400 };
        let (c, n) = mos(kit, &MosParams::new(kind, 5000, l, 4)).unwrap();
        let rects = |key| c.shapes.iter().filter(move |s| s.layer == key).map(|s| s.rect).collect::<Vec<_>>();
        let tgo = rects(L::ThickOx);
        assert_eq!(tgo.len(), 1, "{kind:?}: one thick-oxide region");
        let t = tgo[0];
        let acts = rects(L::Active);
        let dev = acts.iter().filter(|a| a.h() == 5000).copied().next().expect("the device active");
        let enc = k.r(R::ThickOxEncActive).unwrap().max(k.r(R::ThickOxEncGate).unwrap());
        assert!(t.x0 <= dev.x0 - enc && t.y0 <= dev.y0 - enc && t.x1 >= dev.x1 + enc && t.y1 >= dev.y1 + enc, "{kind:?}: TGO enclosure");
        let sp = k.r(R::ThickOxSpaceActive).unwrap();
        for a in acts.iter().filter(|a| **a != dev) {
            let apart = a.x1 <= t.x0 - sp || a.x0 >= t.x1 + sp || a.y1 <= t.y0 - sp || a.y0 >= t.y1 + sp;
            assert!(apart, "{kind:?}: tap active {a:?} within TGO.b of the thick oxide {t:?}");
        }
        if kind == MosKind::PmosHv {
            let e = k.r(R::NwellEncPactiveThick).unwrap();
            assert!(rects(L::Nwell).iter().any(|w| w.x0 <= dev.x0 - e && w.x1 >= dev.x1 + e && w.y0 <= dev.y0 - e && w.y1 >= dev.y1 + e));
        }
        let model = if kind == MosKind::NmosHv { "sg13_hv_nmos" } else { "sg13_hv_pmos" };
        assert!(n.cards[0].contains(model), "{}", n.cards[0]);
    }
    let e = mos(KitId::Sky130.kit(), &MosParams::new(MosKind::NmosHv, 1000, 500, 1)).unwrap_err();
    assert_eq!(e.field, "kind");
    // below the thick-oxide minimum length Gat.a3
    let e = mos(kit, &MosParams::new(MosKind::NmosHv, 1000, 400, 1)).unwrap_err();
    assert_eq!(e.field, "l_nm");
}
