//! Pin access and maze routing on the block's grid. Each device pin gets a via stack up to L0 at one grid node
//! (with a short tab on the pin's own layer where the pin does not hold the stack), chosen clear of the unit's other
//! metal; then every net is grown as a tree by A* from pin to tree, shortest nets first.

use super::grid::{Grid, BLOCKED, FREE};
use crate::cell::Rect;
use crate::LayoutError;
use ciliafront_kits::rules::{KitRules, LayerKey as L, Role as R};
use std::cmp::Reverse;
use std::collections::{BinaryHeap, HashMap, HashSet};

const FILE: &str = "crates/layout/src/block/route.rs";

/// A pin to connect, in the block frame: its shape, layer, net id, and the unit's other shapes (foreign metal).
#[derive(Debug, Clone)]
pub struct Pin {
    pub net: i32,
    pub rect: Rect,
    pub layer: L,
    /// Shapes of the same unit that are not this pin's metal, per layer (their spacing must hold).
    pub foreign: Vec<(L, Rect)>,
    pub name: String,
}

/// Geometry a pin's stack adds (drawn in the cell that owns the net).
#[derive(Debug, Clone, Default)]
pub struct Stack {
    pub shapes: Vec<(L, Rect)>,
}

/// A terminal of a net: (layer, node).
pub type Term = (usize, usize);

fn sq(x: i64, y: i64, a: i64) -> Rect {
    Rect::new(x - a, y - a, x + a, y + a)
}

fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

/// Rectangle of at least `area` around a square pad, lengthened along x.
fn with_area(k: &KitRules, r: Rect, area: i64) -> Rect {
    crate::util::grow_to_area(k, r, area)
}

/// Rules of the stack from a pin's layer to L0.
struct StackRules {
    v1: i64,
    e1: i64,
    /// met1 enclosure of via1 on the other two sides (the end enclosure needs only one pair of opposite sides)
    e1min: i64,
    e2a: i64,
    v2: i64,
    e2b: i64,
    m1s: i64,
    m2s: i64,
    /// (wide spacing, width from which it applies) of met1 and met2
    m1w: (i64, i64),
    m2w: (i64, i64),
    m2area: i64,
    v1s: i64,
}

impl StackRules {
    fn new(k: &KitRules) -> Result<StackRules, LayoutError> {
        Ok(StackRules {
            v1: k.r(R::Via1W)?,
            e1: k.r(R::Met1EncVia1)?.max(k.r(R::Met1EncVia1End)?),
            e1min: k.r(R::Met1EncVia1)?,
            e2a: k.r(R::Met2EncVia1)?.max(k.r(R::Met2EncVia1End)?),
            v2: k.r(R::Via2W)?,
            e2b: k.r(R::Met2EncVia2)?.max(k.r(R::Met2EncVia2End)?),
            m1s: k.r(R::Met1Space)?,
            m2s: k.r(R::Met2Space)?,
            // wide drain bars of big devices sit next to the stacks
            m1w: (k.r(R::Met1WideSpace)?, k.r(R::Met1WideW)?),
            m2w: (k.r(R::Met2WideSpace)?, k.r(R::Met2WideW)?),
            m2area: k.r(R::Met2Area)?,
            v1s: k.r(R::Via1Space)?,
        })
    }
}

/// Centres of a square of half-size `a` in the pin nearest to (x, y): inside it, or centred on / flush with either
/// edge where the pin is narrower than the square.
fn spots(p: &Rect, x: i64, y: i64, a: i64) -> Vec<(i64, i64)> {
    spots_xy(p, x, y, a, a)
}

fn spots_xy(p: &Rect, x: i64, y: i64, ax: i64, ay: i64) -> Vec<(i64, i64)> {
    let opts = |v: i64, lo: i64, hi: i64, a: i64| -> Vec<i64> {
        if hi - lo >= 2 * a {
            vec![v.clamp(lo + a, hi - a)]
        } else {
            vec![(lo + hi) / 2, hi - a, lo + a]
        }
    };
    let mut v = vec![];
    for cx in opts(x, p.x0, p.x1, ax) {
        for cy in opts(y, p.y0, p.y1, ay) {
            v.push((cx, cy));
        }
    }
    v
}

/// L-shaped strap of half-width `a` from `f` to `t`, horizontal leg first or vertical leg first.
fn strap(f: (i64, i64), t: (i64, i64), a: i64, hfirst: bool) -> Vec<Rect> {
    let (mx, my) = if hfirst { (t.0, f.1) } else { (f.0, t.1) };
    let seg = |p: (i64, i64), q: (i64, i64)| Rect::new(p.0.min(q.0) - a, p.1.min(q.1) - a, p.0.max(q.0) + a, p.1.max(q.1) + a);
    let mut v = vec![seg(f, (mx, my)), seg((mx, my), t)];
    v.dedup();
    v
}

fn clear(r: &Rect, foreign: &[(L, Rect)], layer: L, space: i64) -> bool {
    clear_w(r, foreign, layer, space, (space, i64::MAX))
}

