//! The generator's own connectivity check of a routed block: every pin of a net must reach the net's other pins
//! through the drawn metal and cuts (pin shape, stack, wires). A cheap first opinion before Magic and netgen.

use crate::cell::Rect;
use ciliafront_kits::rules::LayerKey as L;

const METALS: [L; 4] = [L::Met1, L::Met2, L::Met3, L::Met4];
const CUTS: [(L, L, L); 3] = [(L::Via1, L::Met1, L::Met2), (L::Via2, L::Met2, L::Met3), (L::Via3, L::Met3, L::Met4)];

fn touch(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

fn find(p: &mut [usize], mut i: usize) -> usize {
    while p[i] != i {
        p[i] = p[p[i]];
        i = p[i];
    }
    i
}

/// Components of one net's shapes; returns the component index of each of `probes` (indices into `shapes`).
pub fn components(shapes: &[(L, Rect)]) -> Vec<usize> {
    let n = shapes.len();
    let mut p: Vec<usize> = (0..n).collect();
    let mut order: Vec<usize> = (0..n).collect();
    order.sort_by_key(|&i| shapes[i].1.x0);
    // sweep in x: only shapes whose x-ranges meet are compared
    for a in 0..n {
        let i = order[a];
        let (li, ri) = shapes[i];
        for &j in order.iter().skip(a + 1) {
            let (lj, rj) = shapes[j];
            if rj.x0 > ri.x1 {
                break;
            }
            if !touch(&ri, &rj) {
                continue;
            }
            let joined = (li == lj && METALS.contains(&li))
                || CUTS.iter().any(|(c, lo, hi)| (li == *c && (lj == *lo || lj == *hi)) || (lj == *c && (li == *lo || li == *hi)));
            if joined {
                let (x, y) = (find(&mut p, i), find(&mut p, j));
                p[x] = y;
            }
        }
    }
    (0..n).map(|i| find(&mut p, i)).collect()
}
