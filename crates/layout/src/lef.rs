//! LEF writer through lef21 0.2.0: macro size, pins with their layer shapes, per-layer obstructions.
//! lef21 0.2.0 writes `MACRO name ;`, which LEF readers reject; the line is mended after `to_string()`.

use crate::cell::{Cell, Rect};
use crate::LayoutError;
use ciliafront_kits::rules::{KitRules, LayerKey as L};
use lef21::{LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPoint, LefPort, LefShape};
use rust_decimal::Decimal;
use std::path::Path;

const FILE: &str = "crates/layout/src/lef.rs";

/// Routing layers that go into the abstract (pins and obstructions).
const ROUTING: [L; 7] = [L::Li, L::Met1, L::Met2, L::Met3, L::Met4, L::Met5, L::TopMet1];

fn um(nm: i64) -> Decimal {
    Decimal::new(nm, 3)
}

fn rect(r: Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

/// LEF text of one cell. The geometry stays in the GDS cell's own frame and ORIGIN is minus the lower-left of the
/// cell's bounding box (as Magic writes it): a reader puts the GDS origin at the macro's origin, so shifting the
/// geometry instead would put the GDS beside its abstract wherever the box does not start at 0,0.
pub fn lef_string(k: &KitRules, cell: &Cell) -> Result<String, LayoutError> {
    let bb = cell.bbox().ok_or_else(|| LayoutError::new(FILE, &cell.name, "empty cell has no abstract"))?;
    let mut m = LefMacro::new(cell.name.clone());
    m.class = Some(LefMacroClass::Block { tp: None });
    m.origin = Some(LefPoint::new(um(-bb.x0), um(-bb.y0)));
    m.size = Some((um(bb.w()), um(bb.h())));
    for p in &cell.ports {
        let lm = k.layer(p.layer)?;
        let pin = LefPin {
            name: p.name.clone(),
            ports: vec![LefPort {
                class: None,
                layers: vec![LefLayerGeometries { layer_name: lm.name.into(), geometries: vec![rect(p.rect)], ..Default::default() }],
            }],
            direction: Some(LefPinDirection::Inout),
            ..Default::default()
        };
        m.pins.push(pin);
    }
    for key in ROUTING {
        if let (Ok(lm), Some(r)) = (k.layer(key), cell.bbox_of(&[key])) {
            m.obs.push(LefLayerGeometries { layer_name: lm.name.into(), geometries: vec![rect(r)], ..Default::default() });
        }
    }
    let mut lib = LefLibrary::new();
    lib.macros.push(m);
    lib.version = Some(Decimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    let s = lib.to_string().map_err(|e| LayoutError::new(FILE, &cell.name, format!("lef21 write failed: {e:?}")))?;
    Ok(mend_macro_line(&s))
}

/// `MACRO name ;` -> `MACRO name` (the lef21 0.2.0 fault).
pub fn mend_macro_line(s: &str) -> String {
    let mut out = String::with_capacity(s.len());
    for line in s.lines() {
        let t = line.trim_start();
        if t.starts_with("MACRO ") && t.trim_end().ends_with(';') {
            let indent = &line[..line.len() - t.len()];
            out.push_str(indent);
            out.push_str(t.trim_end().trim_end_matches(';').trim_end());
        } else {
            out.push_str(line);
        }
        out.push('\n');
    }
    out
}

/// Write a cell's LEF.
pub fn write_lef(k: &KitRules, cell: &Cell, path: impl AsRef<Path>) -> Result<(), LayoutError> {
    let path = path.as_ref();
    let s = lef_string(k, cell)?;
    std::fs::write(path, s).map_err(|e| LayoutError::new(FILE, &path.display().to_string(), e.to_string()))
}
