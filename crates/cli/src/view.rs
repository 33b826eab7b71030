//! Which netlist the benches simulate: the schematic top the generator writes, or the top extracted from the layout
//! (`make pex`: Magic RC extraction of the whole block, flat) in its place, under the schematic's name and pin order.
use crate::{run_dir, write_atomic, Args};
use ciliafront_circuits::Design;
use ciliafront_kits::KitId;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum View {
    Schematic,
    Pex,
}

impl View {
    pub fn parse(s: &str) -> Option<View> {
        match s {
            "schematic" | "sch" => Some(View::Schematic),
            "pex" => Some(View::Pex),
            _ => None,
        }
    }
    /// Suffix of the run folder: the two views' results live side by side (`rf_div`, `rf_div-pex`).
    pub fn suffix(self) -> &'static str {
        match self {
            View::Schematic => "",
            View::Pex => "-pex",
        }
    }
}

/// The extracted netlist `make pex` writes for a design's top.
pub fn extracted_path(a: &Args, kit: KitId, d: &Design) -> PathBuf {
    a.block.join(kit.name()).join(&d.name).join(format!("cf_top_{}.pex.spice", d.name))
}

/// The schematic's name of each extracted net from `pex.sh`'s net map (`a_7750_24599# cf_preamp_rf:PRE/cmo` per
/// line), in the simulator's hierarchical form (`xpre.cmo`: the schematic's own node name below the top instance, so
/// start-up enables and operating-point guesses read alike on both views). No map: Magic's names stay.
fn net_names(path: &Path) -> Result<BTreeMap<String, String>, String> {
    let Ok(text) = std::fs::read_to_string(path) else { return Ok(BTreeMap::new()) };
    let mut m = BTreeMap::new();
    for (i, l) in text.lines().enumerate() {
        let f: Vec<&str> = l.split_whitespace().collect();
        if f.len() != 2 {
            return Err(format!("{}:{}: want `<extracted net> <schematic net>`", path.display(), i + 1));
        }
        // `cell:INST/net` per level of hierarchy: the instance `XINST` becomes `xinst.`
        let parts: Vec<&str> = f[1].split('/').collect();
        let mut name = String::new();
        for p in &parts[..parts.len() - 1] {
            let inst = p.rsplit(':').next().unwrap_or(p);
            name += &format!("x{}.", inst.to_lowercase().trim_start_matches('x'));
        }
        name += &parts[parts.len() - 1].to_lowercase();
        if f[0] != name {
            m.insert(f[0].to_string(), name);
        }
    }
    Ok(m)
}

/// Every whole-token occurrence of a mapped net name replaced (cards and `.subckt` line alike). With resistance
/// extraction (`PEX_R`), Magic splits a net into nodes `<net>.n3`, `<net>.t5` (the `#` of `a_1_2#` dropped): they take
/// the net's mapped name as prefix, and where no node keeps the bare name, the first of them takes it, so the
/// start-up enables and the operating-point guesses find every named net on either extraction.
fn rename(text: &str, names: &BTreeMap<String, String>) -> String {
    let split = |t: &str| -> Option<(String, String)> {
        let (base, sfx) = t.rsplit_once('.')?;
        let k = sfx.strip_prefix('n').or_else(|| sfx.strip_prefix('t'))?;
        if k.is_empty() || !k.bytes().all(|b| b.is_ascii_digit()) || base.is_empty() {
            return None;
        }
        let magic = base.strip_prefix(['a', 'w']).and_then(|r| r.strip_prefix('_')).is_some_and(|r| r.split('_').count() == 2 && r.split('_').all(|x| !x.is_empty() && x.bytes().all(|b| b.is_ascii_digit() || b == b'-')));
        let parent = if magic { format!("{base}#") } else { base.to_string() };
        Some((parent, sfx.to_string()))
    };
    let element = |l: &str| l.starts_with(['X', 'x', 'R', 'r', 'C', 'c', '.']);
    let bare: BTreeSet<&str> = text.lines().filter(|l| element(l)).flat_map(|l| l.split(' ')).filter(|t| !t.contains('=')).collect();
    // the first split node of each net, in text order: it takes the net's bare name where no node keeps it
    let mut first: BTreeMap<String, &str> = BTreeMap::new();
    for t in text.lines().filter(|l| element(l)).flat_map(|l| l.split(' ')).filter(|t| !t.contains('=')) {
        if let Some((parent, _)) = split(t) {
            first.entry(parent).or_insert(t);
        }
    }
    let mut out = String::with_capacity(text.len());
    for l in text.lines() {
        if !element(l) {
            out += l;
        } else {
            let toks: Vec<String> = l
                .split(' ')
                .map(|t| {
                    if let Some(n) = names.get(t) {
                        return n.clone();
                    }
                    let Some((parent, sfx)) = split(t) else { return t.to_string() };
                    let m = names.get(&parent).cloned().unwrap_or_else(|| parent.clone());
                    if !bare.contains(parent.as_str()) && first.get(&parent) == Some(&t) {
                        return m;
                    }
                    format!("{m}.{sfx}")
                })
                .collect();
            out += &toks.join(" ");
        }
        out.push('\n');
    }
    out
}

/// Extracted resistors below this are shorted (their nodes merged): the widened wires and via arrays of the
/// resistance-critical nets split into thousands of milliohm pieces. 0.1 Ohm against the 10 kOhm input resistor is
/// 0.001 % of the gain; docs/reports/postlayout.md measures 0, 0.1 and 1 Ohm (with 1 Ohm the SG13G2 slow power-up's
/// transient found no operating point within 240 s; with 0.1 Ohm it runs in 17-19 s).
pub const RSHORT_OHM: f64 = 0.1;

/// A node of a net split by the resistance extraction (`in.t13`, `xpre.cmo.n2`, `a_1_2#.t0`): the net's name.
fn net_of(t: &str) -> &str {
    match t.rsplit_once('.') {
        Some((base, sfx)) if !base.is_empty() && sfx.len() > 1 && sfx.starts_with(['n', 't']) && sfx[1..].bytes().all(|b| b.is_ascii_digit()) => base,
        _ => t,
    }
}

/// The fingers of one transistor (same nets, model, w, l: one device of the schematic) are joined on one node per
/// terminal: every finger's gate (and bulk) node, which carry no conducted current (the gate poly between fingers is
/// in series with the gate's capacitance only), and the source/drain nodes in clusters within this resistance along
/// the extracted resistors (with the diffusion left to the device models, signoff/pex.sh, a device's source/drain
/// nodes are a few Ohm apart). A device is then one card: the stability bench's loop break opens all of it (with the
/// fingers apart it opened one of XMB2's cards and read a 14 dB gain margin for 120 dB), and the run is as fast as
/// the schematic's (SKY130: 3567 fingers in 62 cards, 1039 with the gates apart); the gains do not move (SG13G2 typ
/// 7.0848 joined and apart; docs/reports/postlayout.md).
pub const RMESH_OHM: f64 = 100.0;