/// Clear of foreign shapes by `space` (euclidean, as both kits' decks measure), or by `wide.0` from shapes at least
/// `wide.1` wide.
fn clear_w(r: &Rect, foreign: &[(L, Rect)], layer: L, space: i64, wide: (i64, i64)) -> bool {
    foreign.iter().all(|(l, f)| {
        if *l != layer {
            return true;
        }
        let s = if f.w().min(f.h()) >= wide.1 { wide.0.max(space) } else { space };
        let dx = (f.x0 - r.x1).max(r.x0 - f.x1);
        let dy = (f.y0 - r.y1).max(r.y0 - f.y1);
        if dx < 0 && dy < 0 {
            return false;
        }
        let (dx, dy) = (dx.max(0), dy.max(0));
        dx * dx + dy * dy >= s * s
    })
}

/// Choose the access node of every pin and the geometry of its stack; marks the grid. Errors name the pin.
pub fn access(k: &KitRules, g: &mut Grid, pins: &[Pin]) -> Result<Vec<(Term, Stack)>, LayoutError> {
    let sr = StackRules::new(k)?;
    let [l0, l1] = g.rr.layers;
    let mut out = Vec::with_capacity(pins.len());
    let mut taken: HashSet<usize> = HashSet::new();
    // met2 pads and via1 cuts of stacks chosen so far (a later stack keeps its spacing to them)
    let mut placed: Vec<(L, Rect)> = vec![];
    // the smallest pins choose first: a gate strap of a small device has few places, a drain bar or plate many
    let mut order: Vec<usize> = (0..pins.len()).collect();
    order.sort_by_key(|&i| (pins[i].rect.area(), i));
    let mut chosen: Vec<Option<(Term, Stack)>> = vec![None; pins.len()];
    for pi in order {
        let pin = &pins[pi];
        let lay = if pin.layer == l1 { 1 } else { 0 };
        let p = g.rr.pitch;
        let search = pin.rect.grow(5 * p);
        let (mut best, mut best_cost): (Option<(usize, Stack, Rect)>, i64) = (None, i64::MAX);
        let mut rej = (0, 0);
        let (i0, j0) = (((search.x0 - g.x0) / p).max(0) as usize, ((search.y0 - g.y0) / p).max(0) as usize);
        let (i1, j1) = ((((search.x1 - g.x0) / p) as usize).min(g.nx - 1), (((search.y1 - g.y0) / p) as usize).min(g.ny - 1));
        // only the shapes near this pin matter; candidates in order of a lower bound of their cost
        let near = search.grow(2_000);
        let foreign: Vec<(L, Rect)> = pin.foreign.iter().filter(|f| overlaps(&f.1, &near)).copied().collect();
        let placed_near: Vec<(L, Rect)> = placed.iter().filter(|f| overlaps(&f.1, &near)).copied().collect();
        let mut cands: Vec<(i64, usize, usize)> = vec![];
        for j in j0..=j1 {
            for i in i0..=i1 {
                let (x, y) = g.xy(g.idx(i, j));
                let dx = (pin.rect.x0 - x).max(x - pin.rect.x1).max(0);
                let dy = (pin.rect.y0 - y).max(y - pin.rect.y1).max(0);
                cands.push((4 * (dx + dy) + ((x - pin.rect.cx()).abs() + (y - pin.rect.cy()).abs()) / 8, i, j));
            }
        }
        cands.sort_unstable();
        for (bound, i, j) in cands {
            if bound >= best_cost {
                break;
            }
            {
                let n = g.idx(i, j);
                // three tracks between access nodes: each keeps its own ring of neighbours to leave by
                let crowded = (j.saturating_sub(2)..=(j + 2).min(g.ny - 1)).any(|b| (i.saturating_sub(2)..=(i + 2).min(g.nx - 1)).any(|a| taken.contains(&g.idx(a, b))));
                if !g.legal(lay, n, pin.net) || crowded {
                    rej.0 += 1;
                    continue;
                }
                rej.1 += 1;
                let (x, y) = g.xy(n);
                let mut st = Stack::default();
                let jog;
                let ok = match pin.layer {
                    L::Met1 => {
                        // via1 on the pin, a met2 strap to the node, via2 there
                        let (a1, a1s) = (sr.v1 / 2 + sr.e1, sr.v1 / 2 + sr.e1min);
                        let a2 = (sr.v1 / 2 + sr.e2a).max(sr.v2 / 2 + sr.e2b);
                        let mut found = None;
                        let cands = [(a1, a1s), (a1s, a1)].into_iter().flat_map(|(ax, ay)| spots_xy(&pin.rect, x, y, ax, ay).into_iter().map(move |v| (v, ax, ay)));
                        'spot: for (v, ax, ay) in cands {
                            let patch = Rect::new(v.0 - ax, v.1 - ay, v.0 + ax, v.1 + ay);
                            let cut1 = sq(v.0, v.1, sr.v1 / 2);
                            if !clear_w(&patch, &foreign, L::Met1, sr.m1s, sr.m1w) || !clear(&cut1, &foreign, L::Via1, sr.v1s) || !clear(&cut1, &placed_near, L::Via1, sr.v1s) {
                                if std::env::var("CF_DEBUG_ACCESS").map_or(false, |d| pin.name.contains(&d)) {
                                    eprintln!("patch {patch:?} m1 {} cut {} placed {}; foreign m1 {:?}", clear_w(&patch, &foreign, L::Met1, sr.m1s, sr.m1w), clear(&cut1, &foreign, L::Via1, sr.v1s), clear(&cut1, &placed_near, L::Via1, sr.v1s), foreign.iter().filter(|f| f.0 == L::Met1).collect::<Vec<_>>());
                                }
                                continue;
                            }
                            for hf in [true, false] {
                                // every piece meets the minimum area on its own (an L of two short legs may not)
                                let m2: Vec<Rect> = strap(v, (x, y), a2, hf).into_iter().map(|r| with_area(k, r, sr.m2area)).collect();
                                if m2.iter().all(|r| clear_w(r, &foreign, L::Met2, sr.m2s, sr.m2w) && clear(r, &placed_near, L::Met2, sr.m2s)) {
                                    found = Some((v, patch, cut1, m2));
                                    break 'spot;
                                }
                                if std::env::var("CF_DEBUG_ACCESS").map_or(false, |d| pin.name.contains(&d)) {
                                    eprintln!("strap {m2:?} foreign {:?} placed-near {:?}", foreign.iter().filter(|f| f.0 == L::Met2).collect::<Vec<_>>(), placed_near.iter().filter(|f| f.0 == L::Met2 && overlaps(&f.1, &m2[0].grow(2000))).collect::<Vec<_>>());
                                }
                            }
                        }
                        let Some((v, patch, cut1, m2)) = found else { continue };
                        st.shapes.extend([(L::Met1, patch), (L::Via1, cut1)]);
                        st.shapes.extend(m2.into_iter().map(|r| (L::Met2, r)));
                        st.shapes.push((L::Via2, sq(x, y, sr.v2 / 2)));
                        jog = (v.0 - x).abs() + (v.1 - y).abs();
                        true
                    }
                    L::Met2 => {
                        let a2 = sr.v2 / 2 + sr.e2b;
                        let good = |t: &Rect| clear_w(t, &foreign, L::Met2, sr.m2s, sr.m2w) && clear(t, &placed_near, L::Met2, sr.m2s);
                        let mut found = None;
                        'spot2: for v in spots(&pin.rect, x, y, a2) {
                            for hf in [true, false] {
                                let m2: Vec<Rect> = strap(v, (x, y), a2, hf).into_iter().map(|r| with_area(k, r, sr.m2area)).collect();
                                if m2.iter().all(good) {
                                    found = Some((v, m2));
                                    break 'spot2;
                                }
                            }
                        }
                        let Some((v, m2)) = found else { continue };
                        st.shapes.extend(m2.into_iter().map(|r| (L::Met2, r)));
                        st.shapes.push((L::Via2, sq(x, y, sr.v2 / 2)));
                        jog = (v.0 - x).abs() + (v.1 - y).abs();
                        true
                    }
                    l if l == l0 || l == l1 => {
                        let h = g.rr.h;
                        let mut found = None;
                        'spot3: for v in spots(&pin.rect, x, y, h) {
                            for hf in [true, false] {
                                let t = strap(v, (x, y), h, hf);
                                if t.iter().all(|r| clear(r, &foreign, l, g.rr.space_wide)) {
                                    found = Some((v, t));
                                    break 'spot3;
                                }
                            }
                        }
                        let Some((v, t)) = found else { continue };
                        st.shapes.extend(t.into_iter().map(|r| (l, r)));
                        jog = (v.0 - x).abs() + (v.1 - y).abs();
                        true
                    }
                    other => return Err(LayoutError::new(FILE, &pin.name, format!("pin on {other:?} has no stack to the routing layers"))),
                };
                if !ok {
                    if std::env::var("CF_DEBUG_ACCESS").is_ok() && pin.name.contains(&std::env::var("CF_DEBUG_ACCESS").unwrap_or_default()) {
                        eprintln!("{} node ({x},{y}) rejected: {:?}", pin.name, st.shapes);
                    }
                    continue;
                }
                let c = 4 * jog + ((x - pin.rect.cx()).abs() + (y - pin.rect.cy()).abs()) / 8;
                if c < best_cost {
                    best_cost = c;
                    best = Some((n, st, sq(x, y, g.rr.h)));
                }
            }
        }
        let (n, st, pad) = best.ok_or_else(|| LayoutError::new(FILE, &pin.name, format!("no legal access node for the pin on {:?} at {:?} ({} nodes taken or blocked, {} without a clear stack)", pin.layer, pin.rect, rej.0, rej.1)))?;
        taken.insert(n);
        g.mark(lay, &pad, Some(pin.net), g.rr.space);
        for (l, r) in &st.shapes {
            if *l == l0 || *l == l1 {
                g.mark_fixed(if *l == l1 { 1 } else { 0 }, r, pin.net, g.rr.space_wide);
            }
            if matches!(l, L::Met2 | L::Via1) {
                placed.push((*l, *r));
            }
        }
        g.no_via[n] = true;
        // an escape kept for this net: the first plane neighbour free on both layers is reserved with its spacing, so
        // later wires cannot wall the terminal in (its via goes there: two pads of met3 meet the minimum area)
        let escape = g.neighbours(n).map(|(m, _)| m).find(|&m| g.legal(0, m, pin.net) && g.legal(1, m, pin.net) && !g.no_via[m]);
        if let Some(m) = escape {
            let p = g.pad(m);
            g.mark(0, &p, Some(pin.net), g.rr.space);
            g.mark(1, &p, Some(pin.net), g.rr.space);
        }
        g.metal[lay][n] = pin.net;
        chosen[pi] = Some(((lay, n), st));
    }
    out.extend(chosen.into_iter().flatten());
    Ok(out)
}

