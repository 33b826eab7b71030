//! What a cell's GDS says about its abstract: the outline (the kit's boundary layer in the cell itself, else the
//! bounding box of everything the cell holds, instances included), the pin labels (text on a layer's pin purpose
//! in the cell itself: what extraction makes a port) and the pin shapes under them. Layers come from the kit's table.

use crate::cell::Rect;
use crate::LayoutError;
use ciliafront_kits::rules::{KitRules, LayerKey};
use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans};
use std::collections::HashMap;

/// A pin label: text on a layer's pin purpose.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct PinLabel {
    pub name: String,
    pub layer: LayerKey,
    pub x: i64,
    pub y: i64,
}

/// A text that names a net but is no port (a layer's label purpose): named in messages only.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct NetText {
    pub name: String,
    pub layer: LayerKey,
}

/// The GDS side of the comparison, in database units.
#[derive(Debug, Clone)]
pub struct GdsAbstract {
    /// Database units per micron (1000 for a 1 nm database unit).
    pub dbu_per_um: f64,
    pub outline: Rect,
    /// "prBoundary" (the kit's name of the layer) or "bounding box".
    pub outline_from: String,
    /// Bounding box of all the cell's geometry, instances included.
    pub extent: Rect,
    pub labels: Vec<PinLabel>,
    /// Pin-purpose shapes of the cell itself (closed polygons, first point not repeated).
    pub pin_shapes: Vec<(LayerKey, Vec<(i64, i64)>)>,
    pub net_texts: Vec<NetText>,
}

/// Read `cell` of the GDS at `path`.
pub fn read_gds_abstract(k: &KitRules, path: &str, cell: &str) -> Result<GdsAbstract, LayoutError> {
    let lib = GdsLibrary::load(path).map_err(|e| LayoutError::new(path, "GDS", format!("unreadable: {e:?}")))?;
    gds_abstract(k, &lib, path, cell)
}

/// The abstract of `cell` in a loaded library (`path` names it in errors).
pub fn gds_abstract(k: &KitRules, lib: &GdsLibrary, path: &str, cell: &str) -> Result<GdsAbstract, LayoutError> {
    let db_m = lib.units.db_unit();
    if db_m.is_nan() || db_m <= 0.0 {
        return Err(LayoutError::new(path, "UNITS", format!("database unit {db_m} m is not positive")));
    }
    let dbu_per_um = 1e-6 / db_m;
    let top = lib.structs.iter().find(|s| s.name == cell).ok_or_else(|| {
        let names: Vec<&str> = lib.structs.iter().rev().take(5).map(|s| s.name.as_str()).collect();
        LayoutError::new(path, cell, format!("no such cell in the GDS (last cells: {})", names.join(", ")))
    })?;
    let boundary = k.layer(LayerKey::Boundary)?;
    let mut outline: Option<Rect> = None;
    let mut labels = vec![];
    let mut pin_shapes = vec![];
    let mut net_texts = vec![];
    let pin_of = |layer: i16, dt: i16| k.layers.iter().find(|m| m.pin.is_some_and(|g| g.layer == layer && g.datatype == dt)).map(|m| m.key);
    let label_of = |layer: i16, dt: i16| k.layers.iter().find(|m| m.label.is_some_and(|g| g.layer == layer && g.datatype == dt)).map(|m| m.key);
    for e in &top.elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                if b.layer == boundary.drawing.layer && b.datatype == boundary.drawing.datatype {
                    let r = bbox_of_points(&b.xy);
                    outline = Some(outline.map_or(r, |o| o.union(&r)));
                }
                if let Some(key) = pin_of(b.layer, b.datatype) {
                    pin_shapes.push((key, polygon(&b.xy)));
                }
            }
            GdsElement::GdsBox(b) => {
                if let Some(key) = pin_of(b.layer, b.boxtype) {
                    pin_shapes.push((key, polygon(&b.xy)));
                }
            }
            GdsElement::GdsTextElem(t) => {
                if let Some(key) = pin_of(t.layer, t.texttype) {
                    labels.push(PinLabel { name: t.string.clone(), layer: key, x: t.xy.x as i64, y: t.xy.y as i64 });
                } else if let Some(key) = label_of(t.layer, t.texttype) {
                    net_texts.push(NetText { name: t.string.clone(), layer: key });
                }
            }
            _ => {}
        }
    }
    let mut memo = HashMap::new();
    let extent = struct_bbox(lib, cell, &mut memo, 0).map_err(|r| LayoutError::new(path, cell, r))?;
    let extent = extent.ok_or_else(|| LayoutError::new(path, cell, "the cell holds no geometry"))?;
    let (outline, outline_from) = match outline {
        Some(o) => (o, boundary.name.to_string()),
        None => (extent, "bounding box".to_string()),
    };
    Ok(GdsAbstract { dbu_per_um, outline, outline_from, extent, labels, pin_shapes, net_texts })
}