/// Join the terminal nodes of a transistor's fingers: the fingers of one device (grouped by the nets their nodes
/// belong to, model, w, l) whose terminals on one net lie within `ohm` of each other along the extracted resistors
/// (the cheapest path, an upper bound of the resistance between them) are put on one node; resistors left with both
/// ends on it are dropped. Returns the text, the nodes joined and the terminal sets left apart.
fn join_finger_nodes(text: &str, pins: &[String], ohm: f64) -> (String, usize, usize) {
    if ohm <= 0.0 {
        return (text.to_string(), 0, 0);
    }
    let mut adj: BTreeMap<&str, Vec<(&str, f64)>> = BTreeMap::new();
    let mut groups: BTreeMap<(String, String, String, String, String, String, String), Vec<[String; 4]>> = BTreeMap::new();
    for l in text.lines() {
        let f: Vec<&str> = l.split_whitespace().collect();
        if f.len() == 4 && f[0].starts_with(['R', 'r']) {
            if let Some(v) = spice_value(f[3]) {
                adj.entry(f[1]).or_default().push((f[2], v));
                adj.entry(f[2]).or_default().push((f[1], v));
            }
            continue;
        }
        if let Some((key, _)) = Fingers::parse(l) {
            let (mut d, g, mut s, b) = (key.0.clone(), key.1.clone(), key.2.clone(), key.3.clone());
            if net_of(&d) > net_of(&s) {
                std::mem::swap(&mut d, &mut s);
            }
            let k = (net_of(&d).to_string(), net_of(&g).to_string(), net_of(&s).to_string(), net_of(&b).to_string(), key.4.clone(), key.5.clone(), key.6.clone());
            groups.entry(k).or_default().push([d, g, s, b]);
        }
    }
    let mut parent: BTreeMap<String, String> = BTreeMap::new();
    fn find(p: &BTreeMap<String, String>, x: &str) -> String {
        let mut r = x.to_string();
        while let Some(n) = p.get(&r).filter(|n| **n != r) {
            r = n.clone();
        }
        r
    }
    let rank = |n: &str| (pins.iter().any(|p| p == n), net_of(n) == n);
    let (mut joined, mut apart) = (0, 0);
    for fingers in groups.values().filter(|v| v.len() > 1) {
        for k in 0..4 {
            let nodes: BTreeSet<&str> = fingers.iter().map(|f| f[k].as_str()).collect();
            if nodes.len() < 2 {
                continue;
            }
            // clusters: from each node not yet in one, every node of the set within `ohm` along the resistors
            let mut left: Vec<&str> = nodes.iter().copied().collect();
            let mut clusters: Vec<Vec<&str>> = vec![];
            while let Some(src) = left.first().copied() {
                let mut dist: BTreeMap<&str, f64> = BTreeMap::new();
                // the gate (k = 1) and the bulk carry no conducted current: every finger's node is joined
                let bound = if k == 1 || k == 3 { f64::INFINITY } else { ohm };
                if bound.is_finite() {
                    let mut heap = std::collections::BinaryHeap::new();
                    dist.insert(src, 0.0);
                    heap.push(std::cmp::Reverse((0u64, src)));
                    while let Some(std::cmp::Reverse((dq, n))) = heap.pop() {
                        let dn = dq as f64 / 1e6;
                        if dn > dist.get(n).copied().unwrap_or(f64::INFINITY) {
                            continue;
                        }
                        for (m, r) in adj.get(n).map(|v| v.as_slice()).unwrap_or(&[]) {
                            let dm = dn + r;
                            if dm <= bound && dm < dist.get(m).copied().unwrap_or(f64::INFINITY) {
                                dist.insert(m, dm);
                                heap.push(std::cmp::Reverse(((dm * 1e6) as u64, m)));
                            }
                        }
                    }
                }
                let (inn, out): (Vec<&str>, Vec<&str>) = left.iter().partition(|n| !bound.is_finite() || **n == src || dist.contains_key(*n));
                clusters.push(inn);
                left = out;
            }
            if clusters.len() > 1 {
                apart += 1;
            }
            for cl in clusters {
                let mut roots: Vec<String> = cl.iter().map(|n| find(&parent, n)).collect();
                roots.sort_by(|a, b| rank(b).cmp(&rank(a)).then(a.cmp(b)));
                roots.dedup();
                for r in &roots[1..] {
                    parent.insert(r.clone(), roots[0].clone());
                    joined += 1;
                }
            }
        }
    }
    if joined == 0 {
        return (text.to_string(), 0, apart);
    }
    let mut out = String::with_capacity(text.len());
    for l in text.lines() {
        if l.starts_with(['X', 'x', 'R', 'r', 'C', 'c']) {
            let toks: Vec<String> = l.split(' ').map(|t| if t.contains('=') || !parent.contains_key(t) { t.to_string() } else { find(&parent, t) }).collect();
            if l.starts_with(['R', 'r']) && toks.len() == 4 && toks[1] == toks[2] {
                continue;
            }
            out += &toks.join(" ");
        } else {
            out += l;
        }
        out.push('\n');
    }
    (out, joined, apart)
}

/// Resistors of conductors that reach no device and no pin (dummy poly, unconnected metal split by extresist): an
/// island of resistors has no DC path to anything and would leave the operating point's matrix singular (none on
/// rf_div's two layouts; other parameter sets may draw them). Their R cards are dropped; the nodes keep
/// their capacitors and go as floating conductors (eliminated exactly by [`Caps::reduced`]). Returns the text and
/// the resistors dropped.
fn drop_floating_islands(text: &str, pins: &[String]) -> (String, usize) {
    let mut parent: BTreeMap<&str, &str> = BTreeMap::new();
    fn root<'a>(p: &BTreeMap<&'a str, &'a str>, x: &'a str) -> &'a str {
        let mut r = x;
        while let Some(n) = p.get(r).filter(|n| **n != r) {
            r = n;
        }
        r
    }
    let mut anchored: BTreeSet<&str> = pins.iter().map(|p| p.as_str()).collect();
    for l in text.lines() {
        let f: Vec<&str> = l.split_whitespace().collect();
        if f.len() == 4 && f[0].starts_with(['R', 'r']) {
            let (ra, rb) = (root(&parent, f[1]), root(&parent, f[2]));
            if ra != rb {
                parent.insert(ra, rb);
            }
            parent.entry(f[1]).or_insert(f[1]);
            parent.entry(f[2]).or_insert(f[2]);
        } else if f.first().is_some_and(|t| t.starts_with(['X', 'x'])) {
            anchored.extend(f[1..].iter().take_while(|t| !t.contains('=')).copied());
        }
    }
    let live: BTreeSet<&str> = anchored.iter().filter(|n| parent.contains_key(*n)).map(|n| root(&parent, n)).collect();
    let mut out = String::with_capacity(text.len());
    let mut dropped = 0;
    for l in text.lines() {
        let f: Vec<&str> = l.split_whitespace().collect();
        if f.len() == 4 && f[0].starts_with(['R', 'r']) && !live.contains(root(&parent, f[1])) {
            dropped += 1;
            continue;
        }
        out += l;
        out.push('\n');
    }
    (out, dropped)
}