/// Route one net: connect every terminal to a tree grown from the first. Returns the committed paths, and on
/// failure also the terminal that could not be joined.
/// With `seed` (a supply's rails and straps: the nodes it owns and those a terminal may aim at), the tree starts
/// from it and every terminal joins it.
pub fn route_net(g: &mut Grid, net: i32, terms: &[Term], seed: Option<(&[Term], &[Term])>) -> (Vec<Vec<Term>>, Option<(Term, String)>) {
    let mut paths = vec![];
    if terms.len() < 2 && seed.is_none() || terms.is_empty() {
        return (paths, None);
    }
    // a fresh tree: bump the generation (the stamps of earlier nets no longer count)
    g.tree_gen = g.tree_gen.wrapping_add(1);
    if g.tree_gen == 0 {
        g.tree.iter_mut().for_each(|v| *v = 0);
        g.tree_gen = 1;
    }
    let gen = g.tree_gen;
    // the tree's nodes in the order they joined: ties are broken the same way on every run (reproducible GDS)
    let mut tree_list: Vec<Term> = vec![];
    let mut bb = (usize::MAX, usize::MAX, 0, 0);
    let join = |g: &mut Grid, t: Term, list: bool, tree_list: &mut Vec<Term>, bb: &mut (usize, usize, usize, usize)| {
        if g.tree[2 * t.1 + t.0] == gen {
            return;
        }
        g.tree[2 * t.1 + t.0] = gen;
        let (i, j) = g.ij(t.1);
        *bb = (bb.0.min(i), bb.1.min(j), bb.2.max(i), bb.3.max(j));
        if list {
            tree_list.push(t);
        }
    };
    let mut left: Vec<Term> = match seed {
        Some((own, aim)) => {
            for &t in own {
                join(g, t, false, &mut tree_list, &mut bb);
            }
            tree_list.extend_from_slice(aim);
            terms.to_vec()
        }
        None => {
            join(g, terms[0], true, &mut tree_list, &mut bb);
            terms[1..].to_vec()
        }
    };
    // grid positions of the tree's nodes, in tree_list order (no division per comparison)
    let mut tree_ij: Vec<(usize, usize)> = Vec::with_capacity(tree_list.len());
    while !left.is_empty() {
        // nearest remaining terminal to the tree's bounding box first
        if seed.is_none() {
            left.sort_by_key(|t| Reverse(dist_bbox(g, t.1, bb)));
        }
        let t = left.pop().unwrap_or(terms[0]);
        if g.in_tree(t.0, t.1) {
            continue;
        }
        // aim at the tree node nearest to the terminal; the window around both grows until a path is found
        let (ti, tj) = g.ij(t.1);
        while tree_ij.len() < tree_list.len() {
            tree_ij.push(g.ij(tree_list[tree_ij.len()].1));
        }
        let aim = tree_ij.iter().enumerate().min_by_key(|(_, (i, j))| i.abs_diff(ti) + j.abs_diff(tj));
        let aim = aim.map(|(k, _)| tree_list[k].1).unwrap_or(t.1);
        let mut margin = FIRST_MARGIN;
        let path = loop {
            let t0 = std::time::Instant::now();
            let r = astar(g, net, t, aim, margin);
            if std::env::var("CF_DEBUG_SEARCH").is_ok() && t0.elapsed().as_secs_f64() > 0.05 {
                eprintln!("      search net {net} from {:?} to {:?} margin {margin}: {} in {:.2} s", g.xy(t.1), g.xy(aim), match &r { Ok(p) => format!("path of {}", p.len()), Err(e) => format!("failed (edge {e})") }, t0.elapsed().as_secs_f64());
            }
            match r {
                Ok(p) => break p,
                // a wider window helps only a search that reached the edge of its window; beyond that (or for a
                // walled-in terminal) rip-up handles it
                Err(true) if margin < 400 => margin *= 3,
                Err(_) => {
                    let (x, y) = g.xy(t.1);
                    if std::env::var("CF_DEBUG_FAIL").is_ok() {
                        dump(g, net, t);
                    }
                    return (paths, Some((t, format!("no path from ({:.3}, {:.3}) um", x as f64 / 1e3, y as f64 / 1e3))));
                }
            }
        };
        commit(g, net, &path);
        for t in &path {
            join(g, *t, true, &mut tree_list, &mut bb);
        }
        paths.push(path);
    }
    (paths, None)
}

