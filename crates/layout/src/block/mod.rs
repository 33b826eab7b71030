//! Whole-block layout from the circuit description: every device of every subcircuit drawn by the device generators
//! (draw), placed in rows per subcircuit (place), pins brought up to the routing grid and every net routed (grid,
//! route). One GDS cell per subcircuit, holding its device units and the wires of its own nets; the top cell holds
//! the subcircuit cells, the top's own devices, the top nets' wires and the pins.

pub mod connect;
pub mod draw;
pub mod faults;
pub mod grid;
pub mod place;
pub mod route;
pub mod supply;

use crate::cell::{Cell, Instance, Orient, Rect};
use crate::LayoutError;
use ciliafront_circuits::{Library, Subckt};
use ciliafront_kits::rules::{for_kit, LayerKey as L, Role as R};
use ciliafront_kits::{DevKind, Kit, KitId};
use std::collections::{BTreeMap, HashMap};

const FILE: &str = "crates/layout/src/block/mod.rs";

/// Gap between device units (nm): clears wells of different nets, implants and resistor spacings on both kits.
pub const UNIT_GAP_NM: i64 = 3_000;
/// Channel between subcircuit cells and around the block (nm): holds a vss and a vdd strap (block/supply.rs).
pub const BLOCK_GAP_NM: i64 = 14_000;

/// Least distance between two signal pins on one edge (nm).
pub const PIN_GAP_NM: i64 = 10_000;

/// Nets with metal within this many nodes of a terminal that found no path are ripped up and routed again.
const RIP_RADIUS: usize = 30;
/// Rounds of rip-up and reroute before a net is reported unrouted.
const RIP_ROUNDS: usize = 8;

/// The top's supply pins (ground, positive), as the top subckts name them: drawn as rails and straps.
pub const SUPPLIES: [&str; 2] = ["vss", "vdd"];

/// Faults planted in a whole block on purpose: each must make the named check fail.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum BlockFault {
    None,
    /// The preamp's input pair drawn one grid step narrower (LVS: property error).
    NarrowPair,
    /// outp joined to outn where their wires come closest (LVS).
    ShortOutputs,
    /// One gain switch's channel terminal left without its via (LVS: open).
    OpenSwitch,
    /// A routed wire widened one grid step toward another net's wire (DRC: spacing).
    Spacing,
    /// The MOS gates on the net whose MIM plates are largest against its gates (the power-on timer's) drawn near the
    /// kit's minimum size, so the plate's metal over them breaks the kit's antenna ratio (DRC: the antenna rules).
    SmallGate,
}

impl BlockFault {
    pub const ALL: [BlockFault; 5] = [BlockFault::NarrowPair, BlockFault::ShortOutputs, BlockFault::OpenSwitch, BlockFault::Spacing, BlockFault::SmallGate];
    pub fn name(self) -> &'static str {
        match self {
            BlockFault::None => "none",
            BlockFault::NarrowPair => "narrow_pair",
            BlockFault::ShortOutputs => "short_outputs",
            BlockFault::OpenSwitch => "open_switch",
            BlockFault::Spacing => "spacing",
            BlockFault::SmallGate => "small_gate",
        }
    }
    pub fn parse(s: &str) -> Option<BlockFault> {
        BlockFault::ALL.into_iter().find(|f| f.name() == s)
    }
    /// The check that must fail.
    pub fn check(self) -> &'static str {
        match self {
            BlockFault::Spacing => "drc",
            BlockFault::SmallGate => "antenna",
            BlockFault::None => "none",
            _ => "lvs",
        }
    }
}

/// What the block layout produced.
#[derive(Debug, Clone)]
pub struct Block {
    /// Every cell, children before parents; the last is the top.
    pub cells: Vec<Cell>,
    pub top: String,
    pub report: Report,
}

#[derive(Debug, Clone, Default)]
pub struct Report {
    pub w_nm: i64,
    pub h_nm: i64,
    pub devices: usize,
    pub units: usize,
    pub nets: usize,
    pub vias: usize,
    /// Nets that could not be routed, with the reason (an empty list is a finished layout).
    pub unrouted: Vec<String>,
    /// Pins the drawn metal does not join to their net (the generator's own connectivity check).
    pub opens: Vec<String>,
}