/// Merge the nodes of every `R` card below `ohm` (union-find); a pin or an unsplit net name names the merged node.
fn short_small_r(text: &str, pins: &[String], ohm: f64) -> (String, usize) {
    let small = |l: &str| -> Option<(String, String)> {
        let f: Vec<&str> = l.split_whitespace().collect();
        (f.len() == 4 && f[0].starts_with(['R', 'r']) && spice_value(f[3]).is_some_and(|v| v < ohm)).then(|| (f[1].to_string(), f[2].to_string()))
    };
    let mut parent: BTreeMap<String, String> = BTreeMap::new();
    fn find(p: &mut BTreeMap<String, String>, x: &str) -> String {
        let mut r = x.to_string();
        while let Some(n) = p.get(&r).filter(|n| **n != r) {
            r = n.clone();
        }
        p.insert(x.to_string(), r.clone());
        r
    }
    // pins first, then names that are not a split node of a net
    let rank = |n: &str| (pins.iter().any(|p| p == n), !n.rsplit_once('.').is_some_and(|(_, s)| s.len() > 1 && s[1..].bytes().all(|b| b.is_ascii_digit())));
    let mut n = 0;
    for l in text.lines() {
        if let Some((a, b)) = small(l) {
            n += 1;
            let (ra, rb) = (find(&mut parent, &a), find(&mut parent, &b));
            if ra != rb {
                let (keep, gone) = if rank(&rb) > rank(&ra) { (rb, ra) } else { (ra, rb) };
                parent.insert(gone, keep);
            }
        }
    }
    if n == 0 {
        return (text.to_string(), 0);
    }
    let mut out = String::with_capacity(text.len());
    for l in text.lines() {
        if small(l).is_some() {
            continue;
        }
        if l.starts_with(['X', 'x', 'R', 'r', 'C', 'c']) {
            let toks: Vec<String> = l.split(' ').map(|t| if t.contains('=') || !parent.contains_key(t) { t.to_string() } else { find(&mut parent, t) }).collect();
            out += &toks.join(" ");
        } else {
            out += l;
        }
        out.push('\n');
    }
    (out, n)
}

/// `*@origin CELL DEVICE CARD d g s b | d g s b` per schematic MOS device whose nets (flattened: `xref.bx`) and model
/// match a joined card of the view: the device's own nets in CELL, then the card's. The stability bench's loop
/// breaks name a device in its subcircuit (`*@probe ref cf_ref_div vref XMB1.g`); on the flat view sim.rs finds the
/// card through these lines.
fn origins(sch: &str, top: &str, fingers: &Fingers) -> String {
    let mut cells: BTreeMap<String, (Vec<String>, Vec<Vec<String>>)> = BTreeMap::new();
    let mut cur: Option<String> = None;
    for l in sch.lines() {
        let f: Vec<String> = l.split_whitespace().map(|t| t.to_string()).collect();
        match f.first().map(|t| t.to_ascii_lowercase()) {
            Some(k) if k == ".subckt" && f.len() >= 2 => {
                cur = Some(f[1].clone());
                cells.insert(f[1].clone(), (f[2..].iter().filter(|t| !t.contains('=')).cloned().collect(), vec![]));
            }
            Some(k) if k == ".ends" => cur = None,
            Some(k) if k.starts_with('x') => {
                if let Some(c) = cur.as_ref().and_then(|c| cells.get_mut(c)) {
                    c.1.push(f);
                }
            }
            _ => {}
        }
    }
    let key = |model: &str, n: &[String]| -> (String, String, String, String, String) {
        let (d, s) = if n[0] <= n[2] { (n[0].clone(), n[2].clone()) } else { (n[2].clone(), n[0].clone()) };
        (model.to_string(), n[1].clone(), n[3].clone(), d, s)
    };
    // matched on the nets the card's nodes belong to (a net split by the resistance extraction: `vref.t5` is vref)
    let mut cards: BTreeMap<(String, String, String, String, String), (usize, [String; 4])> = BTreeMap::new();
    for (i, ((d, g, s, b, model, _, _), _)) in fingers.groups.iter().enumerate() {
        let n = [d.clone(), g.clone(), s.clone(), b.clone()];
        let nets: Vec<String> = n.iter().map(|x| net_of(x).to_string()).collect();
        cards.entry(key(model, &nets)).or_insert((i, n));
    }
    let mut out = String::new();
    let Some((_, top_lines)) = cells.get(top) else { return out };
    for inst in top_lines {
        let pos: Vec<&String> = inst.iter().skip(1).take_while(|t| !t.contains('=')).collect();
        let Some((cell, nets)) = pos.split_last() else { continue };
        let Some((pins, devs)) = cells.get(cell.as_str()) else { continue };
        let prefix = format!("{}.", inst[0].to_ascii_lowercase());
        let flat = |n: &str| pins.iter().position(|p| p == n).and_then(|k| nets.get(k)).map(|x| x.to_string()).unwrap_or_else(|| format!("{prefix}{n}"));
        for d in devs {
            let p: Vec<&String> = d.iter().skip(1).take_while(|t| !t.contains('=')).collect();
            let Some((model, local)) = p.split_last() else { continue };
            if local.len() != 4 || !(model.contains("fet") || model.contains("mos")) {
                continue;
            }
            let f: Vec<String> = local.iter().map(|n| flat(n)).collect();
            if let Some((i, n)) = cards.get(&key(model, &f)) {
                out += &format!("*@origin {cell} {} XF{i} {} | {}\n", d[0], local.iter().map(|x| x.as_str()).collect::<Vec<_>>().join(" "), n.join(" "));
            }
        }
    }
    out
}

/// A stability probe on the flat view: the first alternative `[name, SUBCKT, NET, DEVICE.PIN]` whose device has an
/// `*@origin` line with NET at PIN; returns the card's line, the terminal of the card on the flattened net (drain
/// and source may be swapped on the card), the top cell and that net.
pub fn origin_probe(lines: &[String], alts: &[[String; 4]], top: &str) -> Option<(usize, usize, String, String)> {
    alts.iter().find_map(|[_, sub, net, dp]| {
        let (dev, pin) = dp.split_once('.')?;
        let k = crate::sim::mos_pin(pin)?;
        let o = lines.iter().find_map(|l| {
            let f: Vec<String> = l.strip_prefix("*@origin ")?.split_whitespace().map(|t| t.to_ascii_lowercase()).collect();
            (f.len() == 12 && f[0] == *sub && f[1] == dev && f[3 + k] == *net).then_some(f)
        })?;
        let (card, flat) = (o[2].clone(), o[8 + k].clone());
        let i = lines.iter().position(|l| l.split_whitespace().next().is_some_and(|t| t.eq_ignore_ascii_case(&card)))?;
        let nodes: Vec<String> = lines[i].split_whitespace().skip(1).take(4).map(|t| t.to_ascii_lowercase()).collect();
        let at = if nodes.get(k) == Some(&flat) { k } else { nodes.iter().position(|n| *n == flat)? };
        Some((i, at, top.to_string(), flat))
    })
}

