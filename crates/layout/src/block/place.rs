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

/// Placement of a subcircuit: where the description marks mirrored halves (`Match::Halves`), the first half's units
/// are packed left of the block's axis and the second half's are their mirror images on the right (orientation MY),
/// device by device, above the rows of the shared units; otherwise plain rows.
pub fn plan(sc: &ciliafront_circuits::Subckt, units: &[Unit], gap: i64, grid: i64) -> (Vec<Placed>, Rect) {
    use ciliafront_circuits::Match;
    let mut side: std::collections::HashMap<&str, (bool, usize)> = std::collections::HashMap::new();
    let mut k = 0;
    for g in sc.groups.iter().filter(|g| g.kind == Match::Halves) {
        let h = g.devices.len() / 2;
        for (i, d) in g.devices.iter().enumerate() {
            side.insert(d.as_str(), (i >= h, k + i % h.max(1)));
        }
        k += h;
    }
    let key = |u: &Unit| u.devices.first().and_then(|d| side.get(d.as_str()).copied());
    let mut a: Vec<(usize, usize)> = vec![];
    let mut b: Vec<(usize, usize)> = vec![];
    let mut common: Vec<usize> = vec![];
    for (i, u) in units.iter().enumerate() {
        match key(u) {
            Some((false, j)) => a.push((j, i)),
            Some((true, j)) => b.push((j, i)),
            None => common.push(i),
        }
    }
    a.sort();
    b.sort();
    if a.is_empty() || a.len() != b.len() {
        return rows(units, gap, grid);
    }
    let snap = |v: i64| v.div_euclid(grid) * grid;
    let bb = |i: usize| units[i].cell.bbox().unwrap_or(Rect::new(0, 0, grid, grid));
    // shared units first, in rows
    let cu: Vec<Unit> = common.iter().map(|&i| units[i].clone()).collect();
    let (cp, cbb) = if cu.is_empty() { (vec![], Rect::new(0, 0, grid, grid)) } else { rows(&cu, gap, grid) };
    let mut out: Vec<Placed> = cp.into_iter().map(|p| Placed { unit: common[p.unit], ..p }).collect();
    // resistor units of the two halves are interdigitated in rows about the axis (A B A B ..., one orientation: the
    // same current direction, each unit with its dummy segments at both ends); the other pairs are mirror images
    let is_res = |i: usize| matches!(units[i].kind, DevKind::ResPrec | DevKind::ResHigh);
    let (res_pairs, mir): (Vec<(usize, usize)>, Vec<(usize, usize)>) = a.iter().zip(&b).map(|(&(_, ia), &(_, ib))| (ia, ib)).partition(|&(ia, ib)| is_res(ia) && is_res(ib));
    let (a, b): (Vec<(usize, usize)>, Vec<(usize, usize)>) = mir.iter().map(|&(ia, ib)| ((0, ia), (0, ib))).unzip();
    // each pair of mirrored units takes the footprint of both
    let foot: Vec<Rect> = a.iter().zip(&b).map(|(&(_, ia), &(_, ib))| bb(ia).union(&bb(ib))).collect();
    let area: i64 = foot.iter().map(|f| (f.w() + gap) * (f.h() + gap)).sum();
    let widest = foot.iter().map(|f| f.w()).max().unwrap_or(0);
    let target = (((area as f64).sqrt() * 0.8) as i64).max(widest).max(cbb.w() / 2);
    let axis = snap(cbb.cx());
    let y_base = cbb.y1 + gap;
    let (mut x, mut y, mut row_h) = (0i64, 0i64, 0i64);
    for (n, f) in foot.iter().enumerate() {
        if x > 0 && x + f.w() > target {
            y += row_h + gap;
            x = 0;
            row_h = 0;
        }
        // the A unit's footprint spans [axis - gap/2 - x - f.w(), axis - gap/2 - x]
        let right = axis - snap(gap / 2) - x;
        let ox = snap(right - f.x1);
        let oy = snap(y_base + y - f.y0);
        out.push(Placed { unit: a[n].1, x: ox, y: oy, orient: Orient::R0 });
        out.push(Placed { unit: b[n].1, x: 2 * axis - ox, y: oy, orient: Orient::MY });
        x += f.w() + gap;
        row_h = row_h.max(f.h());
    }
    // interdigitated rows above, each centred on the axis
    if !res_pairs.is_empty() {
        if row_h > 0 {
            y += row_h + gap;
        }
        let seq: Vec<usize> = res_pairs.iter().flat_map(|&(ia, ib)| [ia, ib]).collect();
        let row_w = (2 * target).max(seq.iter().map(|&i| bb(i).w()).max().unwrap_or(0));
        let mut rows: Vec<Vec<usize>> = vec![vec![]];
        let mut w = 0;
        for pair in seq.chunks(2) {
            let pw: i64 = pair.iter().map(|&i| bb(i).w() + gap).sum();
            if w > 0 && w + pw > row_w {
                rows.push(vec![]);
                w = 0;
            }
            rows.last_mut().map(|r| r.extend_from_slice(pair));
            w += pw;
        }
        // the rows from the top down, in the order of the strings (R1 first: its row lies at the cell's top edge,
        // beside the channel its pins are brought to), every other row right to left (serpentine: the unit that
        // follows a row's last unit is the one above or below it, not one a row's width away)
        let heights: Vec<i64> = rows.iter().map(|r| r.iter().map(|&i| bb(i).h()).max().unwrap_or(0)).collect();
        let mut top = y_base + y + heights.iter().sum::<i64>() + gap * (rows.len() as i64 - 1);
        for (k, r) in rows.iter().enumerate() {
            let order: Vec<usize> = if k % 2 == 1 { r.chunks(2).rev().flatten().copied().collect() } else { r.clone() };
            let total: i64 = order.iter().map(|&i| bb(i).w()).sum::<i64>() + gap * (order.len() as i64 - 1);
            let mut x = axis - total / 2;
            let h = heights[k];
            for &i in &order {
                let f = bb(i);
                out.push(Placed { unit: i, x: snap(x - f.x0), y: snap(top - h - f.y0), orient: Orient::R0 });
                x += f.w() + gap;
            }
            top -= h + gap;
        }
    }
    let mut bbox: Option<Rect> = None;
    for p in &out {
        let r = bb(p.unit);
        let m = crate::cell::Instance { cell: String::new(), x: p.x, y: p.y, orient: p.orient }.map(&r);
        bbox = Some(bbox.map_or(m, |q| q.union(&m)));
    }
    (out, bbox.unwrap_or(Rect::new(0, 0, grid, grid)))
}