struct Region {
    /// Cell name holding this region's units (a subcircuit cell, or the top for the top's own devices).
    cell: String,
    /// Instance name in the top ("" for the top's own devices) and its net map (subckt pin -> top net).
    inst: String,
    nets: HashMap<String, String>,
    units: Vec<draw::Unit>,
    placed: Vec<place::Placed>,
    bbox: Rect,
    x: i64,
    y: i64,
}

impl Region {
    fn global_net(&self, n: &str) -> String {
        if self.inst.is_empty() {
            return n.to_string();
        }
        self.nets.get(n).cloned().unwrap_or_else(|| format!("{}/{n}", self.inst))
    }
}

/// Shapes of a cell on `layer` connected (touching, transitively) to `seed`.
fn component(cell: &Cell, layer: L, seed: &Rect) -> Vec<usize> {
    let idx: Vec<usize> = (0..cell.shapes.len()).filter(|&i| cell.shapes[i].layer == layer).collect();
    let touch = |a: &Rect, b: &Rect| a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
    let mut inn: Vec<usize> = idx.iter().copied().filter(|&i| touch(&cell.shapes[i].rect, seed)).collect();
    let mut k = 0;
    while k < inn.len() {
        let r = cell.shapes[inn[k]].rect;
        for &i in &idx {
            if !inn.contains(&i) && touch(&cell.shapes[i].rect, &r) {
                inn.push(i);
            }
        }
        k += 1;
    }
    inn
}

/// Lay out `top` of `lib` for `kit`.
pub fn lay_out(kit: &Kit, lib: &Library, top: &str) -> Result<Block, LayoutError> {
    lay_out_with(kit, lib, top, BlockFault::None)
}