/// Pins of `.subckt <name> ...` (continuation lines joined), or None.
fn subckt_pins(text: &str, name: &str) -> Option<Vec<String>> {
    let mut lines = text.lines().peekable();
    while let Some(l) = lines.next() {
        let f: Vec<&str> = l.split_whitespace().collect();
        if f.len() >= 2 && f[0].eq_ignore_ascii_case(".subckt") && f[1] == name {
            let mut pins: Vec<String> = f[2..].iter().map(|s| s.to_string()).collect();
            while let Some(c) = lines.peek().and_then(|n| n.strip_prefix('+')) {
                pins.extend(c.split_whitespace().map(|s| s.to_string()));
                lines.next();
            }
            return Some(pins.into_iter().filter(|p| !p.contains('=')).collect());
        }
    }
    None
}

/// The netlist the benches include for this view. Schematic: the generator's. Pex: the extracted top with its
/// `.subckt` line rewritten to the schematic top's pin order (the benches instantiate by position), written beside
/// the run; the device cards stay as Magic wrote them (the kit's subcircuits, so corners and mismatch apply).
pub fn netlist(a: &Args, kit: KitId, d: &Design, schematic: &Path) -> Result<PathBuf, String> {
    if a.view == View::Schematic {
        return Ok(schematic.to_path_buf());
    }
    let top = format!("cf_top_{}", d.name);
    let ext = extracted_path(a, kit, d);
    let text = std::fs::read_to_string(&ext).map_err(|e| format!("{}: {e} (run `make pex` first)", ext.display()))?;
    let sch = std::fs::read_to_string(schematic).map_err(|e| format!("{}: {e}", schematic.display()))?;
    let want = subckt_pins(&sch, &top).ok_or_else(|| format!("{}: no `.subckt {top}`", schematic.display()))?;
    let have = subckt_pins(&text, &top).ok_or_else(|| format!("{}: no `.subckt {top}`", ext.display()))?;
    let (mut w, mut h) = (want.clone(), have.clone());
    w.sort();
    h.sort();
    if w != h {
        return Err(format!("{}: `.subckt {top}` pins {have:?} are not the schematic's {want:?} ({})", ext.display(), schematic.display()));
    }
    let ndev = text.lines().filter(|l| l.starts_with('X') || l.starts_with('x')).count();
    if ndev == 0 {
        return Err(format!("{}: no device cards", ext.display()));
    }
    let names = net_names(&PathBuf::from(format!("{}.nets", ext.display())))?;
    let text = rename(&text, &names);
    let nread_r = text.lines().filter(|l| l.starts_with(['R', 'r'])).count();
    let (text, nisland) = drop_floating_islands(&text, &want);
    let (text, nshort) = short_small_r(&text, &want, a.rshort);
    let (text, njoined, napart) = join_finger_nodes(&text, &want, a.rmesh);
    let caps = Caps::read(&text, &want, &ext)?;
    let (nfloat, nread) = (caps.floating.len(), caps.read);
    let reduced = caps.reduced();
    let fingers = Fingers::read(&text, kit);
    // the quick nodes of the resistor networks eliminated (TICER); the resistors are written from what is left
    let (res, reduced, nquick) = quick_nodes(&text, &want, reduced, a.tau_ps * 1e-12);
    let kept = reduced.above(a.cthresh);
    let mut out = format!("* {top} extracted from the layout ({}), pins in the schematic's order; do not edit\n", ext.display());
    out += &format!("* {nread} parasitic capacitors read; {nfloat} floating conductors (only capacitors on them) eliminated exactly (star-mesh); {} capacitors of at least {} fF kept\n", kept.pairs.len(), a.cthresh);
    out += &format!("* {} MOS fingers joined into {} cards with m (same nets, model, w, l); {} nets named as in the schematic (netgen)\n", fingers.n, fingers.groups.len(), names.len());
    out += &origins(&sch, &top, &fingers);
    if nshort > 0 || nread_r > 0 {
        out += &format!("* {} extracted resistors: {nisland} on conductors that reach no device or pin dropped; {nshort} below {} Ohm shorted; {nquick} quick nodes (time constant below {} ps) eliminated (TICER); {} resistors kept; {njoined} finger nodes joined to their device's (within {} Ohm; {napart} terminal sets left apart)\n", nread_r, a.rshort, a.tau_ps, res.len(), a.rmesh);
    }
    let mut lines = text.lines().peekable();
    while let Some(l) = lines.next() {
        let f: Vec<&str> = l.split_whitespace().collect();
        if f.len() >= 2 && f[0].eq_ignore_ascii_case(".subckt") && f[1] == top {
            while lines.peek().is_some_and(|n| n.starts_with('+')) {
                lines.next();
            }
            out += &format!(".subckt {top} {}\n", want.join(" "));
        } else if l.starts_with(['C', 'c', 'R', 'r']) || fingers.is_finger(l) {
            // capacitors, resistors and MOS fingers are written below, reduced
        } else if f.first().is_some_and(|t| t.eq_ignore_ascii_case(".ends")) {
            out += &fingers.cards();
            for (k, ((a, b), ohm)) in res.iter().enumerate() {
                out += &format!("Rpex{k} {a} {b} {ohm:.6}\n");
            }
            out += &kept.cards();
            out += l;
            out.push('\n');
        } else {
            out += &sim_diode(l, kit).unwrap_or_else(|| l.to_string());
            out.push('\n');
        }
    }
    let p = run_dir(a, kit, d).join(format!("{}.pex.spice", d.name));
    write_atomic(&p, &out)?;
    Ok(p)
}

/// Nodes of the extracted resistor networks whose time constant (their capacitance over the conductance of their
/// resistors) is below this are eliminated (TICER, docs/reports/postlayout.md): the splits of a wire that only give
/// picosecond poles, which stopped the start-up bench at the precharge release ("timestep too small").
pub const TAU_PS: f64 = 10.0;

