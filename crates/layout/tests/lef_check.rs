//! The LEF-against-GDS check on small drawn pairs: a LEF that agrees passes, and each way a LEF can misplace the
//! abstract (names swapped, a pin off its label or on another metal or beyond its pin shape, a pin missing or extra,
//! SIZE or ORIGIN off by one grid step, another MACRO) fails naming the pin or item.

use ciliafront_kits::rules::{for_kit, LayerKey as L};
use ciliafront_kits::KitId;
use ciliafront_layout::gds::to_library;
use ciliafront_layout::gds_pins::gds_abstract;
use ciliafront_layout::lef::lef_string;
use ciliafront_layout::lef_check::{compare, Report};
use ciliafront_layout::lef_read::read_lef;
use ciliafront_layout::{Cell, Instance, Rect};

/// A 10 x 8 um block: `a` on met1 at the left, `b` on met2 at the top edge, a prBoundary over the whole.
fn block() -> Cell {
    let mut c = Cell::new("blk");
    c.add(L::Boundary, Rect::new(0, 0, 10000, 8000));
    c.add(L::Met1, Rect::new(1000, 1000, 2000, 1500));
    c.port("a", L::Met1, Rect::new(1000, 1000, 2000, 1500));
    c.add(L::Met2, Rect::new(5000, 7000, 5400, 8000));
    c.port("b", L::Met2, Rect::new(5000, 7000, 5400, 8000));
    c
}

/// The LEF of `block()` on sky130, written by hand (not by our writer).
const GOOD: &str = "VERSION 5.8 ;\nMACRO blk\n  CLASS BLOCK ;\n  ORIGIN 0 0 ;\n  SIZE 10.000 BY 8.000 ;\n  PIN a\n    PORT\n      \
LAYER met1 ;\n        RECT 1.000 1.000 2.000 1.500 ;\n    END\n  END a\n  PIN b\n    PORT\n      LAYER met2 ;\n        \
RECT 5.000 7.000 5.400 8.000 ;\n    END\n  END b\n  OBS\n    LAYER met1 ;\n      RECT 0 0 10 8 ;\n  END\nEND blk\nEND LIBRARY\n";

fn check_on(kit: KitId, cells: &[Cell], top: &str, lef: &str) -> Result<Report, String> {
    let k = for_kit(kit);
    let lib = to_library(k, cells, "t").map_err(|e| e.to_string())?;
    let g = gds_abstract(k, &lib, "t.gds", top).map_err(|e| e.to_string())?;
    let m = read_lef(lef, "t.lef").map_err(|e| e.to_string())?;
    compare(k, &g, &m, top)
}

fn check(lef: &str) -> Report {
    check_on(KitId::Sky130, &[block()], "blk", lef).unwrap()
}

fn fails_of(r: &Report, item: &str) -> String {
    r.rows.iter().filter(|x| x.item == item).flat_map(|x| x.fails.clone()).collect::<Vec<_>>().join("; ")
}

#[test]
fn a_lef_that_agrees_passes_with_every_pin_named() {
    let r = check(GOOD);
    assert!(r.agrees(), "{:#?}", r.lines());
    assert_eq!((r.pins, r.bad_pins.len()), (2, 0));
    assert!(r.lines().iter().any(|l| l.starts_with("PIN a") && l.contains("met1 (1.000 1.000 2.000 1.500)") && l.contains("met1 label (1.500 1.250)") && l.ends_with("OK")), "{:#?}", r.lines());
}

#[test]
fn swapped_names_fail_naming_both_pins() {
    let swapped = GOOD.replace("PIN a\n", "PIN x\n").replace("END a\n", "END x\n").replace("PIN b\n", "PIN a\n").replace("END b\n", "END a\n");
    let swapped = swapped.replace("PIN x\n", "PIN b\n").replace("END x\n", "END b\n");
    let r = check(&swapped);
    assert!(!r.agrees());
    assert_eq!(r.bad_pins, vec!["b".to_string(), "a".to_string()]);
    assert!(fails_of(&r, "PIN a").contains("it holds the b label"), "{}", fails_of(&r, "PIN a"));
}

#[test]
fn a_pin_off_its_label_on_the_right_metal_fails() {
    // moved right by its own width: same layer, same size, no longer over the label
    let r = check(&GOOD.replace("RECT 1.000 1.000 2.000 1.500", "RECT 2.000 1.000 3.000 1.500"));
    assert_eq!(r.bad_pins, vec!["a".to_string()]);
    let f = fails_of(&r, "PIN a");
    assert!(f.contains("no pin label lies in it") && f.contains("lies in no LEF rect of PIN a on met1"), "{f}");
}