/// Lay out with a planted fault.
pub fn lay_out_with(kit: &Kit, lib: &Library, top: &str, fault: BlockFault) -> Result<Block, LayoutError> {
    // stage times on stderr with CF_DEBUG_TIME (profile first)
    let clock = std::time::Instant::now();
    let tick = |what: &str| {
        if std::env::var("CF_DEBUG_TIME").is_ok() {
            eprintln!("  {what}: {:.2} s", clock.elapsed().as_secs_f64());
        }
    };
    let k = for_kit(kit.id);
    let rr = grid::RouteRules::new(k)?;
    let tsc: &Subckt = lib.cell(top).ok_or_else(|| LayoutError::new(FILE, "top", format!("no subcircuit {top} in the description")))?;
    // regions: one per instance of the top, then the top's own devices
    let mut regions: Vec<Region> = vec![];
    let mut shrunk = 0;
    let target = (fault == BlockFault::SmallGate).then(|| antenna_net(lib, tsc)).flatten();
    for inst in &tsc.instances {
        let sc = lib.cell(&inst.cell).ok_or_else(|| LayoutError::new(FILE, &inst.name, format!("no subcircuit {}", inst.cell)))?;
        if !sc.instances.is_empty() {
            return Err(LayoutError::new(FILE, &sc.name, "a subcircuit with instances of its own is not laid out yet"));
        }
        // the planted narrow pair: the first matched pair of the preamp
        let narrow = (fault == BlockFault::NarrowPair && sc.name.starts_with("cf_preamp"))
            .then(|| sc.groups.iter().find(|g| g.kind == ciliafront_circuits::Match::Pair).and_then(|g| g.devices.first().cloned()))
            .flatten();
        let small = target.as_ref().filter(|(c, _)| *c == sc.name).map(|(_, net)| small_gates(kit, sc, net, &mut shrunk));
        let mut units = draw::units(kit, small.as_ref().unwrap_or(sc), narrow.as_deref())?;
        let (placed, bbox) = place::plan_block(kit, sc, &mut units, UNIT_GAP_NM, k.grid)?;
        let nets = sc.pins.iter().cloned().zip(inst.nets.iter().cloned()).collect();
        regions.push(Region { cell: sc.name.clone(), inst: inst.name.clone(), nets, units, placed, bbox, x: 0, y: 0 });
    }
    if !tsc.devices.is_empty() {
        let units = draw::units(kit, tsc, None)?;
        let (placed, bbox) = place::rows(&units, UNIT_GAP_NM, k.grid);
        regions.push(Region { cell: top.to_string(), inst: String::new(), nets: HashMap::new(), units, placed, bbox, x: 0, y: 0 });
    }
    if fault == BlockFault::SmallGate && shrunk == 0 {
        return Err(LayoutError::new(FILE, "fault", "no MOS gate shares a net with a MIM plate: nothing to shrink"));
    }
    tick("units drawn and placed");
    // regions side by side, bottom-aligned above a pin channel
    let mut x = BLOCK_GAP_NM;
    for r in &mut regions {
        r.x = x - r.bbox.x0;
        r.y = 2 * BLOCK_GAP_NM - r.bbox.y0;
        x += r.bbox.w() + BLOCK_GAP_NM;
    }
    let height = regions.iter().map(|r| r.bbox.h()).max().unwrap_or(0) + 3 * BLOCK_GAP_NM;
    let area = Rect::new(0, 0, x, height);

    // cells: units (deduplicated by name), one per subcircuit, the top
    let mut unit_cells: BTreeMap<String, Cell> = BTreeMap::new();
    let mut sub_cells: Vec<Cell> = vec![];
    let mut topc = Cell::new(top);
    for r in &regions {
        let mut c = if r.inst.is_empty() { Cell::new("") } else { Cell::new(r.cell.clone()) };
        for p in &r.placed {
            let u = &r.units[p.unit];
            unit_cells.entry(u.cell.name.clone()).or_insert_with(|| u.cell.clone());
            c.instances.push(Instance { cell: u.cell.name.clone(), x: p.x, y: p.y, orient: p.orient });
        }
        if r.inst.is_empty() {
            for mut i in c.instances {
                i.x += r.x;
                i.y += r.y;
                topc.instances.push(i);
            }
        } else {
            topc.instances.push(Instance { cell: r.cell.clone(), x: r.x, y: r.y, orient: Orient::R0 });
            sub_cells.push(c);
        }
    }

    // nets and pins in the top frame
    let mut net_ids: BTreeMap<String, i32> = BTreeMap::new();
    let mut net_level: Vec<String> = vec![];
    let id = |name: &str, level: &str, ids: &mut BTreeMap<String, i32>, lv: &mut Vec<String>| -> i32 {
        if let Some(&i) = ids.get(name) {
            return i;
        }
        let i = ids.len() as i32;
        ids.insert(name.to_string(), i);
        lv.push(level.to_string());
        i
    };
    let mut g = grid::Grid::new(area, rr.clone());
    // the search packs a node index into 32 bits
    if 2 * g.nx * g.ny >= u32::MAX as usize {
        return Err(LayoutError::new(FILE, "area", format!("{} x {} nodes exceed the router's 32-bit node index", g.nx, g.ny)));
    }
    supply::block_rim(&mut g, &area);
    let [l0, l1] = rr.layers;
    let mut pins: Vec<route::Pin> = vec![];
    let mut devices = 0;
    // resistance-critical nets: every net on a terminal of a resistor string's unit segment (`Match::String`) but the
    // supplies; their wiring is in series with the strings (in, vref's R1 side, the summing nodes, the links, the
    // switch taps, the outputs' series resistors). Per net, the string terminals' pins (their mean place sets a top pin).
    let mut critical: BTreeMap<i32, Vec<Rect>> = BTreeMap::new();
    for r in &regions {
        devices += if r.inst.is_empty() { tsc.devices.len() } else { lib.cell(&r.cell).map_or(0, |c| c.devices.len()) };
        let strings = lib.cell(&r.cell).map(place::strings).unwrap_or_default();
        for p in &r.placed {
            let u = &r.units[p.unit];
            let in_string = !u.devices.is_empty() && u.devices.iter().all(|d| strings.contains(d));
            let inst = Instance { cell: String::new(), x: p.x + r.x, y: p.y + r.y, orient: p.orient };
            let mut pin_shapes: Vec<(usize, i32)> = vec![];
            for up in &u.pins {
                let gname = r.global_net(&up.net);
                let level = if gname.contains('/') { r.cell.clone() } else { top.to_string() };
                let nid = id(&gname, &level, &mut net_ids, &mut net_level);
                let comp = component(&u.cell, up.layer, &up.rect);
                let foreign = u
                    .cell
                    .shapes
                    .iter()
                    .enumerate()
                    .filter(|(i, s)| matches!(s.layer, L::Met1 | L::Met2 | L::Via1 | L::Met3 | L::Met4) && !(s.layer == up.layer && comp.contains(i)))
                    .map(|(_, s)| (s.layer, inst.map(&s.rect)))
                    .collect();
                pin_shapes.extend(comp.iter().map(|&i| (i, nid)));
                if in_string && !SUPPLIES.contains(&gname.as_str()) {
                    critical.entry(nid).or_default().push(inst.map(&up.rect));
                }
                pins.push(route::Pin { net: nid, rect: inst.map(&up.rect), layer: up.layer, foreign, name: format!("{}.{}:{}", r.cell, u.devices.join("+"), up.net) });
            }
            // the unit's metal on the routing layers: its pins' own, everything else blocks
            for (i, s) in u.cell.shapes.iter().enumerate() {
                let lay = if s.layer == l0 { 0 } else if s.layer == l1 { 1 } else { continue };
                let gr = inst.map(&s.rect);
                let owner = pin_shapes.iter().find(|(j, _)| *j == i).map(|(_, n)| *n);
                if u.kind == DevKind::Mim && kit.id == KitId::Sky130 && lay == 0 {
                    // the bottom plate: other met3 keeps capm.2b_a, and no via3 near the capacitor
                    let keep = k.r(R::MimBotKeepout)? + k.r(R::MimBotEnc)?;
                    g.mark(0, &gr, None, keep);
                    g.forbid_via(&gr, keep);
                } else if let Some(n) = owner {
                    g.mark_fixed(lay, &gr, n, rr.space_wide);
                } else {
                    g.mark(lay, &gr, None, rr.space_wide);
                }
            }
        }
    }
    tick("grid and obstacles");
    // supply rails and straps where the top has both supply pins
    let is_supply = |p: &str| SUPPLIES.contains(&p) && SUPPLIES.iter().all(|s| tsc.pins.iter().any(|q| q == s));
    let mut supplies: Vec<supply::Supply> = vec![];
    if SUPPLIES.iter().all(|s| tsc.pins.iter().any(|q| q == s)) {
        let lo = id(SUPPLIES[0], top, &mut net_ids, &mut net_level);
        let hi = id(SUPPLIES[1], top, &mut net_ids, &mut net_level);
        let core = (regions.iter().map(|r| r.y + r.bbox.y0).min().unwrap_or(0), regions.iter().map(|r| r.y + r.bbox.y1).max().unwrap_or(0));
        let mut channels = vec![];
        let mut c0 = area.x0;
        for r in &regions {
            channels.push((c0, r.x + r.bbox.x0));
            c0 = r.x + r.bbox.x1;
        }
        channels.push((c0, area.x1));
        supplies.extend(supply::lay(&mut g, &area, core, &channels, (SUPPLIES[0], lo), (SUPPLIES[1], hi))?);
    }
    // signal pins: terminals two nodes in from the bottom edge, each with a stub to the edge, in the order of their
    // nets' mean x; the pin of a resistance-critical net instead at the mean x of its string terminals, on the edge
    // nearer to them (top: an L1 stub across the vdd rail to a terminal between the rail and the cells), so that its
    // route to the string is short
    let mut top_terms: Vec<(String, i32, (usize, usize), Rect)> = vec![];
    {
        let mut order: Vec<(i64, String)> = tsc
            .pins
            .iter()
            .filter(|p| !is_supply(p))
            .map(|p| {
                let xs: Vec<i64> = net_ids.get(p).map_or(vec![], |&n| pins.iter().filter(|q| q.net == n).map(|q| q.rect.cx()).collect());
                (if xs.is_empty() { 0 } else { xs.iter().sum::<i64>() / xs.len() as i64 }, p.clone())
            })
            .collect();
        order.sort();
        let n = order.len() as i64;
        let top_y = regions.iter().map(|r| r.y + r.bbox.y1).max().unwrap_or(area.y1);
        // (edge: 0 bottom, 1 top; wanted x; name)
        let mut want: Vec<(usize, i64, String)> = vec![];
        for (i, (_, name)) in order.iter().enumerate() {
            let even = area.x0 + (i as i64 + 1) * area.w() / (n + 1);
            match net_ids.get(name).and_then(|nid| critical.get(nid)) {
                Some(rs) if !rs.is_empty() => {
                    let k = rs.len() as i64;
                    let (cx, cy) = (rs.iter().map(|r| r.cx()).sum::<i64>() / k, rs.iter().map(|r| r.cy()).sum::<i64>() / k);
                    want.push((usize::from(area.y1 - cy < cy - area.y0), cx, name.clone()));
                }
                _ => want.push((0, even, name.clone())),
            }
        }
        // pins on one edge at least PIN_GAP_NM apart, inside the block
        let margin = BLOCK_GAP_NM;
        for edge in 0..2 {
            let mut on: Vec<usize> = (0..want.len()).filter(|&i| want[i].0 == edge).collect();
            on.sort_by_key(|&i| want[i].1);
            for k in 1..on.len() {
                let lo = want[on[k - 1]].1 + PIN_GAP_NM;
                want[on[k]].1 = want[on[k]].1.max(lo);
            }
            let mut hi = area.x1 - margin;
            for &i in on.iter().rev() {
                want[i].1 = want[i].1.min(hi);
                hi = want[i].1 - PIN_GAP_NM;
            }
            let mut lo = area.x0 + margin;
            for &i in &on {
                want[i].1 = want[i].1.max(lo);
                lo = want[i].1 + PIN_GAP_NM;
            }
        }
        for (edge, x, name) in want {
            let nid = id(&name, top, &mut net_ids, &mut net_level);
            if edge == 0 {
                let node = g.node_at(x, area.y0 + 2 * rr.pitch).ok_or_else(|| LayoutError::new(FILE, &name, "pin outside the grid"))?;
                let pad = g.pad(node);
                let stub = Rect::new(pad.x0, area.y0, pad.x1, pad.y1);
                g.mark(0, &stub, Some(nid), rr.space);
                g.metal[0][node] = nid;
                g.no_via[node] = true;
                top_terms.push((name.clone(), nid, (0, node), stub));
            } else {
                // between the cells' top and the vdd rail, the first node free on L1 from the wanted x
                let y = top_y + 2 * rr.pitch;
                let node = (0..200)
                    .flat_map(|d: i64| [d, -d])
                    .filter_map(|d| g.node_at(x + d * rr.pitch, y))
                    .find(|&m| {
                        // the stub's column up to the rim is free on L1 (no strap, no other pin)
                        let (i, j0) = g.ij(m);
                        (j0..g.ny).take_while(|&j| g.xy(g.idx(i, j)).1 + rr.h <= area.y1).all(|j| g.legal(1, g.idx(i, j), nid))
                    })
                    .ok_or_else(|| LayoutError::new(FILE, &name, "no free node for a top pin"))?;
                let pad = g.pad(node);
                let stub = Rect::new(pad.x0, pad.y0, pad.x1, area.y1);
                g.mark(1, &stub, Some(nid), rr.space);
                g.metal[1][node] = nid;
                g.no_via[node] = true;
                top_terms.push((name.clone(), nid, (1, node), stub));
            }
        }
    }
    tick("rails and straps, signal pins");
    let stacks = route::access(k, &mut g, &pins)?;
    tick("pin access");
    // route: shortest nets first, the supplies last
    let mut terms: BTreeMap<i32, Vec<route::Term>> = BTreeMap::new();
    for (p, (t, _)) in pins.iter().zip(&stacks) {
        terms.entry(p.net).or_default().push(*t);
    }
    for (_, nid, t, _) in &top_terms {
        terms.entry(*nid).or_default().push(*t);
    }
    let seed = |n: &i32| supplies.iter().find(|s| s.net == *n).map(|s| (s.nodes.as_slice(), s.aim.as_slice()));
    let name_of: HashMap<i32, String> = net_ids.iter().map(|(n, i)| (*i, n.clone())).collect();
    let mut order: Vec<(i64, i32)> = terms
        .iter()
        .map(|(n, ts)| {
            let xs: Vec<(i64, i64)> = ts.iter().map(|t| g.xy(t.1)).collect();
            let hp = xs.iter().map(|p| p.0).max().unwrap_or(0) - xs.iter().map(|p| p.0).min().unwrap_or(0) + xs.iter().map(|p| p.1).max().unwrap_or(0)
                - xs.iter().map(|p| p.1).min().unwrap_or(0);
            let supply = name_of.get(n).map_or(false, |s| SUPPLIES.contains(&s.as_str()));
            (if supply { i64::MAX / 2 + hp } else { hp }, *n)
        })
        .collect();
    order.sort();
    // first pass in that order; then rip up the nets around each failed terminal, route the failed net first and
    // the ripped ones after it (a few rounds)
    let base = (g.state.clone(), g.metal.clone(), g.via.clone());
    let mut paths: BTreeMap<i32, Vec<Vec<route::Term>>> = BTreeMap::new();
    let mut failed: Vec<(i32, route::Term, String)> = vec![];
    for (_, n) in &order {
        let t0 = std::time::Instant::now();
        let (p, f) = route::route_net(&mut g, *n, &terms[n], seed(n));
        if std::env::var("CF_DEBUG_TIME").is_ok() && t0.elapsed().as_secs_f64() > 0.3 {
            eprintln!("    net {} ({} terminals): {:.2} s", name_of[n], terms[n].len(), t0.elapsed().as_secs_f64());
        }
        paths.insert(*n, p);
        if let Some((t, e)) = f {
            failed.push((*n, t, e));
        }
    }
    tick("first routing pass");
    for _round in 0..RIP_ROUNDS {
        if failed.is_empty() {
            break;
        }
        let mut rip: Vec<i32> = failed.iter().map(|f| f.0).collect();
        for (_, t, _) in &failed {
            let (ti, tj) = g.ij(t.1);
            for j in tj.saturating_sub(RIP_RADIUS)..=(tj + RIP_RADIUS).min(g.ny - 1) {
                for i in ti.saturating_sub(RIP_RADIUS)..=(ti + RIP_RADIUS).min(g.nx - 1) {
                    for l in 0..2 {
                        let m = g.metal[l][g.idx(i, j)];
                        if m >= 0 && !rip.contains(&m) {
                            rip.push(m);
                        }
                    }
                }
            }
        }
        // back to the state before routing, into the grid's own buffers (no fresh pages per round)
        for l in 0..2 {
            g.state[l].copy_from_slice(&base.0[l]);
            g.metal[l].copy_from_slice(&base.1[l]);
        }
        g.via.copy_from_slice(&base.2);
        for (n, ps) in &paths {
            if !rip.contains(n) {
                for p in ps {
                    route::commit(&mut g, *n, p);
                }
            }
        }
        failed.clear();
        for n in rip {
            let (p, f) = route::route_net(&mut g, n, &terms[&n], seed(&n));
            paths.insert(n, p);
            if let Some((t, e)) = f {
                failed.push((n, t, e));
            }
        }
    }
    tick("rip-up rounds");
    let unrouted: Vec<String> = failed.iter().map(|(n, _, e)| format!("{}: {e}", name_of[n])).collect();
    // the resistance-critical nets' wires widened and doubled on both layers, with many cuts where they change layer
    let crit: Vec<i32> = critical.keys().copied().collect();
    let (wide_nodes, wide_cuts) = route::widen(&mut g, &crit, k.rule("kit.route.wide_max")?, [k.r(R::Met3Area)?, k.r(R::Met4Area)?]);
    if std::env::var("CF_DEBUG_TIME").is_ok() {
        eprintln!("  widened {} critical nets: {wide_nodes} nodes, {wide_cuts} cuts", crit.len());
    }
    tick("critical nets widened");
    route::fill_necks(&mut g);
    // the spacing scan and the wires read the same finished grid: side by side
    let (hazards, wires) = std::thread::scope(|sc| {
        let h = sc.spawn(|| route::hazards(&g));
        let w = route::emit(&g);
        h.join().map(|h| (h, w))
    })
    .map_err(|_| LayoutError::new(FILE, "hazards", "the spacing scan's thread failed"))?;
    tick("necks, hazards, wires");
    let wire_copy = wires.clone();

    // geometry into the cell that owns each net
    let offsets: HashMap<String, (i64, i64)> = regions.iter().filter(|r| !r.inst.is_empty()).map(|r| (r.cell.clone(), (r.x, r.y))).collect();
    let put = |net: i32, l: L, rect: Rect, topc: &mut Cell, subs: &mut Vec<Cell>| {
        let level = &net_level[net as usize];
        match (level != top).then(|| subs.iter_mut().find(|c| &c.name == level)).flatten() {
            Some(c) => {
                let (dx, dy) = offsets[level];
                c.add(l, rect.shift(-dx, -dy));
            }
            None => topc.add(l, rect),
        }
    };
    let mut vias = 0;
    // the planted open: the first gain switch's non-gate terminal loses its cuts
    let open_pin = (fault == BlockFault::OpenSwitch).then(|| pins.iter().position(|p| p.name.contains(".SA0N:") && !p.name.ends_with(":g0") && !p.name.ends_with(":vss"))).flatten();
    if fault == BlockFault::OpenSwitch && open_pin.is_none() {
        return Err(LayoutError::new(FILE, "fault", "no gain switch SA0N to open"));
    }
    for (i, (p, (_, st))) in pins.iter().zip(&stacks).enumerate() {
        for (l, r) in &st.shapes {
            if Some(i) == open_pin && matches!(l, L::Via1 | L::Via2) {
                continue;
            }
            put(p.net, *l, *r, &mut topc, &mut sub_cells);
        }
    }
    match fault {
        BlockFault::ShortOutputs => {
            let (a, b) = (net_ids.get("outp").copied(), net_ids.get("outn").copied());
            let (Some(a), Some(b)) = (a, b) else { return Err(LayoutError::new(FILE, "fault", "no outp/outn to short")) };
            let (l, r) = faults::closest_bar(&g, a, b).ok_or_else(|| LayoutError::new(FILE, "fault", "outp and outn share no row or column"))?;
            topc.add(rr.layers[l], r);
        }
        BlockFault::Spacing => {
            let (n, r) = faults::spacing_cut(&g, k.grid, k.r(R::Met3Space)?).ok_or_else(|| LayoutError::new(FILE, "fault", "no two wires two tracks apart"))?;
            put(n, rr.layers[0], r, &mut topc, &mut sub_cells);
        }
        _ => {}
    }
    let mut nets_sorted: Vec<_> = wires.into_iter().collect();
    nets_sorted.sort_by_key(|(n, _)| *n);
    for (n, shapes) in nets_sorted {
        for (l, r) in shapes {
            if l == rr.cut {
                vias += 1;
            }
            put(n, l, r, &mut topc, &mut sub_cells);
        }
    }
    for (name, nid, (l, node), stub) in &top_terms {
        let lay = rr.layers[*l];
        put(*nid, lay, *stub, &mut topc, &mut sub_cells);
        topc.port(name, lay, stub.union(&g.pad(*node)));
    }
    for s in &supplies {
        for (l, r) in &s.shapes {
            put(s.net, *l, *r, &mut topc, &mut sub_cells);
        }
        if let Some((l, r)) = s.pin {
            topc.port(&s.name, l, r);
        }
    }
    // the generator's own check: each pin reaches its net's first pin through what was drawn
    let mut per_net: HashMap<i32, Vec<(L, Rect)>> = HashMap::new();
    let mut probes: HashMap<i32, Vec<(usize, String)>> = HashMap::new();
    for (p, (_, st)) in pins.iter().zip(&stacks) {
        let v = per_net.entry(p.net).or_default();
        probes.entry(p.net).or_default().push((v.len(), p.name.clone()));
        v.push((p.layer, p.rect));
        v.extend(st.shapes.iter().copied());
    }
    for (name, nid, (l, node), stub) in &top_terms {
        let v = per_net.entry(*nid).or_default();
        probes.entry(*nid).or_default().push((v.len(), format!("pin {name}")));
        v.push((rr.layers[*l], stub.union(&g.pad(*node))));
    }
    for s in &supplies {
        let v = per_net.entry(s.net).or_default();
        if let Some((l, r)) = s.pin {
            probes.entry(s.net).or_default().push((v.len(), format!("pin {}", s.name)));
            v.push((l, r));
        }
        v.extend(s.shapes.iter().copied());
    }
    for (n, shapes) in &wire_copy {
        per_net.entry(*n).or_default().extend(shapes.iter().copied());
    }
    if let Ok(dn) = std::env::var("CF_DEBUG_NET") {
        if let Some(&n) = net_ids.get(&dn) {
            eprintln!("net {dn} id {n}: terms {:?}", terms.get(&n).map(|t| t.iter().map(|t| (t.0, g.xy(t.1))).collect::<Vec<_>>()));
            eprintln!("  wires {:?}", wire_copy.get(&n).map(|v| v.len()));
            for (p, (t, st)) in pins.iter().zip(&stacks) {
                if p.net == n {
                    eprintln!("  pin {} {:?} {:?} access {:?} stack {:?}", p.name, p.layer, p.rect, g.xy(t.1), st.shapes);
                }
            }
        }
    }
    let mut opens = vec![];
    for (n, shapes) in &per_net {
        let comp = connect::components(shapes);
        let pr = &probes[n];
        for (i, name) in pr.iter().skip(1) {
            if comp[*i] != comp[pr[0].0] {
                opens.push(format!("{}: {name} not joined to {}", name_of.get(n).cloned().unwrap_or_default(), pr[0].1));
            }
        }
    }
    tick("cells and the connectivity check");
    opens.sort();
    opens.extend(hazards.into_iter().map(|h| format!("spacing hazard: {h}")));
    topc.add(L::Boundary, area);
    let report = Report { w_nm: area.w(), h_nm: area.h(), devices, units: regions.iter().map(|r| r.units.len()).sum(), nets: net_ids.len(), vias, unrouted, opens };
    let mut cells: Vec<Cell> = unit_cells.into_values().collect();
    cells.extend(sub_cells);
    cells.push(topc);
    Ok(Block { cells, top: top.to_string(), report })
}

