//! The whole-block generator on a small circuit of every device kind (MOS, pair, resistor, MIM, protection diode): routes completely, joins every pin (its own
//! connectivity check), writes the same bytes twice, and every planted fault changes the layout.

use ciliafront_circuits::{Device, Library, Match, Subckt};
use ciliafront_kits::{DevKind, KitId};
use ciliafront_layout::block::{lay_out, lay_out_with, BlockFault};
use ciliafront_layout::gds::gds_bytes;
use ciliafront_layout::for_kit;

fn dev(name: &str, kind: DevKind, w: i64, l: i64, nf: u32, m: u32, nets: &[&str]) -> Device {
    Device { name: name.into(), kind, w_nm: w, l_nm: l, nf, m, nets: nets.iter().map(|s| s.to_string()).collect() }
}

fn lib(kit: KitId) -> Library {
    let (n, p) = match kit {
        KitId::Sky130 => (DevKind::NmosLvt, DevKind::PmosLvt),
        KitId::Sg13g2 => (DevKind::Nmos, DevKind::Pmos),
    };
    let rw = if kit == KitId::Sky130 { 1410 } else { 1000 };
    let mut s = Subckt::new("cf_preamp_t", &["vdd", "vss", "inp", "inn", "outp", "outn"]);
    s.devices.push(dev("M1", n, 4000, 1000, 2, 1, &["outn", "inp", "tl", "vss"]));
    s.devices.push(dev("M2", n, 4000, 1000, 2, 1, &["outp", "inn", "tl", "vss"]));
    s.group(Match::Pair, &["M1", "M2"]);
    s.devices.push(dev("M3", p, 2000, 1000, 1, 2, &["outn", "outn", "vdd", "vdd"]));
    s.devices.push(dev("M4", p, 2000, 1000, 1, 2, &["outp", "outn", "vdd", "vdd"]));
    s.group(Match::Mirror, &["M3", "M4"]);
    s.devices.push(dev("SA0N", n, 1000, 500, 2, 1, &["outp", "vdd", "x", "vss"]));
    s.devices.push(dev("R1", DevKind::ResPrec, rw, 10000, 1, 1, &["tl", "vss", "vss"]));
    s.devices.push(dev("C1", DevKind::Mim, 10000, 10000, 1, 2, &["outp", "outn"]));
    // an antenna protection diode (as crates/circuits/src/antenna.rs adds them) on the summing node
    s.devices.push(dev("DANT_x", DevKind::Diode, 1000, 1000, 1, 1, &["vss", "x"]));
    let mut top = Subckt::new("cf_top_t", &["vdd", "vss", "inp", "inn", "outp", "outn"]);
    top.inst("PRE", &s, &["vdd", "vss", "inp", "inn", "outp", "outn"]);
    top.devices.push(dev("CO", DevKind::Mim, 10000, 10000, 1, 1, &["outp", "vss"]));
    let mut l = Library::default();
    l.add(s);
    l.add(top);
    l
}

#[test]
fn small_block_routes_joins_and_reproduces() {
    for kit in KitId::ALL {
        let l = lib(kit);
        let a = lay_out(kit.kit(), &l, "cf_top_t").unwrap_or_else(|e| panic!("{kit}: {e}"));
        assert!(a.report.unrouted.is_empty(), "{kit}: unrouted {:?}", a.report.unrouted);
        assert!(a.report.opens.is_empty(), "{kit}: opens {:?}", a.report.opens);
        let top = a.cells.last().unwrap();
        let mut pins: Vec<&str> = top.ports.iter().map(|p| p.name.as_str()).collect();
        pins.sort();
        assert_eq!(pins, ["inn", "inp", "outn", "outp", "vdd", "vss"], "{kit}: top pins");
        assert!(a.report.vias > 0, "{kit}: a two-layer route uses vias");
        let b = lay_out(kit.kit(), &l, "cf_top_t").unwrap();
        let k = for_kit(kit);
        assert_eq!(gds_bytes(k, &a.cells, "t").unwrap(), gds_bytes(k, &b.cells, "t").unwrap(), "{kit}: same bytes twice");
    }
}

#[test]
fn every_planted_fault_changes_the_block() {
    let kit = KitId::Sky130;
    let l = lib(kit);
    let k = for_kit(kit);
    let clean = gds_bytes(k, &lay_out(kit.kit(), &l, "cf_top_t").unwrap().cells, "t").unwrap();
    for f in BlockFault::ALL {
        let b = lay_out_with(kit.kit(), &l, "cf_top_t", f).unwrap_or_else(|e| panic!("{}: {e}", f.name()));
        assert_ne!(gds_bytes(k, &b.cells, "t").unwrap(), clean, "fault {} drew nothing", f.name());
    }
}

