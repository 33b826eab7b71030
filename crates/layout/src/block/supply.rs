//! Supply distribution of a block: a wide vss rail along the bottom channel and a wide vdd rail along the top channel
//! on L0, each reaching the block's left and right edges (the pins sit on the left end), and in every vertical
//! channel beside and between the subcircuit cells one vss and one vdd strap on L1, tied to their own rail by an
//! array of cuts. The supply pins of the devices are then routed to the nearest rail or strap node.

use super::grid::{Grid, BLOCKED};
use super::route::Term;
use crate::cell::Rect;
use crate::LayoutError;
use ciliafront_kits::rules::LayerKey as L;
use std::collections::HashSet;

const FILE: &str = "crates/layout/src/block/supply.rs";

/// Rail width (nm): wide for the power-up currents (mA in the SKY130 input precharge), and below 10 um, from which
/// SG13G2 asks a wider spacing (Mn.f) than the router's tables hold.
pub const RAIL_W_NM: i64 = 5_000;
/// Strap width (nm) in a vertical channel: two straps and their clearances fit the channel between cells.
pub const STRAP_W_NM: i64 = 3_500;
/// Clearance of a strap from the cells on either side of its channel (nm): beyond the MIM keep-outs.
pub const STRAP_CLEAR_NM: i64 = 1_800;

/// One supply net's drawn rails and straps: the nodes it owns (the routing tree starts from them), the nodes a
/// terminal aims at (each band's nodes), extra drawn shapes (the ends reaching the block's edge) and the pin.
#[derive(Debug, Clone, Default)]
pub struct Supply {
    pub net: i32,
    pub name: String,
    pub nodes: Vec<Term>,
    pub aim: Vec<Term>,
    pub shapes: Vec<(L, Rect)>,
    pub pin: Option<(L, Rect)>,
}

/// Nodes whose pads lie inside the area must stay there: nodes at the rim are blocked on both layers.
pub fn block_rim(g: &mut Grid, area: &Rect) {
    let (p, h) = (g.rr.pitch, g.rr.h);
    let out_i: Vec<bool> = (0..g.nx).map(|i| g.x0 + i as i64 * p - h < area.x0 || g.x0 + i as i64 * p + h > area.x1).collect();
    for j in 0..g.ny {
        let y = g.y0 + j as i64 * p;
        let row_out = y - h < area.y0 || y + h > area.y1;
        for (i, &o) in out_i.iter().enumerate() {
            if row_out || o {
                let n = g.idx(i, j);
                g.state[0][n] = BLOCKED;
                g.state[1][n] = BLOCKED;
            }
        }
    }
}

/// Claim a band (layer `l`, nodes whose centres lie in `r`) for `s`: metal on every node, the halo of the wide
/// spacing around it. Errors name the first node already taken by something else.
fn band(g: &mut Grid, l: usize, r: &Rect, s: &mut Supply) -> Result<Vec<usize>, LayoutError> {
    let p = g.rr.pitch;
    let i0 = ((r.x0 - g.x0 + p - 1).div_euclid(p)).max(0) as usize;
    let j0 = ((r.y0 - g.y0 + p - 1).div_euclid(p)).max(0) as usize;
    let i1 = ((r.x1 - g.x0).div_euclid(p)).min(g.nx as i64 - 1) as usize;
    let j1 = ((r.y1 - g.y0).div_euclid(p)).min(g.ny as i64 - 1) as usize;
    let mut nodes = vec![];
    for j in j0..=j1 {
        for i in i0..=i1 {
            let n = g.idx(i, j);
            if g.state[l][n] == BLOCKED && (i == 0 || j == 0 || i + 1 == g.nx || j + 1 == g.ny) {
                continue;
            }
            if !g.legal(l, n, s.net) {
                let (x, y) = g.xy(n);
                return Err(LayoutError::new(FILE, &s.name, format!("the {} band {r:?} meets other metal at ({:.3}, {:.3}) um", ["rail", "strap"][l], x as f64 / 1e3, y as f64 / 1e3)));
            }
            nodes.push(n);
        }
    }
    for &n in &nodes {
        g.metal[l][n] = s.net;
        s.nodes.push((l, n));
    }
    // the pads of a band of nodes, marked as one rectangle (no node is within spacing of a band pad without touching
    // one: two tracks apart is at spacing), then the wide spacing around it
    if let Some(b) = nodes.iter().map(|&n| g.pad(n)).reduce(|a, b| a.union(&b)) {
        g.mark(l, &b, Some(s.net), g.rr.space);
    }
    // a terminal aims at the band's middle line (the nearest band node is on it or beside it)
    if let (Some(&a), Some(&b)) = (nodes.first(), nodes.last()) {
        let ((ia, ja), (ib, jb)) = (g.ij(a), g.ij(b));
        let mid = if l == 0 { (ja + jb) / 2 } else { (ia + ib) / 2 };
        s.aim.extend(nodes.iter().filter(|&&n| if l == 0 { g.ij(n).1 == mid } else { g.ij(n).0 == mid }).map(|&n| (l, n)));
    }
    // the band is one wide shape: its halo keeps the wide-metal spacing
    if let Some(b) = nodes.iter().map(|&n| g.pad(n)).reduce(|a, b| a.union(&b)) {
        g.mark(l, &b, Some(s.net), g.rr.space_wide);
    }
    Ok(nodes)
}