fn bbox_of_points(xy: &[GdsPoint]) -> Rect {
    let xs = xy.iter().map(|p| p.x as i64);
    let ys = xy.iter().map(|p| p.y as i64);
    Rect::new(xs.clone().min().unwrap_or(0), ys.clone().min().unwrap_or(0), xs.max().unwrap_or(0), ys.max().unwrap_or(0))
}

/// A GDS point list as a polygon (the closing point dropped).
fn polygon(xy: &[GdsPoint]) -> Vec<(i64, i64)> {
    let mut v: Vec<(i64, i64)> = xy.iter().map(|p| (p.x as i64, p.y as i64)).collect();
    if v.len() > 1 && v.first() == v.last() {
        v.pop();
    }
    v
}

/// Bounding box of a placed child's box under GDS STRANS (reflection about x first, then rotation, magnification).
fn place(b: Rect, strans: Option<&GdsStrans>, at: (i64, i64)) -> Rect {
    let (refl, angle, mag) = strans.map_or((false, 0.0, 1.0), |s| (s.reflected, s.angle.unwrap_or(0.0), s.mag.unwrap_or(1.0)));
    let (sn, cs) = angle.to_radians().sin_cos();
    let corners = [(b.x0, b.y0), (b.x1, b.y0), (b.x1, b.y1), (b.x0, b.y1)];
    let pts: Vec<(i64, i64)> = corners
        .iter()
        .map(|&(x, y)| {
            let (x, y) = (x as f64 * mag, if refl { -y } else { y } as f64 * mag);
            ((x * cs - y * sn).round() as i64 + at.0, (x * sn + y * cs).round() as i64 + at.1)
        })
        .collect();
    let xs = pts.iter().map(|p| p.0);
    let ys = pts.iter().map(|p| p.1);
    Rect::new(xs.clone().min().unwrap_or(0), ys.clone().min().unwrap_or(0), xs.max().unwrap_or(0), ys.max().unwrap_or(0))
}

/// Bounding box of a struct with everything under it (texts are points, not area: left out).
fn struct_bbox(lib: &GdsLibrary, name: &str, memo: &mut HashMap<String, Option<Rect>>, depth: usize) -> Result<Option<Rect>, String> {
    if let Some(b) = memo.get(name) {
        return Ok(*b);
    }
    // a reference cycle would recurse for ever: GDS hierarchies are trees
    if depth > 64 {
        return Err(format!("hierarchy deeper than 64 levels at {name} (a reference cycle?)"));
    }
    let s = lib.structs.iter().find(|s| s.name == name).ok_or_else(|| format!("reference to cell {name}, which the GDS does not hold"))?;
    let mut bb: Option<Rect> = None;
    let mut add = |r: Rect| bb = Some(bb.map_or(r, |b| b.union(&r)));
    for e in &s.elems {
        match e {
            GdsElement::GdsBoundary(b) => add(bbox_of_points(&b.xy)),
            GdsElement::GdsBox(b) => add(bbox_of_points(&b.xy)),
            GdsElement::GdsPath(p) => {
                // half the width, and as much again for any end extension: a box that holds the path
                let w = p.width.unwrap_or(0).unsigned_abs() as i64;
                let ext = p.begin_extn.unwrap_or(0).unsigned_abs().max(p.end_extn.unwrap_or(0).unsigned_abs()) as i64;
                add(bbox_of_points(&p.xy).grow(w / 2 + w % 2 + ext));
            }
            GdsElement::GdsStructRef(r) => {
                if let Some(c) = struct_bbox(lib, &r.name, memo, depth + 1)? {
                    add(place(c, r.strans.as_ref(), (r.xy.x as i64, r.xy.y as i64)));
                }
            }
            GdsElement::GdsArrayRef(a) => {
                if let Some(c) = struct_bbox(lib, &a.name, memo, depth + 1)? {
                    let (o, pc, pr) = (&a.xy[0], &a.xy[1], &a.xy[2]);
                    let (cols, rows) = (a.cols.max(1) as i64, a.rows.max(1) as i64);
                    // the lattice's four corner placements hold every other one
                    for (i, j) in [(0, 0), (cols - 1, 0), (0, rows - 1), (cols - 1, rows - 1)] {
                        let x = o.x as i64 + i * (pc.x as i64 - o.x as i64) / cols + j * (pr.x as i64 - o.x as i64) / rows;
                        let y = o.y as i64 + i * (pc.y as i64 - o.y as i64) / cols + j * (pr.y as i64 - o.y as i64) / rows;
                        add(place(c, a.strans.as_ref(), (x, y)));
                    }
                }
            }
            GdsElement::GdsTextElem(_) | GdsElement::GdsNode(_) => {}
        }
    }
    memo.insert(name.to_string(), bb);
    Ok(bb)
}