#[test]
fn a_pin_that_holds_its_label_but_reaches_beyond_the_pin_shape_fails() {
    // one grid step wider than the pin shape: the router may land on metal that is not the pin's
    let r = check(&GOOD.replace("RECT 1.000 1.000 2.000 1.500", "RECT 1.000 1.000 2.005 1.500"));
    assert_eq!(r.bad_pins, vec!["a".to_string()]);
    assert!(fails_of(&r, "PIN a").contains("reaches beyond the GDS pin shape"), "{}", fails_of(&r, "PIN a"));
    // a smaller rectangle inside the pin shape and over the label is still the pin
    assert!(check(&GOOD.replace("RECT 1.000 1.000 2.000 1.500", "RECT 1.200 1.100 1.800 1.400")).agrees());
}

#[test]
fn a_pin_on_another_metal_fails() {
    let r = check(&GOOD.replace("LAYER met1 ;\n        RECT 1.000", "LAYER met2 ;\n        RECT 1.000"));
    assert_eq!(r.bad_pins, vec!["a".to_string()]);
    assert!(fails_of(&r, "PIN a").contains("the a label there is on met1"), "{}", fails_of(&r, "PIN a"));
    let r = check(&GOOD.replace("LAYER met1 ;\n        RECT 1.000", "LAYER metal9 ;\n        RECT 1.000"));
    assert!(fails_of(&r, "PIN a").contains("LEF layer metal9 (line 9) is not a layer of crates/kits/src/rules/sky130.rs"), "{}", fails_of(&r, "PIN a"));
}

#[test]
fn a_missing_or_extra_pin_fails_naming_it() {
    let i0 = GOOD.find("  PIN b").unwrap();
    let i1 = GOOD.find("  OBS").unwrap();
    let r = check(&format!("{}{}", &GOOD[..i0], &GOOD[i1..]));
    assert_eq!(r.bad_pins, vec!["b".to_string()]);
    assert!(fails_of(&r, "PIN b").contains("the GDS pin label b has no LEF pin"));
    let extra = GOOD.replace("  OBS", "  PIN c\n    PORT\n      LAYER met1 ;\n        RECT 1.000 1.000 2.000 1.500 ;\n    END\n  END c\n  OBS");
    let r = check(&extra);
    assert_eq!(r.bad_pins, vec!["c".to_string()]);
    assert!(fails_of(&r, "PIN c").contains("no GDS pin label c"));
    // the same pin written twice
    let twice = GOOD.replace("  OBS", &format!("{}  OBS", &GOOD[i0..i1]));
    assert!(fails_of(&check(&twice), "PIN b").contains("PIN b written 2 times"));
}

#[test]
fn size_or_origin_one_grid_step_off_fails() {
    let r = check(&GOOD.replace("SIZE 10.000 BY 8.000", "SIZE 9.995 BY 8.000"));
    assert!(!r.agrees() && r.bad_pins.is_empty());
    assert!(fails_of(&r, "SIZE").contains("width 9.995 is not the outline's 10.000"), "{}", fails_of(&r, "SIZE"));
    let r = check(&GOOD.replace("SIZE 10.000 BY 8.000", "SIZE 10.000 BY 8.005"));
    assert!(fails_of(&r, "SIZE").contains("height 8.005"));
    // ORIGIN moves the macro's box, not the GDS: the box no longer sits on the outline
    let r = check(&GOOD.replace("ORIGIN 0 0", "ORIGIN 0.005 0"));
    assert!(fails_of(&r, "ORIGIN").contains("lower-left at (-0.005 0.000)"), "{}", fails_of(&r, "ORIGIN"));
    // a value between database grid points cannot coincide with the GDS
    assert!(fails_of(&check(&GOOD.replace("SIZE 10.000", "SIZE 10.0004")), "SIZE").contains("not on the GDS database grid"));
}

#[test]
fn another_macro_name_or_foreign_cell_fails() {
    // a second label of `a` (on its pin shape): the pin is named once
    let mut c = block();
    c.port("a", L::Met1, Rect::new(1000, 1000, 2000, 1500));
    let r = check_on(KitId::Sky130, &[c], "blk", &GOOD.replace("MACRO blk", "MACRO blk2").replace("END blk", "END blk2")).unwrap();
    assert!(fails_of(&r, "MACRO").contains("no MACRO blk in the LEF (it holds: blk2)"));
    assert_eq!(r.bad_pins, vec!["a".to_string(), "b".to_string()]);
    let r = check(&GOOD.replace("CLASS BLOCK ;", "CLASS BLOCK ;\n  FOREIGN other ;"));
    assert!(fails_of(&r, "FOREIGN").contains("FOREIGN names cell other"));
    assert!(check(&GOOD.replace("CLASS BLOCK ;", "CLASS BLOCK ;\n  FOREIGN blk 0 0 N ;")).agrees());
    // an offset FOREIGN is not modelled: the pair is not compared rather than passed
    assert!(check_on(KitId::Sky130, &[block()], "blk", &GOOD.replace("CLASS BLOCK ;", "CLASS BLOCK ;\n  FOREIGN blk 1 0 ;")).is_err());
}