/// The grid around a terminal that found no path (CF_DEBUG_FAIL): # own metal, o own, . free, X blocked, n other
/// net, V a cut, v no cut allowed.
fn dump(g: &Grid, net: i32, t: Term) {
    let (ti, tj) = g.ij(t.1);
    for l in 0..2 {
        eprintln!("layer {l} around {:?} net {net}:", g.xy(t.1));
        for j in (tj.saturating_sub(6)..=(tj + 6).min(g.ny - 1)).rev() {
            let row: String = (ti.saturating_sub(20)..=(ti + 20).min(g.nx - 1))
                .map(|i| {
                    let n = g.idx(i, j);
                    let s = g.state[l][n];
                    match () {
                        _ if (i, j) == (ti, tj) => '@',
                        _ if g.via[n] != FREE => 'V',
                        _ if g.no_via[n] && l == 1 => 'v',
                        _ if g.metal[l][n] == net => '#',
                        _ if s == net => 'o',
                        _ if s == FREE => '.',
                        _ if s == BLOCKED => 'X',
                        _ => 'n',
                    }
                })
                .collect();
            eprintln!("  {row}");
        }
    }
}

fn dist_bbox(g: &Grid, n: usize, bb: (usize, usize, usize, usize)) -> usize {
    let (i, j) = g.ij(n);
    let dx = if i < bb.0 { bb.0 - i } else { i.saturating_sub(bb.2) };
    let dy = if j < bb.1 { bb.1 - j } else { j.saturating_sub(bb.3) };
    dx + dy
}