/// The (cell, net) whose MIM plates are largest against the MOS gates on it: the power-on timer's node, where the
/// planted `small_gate` fault shrinks the gates.
fn antenna_net(lib: &ciliafront_circuits::Library, top: &Subckt) -> Option<(String, String)> {
    let um2 = |d: &ciliafront_circuits::Device| (d.w_nm as f64 / 1e3) * (d.l_nm as f64 / 1e3) * (d.nf * d.m) as f64;
    let mut best: Option<(f64, String, String)> = None;
    for c in top.instances.iter().filter_map(|i| lib.cell(&i.cell)) {
        for d in c.devices.iter().filter(|d| d.kind == DevKind::Mim) {
            // the supplies are tied to diffusion everywhere: no antenna there
            for n in d.nets.iter().filter(|n| !["vss", "vdd"].contains(&n.as_str())) {
                let gate: f64 = c.devices.iter().filter(|g| g.kind.is_mos() && &g.nets[1] == n).map(um2).sum();
                let plate: f64 = c.devices.iter().filter(|p| p.kind == DevKind::Mim && p.nets.contains(n)).map(um2).sum();
                if gate > 0.0 && best.as_ref().is_none_or(|b| plate / gate > b.0) {
                    best = Some((plate / gate, c.name.clone(), n.clone()));
                }
            }
        }
    }
    best.map(|b| (b.1, b.2))
}

/// A copy of `sc` with every MOS whose gate is on `net` drawn at the kit's minimum L and twice its minimum W (one
/// contact the router can still reach), one finger (the planted `small_gate` fault); `count` grows by the devices
/// shrunk.
fn small_gates(kit: &Kit, sc: &Subckt, net: &str, count: &mut usize) -> Subckt {
    let mut out = sc.clone();
    for d in out.devices.iter_mut().filter(|d| d.kind.is_mos() && d.nets[1] == net) {
        if let Some(m) = kit.model(d.kind) {
            (d.w_nm, d.l_nm, d.nf, d.m) = (m.min_w_nm, m.min_l_nm, 1, 1);
            *count += 1;
        }
    }
    out
}