/// TICER (time-constant equilibration reduction, Sheehan 1999) on the extracted RC network: a node that is no pin, no
/// device terminal and no net's own name, with a time constant C/G below `tau` seconds, is eliminated: its resistors
/// by the exact star-mesh transform (g_ij += g_i g_j / G), its capacitors split among its resistor neighbours in
/// proportion to their conductance (C_ik += C_k g_i / G). First order in the frequency times `tau`: 1e-4 at 1 MHz for
/// 10 ps. Nodes with more than QUICK_MAX_DEGREE resistors stay (the fill-in). Returns the resistors (Ohm per node
/// pair), the capacitors and the count eliminated.
fn quick_nodes(text: &str, pins: &[String], caps: Caps, tau: f64) -> (BTreeMap<(String, String), f64>, Caps, usize) {
    const QUICK_MAX_DEGREE: usize = 6;
    let mut g: BTreeMap<String, BTreeMap<String, f64>> = BTreeMap::new();
    let mut keep: BTreeSet<String> = pins.iter().cloned().collect();
    for l in text.lines() {
        let f: Vec<&str> = l.split_whitespace().collect();
        if f.len() == 4 && f[0].starts_with(['R', 'r']) {
            if let Some(v) = spice_value(f[3]).filter(|v| *v > 0.0) {
                if f[1] != f[2] {
                    *g.entry(f[1].to_string()).or_default().entry(f[2].to_string()).or_default() += 1.0 / v;
                    *g.entry(f[2].to_string()).or_default().entry(f[1].to_string()).or_default() += 1.0 / v;
                }
            }
        } else if f.first().is_some_and(|t| t.starts_with(['X', 'x'])) {
            keep.extend(f[1..].iter().take_while(|t| !t.contains('=')).map(|t| t.to_string()));
        }
    }
    let mut c: BTreeMap<String, BTreeMap<String, f64>> = BTreeMap::new();
    for ((a, b), v) in &caps.pairs {
        *c.entry(a.clone()).or_default().entry(b.clone()).or_default() += v;
        *c.entry(b.clone()).or_default().entry(a.clone()).or_default() += v;
    }
    let quick = |n: &str, g: &BTreeMap<String, BTreeMap<String, f64>>, c: &BTreeMap<String, BTreeMap<String, f64>>| -> bool {
        if keep.contains(n) || net_of(n) == n {
            return false;
        }
        let Some(nb) = g.get(n) else { return false };
        let gs: f64 = nb.values().sum();
        let cs: f64 = c.get(n).map_or(0.0, |x| x.values().sum::<f64>()) * 1e-15;
        nb.len() <= QUICK_MAX_DEGREE && gs > 0.0 && cs / gs < tau
    };
    let mut left: BTreeSet<(usize, String)> = g.iter().filter(|(n, _)| quick(n, &g, &c)).map(|(n, nb)| (nb.len(), n.clone())).collect();
    let mut gone = 0;
    while let Some((_, n)) = left.pop_first() {
        if !quick(&n, &g, &c) {
            continue;
        }
        let nb = g.remove(&n).unwrap_or_default();
        let gs: f64 = nb.values().sum();
        for m in nb.keys() {
            if let Some(x) = g.get_mut(m) {
                x.remove(&n);
            }
        }
        let v: Vec<(&String, &f64)> = nb.iter().collect();
        for i in 0..v.len() {
            for j in i + 1..v.len() {
                let gij = v[i].1 * v[j].1 / gs;
                *g.entry(v[i].0.clone()).or_default().entry(v[j].0.clone()).or_default() += gij;
                *g.entry(v[j].0.clone()).or_default().entry(v[i].0.clone()).or_default() += gij;
            }
        }
        let cn = c.remove(&n).unwrap_or_default();
        for k in cn.keys() {
            if let Some(x) = c.get_mut(k) {
                x.remove(&n);
            }
        }
        for (k, ck) in &cn {
            for (i, gi) in &v {
                if *i == k {
                    continue;
                }
                let add = ck * *gi / gs;
                *c.entry((*i).clone()).or_default().entry(k.clone()).or_default() += add;
                *c.entry(k.clone()).or_default().entry((*i).clone()).or_default() += add;
            }
        }
        gone += 1;
        for (m, _) in &v {
            if quick(m, &g, &c) {
                left.insert((g.get(*m).map_or(0, |x| x.len()), (*m).clone()));
            }
        }
    }
    let mut res = BTreeMap::new();
    for (a, nb) in &g {
        for (b, gv) in nb {
            if a < b && *gv > 0.0 {
                res.insert((a.clone(), b.clone()), 1.0 / gv);
            }
        }
    }
    let mut pairs = BTreeMap::new();
    for (a, nb) in &c {
        for (b, v) in nb {
            if a < b {
                pairs.insert((a.clone(), b.clone()), *v);
            }
        }
    }
    (res, Caps { pairs, floating: BTreeSet::new(), read: caps.read }, gone)
}

/// A protection diode card as the kit's extraction writes it, in the simulator's units: sky130's Magic writes the
/// diode's area and perimeter scaled (`DiodeCard::AreaPerim`, area x 1e12, perimeter x 1e6) where the simulator
/// (`.option scale=1u`) reads um^2 and um; left as Magic wrote it, a 27 um^2 diode simulates as 2.7e13 um^2.
/// None for any other card.
fn sim_diode(l: &str, kit: KitId) -> Option<String> {
    let ciliafront_kits::DiodeCard::AreaPerim { lvs_area, lvs_perim } = kit.kit().diode_card else { return None };
    let m = kit.kit().model(ciliafront_kits::DevKind::Diode)?;
    let f: Vec<&str> = l.split_whitespace().collect();
    if !f.iter().any(|t| t.eq_ignore_ascii_case(m.subckt)) {
        return None;
    }
    let out: Vec<String> = f
        .iter()
        .map(|t| match t.split_once('=') {
            Some((k, v)) if k.eq_ignore_ascii_case(m.w) => v.parse::<f64>().map_or(t.to_string(), |x| format!("{k}={}", x / lvs_area)),
            Some((k, v)) if k.eq_ignore_ascii_case(m.l) => v.parse::<f64>().map_or(t.to_string(), |x| format!("{k}={}", x / lvs_perim)),
            _ => t.to_string(),
        })
        .collect();
    Some(out.join(" "))
}

/// The parasitic capacitors of a flat extraction, summed per node pair (femtofarads).
struct Caps {
    pairs: BTreeMap<(String, String), f64>,
    /// Nets that touch no device and no pin, only capacitors: dummy poly, unused plates. They make the DC matrix
    /// singular (ngspice then falls into gmin stepping for minutes), and they carry no current.
    floating: BTreeSet<String>,
    read: usize,
}