const VIA_COST: u32 = 8;
/// First search window around a terminal and its aim (nodes): wide enough to go round a capacitor array, since a
/// narrow window that fails is flooded whole before the next try.
const FIRST_MARGIN: usize = 180;

/// A* from `src` to any node of the tree inside the window (src and the aimed-at tree node, grown by `margin` nodes).
/// Err(true) if the search reached the window's edge (a wider window may help), Err(false) if it was walled in.
fn astar(g: &Grid, net: i32, src: Term, aim: usize, margin: usize) -> Result<Vec<Term>, bool> {
    let (ai, aj) = g.ij(aim);
    let bb = (ai, aj, ai, aj);
    let (si, sj) = g.ij(src.1);
    let (wi0, wj0) = (bb.0.min(si).saturating_sub(margin), bb.1.min(sj).saturating_sub(margin));
    let (wi1, wj1) = ((bb.2.max(si) + margin).min(g.nx - 1), (bb.3.max(sj) + margin).min(g.ny - 1));
    let (w, h) = (wi1 - wi0 + 1, wj1 - wj0 + 1);
    let size = w * h * 2;
    SCRATCH.with(|sc| {
        let mut sc = sc.borrow_mut();
        sc.reset(size);
        search(g, net, src, aim, (wi0, wj0, wi1, wj1), &mut sc)
    })
}

/// Cost and predecessor per window node, valid where the stamp is the current search's (no clearing per search).
#[derive(Default)]
struct Scratch {
    cost: Vec<u32>,
    from: Vec<u32>,
    stamp: Vec<u32>,
    gen: u32,
}

impl Scratch {
    fn reset(&mut self, size: usize) {
        if self.stamp.len() < size {
            self.cost.resize(size, u32::MAX);
            self.from.resize(size, u32::MAX);
            self.stamp.resize(size, 0);
        }
        self.gen = self.gen.wrapping_add(1);
        if self.gen == 0 {
            self.stamp.iter_mut().for_each(|v| *v = 0);
            self.gen = 1;
        }
    }
    fn cost(&self, k: usize) -> u32 {
        if self.stamp[k] == self.gen { self.cost[k] } else { u32::MAX }
    }
    fn from(&self, k: usize) -> u32 {
        if self.stamp[k] == self.gen { self.from[k] } else { u32::MAX }
    }
    fn set(&mut self, k: usize, cost: u32, from: u32) {
        self.stamp[k] = self.gen;
        self.cost[k] = cost;
        self.from[k] = from;
    }
}

thread_local! {
    static SCRATCH: std::cell::RefCell<Scratch> = std::cell::RefCell::new(Scratch::default());
}

