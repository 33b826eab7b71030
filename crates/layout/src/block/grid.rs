//! The routing grid of a block: two layers above the devices (L0 horizontal-preferred, L1 vertical-preferred), a
//! square metal pad of half-size `h` at every used node, node pitch `p` chosen so that the pads of neighbouring nodes
//! overlap (p < 2h: a run of nodes is one wire) and two nodes apart are exactly at spacing (2p - 2h >= space).
//! Occupancy per node: free, owned by one net (its metal is there or touches: only that net may use it), blocked.

use crate::cell::Rect;
use crate::LayoutError;
use ciliafront_kits::rules::{KitRules, LayerKey as L, Role as R};

/// Geometry of the router's two layers, derived from the kit's rules.
#[derive(Debug, Clone)]
pub struct RouteRules {
    pub layers: [L; 2],
    pub cut: L,
    pub pitch: i64,
    /// Half-size of the square pad at a node (also the wire half-width).
    pub h: i64,
    /// Spacing of routed metal (both layers).
    pub space: i64,
    /// Spacing to a pre-existing shape (wide-metal rule).
    pub space_wide: i64,
    pub cut_w: i64,
}

impl RouteRules {
    pub fn new(k: &KitRules) -> Result<RouteRules, LayoutError> {
        let cut_w = k.r(R::Via3W)?;
        let pad = |e: i64, ee: i64, v: i64| v + 2 * e.max(ee);
        let pad_w = [
            pad(k.r(R::Met3EncVia3)?, k.r(R::Met3EncVia3End)?, cut_w),
            pad(k.r(R::Met4EncVia3)?, k.r(R::Met4EncVia3End)?, cut_w),
            pad(k.r(R::Met3EncVia2)?, k.r(R::Met3EncVia2End)?, k.r(R::Via2W)?),
            k.r(R::Met3W)?,
            k.r(R::Met4W)?,
        ]
        .into_iter()
        .max()
        .unwrap_or(0);
        let h = k.snap_up((pad_w + 1) / 2);
        let space = k.r(R::Met3Space)?.max(k.r(R::Met4Space)?);
        let space_wide = k.r(R::Met3WideSpace)?.max(k.r(R::Met4WideSpace)?);
        // two merged parallel runs make a wider line: keep two tracks at the wide spacing where the kit has one
        // that bites below 3 um (IHP Mn.e at 0.39 um); sky130's applies from 3 um only
        let run_space = if k.kit == ciliafront_kits::KitId::Sg13g2 { space_wide } else { space };
        let pitch = k.snap_up((2 * h + run_space + 1) / 2);
        if pitch >= 2 * h {
            return Err(LayoutError::new("crates/layout/src/block/grid.rs", "pitch", format!("pitch {pitch} nm leaves gaps between pads of {} nm", 2 * h)));
        }
        Ok(RouteRules { layers: [L::Met3, L::Met4], cut: L::Via3, pitch, h, space: run_space, space_wide, cut_w })
    }
}

pub const FREE: i32 = -1;
pub const BLOCKED: i32 = -2;

/// Occupancy and routed metal of both layers.
#[derive(Debug, Clone)]
pub struct Grid {
    pub x0: i64,
    pub y0: i64,
    pub nx: usize,
    pub ny: usize,
    pub rr: RouteRules,
    /// Legality per layer and node: FREE, BLOCKED or a net id.
    pub state: [Vec<i32>; 2],
    /// Routed metal per layer and node: net id or FREE.
    pub metal: [Vec<i32>; 2],
    /// Via (L0-L1) per node: net id or FREE.
    pub via: Vec<i32>,
    /// Nodes where no L0-L1 via may go (pin stacks, MIM keep-outs).
    pub no_via: Vec<bool>,
    /// Drawn metal of known nets on the routing layers (layer, shape, net): a pad beside one is bridged to it.
    pub fixed: Vec<(usize, Rect, i32)>,
    /// Membership of the tree being grown, per (node, layer): equal to `tree_gen` when in it (no clearing per net).
    pub tree: Vec<u32>,
    pub tree_gen: u32,
}