impl Caps {
    fn read(text: &str, pins: &[String], src: &Path) -> Result<Caps, String> {
        let mut pairs: BTreeMap<(String, String), f64> = BTreeMap::new();
        let mut wired: BTreeSet<String> = pins.iter().cloned().collect();
        let mut read = 0;
        for (i, l) in text.lines().enumerate() {
            let f: Vec<&str> = l.split('$').next().unwrap_or("").split_whitespace().collect();
            match f.first().and_then(|t| t.chars().next()).map(|c| c.to_ascii_uppercase()) {
                Some('C') => {
                    if f.len() != 4 {
                        return Err(format!("{}:{}: capacitor card `{l}`: want `Cname a b value`", src.display(), i + 1));
                    }
                    let v = spice_value(f[3]).ok_or_else(|| format!("{}:{}: capacitor value `{}` is not a number", src.display(), i + 1, f[3]))?;
                    read += 1;
                    if f[1] != f[2] && v > 0.0 {
                        *pairs.entry(key(f[1], f[2])).or_default() += v * 1e15;
                    }
                }
                // device (and resistor) terminals: every positional field but a subcircuit's name
                Some('X') => wired.extend(f[1..].iter().take_while(|t| !t.contains('=')).collect::<Vec<_>>().split_last().map(|x| x.1).unwrap_or(&[]).iter().map(|s| s.to_string())),
                Some('R') | Some('M') | Some('D') | Some('Q') => wired.extend(f.iter().skip(1).take(2).map(|s| s.to_string())),
                _ => {}
            }
        }
        let floating = pairs.keys().flat_map(|(a, b)| [a, b]).filter(|n| !wired.contains(*n)).cloned().collect();
        Ok(Caps { pairs, floating, read })
    }
    /// Take out every floating conductor: a node held by capacitors alone is eliminated exactly (star-mesh:
    /// C_ij += C_i C_j / sum C), so the couplings it carries between its neighbours stay.
    fn reduced(&self) -> Caps {
        let mut adj: BTreeMap<String, BTreeMap<String, f64>> = BTreeMap::new();
        for ((a, b), c) in &self.pairs {
            *adj.entry(a.clone()).or_default().entry(b.clone()).or_default() += c;
            *adj.entry(b.clone()).or_default().entry(a.clone()).or_default() += c;
        }
        // fewest neighbours first (minimum-degree order): eliminating chains of dummies in name order filled in
        // dense blocks (80 s for the SG13G2 top); couplings a fill-in gives below FILL_FF are not added
        let mut left: BTreeSet<(usize, String)> = self.floating.iter().map(|n| (adj.get(n).map_or(0, |x| x.len()), n.clone())).collect();
        let mut degree: BTreeMap<String, usize> = left.iter().map(|(d, n)| (n.clone(), *d)).collect();
        while let Some((_, n)) = left.pop_first() {
            degree.remove(&n);
            let n = &n;
            let nb = adj.remove(n).unwrap_or_default();
            let sum: f64 = nb.values().sum();
            for m in nb.keys() {
                if let Some(x) = adj.get_mut(m) {
                    x.remove(n);
                }
            }
            let v: Vec<(&String, &f64)> = nb.iter().collect();
            for i in 0..v.len() {
                for j in i + 1..v.len() {
                    let c = v[i].1 * v[j].1 / sum;
                    if c < FILL_FF {
                        continue;
                    }
                    *adj.entry(v[i].0.clone()).or_default().entry(v[j].0.clone()).or_default() += c;
                    *adj.entry(v[j].0.clone()).or_default().entry(v[i].0.clone()).or_default() += c;
                }
            }
            // the neighbours that are floating too move in the order by their new degree
            for m in nb.keys() {
                if let Some(d) = degree.get_mut(m) {
                    left.remove(&(*d, m.clone()));
                    *d = adj.get(m).map_or(0, |x| x.len());
                    left.insert((*d, m.clone()));
                }
            }
        }
        let mut pairs = BTreeMap::new();
        for (a, nb) in &adj {
            for (b, c) in nb {
                if a < b {
                    pairs.insert((a.clone(), b.clone()), *c);
                }
            }
        }
        Caps { pairs, floating: BTreeSet::new(), read: self.read }
    }
    fn cards(&self) -> String {
        let mut s = String::new();
        for (k, ((a, b), c)) in self.pairs.iter().enumerate() {
            s += &format!("Cpex{k} {a} {b} {c:.6}f\n");
        }
        s
    }
}

/// Couplings below this are left out of the simulated view (measured in docs/reports/postlayout.md: the figures do
/// not move; with the thousands of sub-0.01 fF capacitors of `cthresh 0` the operating point needs gmin stepping).
pub const CTHRESH_FF: f64 = 0.01;
/// Fill-in couplings of the star-mesh below this are not kept (a millionth of the smallest coupling simulated).
const FILL_FF: f64 = 1e-8;

impl Caps {
    fn above(mut self, ff: f64) -> Caps {
        self.pairs.retain(|_, c| *c >= ff);
        self
    }
}

/// The MOS fingers of the flat extraction, grouped by nets (drain and source in either order), model, w and l.
/// Magic writes one card per finger (3500 on SKY130 rf_div, ten times the schematic's devices, and ngspice then
/// runs a start-up transient a hundred times slower). A group becomes one card with `m` = fingers and the fingers'
/// mean junction areas and perimeters, so the totals stay. Mismatch: SG13G2 divides its Pelgrom sigma by
/// sqrt(m w l), SKY130 by sqrt(w l mult): the card gets `mult` = m as well, and the one draw has the spread of the
/// mean of the fingers' independent draws.
struct Fingers {
    groups: BTreeMap<(String, String, String, String, String, String, String), Vec<[f64; 4]>>,
    n: usize,
    sky130: bool,
}

const JUNCTION: [&str; 4] = ["ad", "as", "pd", "ps"];

impl Fingers {
    fn parse(l: &str) -> Option<((String, String, String, String, String, String, String), [f64; 4])> {
        let f: Vec<&str> = l.split_whitespace().collect();
        if !f.first()?.starts_with(['X', 'x']) {
            return None;
        }
        let pos: Vec<&str> = f[1..].iter().take_while(|t| !t.contains('=')).cloned().collect();
        let model = *pos.last()?;
        if pos.len() != 5 || !(model.contains("fet") || model.contains("mos")) {
            return None;
        }
        let kv: BTreeMap<&str, &str> = f.iter().filter_map(|t| t.split_once('=')).collect();
        // anything but the geometry the grouping keys on and the junctions it averages: keep the card as it is
        if kv.keys().any(|k| !["w", "l", "ad", "as", "pd", "ps"].contains(k)) {
            return None;
        }
        let mut j = [0.0; 4];
        for (i, k) in JUNCTION.iter().enumerate() {
            j[i] = kv.get(k).map_or(Some(0.0), |v| spice_value(v))?;
        }
        let (mut d, mut s) = (pos[0], pos[2]);
        if d > s {
            std::mem::swap(&mut d, &mut s);
            j.swap(0, 1);
            j.swap(2, 3);
        }
        let key = (d.to_string(), pos[1].to_string(), s.to_string(), pos[3].to_string(), model.to_string(), kv.get("w")?.to_string(), kv.get("l")?.to_string());
        Some((key, j))
    }
    fn read(text: &str, kit: KitId) -> Fingers {
        let mut groups: BTreeMap<_, Vec<[f64; 4]>> = BTreeMap::new();
        let mut n = 0;
        for l in text.lines() {
            if let Some((k, j)) = Self::parse(l) {
                groups.entry(k).or_default().push(j);
                n += 1;
            }
        }
        Fingers { groups, n, sky130: kit == KitId::Sky130 }
    }
    fn is_finger(&self, l: &str) -> bool {
        Self::parse(l).is_some()
    }
    fn cards(&self) -> String {
        let mut s = String::new();
        for (i, ((d, g, src, b, model, w, l), js)) in self.groups.iter().enumerate() {
            let m = js.len();
            let mean = |k: usize| js.iter().map(|j| j[k]).sum::<f64>() / m as f64;
            // SKY130 cards are in the kit's scale (um, um^2: `.option scale=1u`), SG13G2 in metres
            let (a, p) = if self.sky130 { (1.0, 1.0) } else { (1e12, 1e6) };
            s += &format!(
                "XF{i} {d} {g} {src} {b} {model} ad={:.6}{} as={:.6}{} pd={:.6}{} ps={:.6}{} w={w} l={l} m={m}{}\n",
                mean(0) * a,
                if self.sky130 { "" } else { "p" },
                mean(1) * a,
                if self.sky130 { "" } else { "p" },
                mean(2) * p,
                if self.sky130 { "" } else { "u" },
                mean(3) * p,
                if self.sky130 { "" } else { "u" },
                if self.sky130 { format!(" mult={m}") } else { String::new() }
            );
        }
        s
    }
}