fn search(g: &Grid, net: i32, src: Term, aim: usize, win: (usize, usize, usize, usize), sc: &mut Scratch) -> Result<Vec<Term>, bool> {
    let (ai, aj) = g.ij(aim);
    let (wi0, wj0, wi1, wj1) = win;
    let (nx, ny) = (g.nx, g.ny);
    let w = wi1 - wi0 + 1;
    let inside = |i: usize, j: usize| i >= wi0 && i <= wi1 && j >= wj0 && j <= wj1;
    // key of (layer, column, row) in the window's buffers
    let key = |l: usize, i: usize, j: usize| ((j - wj0) * w + (i - wi0)) * 2 + l;
    let dist = |i: usize, j: usize| (i.abs_diff(ai) + j.abs_diff(aj)) as u32;
    let mut heap = BinaryHeap::new();
    let (si, sj) = g.ij(src.1);
    if !inside(si, sj) {
        return Err(false);
    }
    sc.set(key(src.0, si, sj), 0, u32::MAX);
    // a window edge that is not the grid's edge: reaching it means a wider window could find more
    let open_edge = |i: usize, j: usize| (i == wi0 && wi0 > 0) || (j == wj0 && wj0 > 0) || (i == wi1 && wi1 + 1 < nx) || (j == wj1 && wj1 + 1 < ny);
    let mut edge = false;
    // ties of the estimate go to the node furthest along (larger cost so far): depth first along equal estimates
    // heap entries (estimate, u32::MAX - cost, layer, node) packed into one integer: the same order as the tuple
    let pack = |f: u32, rc: u32, l: usize, n: usize| (f as u128) << 96 | (rc as u128) << 64 | (l as u128) << 32 | n as u128;
    heap.push(Reverse(pack(dist(si, sj), u32::MAX, src.0, src.1)));
    // any via within one node (another net's, or this net's own: two cuts that close break the via spacing)
    let via_near = |i: usize, j: usize| (j.saturating_sub(1)..=(j + 1).min(ny - 1)).any(|b| (i.saturating_sub(1)..=(i + 1).min(nx - 1)).any(|a| g.via[b * nx + a] != FREE));
    while let Some(Reverse(e)) = heap.pop() {
        let (rc, l, n) = ((e >> 64) as u32, (e >> 32) as u32 as usize, e as u32 as usize);
        let c = u32::MAX - rc;
        let (i, j) = (n % nx, n / nx);
        if !inside(i, j) {
            continue;
        }
        let kc = key(l, i, j);
        if c > sc.cost(kc) {
            continue;
        }
        edge |= open_edge(i, j);
        if g.in_tree(l, n) && (l, n) != src {
            let mut path = vec![(l, n)];
            let mut cur = kc;
            while sc.from(cur) != u32::MAX {
                cur = sc.from(cur) as usize;
                let (ll, ln) = (cur % 2, cur / 2);
                let (li, lj) = (ln % w + wi0, ln / w + wj0);
                path.push((ll, g.idx(li, lj)));
            }
            path.reverse();
            return Ok(path);
        }
        // the plane's neighbours in a fixed order (left, right, down, up), then the via
        let mut steps: [Option<(usize, usize, usize, usize, u32)>; 5] = [None; 5];
        let mut k = 0;
        for (ok, m, mi, mj, horiz) in [(i > 0, n.wrapping_sub(1), i.wrapping_sub(1), j, true), (i + 1 < nx, n + 1, i + 1, j, true), (j > 0, n.wrapping_sub(nx), i, j.wrapping_sub(1), false), (j + 1 < ny, n + nx, i, j + 1, false)] {
            if ok {
                let pref = (l == 0) == horiz;
                steps[k] = Some((l, m, mi, mj, if pref { 2 } else { 5 }));
                k += 1;
            }
        }
        // nor a via of this very path within one node (its cuts are not on the grid until the path is committed)
        let path_via_near = || {
            let mut cur = kc;
            for _ in 0..6 {
                let prev = sc.from(cur);
                if prev == u32::MAX {
                    break;
                }
                let prev = prev as usize;
                let (a, b) = (cur / 2, prev / 2);
                if a == b {
                    let (pi, pj) = (a % w + wi0, a / w + wj0);
                    if pi.abs_diff(i) <= 1 && pj.abs_diff(j) <= 1 {
                        return true;
                    }
                }
                cur = prev;
            }
            false
        };
        if !g.no_via[n] && !via_near(i, j) && !path_via_near() {
            steps[4] = Some((1 - l, n, i, j, VIA_COST * 2));
        }
        for (ml, m, mi, mj, step) in steps.into_iter().flatten() {
            if !inside(mi, mj) {
                continue;
            }
            let km = key(ml, mi, mj);
            if !g.legal(ml, m, net) {
                continue;
            }
            // a via also needs the layer it leaves to stay this net's
            if ml != l && !g.legal(l, n, net) {
                continue;
            }
            let nc = c + step;
            if nc < sc.cost(km) {
                sc.set(km, nc, kc as u32);
                // weighted estimate (1.5 x the cheapest step): a near-shortest path for a small part of the search
                let hcost = 3 * dist(mi, mj);
                heap.push(Reverse(pack(nc + hcost, u32::MAX - nc, ml, m)));
            }
        }
    }
    Err(edge)
}

/// Put a path's metal and vias on the grid.
pub fn commit(g: &mut Grid, net: i32, path: &[Term]) {
    for w in path.windows(2) {
        if w[0].0 != w[1].0 && w[0].1 == w[1].1 {
            g.via[w[0].1] = net;
        }
    }
    for &(l, n) in path {
        g.metal[l][n] = net;
        let pad = g.pad(n);
        g.mark(l, &pad, Some(net), g.rr.space);
    }
}

/// Close diagonal-only contacts of a net's pads (a neck narrower than the minimum width) with the orthogonal node.
pub fn fill_necks(g: &mut Grid) -> usize {
    let mut added = 0;
    for l in 0..2 {
        for j in 0..g.ny.saturating_sub(1) {
            for i in 0..g.nx.saturating_sub(1) {
                let a = g.idx(i, j);
                let b = g.idx(i + 1, j + 1);
                let c = g.idx(i + 1, j);
                let d = g.idx(i, j + 1);
                for (p, q, r, s) in [(a, b, c, d), (c, d, a, b)] {
                    let net = g.metal[l][p];
                    if net >= 0 && g.metal[l][q] == net && g.metal[l][r] != net && g.metal[l][s] != net {
                        let pick = if g.legal(l, r, net) { r } else { s };
                        if g.legal(l, pick, net) {
                            g.metal[l][pick] = net;
                            let pad = g.pad(pick);
                            g.mark(l, &pad, Some(net), g.rr.space);
                            added += 1;
                        }
                    }
                }
            }
        }
    }
    added
}