impl Grid {
    pub fn new(area: Rect, rr: RouteRules) -> Grid {
        let p = rr.pitch;
        let x0 = area.x0.div_euclid(p) * p;
        let y0 = area.y0.div_euclid(p) * p;
        let nx = ((area.x1 - x0) / p + 1) as usize;
        let ny = ((area.y1 - y0) / p + 1) as usize;
        let n = nx * ny;
        Grid { x0, y0, nx, ny, rr, state: [vec![FREE; n], vec![FREE; n]], metal: [vec![FREE; n], vec![FREE; n]], via: vec![FREE; n], no_via: vec![false; n], fixed: vec![], tree: vec![0; 2 * n], tree_gen: 0 }
    }
    pub fn idx(&self, i: usize, j: usize) -> usize {
        j * self.nx + i
    }
    pub fn ij(&self, n: usize) -> (usize, usize) {
        (n % self.nx, n / self.nx)
    }
    pub fn xy(&self, n: usize) -> (i64, i64) {
        let (i, j) = self.ij(n);
        (self.x0 + i as i64 * self.rr.pitch, self.y0 + j as i64 * self.rr.pitch)
    }
    /// The pad square at a node.
    pub fn pad(&self, n: usize) -> Rect {
        let (x, y) = self.xy(n);
        Rect::new(x - self.rr.h, y - self.rr.h, x + self.rr.h, y + self.rr.h)
    }
    /// Node index range (inclusive) whose pads touch `r` grown by `d`.
    fn range(&self, r: &Rect, d: i64) -> Option<(usize, usize, usize, usize)> {
        let p = self.rr.pitch;
        let h = self.rr.h;
        let lo = |v: i64, o: i64| ((v - h - o + p - 1).div_euclid(p)).max(0);
        let hi = |v: i64, o: i64, n: usize| ((v + h - o).div_euclid(p)).min(n as i64 - 1);
        let (i0, i1) = (lo(r.x0 - d, self.x0), hi(r.x1 + d, self.x0, self.nx));
        let (j0, j1) = (lo(r.y0 - d, self.y0), hi(r.y1 + d, self.y0, self.ny));
        (i0 <= i1 && j0 <= j1).then_some((i0 as usize, i1 as usize, j0 as usize, j1 as usize))
    }
    /// Record metal of `net` (None: unknown or foreign, blocks everyone) on layer `l`: nodes whose pad overlaps it
    /// become the net's, nodes whose pad comes closer than `space` without touching are blocked (a notch or a short).
    pub fn mark(&mut self, l: usize, r: &Rect, net: Option<i32>, space: i64) {
        self.mark_as(l, r, net, space, false)
    }
    /// As [`Grid::mark`] for a drawn shape of a known net: a node beside one of its edges (not at a corner) stays
    /// the net's, and [`Grid::bridges`] later closes the gap between its pad and the shape.
    pub fn mark_fixed(&mut self, l: usize, r: &Rect, net: i32, space: i64) {
        self.fixed.push((l, *r, net));
        self.mark_as(l, r, Some(net), space, true)
    }
    fn mark_as(&mut self, l: usize, r: &Rect, net: Option<i32>, space: i64, bridge: bool) {
        let Some((i0, i1, j0, j1)) = self.range(r, space) else { return };
        let (p, h) = (self.rr.pitch, self.rr.h);
        for j in j0..=j1 {
            let y = self.y0 + j as i64 * p;
            for i in i0..=i1 {
                let n = j * self.nx + i;
                let x = self.x0 + i as i64 * p;
                let pad = Rect { x0: x - h, y0: y - h, x1: x + h, y1: y + h };
                let overlap = pad.x0 < r.x1 && r.x0 < pad.x1 && pad.y0 < r.y1 && r.y0 < pad.y1;
                let near = pad.x0 < r.x1 + space && r.x0 - space < pad.x1 && pad.y0 < r.y1 + space && r.y0 - space < pad.y1;
                if !near {
                    continue;
                }
                let beside = bridge && ((pad.x0 < r.x1 && r.x0 < pad.x1) || (pad.y0 < r.y1 && r.y0 < pad.y1));
                let overlap = overlap || beside;
                let s = &mut self.state[l][n];
                *s = match (overlap, net, *s) {
                    (true, Some(k), FREE) => k,
                    (true, Some(k), cur) if cur == k => k,
                    _ => BLOCKED,
                };
            }
        }
    }
    /// Forbid L0-L1 vias where a pad would come near `r` (grown by `d`).
    pub fn forbid_via(&mut self, r: &Rect, d: i64) {
        if let Some((i0, i1, j0, j1)) = self.range(r, d) {
            for j in j0..=j1 {
                for i in i0..=i1 {
                    let n = self.idx(i, j);
                    self.no_via[n] = true;
                }
            }
        }
    }
    /// Rectangles that join used pads to the drawn shapes of their own net they stand beside.
    pub fn bridges(&self) -> Vec<(usize, Rect, i32)> {
        let mut out = vec![];
        for &(l, r, net) in &self.fixed {
            let Some((i0, i1, j0, j1)) = self.range(&r, self.rr.space_wide) else { continue };
            for j in j0..=j1 {
                for i in i0..=i1 {
                    let n = self.idx(i, j);
                    if self.metal[l][n] != net {
                        continue;
                    }
                    let p = self.pad(n);
                    let xo = p.x0 < r.x1 && r.x0 < p.x1;
                    let yo = p.y0 < r.y1 && r.y0 < p.y1;
                    if xo && !yo {
                        let (a, b) = if p.y1 <= r.y0 { (p.y1, r.y0) } else { (r.y1, p.y0) };
                        out.push((l, Rect::new(p.x0.max(r.x0).min(p.x0), a.min(b), p.x1, a.max(b)), net));
                    } else if yo && !xo {
                        let (a, b) = if p.x1 <= r.x0 { (p.x1, r.x0) } else { (r.x1, p.x0) };
                        out.push((l, Rect::new(a.min(b), p.y0, a.max(b), p.y1), net));
                    }
                }
            }
        }
        out.retain(|(_, r, _)| r.w() > 0 && r.h() > 0);
        out
    }
    /// Is (layer, node) in the tree being grown?
    pub fn in_tree(&self, l: usize, n: usize) -> bool {
        self.tree[2 * n + l] == self.tree_gen
    }
    pub fn legal(&self, l: usize, n: usize, net: i32) -> bool {
        let s = self.state[l][n];
        s == FREE || s == net
    }
    /// Nearest node to a point.
    pub fn node_at(&self, x: i64, y: i64) -> Option<usize> {
        let p = self.rr.pitch;
        let i = (x - self.x0 + p / 2).div_euclid(p);
        let j = (y - self.y0 + p / 2).div_euclid(p);
        (i >= 0 && j >= 0 && (i as usize) < self.nx && (j as usize) < self.ny).then(|| self.idx(i as usize, j as usize))
    }
    /// Neighbours in the plane: (node, horizontal?).
    pub fn neighbours(&self, n: usize) -> impl Iterator<Item = (usize, bool)> + '_ {
        let (i, j) = self.ij(n);
        let mut v = [None; 4];
        if i > 0 {
            v[0] = Some((n - 1, true));
        }
        if i + 1 < self.nx {
            v[1] = Some((n + 1, true));
        }
        if j > 0 {
            v[2] = Some((n - self.nx, false));
        }
        if j + 1 < self.ny {
            v[3] = Some((n + self.nx, false));
        }
        v.into_iter().flatten()
    }
    /// Chebyshev neighbours (8) of a node.
    pub fn ring8(&self, n: usize) -> Vec<usize> {
        let (i, j) = self.ij(n);
        let mut v = vec![];
        for dj in -1i64..=1 {
            for di in -1i64..=1 {
                if di == 0 && dj == 0 {
                    continue;
                }
                let (a, b) = (i as i64 + di, j as i64 + dj);
                if a >= 0 && b >= 0 && (a as usize) < self.nx && (b as usize) < self.ny {
                    v.push(self.idx(a as usize, b as usize));
                }
            }
        }
        v
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use ciliafront_kits::rules::for_kit;
    use ciliafront_kits::KitId;

    #[test]
    fn pitch_keeps_pads_merged_and_two_tracks_spaced() {
        for id in KitId::ALL {
            let rr = RouteRules::new(for_kit(id)).unwrap();
            assert!(rr.pitch < 2 * rr.h, "{id}: neighbouring pads must overlap");
            assert!(2 * rr.pitch - 2 * rr.h >= rr.space, "{id}: pads two tracks apart must be at spacing");
            assert_eq!(rr.pitch % for_kit(id).grid, 0);
        }
    }

    #[test]
    fn marking_owns_overlap_and_blocks_the_halo() {
        let rr = RouteRules::new(for_kit(KitId::Sky130)).unwrap();
        let p = rr.pitch;
        let mut g = Grid::new(Rect::new(0, 0, 20 * p, 20 * p), rr.clone());
        let n = g.idx(10, 10);
        let pad = g.pad(n);
        g.mark(0, &pad, Some(3), rr.space);
        assert_eq!(g.state[0][n], 3);
        assert_eq!(g.state[0][g.idx(11, 10)], 3, "neighbour pads overlap: same net only");
        assert_eq!(g.state[0][g.idx(12, 10)], FREE, "two tracks apart is free");
        assert!(!g.legal(0, g.idx(11, 11), 4));
    }
}