/// Cuts on every other node (both directions) where a strap and its rail overlap.
fn tie(g: &mut Grid, a: &[usize], b: &[usize], net: i32) {
    let bs: HashSet<usize> = b.iter().copied().collect();
    for &n in a {
        let (i, j) = g.ij(n);
        if bs.contains(&n) && i % 2 == 0 && j % 2 == 0 && !g.no_via[n] {
            g.via[n] = net;
        }
    }
}

/// Rails and straps of vss (`lo`) and vdd (`hi`). `area` is the block, `core` the span of the cells in y,
/// `channels` the x spans free of cells over the whole height.
pub fn lay(g: &mut Grid, area: &Rect, core: (i64, i64), channels: &[(i64, i64)], lo: (&str, i32), hi: (&str, i32)) -> Result<[Supply; 2], LayoutError> {
    let mut vss = Supply { net: lo.1, name: lo.0.to_string(), ..Default::default() };
    let mut vdd = Supply { net: hi.1, name: hi.0.to_string(), ..Default::default() };
    // rails: vss in the middle of the space between the bottom pins and the cells, vdd in the top channel
    let gap_lo = (core.0 - area.y0 - RAIL_W_NM) / 2;
    let gap_hi = (area.y1 - core.1 - RAIL_W_NM) / 2;
    if gap_lo < 2 * STRAP_CLEAR_NM || gap_hi < STRAP_CLEAR_NM {
        return Err(LayoutError::new(FILE, "rails", format!("channels of {} / {} nm leave no room for {RAIL_W_NM} nm rails", core.0 - area.y0, area.y1 - core.1)));
    }
    let r_lo = Rect::new(area.x0, core.0 - gap_lo - RAIL_W_NM, area.x1, core.0 - gap_lo);
    let r_hi = Rect::new(area.x0, core.1 + gap_hi, area.x1, core.1 + gap_hi + RAIL_W_NM);
    let rail_lo = band(g, 0, &r_lo, &mut vss)?;
    let rail_hi = band(g, 0, &r_hi, &mut vdd)?;
    for (s, nodes) in [(&mut vss, &rail_lo), (&mut vdd, &rail_hi)] {
        // the pads' extent, carried to the block's edges; the pin is the left end
        let b = nodes.iter().map(|&n| g.pad(n)).reduce(|a, b| a.union(&b)).ok_or_else(|| LayoutError::new(FILE, &s.name, "empty rail"))?;
        let full = Rect::new(area.x0, b.y0, area.x1, b.y1);
        g.mark(0, &full, Some(s.net), g.rr.space_wide);
        s.shapes.push((L::Met3, full));
        s.pin = Some((L::Met3, Rect::new(area.x0, b.y0, area.x0 + b.h(), b.y1)));
    }
    for &(c0, c1) in channels {
        if c1 - c0 < 2 * STRAP_W_NM + 3 * STRAP_CLEAR_NM {
            return Err(LayoutError::new(FILE, "straps", format!("channel {c0}..{c1} nm is too narrow for two straps")));
        }
        let a = Rect::new(c0 + STRAP_CLEAR_NM, r_lo.y0, c0 + STRAP_CLEAR_NM + STRAP_W_NM, core.1);
        let b = Rect::new(c1 - STRAP_CLEAR_NM - STRAP_W_NM, core.0, c1 - STRAP_CLEAR_NM, r_hi.y1);
        let sa = band(g, 1, &a, &mut vss)?;
        let sb = band(g, 1, &b, &mut vdd)?;
        tie(g, &sa, &rail_lo, vss.net);
        tie(g, &sb, &rail_hi, vdd.net);
    }
    Ok([vss, vdd])
}