/// Metal rectangles (runs of same-net nodes along each row) and via cuts, per net.
pub fn emit(g: &Grid) -> HashMap<i32, Vec<(L, Rect)>> {
    let mut out: HashMap<i32, Vec<(L, Rect)>> = HashMap::new();
    let h = g.rr.h;
    for l in 0..2 {
        let layer = g.rr.layers[l];
        for j in 0..g.ny {
            let mut i = 0;
            while i < g.nx {
                let net = g.metal[l][g.idx(i, j)];
                if net < 0 {
                    i += 1;
                    continue;
                }
                let start = i;
                while i + 1 < g.nx && g.metal[l][g.idx(i + 1, j)] == net {
                    i += 1;
                }
                let (x0, y) = g.xy(g.idx(start, j));
                let (x1, _) = g.xy(g.idx(i, j));
                out.entry(net).or_default().push((layer, Rect::new(x0 - h, y - h, x1 + h, y + h)));
                i += 1;
            }
        }
    }
    for (l, r, net) in g.bridges() {
        out.entry(net).or_default().push((g.rr.layers[l], r));
    }
    let a = g.rr.cut_w / 2;
    for n in 0..g.via.len() {
        let net = g.via[n];
        if net >= 0 {
            let (x, y) = g.xy(n);
            out.entry(net).or_default().push((g.rr.cut, sq(x, y, a)));
        }
    }
    let _ = (BLOCKED, FREE);
    out
}

/// Spacing hazards left on the grid (none should be): two cuts within one node, or two same-net pads touching only
/// at a corner (a neck below the minimum width). Each is named by its position.
pub fn hazards(g: &Grid) -> Vec<String> {
    let mut out = vec![];
    let at = |n: usize| {
        let (x, y) = g.xy(n);
        format!("({:.3}, {:.3}) um", x as f64 / 1e3, y as f64 / 1e3)
    };
    for j in 0..g.ny.saturating_sub(1) {
        for i in 0..g.nx {
            let n = g.idx(i, j);
            let lo = i.saturating_sub(1);
            let hi = (i + 1).min(g.nx - 1);
            if g.via[n] >= 0 {
                for a in lo..=hi {
                    let m = g.idx(a, j + 1);
                    if g.via[m] >= 0 || (a > i && g.via[g.idx(a, j)] >= 0) {
                        out.push(format!("via cuts one node apart at {}", at(n)));
                    }
                }
            }
            if i + 1 < g.nx {
                for l in 0..2 {
                    let (p, q, r, s) = (n, g.idx(i + 1, j + 1), g.idx(i + 1, j), g.idx(i, j + 1));
                    for (u, v, x, y) in [(p, q, r, s), (r, s, p, q)] {
                        let net = g.metal[l][u];
                        if net >= 0 && g.metal[l][v] == net && g.metal[l][x] != net && g.metal[l][y] != net {
                            out.push(format!("corner-only contact on layer {l} at {}", at(u)));
                        }
                    }
                }
            }
        }
    }
    out
}

/// Rings of nodes a resistance-critical wire grows on each side (a track becomes 2 x RINGS + 1 tracks wide).
pub const WIDEN_RINGS: usize = 2;
/// Free regions up to this many nodes enclosed by one widened net are filled (a hole below the minimum hole area).
pub const HOLE_NODES: usize = 4;
/// Cuts between the two layers of a widened wire: one every this many nodes along a row (even: cuts two nodes apart).
pub const WIDEN_CUT_STEP: usize = 6;

/// A node of `net` at (l, m) would touch another of the net's nodes only at a corner (a neck below the width).
fn corner_only(g: &Grid, l: usize, m: usize, net: i32) -> bool {
    let (i, j) = g.ij(m);
    let at = |a: i64, b: i64| a >= 0 && b >= 0 && (a as usize) < g.nx && (b as usize) < g.ny && g.metal[l][g.idx(a as usize, b as usize)] == net;
    let (i, j) = (i as i64, j as i64);
    [(-1, -1), (-1, 1), (1, -1), (1, 1)].iter().any(|&(di, dj)| at(i + di, j + dj) && !at(i + di, j) && !at(i, j + dj))
}

