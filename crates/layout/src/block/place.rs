//! Placement of a subcircuit's units: transistor and resistor units in rows in the description's group order (matched
//! groups side by side), capacitor arrays in their own rows above (they own the upper metals), a fixed gap between
//! units that clears every well, implant and tap spacing between neighbours.

use super::draw::Unit;
use crate::cell::{Orient, Rect};
use ciliafront_kits::DevKind;

/// A unit's place in its subcircuit cell: offset of the unit's origin.
#[derive(Debug, Clone)]
pub struct Placed {
    pub unit: usize,
    pub x: i64,
    pub y: i64,
    pub orient: Orient,
}

/// Shelf packing to a target width; `gap` between units and rows. Returns placements and the bounding box.
pub fn rows(units: &[Unit], gap: i64, grid: i64) -> (Vec<Placed>, Rect) {
    let bbs: Vec<Rect> = units.iter().map(|u| u.cell.bbox().unwrap_or(Rect::new(0, 0, grid, grid))).collect();
    let area: i64 = bbs.iter().map(|b| (b.w() + gap) * (b.h() + gap)).sum();
    let widest = bbs.iter().map(|b| b.w()).max().unwrap_or(0);
    let target = ((area as f64).sqrt() * 1.2) as i64;
    let target = target.max(widest);
    let mut out = vec![];
    let (mut x, mut y, mut row_h) = (0i64, 0i64, 0i64);
    let snap = |v: i64| v.div_euclid(grid) * grid;
    // devices first, capacitor arrays after them on fresh rows
    for pass in [false, true] {
        if pass && row_h > 0 {
            y += row_h + gap;
            x = 0;
            row_h = 0;
        }
        for (i, u) in units.iter().enumerate() {
            if (u.kind == DevKind::Mim) != pass {
                continue;
            }
            let b = bbs[i];
            if x > 0 && x + b.w() > target {
                y += row_h + gap;
                x = 0;
                row_h = 0;
            }
            out.push(Placed { unit: i, x: snap(x - b.x0), y: snap(y - b.y0), orient: Orient::R0 });
            x += b.w() + gap;
            row_h = row_h.max(b.h());
        }
    }
    let mut bb: Option<Rect> = None;
    for p in &out {
        let b = bbs[p.unit].shift(p.x, p.y);
        bb = Some(bb.map_or(b, |a| a.union(&b)));
    }
    (out, bb.unwrap_or(Rect::new(0, 0, grid, grid)))
}