/// Suffix of the guard-ring cell drawn around a subcircuit's switching parts.
pub const GUARD_SUFFIX: &str = "_guard";

/// Names of the devices the description marks as switching parts (`Match::Switching`).
pub fn switching(sc: &ciliafront_circuits::Subckt) -> std::collections::HashSet<String> {
    sc.groups.iter().filter(|g| g.kind == ciliafront_circuits::Match::Switching).flat_map(|g| g.devices.iter().cloned()).collect()
}

/// Names of the devices the description marks as unit segments of a resistor string (`Match::String`): the gain
/// networks' R1 and R2 and the output resistors. The wiring on their nets is in series with them.
pub fn strings(sc: &ciliafront_circuits::Subckt) -> std::collections::HashSet<String> {
    sc.groups.iter().filter(|g| g.kind == ciliafront_circuits::Match::String).flat_map(|g| g.devices.iter().cloned()).collect()
}

/// Placement of a subcircuit with its switching parts (`Match::Switching`) set apart: the other units as `plan`
/// places them, the switching units in rows at the cell's far edge (above the signal core and the matched rows, away
/// from the input pins at the bottom), centred on the cell, inside a p+ tap ring tied to the switching NMOS' bulk
/// net. The ring is appended to `units` as one more unit whose pin carries that net. Each PMOS keeps the n+ ring of
/// its own n-well (its unit's ring); one p+ ring around the group is the separate ring of the switching parts.
pub fn plan_block(kit: &ciliafront_kits::Kit, sc: &ciliafront_circuits::Subckt, units: &mut Vec<Unit>, gap: i64, grid: i64) -> Result<(Vec<Placed>, Rect), crate::LayoutError> {
    use ciliafront_kits::rules::{LayerKey as L, Role as R};
    let sw = switching(sc);
    let is_sw = |u: &Unit| !u.devices.is_empty() && u.devices.iter().all(|d| sw.contains(d));
    let (si, ri): (Vec<usize>, Vec<usize>) = (0..units.len()).partition(|&i| is_sw(&units[i]));
    if si.is_empty() {
        return Ok(plan(sc, units, gap, grid));
    }
    let pick = |ids: &[usize]| ids.iter().map(|&i| units[i].clone()).collect::<Vec<Unit>>();
    // the rest repacked, or as placed with the switching units (their places left empty): whichever is smaller, since
    // shelf packing of the matched rows is sensitive to the common rows' width (SKY130's preamp grew 62 um repacked)
    let (rp, rbb) = plan(sc, &pick(&ri), gap, grid);
    let rp: Vec<Placed> = rp.into_iter().map(|p| Placed { unit: ri[p.unit], ..p }).collect();
    let (ap, _) = plan(sc, units, gap, grid);
    let ap: Vec<Placed> = ap.into_iter().filter(|p| !si.contains(&p.unit)).collect();
    let abb = extent(units, &ap, grid);
    let (rp, rbb) = if abb.area() < rbb.area() { (ap, abb) } else { (rp, rbb) };
    let (sp, sbb) = rows(&pick(&si), gap, grid);
    // the ring: its implant's inner edge one unit gap from the switching units, so it clears them as a neighbour would
    let k = crate::for_kit(kit.id);
    let inner = sbb.grow(k.snap_up(gap + k.r(R::ImpEncActive)?));
    let name = format!("{}{GUARD_SUFFIX}", sc.name);
    let mut ring = crate::cell::Cell::new(name.clone());
    let (_, bot) = crate::util::tap_ring(k, &mut ring, inner, false, &name)?;
    let body = sc
        .devices
        .iter()
        .find(|d| sw.contains(&d.name) && matches!(d.kind, DevKind::Nmos | DevKind::NmosLvt | DevKind::NmosHv))
        .map_or("vss".to_string(), |d| d.nets[3].clone());
    ring.port("B", L::Met1, bot);
    let gbb = ring.bbox().unwrap_or(inner);
    units.push(Unit { cell: ring, pins: vec![super::draw::UPin { net: body, rect: bot, layer: L::Met1 }], devices: vec![], group: usize::MAX, kind: DevKind::Nmos });
    let gi = units.len() - 1;
    // the group with its ring one gap above the rest, centred on the rest (the axis of a mirrored cell)
    let snap = |v: i64| v.div_euclid(grid) * grid;
    let dx = snap(rbb.cx() - gbb.cx());
    let need = rbb.y1 + gap - gbb.y0;
    let dy = (need + grid - 1).div_euclid(grid) * grid;
    let mut out: Vec<Placed> = rp;
    out.extend(sp.into_iter().map(|p| Placed { unit: si[p.unit], x: p.x + dx, y: p.y + dy, ..p }));
    out.push(Placed { unit: gi, x: dx, y: dy, orient: Orient::R0 });
    Ok((out, rbb.union(&gbb.shift(dx, dy))))
}

/// Bounding box of placed units in the cell's frame.
fn extent(units: &[Unit], placed: &[Placed], grid: i64) -> Rect {
    let mut bb: Option<Rect> = None;
    for p in placed {
        let r = units[p.unit].cell.bbox().unwrap_or(Rect::new(0, 0, grid, grid));
        let m = crate::cell::Instance { cell: String::new(), x: p.x, y: p.y, orient: p.orient }.map(&r);
        bb = Some(bb.map_or(m, |q| q.union(&m)));
    }
    bb.unwrap_or(Rect::new(0, 0, grid, grid))
}
