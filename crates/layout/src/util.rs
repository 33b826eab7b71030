//! Contact arrays and contact stacks shared by the device generators.

use crate::cell::{Cell, Rect};
use crate::LayoutError;
use ciliafront_kits::rules::{KitRules, LayerKey as L, Role as R};

const FILE: &str = "crates/layout/src/util.rs";

/// Centred array of square cuts that fits in `region` with the given spacing; at least one cut or an error.
pub fn cut_array(k: &KitRules, region: Rect, cut: i64, space: i64, field: &str) -> Result<Vec<Rect>, LayoutError> {
    if region.w() < cut || region.h() < cut {
        return Err(LayoutError::new(FILE, field, format!("region {}x{} nm is smaller than one {cut} nm cut", region.w(), region.h())));
    }
    let nx = (region.w() + space) / (cut + space);
    let ny = (region.h() + space) / (cut + space);
    let used_x = nx * cut + (nx - 1) * space;
    let used_y = ny * cut + (ny - 1) * space;
    // offsets rounded down to the grid keep every cut on grid and inside the region
    let ox = region.x0 + k.snap_down((region.w() - used_x) / 2);
    let oy = region.y0 + k.snap_down((region.h() - used_y) / 2);
    let mut v = Vec::new();
    for i in 0..nx {
        for j in 0..ny {
            let x = ox + i * (cut + space);
            let y = oy + j * (cut + space);
            v.push(Rect::new(x, y, x + cut, y + cut));
        }
    }
    Ok(v)
}

pub fn bbox(rs: &[Rect]) -> Option<Rect> {
    rs.iter().copied().reduce(|a, b| a.union(&b))
}

/// Grow `r` along its long axis (symmetric, on grid) until its area reaches `area`.
pub fn grow_to_area(k: &KitRules, r: Rect, area: i64) -> Rect {
    if r.area() >= area {
        return r;
    }
    if r.h() >= r.w() {
        let need = (area + r.w() - 1) / r.w() - r.h();
        let d = k.snap_up((need + 1) / 2);
        r.grow_xy(0, d)
    } else {
        let need = (area + r.h() - 1) / r.h() - r.w();
        let d = k.snap_up((need + 1) / 2);
        r.grow_xy(d, 0)
    }
}

/// Enclose a cut bounding box: `side` on the short axis, `end` on the long axis of the region.
fn enclose(bb: Rect, side: i64, end: i64, vertical: bool) -> Rect {
    if vertical {
        bb.grow_xy(side, end)
    } else {
        bb.grow_xy(end, side)
    }
}

/// Contacts from active/poly up to met1 inside `region` (where first-contact cuts may sit).
/// Draws the cuts, the intermediate layers and met1; returns the met1 rectangle.
pub fn cont_to_m1(k: &KitRules, c: &mut Cell, region: Rect, min_m1_w: i64, vertical: Option<bool>, field: &str) -> Result<Rect, LayoutError> {
    let vertical = vertical.unwrap_or(region.h() >= region.w());
    let cw = k.r(R::ContW)?;
    let cuts = cut_array(k, region, cw, k.r(R::ContSpace)?, field)?;
    let bb = bbox(&cuts).ok_or_else(|| LayoutError::new(FILE, field, "no contact"))?;
    for r in &cuts {
        c.add(L::Cont, *r);
    }
    let m1 = if k.has_layer(L::Li) {
        // sky130: licon -> li -> mcon -> met1
        let li = enclose(bb, 0, k.r(R::LiEncContEnd)?, vertical);
        let li = grow_to_area(k, li, k.r(R::LiArea)?);
        c.add(L::Li, li);
        let mc = k.r(R::McontW)?;
        let mcuts = cut_array(k, bb, mc, k.r(R::McontSpace)?, field)?;
        let mbb = bbox(&mcuts).ok_or_else(|| LayoutError::new(FILE, field, "no mcon"))?;
        for r in &mcuts {
            c.add(L::Mcon, *r);
        }
        enclose(mbb, k.r(R::Met1EncMcont)?, k.r(R::Met1EncMcontEnd)?, vertical)
    } else {
        enclose(bb, k.r(R::Met1EncCont)?, k.r(R::Met1EncContEnd)?, vertical)
    };
    // widen the short axis to the requested strip width
    let m1 = if vertical {
        let d = k.snap_up((min_m1_w - m1.w()).max(0) / 2 + (min_m1_w - m1.w()).max(0) % 2);
        m1.grow_xy(d, 0)
    } else {
        let d = k.snap_up((min_m1_w - m1.h()).max(0) / 2 + (min_m1_w - m1.h()).max(0) % 2);
        m1.grow_xy(0, d)
    };
    let m1 = grow_to_area(k, m1, k.r(R::Met1Area)?);
    c.add(L::Met1, m1);
    Ok(m1)
}