#[test]
fn a_label_purpose_text_is_no_port() {
    // text on met1's label purpose (68/5) names a net; the LEF pin on it has no GDS pin label
    let k = for_kit(KitId::Sky130);
    let mut lib = to_library(k, &[block()], "t").unwrap();
    let lm = k.layer(L::Met1).unwrap().label.unwrap();
    for e in lib.structs[0].elems.iter_mut() {
        if let gds21::GdsElement::GdsTextElem(t) = e {
            if t.string == "a" {
                (t.layer, t.texttype) = (lm.layer, lm.datatype);
            }
        }
    }
    let g = gds_abstract(k, &lib, "t.gds", "blk").unwrap();
    let r = compare(k, &g, &read_lef(GOOD, "t.lef").unwrap(), "blk").unwrap();
    assert!(fails_of(&r, "PIN a").contains("names a net, not a port"), "{}", fails_of(&r, "PIN a"));
}

#[test]
fn geometry_beyond_the_boundary_fails_the_outline() {
    let mut c = block();
    c.add(L::Met1, Rect::new(9000, 1000, 10500, 1500));
    let r = check_on(KitId::Sky130, &[c], "blk", GOOD).unwrap();
    assert!(fails_of(&r, "OUTLINE").contains("reaches beyond its outline"), "{}", fails_of(&r, "OUTLINE"));
}

/// Our writer against the check on both kits, on a cell whose box does not start at 0,0: ORIGIN is minus the box's
/// lower-left and the geometry stays where the GDS has it. The writer's former form (geometry shifted to the box,
/// ORIGIN 0 0) puts every pin beside its label.
#[test]
fn the_writer_agrees_where_the_box_is_off_the_origin() {
    for kit in [KitId::Sky130, KitId::Sg13g2] {
        let k = for_kit(kit);
        let mut c = block();
        c.shapes.retain(|s| s.layer != L::Boundary);
        c.translate(-1234 / k.grid * k.grid, -567 / k.grid * k.grid);
        let lef = lef_string(k, &c).unwrap();
        let r = check_on(kit, std::slice::from_ref(&c), "blk", &lef).unwrap();
        assert!(r.agrees(), "{kit}: {:#?}\n{lef}", r.lines());
        let bb = c.bbox().unwrap();
        let old = lef.replace(&format!("ORIGIN {:.3} {:.3}", -bb.x0 as f64 / 1e3, -bb.y0 as f64 / 1e3), "ORIGIN 0.000 0.000");
        assert_ne!(old, lef);
        let r = check_on(kit, std::slice::from_ref(&c), "blk", &old).unwrap();
        assert!(fails_of(&r, "ORIGIN").contains("lower-left at (0.000 0.000)"), "{kit}: {:#?}", r.lines());
    }
}

/// The outline of a cell without a boundary is the box of everything in it, placed instances included (a mirrored
/// child reaching left of the parent's own shapes): a SIZE of the parent's own shapes alone fails.
#[test]
fn the_outline_includes_placed_instances() {
    let k = for_kit(KitId::Sg13g2);
    let mut child = Cell::new("child");
    child.add(L::Met1, Rect::new(0, 0, 3000, 1000));
    let mut top = Cell::new("top");
    top.add(L::Met2, Rect::new(0, 0, 4000, 2000));
    top.port("p", L::Met2, Rect::new(0, 0, 1000, 1000));
    // MY about the child's origin, then at x = 1000: the child spans x = -2000..1000
    top.instances.push(Instance { cell: "child".into(), x: 1000, y: 0, orient: ciliafront_layout::cell::Orient::MY });
    let lef = "MACRO top\n ORIGIN 2 0 ;\n SIZE 6 BY 2 ;\n PIN p\n PORT\n LAYER Metal2 ;\n RECT 0 0 1 1 ;\n END\n END p\nEND top\n";
    let r = check_on(KitId::Sg13g2, &[child.clone(), top.clone()], "top", lef).unwrap();
    assert!(r.agrees(), "{:#?}", r.lines());
    let own = lef_string(k, &top).unwrap();
    let r = check_on(KitId::Sg13g2, &[child, top], "top", &own).unwrap();
    assert!(!fails_of(&r, "SIZE").is_empty() && !fails_of(&r, "ORIGIN").is_empty(), "{:#?}", r.lines());
}

#[test]
fn port_geometry_not_modelled_is_refused_not_passed() {
    let poly = GOOD.replace("RECT 1.000 1.000 2.000 1.500 ;", "POLYGON 1 1 2 1 2 1.5 1 1.5 ;");
    let e = check_on(KitId::Sky130, &[block()], "blk", &poly).unwrap_err();
    assert!(e.contains("PIN a: POLYGON at line 9"), "{e}");
    let e = check_on(KitId::Sky130, &[block()], "nope", GOOD).unwrap_err();
    assert!(e.contains("t.gds: nope: no such cell in the GDS"), "{e}");
}
