//! GDS writer through gds21: 1 nm database unit, fixed dates, so the same cells give the same bytes.

use crate::cell::Cell;
use crate::LayoutError;
use ciliafront_kits::rules::KitRules;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStrans, GdsStructRef, GdsTextElem, GdsUnits};
use std::path::Path;

const FILE: &str = "crates/layout/src/gds.rs";

/// Fixed stamp: identical parameters must give identical bytes.
fn fixed_dates() -> GdsDateTimes {
    let t = chrono::NaiveDate::from_ymd_opt(2000, 1, 1).and_then(|d| d.and_hms_opt(0, 0, 0)).unwrap_or_default();
    GdsDateTimes { modified: t, accessed: t }
}

fn pt(x: i64, y: i64, field: &str) -> Result<GdsPoint, LayoutError> {
    let cx = i32::try_from(x).map_err(|_| LayoutError::new(FILE, field, format!("x={x} nm exceeds GDS i32 range")))?;
    let cy = i32::try_from(y).map_err(|_| LayoutError::new(FILE, field, format!("y={y} nm exceeds GDS i32 range")))?;
    Ok(GdsPoint::new(cx, cy))
}

/// Build the gds21 library for the given cells (the order of `cells` is kept).
pub fn to_library(k: &KitRules, cells: &[Cell], libname: &str) -> Result<GdsLibrary, LayoutError> {
    let mut lib = GdsLibrary::new(libname);
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.dates = fixed_dates();
    for c in cells {
        let mut st = GdsStruct::new(c.name.clone());
        st.dates = fixed_dates();
        for s in &c.shapes {
            let field = format!("{}.shape", c.name);
            for v in [s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1] {
                if !k.on_grid(v) {
                    return Err(LayoutError::new(FILE, &field, format!("{:?} coordinate {v} nm is off the {} nm grid", s.layer, k.grid)));
                }
            }
            if s.rect.w() <= 0 || s.rect.h() <= 0 {
                return Err(LayoutError::new(FILE, &field, format!("{:?} rectangle {:?} is empty", s.layer, s.rect)));
            }
            let l = k.layer(s.layer)?.drawing;
            let r = s.rect;
            st.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: l.layer,
                datatype: l.datatype,
                xy: vec![pt(r.x0, r.y0, &field)?, pt(r.x1, r.y0, &field)?, pt(r.x1, r.y1, &field)?, pt(r.x0, r.y1, &field)?, pt(r.x0, r.y0, &field)?],
                ..Default::default()
            }));
        }
        for p in &c.ports {
            let field = format!("{}.port.{}", c.name, p.name);
            let lm = k.layer(p.layer)?;
            let pin = lm.pin.ok_or_else(|| LayoutError::new(FILE, &field, format!("layer {} has no pin purpose", lm.name)))?;
            let r = p.rect;
            for v in [r.x0, r.y0, r.x1, r.y1] {
                if !k.on_grid(v) {
                    return Err(LayoutError::new(FILE, &field, format!("pin coordinate {v} nm is off the {} nm grid", k.grid)));
                }
            }
            st.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: pin.layer,
                datatype: pin.datatype,
                xy: vec![pt(r.x0, r.y0, &field)?, pt(r.x1, r.y0, &field)?, pt(r.x1, r.y1, &field)?, pt(r.x0, r.y1, &field)?, pt(r.x0, r.y0, &field)?],
                ..Default::default()
            }));
            st.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: p.name.clone(),
                layer: pin.layer,
                texttype: pin.datatype,
                // text on the grid too
                xy: pt(k.snap_down(r.cx()), k.snap_down(r.cy()), &field)?,
                ..Default::default()
            }));
        }
        for i in &c.instances {
            let field = format!("{}.instance.{}", c.name, i.cell);
            if !cells.iter().any(|o| o.name == i.cell) {
                return Err(LayoutError::new(FILE, &field, "instance of a cell that is not written in the same library"));
            }
            let (reflected, angle) = i.orient.gds();
            let strans = (reflected || angle != 0.0).then(|| GdsStrans { reflected, angle: (angle != 0.0).then_some(angle), ..Default::default() });
            st.elems.push(GdsElement::GdsStructRef(GdsStructRef { name: i.cell.clone(), xy: pt(i.x, i.y, &field)?, strans, ..Default::default() }));
        }
        lib.structs.push(st);
    }
    Ok(lib)
}

/// Write cells to a GDS file.
pub fn write_gds(k: &KitRules, cells: &[Cell], path: impl AsRef<Path>) -> Result<(), LayoutError> {
    let path = path.as_ref();
    let name = path.file_stem().and_then(|s| s.to_str()).unwrap_or("lib").to_string();
    let lib = to_library(k, cells, &name)?;
    lib.save(path).map_err(|e| LayoutError::new(FILE, &path.display().to_string(), format!("GDS write failed: {e:?}")))
}

/// GDS bytes of cells (for the reproducibility test).
pub fn gds_bytes(k: &KitRules, cells: &[Cell], libname: &str) -> Result<Vec<u8>, LayoutError> {
    let lib = to_library(k, cells, libname)?;
    let mut v = Vec::new();
    lib.write(&mut v).map_err(|e| LayoutError::new(FILE, libname, format!("GDS write failed: {e:?}")))?;
    Ok(v)
}