/// Via1 array inside met1 rectangle `m1`, returning the via bounding box.
pub fn via1_in(k: &KitRules, c: &mut Cell, m1: Rect, field: &str) -> Result<Rect, LayoutError> {
    let vertical = m1.h() >= m1.w();
    let (ex, ey) = if vertical {
        (k.r(R::Met1EncVia1)?, k.r(R::Met1EncVia1End)?)
    } else {
        (k.r(R::Met1EncVia1End)?, k.r(R::Met1EncVia1)?)
    };
    let region = m1.grow_xy(-ex, -ey);
    let v = cut_array(k, region, k.r(R::Via1W)?, k.r(R::Via1Space)?, field)?;
    for r in &v {
        c.add(L::Via1, *r);
    }
    bbox(&v).ok_or_else(|| LayoutError::new(FILE, field, "no via1"))
}

/// Width of a met1 strip that can hold a via1 column.
pub fn m1_strip_w_for_via(k: &KitRules) -> Result<i64, LayoutError> {
    Ok(k.r(R::Via1W)? + 2 * k.r(R::Met1EncVia1)?)
}

/// Ring of four rectangles of width `w` whose inner edge is `inner`.
pub fn ring(inner: Rect, w: i64) -> [Rect; 4] {
    let o = inner.grow(w);
    [
        Rect::new(o.x0, o.y0, o.x1, inner.y0),
        Rect::new(o.x0, inner.y1, o.x1, o.y1),
        Rect::new(o.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, o.x1, inner.y1),
    ]
}

/// Tap ring (p-tap in substrate or n-tap in n-well) around `inner`; returns (outer rect, bottom met1 strip).
/// The cut rows of the vertical sides stop short of the corners so that no two cuts come closer than their spacing.
pub fn tap_ring(k: &KitRules, c: &mut Cell, inner: Rect, ntap: bool, field: &str) -> Result<(Rect, Rect), LayoutError> {
    let cw = k.r(R::ContW)?;
    let cs = k.r(R::ContSpace)?;
    let enc = k.r(R::TapEncCont)?;
    let w = k.snap_up(cw + 2 * enc);
    let tap_layer = if k.has_layer(L::Tap) { L::Tap } else { L::Active };
    let sides = ring(inner, w);
    let outer = inner.grow(w);
    for s in sides {
        c.add(tap_layer, s);
        c.add(L::Met1, s);
        if k.has_layer(L::Li) {
            c.add(L::Li, s);
        }
    }
    // implant of the tap: n-tap gets n implant where the kit draws one; p-tap gets p implant
    let ie = k.r(R::ImpEncActive)?;
    if ntap {
        if k.kit == ciliafront_kits::KitId::Sky130 {
            for s in ring(inner.grow(-ie), w + 2 * ie) {
                c.add(L::Nimp, s);
            }
        }
    } else {
        for s in ring(inner.grow(-ie), w + 2 * ie) {
            c.add(L::Pimp, s);
        }
    }
    // cuts: horizontal sides full length, vertical sides between them
    let mut regions = vec![sides[0].grow(-enc), sides[1].grow(-enc)];
    let vy0 = inner.y0 + cs;
    let vy1 = inner.y1 - cs;
    if vy1 - vy0 >= cw {
        regions.push(Rect::new(sides[2].x0 + enc, vy0, sides[2].x1 - enc, vy1));
        regions.push(Rect::new(sides[3].x0 + enc, vy0, sides[3].x1 - enc, vy1));
    }
    for reg in regions {
        for r in cut_array(k, reg, cw, cs, field)? {
            c.add(L::Cont, r);
        }
        if k.has_layer(L::Mcon) {
            // mcon row centred in the ring, away from the licons' row ends by construction
            let mc = k.r(R::McontW)?;
            let reg2 = reg.grow(-(k.r(R::Met1EncMcontEnd)? - enc).max(0));
            for r in cut_array(k, reg2, mc, k.r(R::McontSpace)?, field)? {
                c.add(L::Mcon, r);
            }
        }
    }
    Ok((outer, sides[0]))
}