/// Widen the routed metal of the resistance-critical `nets` once every net is routed: ring by ring, each net takes
/// the free nodes beside its metal on its own layer and the same nodes on the other layer (the run doubled in
/// parallel), as long as no plate gets wider than `max_w` (both across and along: a plate that wide would ask a wider
/// spacing than the grid keeps) and the node stays legal (spacing to every other net is the grid's own). Then a cut
/// on every other node where both layers carry the net (the layer changes of a wide run get many cuts, not one).
/// Returns the nodes added and the cuts added.
pub fn widen(g: &mut Grid, nets: &[i32], max_w: i64, min_area: [i64; 2]) -> (usize, usize) {
    let cap = (((max_w - 2 * g.rr.h) / g.rr.pitch).max(0) + 1) as usize;
    let rings = (cap.saturating_sub(1) / 2).clamp(1, WIDEN_RINGS);
    let want: HashSet<i32> = nets.iter().copied().collect();
    let mut own: HashMap<i32, Vec<Term>> = HashMap::new();
    for l in 0..2 {
        for n in 0..g.metal[l].len() {
            let m = g.metal[l][n];
            if want.contains(&m) {
                own.entry(m).or_default().push((l, n));
            }
        }
    }
    // same-net run through a node along a row (horizontal) or a column, counting the node itself
    let run = |g: &Grid, l: usize, n: usize, net: i32, horiz: bool| -> usize {
        let (i, j) = g.ij(n);
        let at = |a: i64, b: i64| a >= 0 && b >= 0 && (a as usize) < g.nx && (b as usize) < g.ny && g.metal[l][g.idx(a as usize, b as usize)] == net;
        let (di, dj) = if horiz { (1i64, 0i64) } else { (0, 1) };
        let mut c = 1;
        for s in [-1i64, 1] {
            let (mut a, mut b) = (i as i64 + s * di, j as i64 + s * dj);
            while at(a, b) {
                c += 1;
                a += s * di;
                b += s * dj;
            }
        }
        c
    };
    let mut added = 0;
    let mut order: Vec<i32> = own.keys().copied().collect();
    order.sort();
    let orig: HashSet<Term> = own.values().flatten().copied().collect();
    let mut frontier: HashMap<i32, Vec<Term>> = own.clone();
    for _ in 0..rings {
        for &net in &order {
            let front = std::mem::take(frontier.entry(net).or_default());
            let mut new = vec![];
            for (l, n) in front {
                let mut cand: Vec<Term> = g.neighbours(n).map(|(m, _)| (l, m)).collect();
                cand.push((1 - l, n));
                for (ml, m) in cand {
                    if g.metal[ml][m] != FREE || !g.legal(ml, m, net) || corner_only(g, ml, m, net) {
                        continue;
                    }
                    g.metal[ml][m] = net;
                    if run(g, ml, m, net, true).min(run(g, ml, m, net, false)) > cap {
                        g.metal[ml][m] = FREE;
                        continue;
                    }
                    let pad = g.pad(m);
                    g.mark(ml, &pad, Some(net), g.rr.space);
                    new.push((ml, m));
                    added += 1;
                }
            }
            frontier.insert(net, new.clone());
            own.entry(net).or_default().extend(new);
        }
    }
    // pieces the growth left on their own (a pad copied to the other layer beside nothing of its net) below the
    // layer's minimum area are taken back; holes of a few nodes inside a grown plate are filled (min hole area)
    let min_nodes: [usize; 2] = [0, 1].map(|l| ((min_area[l] as f64 / (g.rr.pitch * 2 * g.rr.h) as f64).ceil() as usize + 1).max(2));
    for &net in &order {
        for l in 0..2 {
            let mut seen: HashSet<usize> = HashSet::new();
            for &(tl, t) in own[&net].iter() {
                if tl != l || seen.contains(&t) || g.metal[l][t] != net {
                    continue;
                }
                let mut comp = vec![t];
                seen.insert(t);
                let mut k = 0;
                while k < comp.len() && comp.len() <= min_nodes[l] {
                    let c = comp[k];
                    for (m, _) in g.neighbours(c) {
                        if g.metal[l][m] == net && seen.insert(m) {
                            comp.push(m);
                        }
                    }
                    k += 1;
                }
                if comp.len() < min_nodes[l] && !comp.iter().any(|&m| orig.contains(&(l, m))) {
                    for &m in &comp {
                        g.metal[l][m] = FREE;
                    }
                }
            }
        }
    }
    let mut holes = 0;
    for l in 0..2 {
        for n in 0..g.metal[l].len() {
            if g.metal[l][n] != FREE {
                continue;
            }
            // a free region of at most HOLE_NODES nodes enclosed by one net's metal
            let mut region = vec![n];
            let mut seen: HashSet<usize> = HashSet::from([n]);
            let mut wall: Option<i32> = None;
            let mut closed = true;
            let mut k = 0;
            while k < region.len() {
                let c = region[k];
                let (ci, cj) = g.ij(c);
                if ci == 0 || cj == 0 || ci + 1 == g.nx || cj + 1 == g.ny {
                    closed = false;
                    break;
                }
                for (m, _) in g.neighbours(c) {
                    let w = g.metal[l][m];
                    if w == FREE {
                        if seen.insert(m) {
                            region.push(m);
                        }
                    } else if wall.is_none_or(|x| x == w) && want.contains(&w) {
                        wall = Some(w);
                    } else {
                        closed = false;
                    }
                }
                if !closed || region.len() > HOLE_NODES {
                    closed = false;
                    break;
                }
                k += 1;
            }
            if let (true, Some(w)) = (closed, wall) {
                if region.iter().all(|&m| g.legal(l, m, w)) {
                    for &m in &region {
                        g.metal[l][m] = w;
                        let pad = g.pad(m);
                        g.mark(l, &pad, Some(w), g.rr.space);
                        own.entry(w).or_default().push((l, m));
                    }
                    holes += 1;
                }
            }
        }
    }
    let _ = holes;
    // cuts: every other node (both directions) where both layers are the net's, none within one node of another
    let mut cuts = 0;
    for &net in &order {
        let mut nodes: Vec<usize> = own[&net].iter().filter(|t| t.0 == 0 && g.metal[0][t.1] == net).map(|t| t.1).collect();
        nodes.dedup();
        nodes.sort_unstable();
        for n in nodes {
            let (i, j) = g.ij(n);
            // a diagonal lattice: a cut every WIDEN_CUT_STEP nodes along any row, every half of it along a column
            if (i + 2 * j) % WIDEN_CUT_STEP != 0 || g.metal[1][n] != net || g.via[n] != FREE || g.no_via[n] {
                continue;
            }
            let near = (j.saturating_sub(1)..=(j + 1).min(g.ny - 1)).any(|b| (i.saturating_sub(1)..=(i + 1).min(g.nx - 1)).any(|a| g.via[g.idx(a, b)] != FREE));
            if !near {
                g.via[n] = net;
                cuts += 1;
            }
        }
    }
    (added, cuts)
}