fn key(a: &str, b: &str) -> (String, String) {
    if a < b { (a.into(), b.into()) } else { (b.into(), a.into()) }
}

/// A SPICE number with an optional scale suffix (`0.23f`, `1.5p`, `0`).
fn spice_value(t: &str) -> Option<f64> {
    let t = t.to_ascii_lowercase();
    let (num, mult) = [("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("k", 1e3), ("a", 1e-18)]
        .iter()
        .find_map(|(s, m)| t.strip_suffix(s).map(|n| (n.to_string(), *m)))
        .unwrap_or((t.clone(), 1.0));
    num.parse::<f64>().ok().map(|v| v * mult)
}

/// The power-up enables as the view names them: the extracted netlist carries the schematic's net names where
/// `pex.sh` wrote its net map; an enable without a name there cannot be watched and is left out (said on stderr).
pub fn enables(a: &Args, netlist: &Path, enables: Vec<String>) -> Result<Vec<String>, String> {
    if a.view == View::Schematic {
        return Ok(enables);
    }
    let text = std::fs::read_to_string(netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
    let nodes: std::collections::BTreeSet<&str> = text.lines().filter(|l| l.starts_with(['X', 'x', 'C', 'c', 'R', 'r'])).flat_map(|l| l.split_whitespace().skip(1)).collect();
    let mut out = vec![];
    for e in enables {
        if nodes.contains(e.as_str()) {
            out.push(e);
        } else {
            eprintln!("note: power-up enable `{e}` has no label in the extracted netlist {}: the start-up figure watches the outputs only", netlist.display());
        }
    }
    Ok(out)
}

/// The design as the known-fails list names it in this view (`rf_div`, `rf_div-pex`).
pub fn listed(a: &Args, d: &Design) -> Design {
    Design { name: format!("{}{}", d.name, a.view.suffix()), ..d.clone() }
}

/// Post-layout view: the schematic's results of the same forms (`<out>/<kit>/<design>/results.json`) beside these,
/// row by row and corner by corner; prints the comparison and returns its datasheet section (empty for the schematic).
pub fn postlayout(a: &Args, kit: KitId, d: &Design, spec: &ciliafront_check::Spec, pex: &[ciliafront_check::Record], reference: &str, corners: &[(String, f64, f64)]) -> Result<String, String> {
    if a.view == View::Schematic {
        return Ok(String::new());
    }
    let sch_args = Args { view: View::Schematic, ..a.clone() };
    let rp = run_dir(&sch_args, kit, d).join("results.json");
    let text = std::fs::read_to_string(&rp).map_err(|e| format!("{}: {e} (the schematic's benches must run first, same forms)", rp.display()))?;
    let sch: Vec<ciliafront_check::Record> = serde_json::from_str(&text).map_err(|e| format!("{}: {e}", rp.display()))?;
    let cs = ciliafront_check::postlayout::compare(spec, &sch, pex, reference, corners);
    print!("{}", ciliafront_check::postlayout::text_table(&format!("{kit} {}", d.name), &cs));
    write_atomic(&run_dir(a, kit, d).join("postlayout.json"), &serde_json::to_string_pretty(&cs).unwrap())?;
    Ok(format!("
### Post-layout: schematic vs extracted view

Extracted view: `{}` (Magic extraction of the whole top, flat, `make pex`: capacitance and wiring resistance unless `PEX_R=none`); schematic figures from `{}`.

{}", extracted_path(a, kit, d).display(), rp.display(), ciliafront_check::postlayout::md_table(&cs)))
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn extracted_sky130_diode_back_to_simulator_units() {
        let l = "X7 vss a_1_2# sky130_fd_pr__diode_pw2nd_05v5 perim=2.074e+07 area=2.68842e+13";
        assert_eq!(sim_diode(l, KitId::Sky130).unwrap(), "X7 vss a_1_2# sky130_fd_pr__diode_pw2nd_05v5 perim=20.74 area=26.8842");
        assert!(sim_diode("X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1", KitId::Sky130).is_none());
        // SG13G2's dantenna is extracted in w/l as the simulator reads it
        assert!(sim_diode("X1 vss por dantenna l=0.405u w=0.405u", KitId::Sg13g2).is_none());
    }
    #[test]
    fn pins_with_continuation() {
        let t = "* x\n.subckt top a b\n+ c d\nX1 a b c d nfet\n.ends\n";
        assert_eq!(subckt_pins(t, "top").unwrap(), vec!["a", "b", "c", "d"]);
        assert!(subckt_pins(t, "other").is_none());
    }
    /// A floating node between a and b (1 fF each side) becomes 0.5 fF from a to b; its 2 fF to vss splits in
    /// proportion; the device's nodes stay; a zero capacitor is dropped.
    #[test]
    fn floating_node_eliminated_exactly() {
        let t = ".subckt top a b vss\nX1 a b vss vss nfet w=1 l=1\nC1 a fl 1f\nC2 fl b 1f\nC3 fl vss 2f $ **FLOATING\nC4 a b 0\n.ends\n";
        let pins: Vec<String> = ["a", "b", "vss"].iter().map(|s| s.to_string()).collect();
        let c = Caps::read(t, &pins, Path::new("t")).unwrap();
        assert_eq!(c.floating.iter().collect::<Vec<_>>(), vec!["fl"]);
        let r = c.reduced();
        assert!((r.pairs[&key("a", "b")] - 0.25).abs() < 1e-12);
        assert!((r.pairs[&key("a", "vss")] - 0.5).abs() < 1e-12);
        assert!((r.pairs[&key("b", "vss")] - 0.5).abs() < 1e-12);
        assert_eq!(r.pairs.len(), 3);
        assert_eq!(spice_value("1.5p"), Some(1.5e-12));
    }
    #[test]
    fn net_map_names() {
        let dir = std::env::temp_dir().join(format!("cf_view_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let p = dir.join("x.nets");
        std::fs::write(&p, "a_1_2# en\na_3_4# cf_preamp_rf:PRE/cmo\nvref vref\n").unwrap();
        let m = net_names(&p).unwrap();
        assert_eq!(m.get("a_1_2#").map(|s| s.as_str()), Some("en"));
        assert_eq!(m.get("a_3_4#").map(|s| s.as_str()), Some("xpre.cmo"));
        assert!(!m.contains_key("vref"));
        assert_eq!(rename("X1 a_3_4# a_1_2# a_1_2#x vss nfet\n* a_1_2#\n", &m), "X1 xpre.cmo en a_1_2#x vss nfet\n* a_1_2#\n");
        // split nets (resistance extraction): the first node of a net takes its name, the others a suffix
        let rc = "X1 a_1_2.t5 a_3_4.n0 vref.t1 vss nfet w=1\nR1 a_1_2.t5 a_1_2.n1 12.5\nR2 vref vref.t1 3\nR3 a_9_9.n2 a_9_9.t0 1\n";
        assert_eq!(rename(rc, &m), "X1 en xpre.cmo vref.t1 vss nfet w=1\nR1 en en.n1 12.5\nR2 vref vref.t1 3\nR3 a_9_9# a_9_9#.t0 1\n");
        std::fs::write(&p, "only_one\n").unwrap();
        assert!(net_names(&p).unwrap_err().contains("x.nets:1"));
        assert!(net_names(&dir.join("none.nets")).unwrap().is_empty());
    }
    /// Resistors below the threshold merge their nodes into the pin or the net's own name; the others stay.
    #[test]
    fn small_resistors_shorted() {
        let t = "R1 in in.n1 0.0005\nR2 in.n1 in.n2 0.3\nR3 in.n2 x 25\nX1 in.n2 g s b nfet w=1\nC1 in.n1 vss 1f\n";
        let (o, n) = short_small_r(t, &["in".to_string()], 1.0);
        assert_eq!(n, 2);
        assert_eq!(o, "R3 in x 25\nX1 in g s b nfet w=1\nC1 in vss 1f\n");
    }
    /// TICER: a split node between two resistors with a femtofarad to vss (0.1 ps) is eliminated: the resistors in
    /// series, its capacitor split in proportion to the conductances; a slow node (1 pF behind 1 kOhm) and a device
    /// terminal stay.
    #[test]
    fn quick_nodes_eliminated() {
        let t = "X1 in.t1 g vss vss nfet w=1 l=1\nR1 in in.n1 10\nR2 in.n1 in.t1 30\nR3 in.t1 in.n2 1000\n";
        let mut pairs = BTreeMap::new();
        pairs.insert(key("in.n1", "vss"), 1.0);
        pairs.insert(key("in.n2", "vss"), 1000.0);
        let caps = Caps { pairs, floating: BTreeSet::new(), read: 2 };
        let (r, c, n) = quick_nodes(t, &["in".to_string()], caps, 10e-12);
        assert_eq!(n, 1);
        assert!((r[&key("in", "in.t1")] - 40.0).abs() < 1e-9, "{r:?}");
        assert!((r[&key("in.n2", "in.t1")] - 1000.0).abs() < 1e-9);
        assert!((c.pairs[&key("in", "vss")] - 0.75).abs() < 1e-12, "{:?}", c.pairs);
        assert!((c.pairs[&key("in.t1", "vss")] - 0.25).abs() < 1e-12);
        assert!((c.pairs[&key("in.n2", "vss")] - 1000.0).abs() < 1e-12);
    }
    /// The fingers of one device on split nodes of their nets are joined (then one card): gates always, source and
    /// drain within a bound only if the extracted resistance between them is below it.
    #[test]
    fn finger_nodes_joined() {
        let t = "X0 d.t1 g.t1 s vss nfet w=1 l=1\nX1 s g.t2 d.t2 vss nfet w=1 l=1\nR1 d.t1 d.t2 30\nR2 g.t1 g.t2 400\n";
        let (o, n, apart) = join_finger_nodes(t, &[], f64::INFINITY);
        assert_eq!((n, apart), (2, 0));
        assert_eq!(Fingers::read(&o, KitId::Sg13g2).groups.len(), 1, "{o}");
        let (_, n, apart) = join_finger_nodes(t, &[], 10.0);
        assert_eq!((n, apart), (1, 1));
        assert_eq!(join_finger_nodes(t, &[], 0.0).1, 0);
    }
    /// The schematic's XM1 in cf_amp (its drain on the cell's pin `o`, source on the internal `t`) is the joined
    /// card whose nets are the flattened ones (drain and source swapped on the card); a probe of its gate finds it.
    #[test]
    fn origin_of_a_card_and_its_probe() {
        let sch = ".subckt cf_amp o i vss\nXM1 o i t vss nfet W=1 L=1 m=2\n.ends\n.subckt cf_top out in vss\nXA out in vss cf_amp\n.ends\n";
        let f = Fingers::read("X0 xa.t in out vss nfet w=1 l=1\nX1 out in xa.t vss nfet w=1 l=1\n", KitId::Sg13g2);
        let o = origins(sch, "cf_top", &f);
        assert_eq!(o, "*@origin cf_amp XM1 XF0 o i t vss | out in xa.t vss\n");
        let lines: Vec<String> = format!("{o}.subckt cf_top out in vss\n{}.ends", f.cards()).lines().map(String::from).collect();
        let alts = [["p".to_string(), "cf_amp".to_string(), "i".to_string(), "xm1.g".to_string()]];
        assert_eq!(origin_probe(&lines, &alts, "cf_top"), Some((2, 1, "cf_top".to_string(), "in".to_string())));
        let drain = [["p".to_string(), "cf_amp".to_string(), "o".to_string(), "xm1.d".to_string()]];
        assert_eq!(origin_probe(&lines, &drain, "cf_top").map(|x| x.1), Some(0));
        let wrong = [["p".to_string(), "cf_amp".to_string(), "t".to_string(), "xm1.g".to_string()]];
        assert_eq!(origin_probe(&lines, &wrong, "cf_top"), None);
    }
    /// Three fingers of one device (drain and source swapped on the middle one) become one card with m=3 and the
    /// mean junctions; another gate stays apart; a card with a parameter the grouping does not know stays as it is.
    #[test]
    fn fingers_join_with_m() {
        let t = "X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u\nX1 s g d vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u\nX2 d g s vss sg13_lv_nmos ad=4p pd=10u as=2p ps=6u w=1u l=0.13u\nX3 d g2 s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u\nX4 d g s vss sg13_lv_nmos w=1u l=0.13u ng=2\n";
        let f = Fingers::read(t, KitId::Sg13g2);
        assert_eq!((f.n, f.groups.len()), (4, 2));
        let c = f.cards();
        assert!(c.contains("d g s vss sg13_lv_nmos ad=2.333333p as=1.666667p pd=6.666667u ps=5.333333u w=1u l=0.13u m=3\n"), "{c}");
        assert!(!f.is_finger("X4 d g s vss sg13_lv_nmos w=1u l=0.13u ng=2"));
        let s = Fingers::read("X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.5\n", KitId::Sky130).cards();
        assert!(s.ends_with("w=1 l=0.5 m=1 mult=1\n"), "{s}");
    }
}
