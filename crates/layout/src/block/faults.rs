//! Geometry of the planted block faults that need the routed grid: a short where two nets come closest, and a
//! spacing cut between two wires two tracks apart.

use super::grid::Grid;
use crate::cell::Rect;

/// A bar on one layer joining the nearest same-row or same-column nodes of nets `a` and `b`.
pub fn closest_bar(g: &Grid, a: i32, b: i32) -> Option<(usize, Rect)> {
    let mut best: Option<(usize, usize, usize, usize)> = None;
    for l in 0..2 {
        for j in 0..g.ny {
            let mut last: Option<(i32, usize)> = None;
            for i in 0..g.nx {
                let m = g.metal[l][g.idx(i, j)];
                if m == a || m == b {
                    if let Some((lm, li)) = last {
                        if lm != m && best.map_or(true, |bst| i - li < bst.0) {
                            best = Some((i - li, l, g.idx(li, j), g.idx(i, j)));
                        }
                    }
                    last = Some((m, i));
                }
            }
        }
    }
    let (_, l, p, q) = best?;
    Some((l, g.pad(p).union(&g.pad(q))))
}

/// Extra metal on a wire of layer 0 toward another net's wire two tracks away: the gap becomes one grid step less
/// than `space`, the layer's plain minimum spacing (which holds whatever the two wires' widths). Returns the wire's
/// net and the rectangle.
pub fn spacing_cut(g: &Grid, grid: i64, space: i64) -> Option<(i32, Rect)> {
    let gap = 2 * g.rr.pitch - 2 * g.rr.h;
    let grow = gap - space + grid;
    if grow <= 0 {
        return None;
    }
    for j in 0..g.ny {
        for i in 0..g.nx.saturating_sub(2) {
            let (a, m, b) = (g.metal[0][g.idx(i, j)], g.metal[0][g.idx(i + 1, j)], g.metal[0][g.idx(i + 2, j)]);
            if a >= 0 && b >= 0 && a != b && m < 0 {
                let p = g.pad(g.idx(i, j));
                return Some((a, Rect::new(p.x1, p.y0, p.x1 + grow, p.y1)));
            }
        }
    }
    None
}