#[test]
fn pins_sit_on_the_edges_and_supplies_are_rails() {
    use ciliafront_layout::block::supply::RAIL_W_NM;
    use ciliafront_layout::LayerKey;
    for kit in KitId::ALL {
        let a = lay_out(kit.kit(), &lib(kit), "cf_top_t").unwrap_or_else(|e| panic!("{kit}: {e}"));
        let top = a.cells.last().unwrap();
        let bound = top.shapes.iter().find(|s| s.layer == LayerKey::Boundary).map(|s| s.rect).expect("a boundary");
        for p in &top.ports {
            let r = p.rect;
            assert!(r.x0 == bound.x0 || r.y0 == bound.y0 || r.x1 == bound.x1 || r.y1 == bound.y1, "{kit}: pin {} off the edges: {r:?}", p.name);
        }
        for s in ["vss", "vdd"] {
            let p = top.ports.iter().find(|p| p.name == s).unwrap_or_else(|| panic!("{kit}: no pin {s}"));
            let rail = top.shapes.iter().any(|sh| sh.layer == p.layer && sh.rect.x0 == bound.x0 && sh.rect.x1 == bound.x1 && sh.rect.h() >= RAIL_W_NM && sh.rect.y0 <= p.rect.y0 && sh.rect.y1 >= p.rect.y1);
            assert!(rail, "{kit}: the {s} pin is not the end of a rail across the block at least {RAIL_W_NM} nm wide");
        }
    }
}

/// rf_div on both kits: every switching unit of a subcircuit (`Match::Switching`) lies inside the hole of its guard
/// ring, every other unit outside the ring, and the ring sits at the cell's top edge, above everything else.
#[test]
fn switching_parts_lie_inside_their_guard_ring() {
    use ciliafront_circuits::{blocks, Design};
    use ciliafront_kits::rules::LayerKey as L;
    use ciliafront_layout::block::{draw, place};
    use ciliafront_layout::cell::Rect;
    let d = Design::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../../designs/rf_div.toml")), &[]).unwrap();
    for kit in KitId::ALL {
        let lib = blocks::build(&d, kit).unwrap();
        let b = lay_out(kit.kit(), &lib, "cf_top_rf_div").unwrap_or_else(|e| panic!("{kit}: {e}"));
        assert!(b.report.opens.is_empty() && b.report.unrouted.is_empty(), "{kit}: the ring's tie and every pin joined");
        let cell = |n: &str| b.cells.iter().find(|c| c.name == n).unwrap_or_else(|| panic!("{kit}: no cell {n}"));
        let mut rings = 0;
        for sc in lib.cells.iter().filter(|c| c.name != "cf_top_rf_div") {
            let sw = place::switching(sc);
            let want = draw::units(kit.kit(), sc, None).unwrap().iter().filter(|u| u.devices.iter().all(|n| sw.contains(n))).count();
            let c = cell(&sc.name);
            let gname = format!("{}{}", sc.name, place::GUARD_SUFFIX);
            let Some(gi) = c.instances.iter().find(|i| i.cell == gname) else {
                assert!(sw.is_empty(), "{kit} {}: switching parts but no guard ring", sc.name);
                continue;
            };
            rings += 1;
            let g = cell(&gname);
            let sides: Vec<Rect> = g.shapes.iter().filter(|s| s.layer == L::Met1).map(|s| gi.map(&s.rect)).collect();
            assert_eq!(sides.len(), 4, "{kit} {}: a closed ring of four sides", sc.name);
            let outer = sides.iter().skip(1).fold(sides[0], |a, s| a.union(s));
            let w = sides.iter().map(|s| s.w().min(s.h())).min().unwrap();
            let hole = outer.grow(-w);
            let gbb = gi.map(&g.bbox().unwrap());
            let (mut inside, mut top) = (0, i64::MIN);
            for i in c.instances.iter().filter(|i| i.cell != gname) {
                let r = i.map(&cell(&i.cell).bbox().unwrap());
                if hole.min_inset(&r) >= 0 {
                    inside += 1;
                } else {
                    let apart = r.x1 <= gbb.x0 || gbb.x1 <= r.x0 || r.y1 <= gbb.y0 || gbb.y1 <= r.y0;
                    assert!(apart, "{kit} {}: unit {} at {r:?} crosses the ring {gbb:?}", sc.name, i.cell);
                    top = top.max(r.y1);
                }
            }
            assert!(want > 0 && inside == want, "{kit} {}: {inside} units inside the ring, {want} switching units", sc.name);
            assert!(gbb.y0 >= top, "{kit} {}: the ring at the cell's top edge", sc.name);
        }
        assert!(rings >= 1, "{kit}: at least the preamp's gain-switch drivers are ringed");
    }
}
