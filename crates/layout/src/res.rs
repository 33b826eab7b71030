//! Poly resistor generator: unit segments of the same width and body length side by side, joined in series by
//! met1 straps at alternate ends (serpentine), optional plain-poly dummy stripes at both ends, optional p-tap ring
//! (the substrate terminal). sky130: res_xhigh_po (urpm) / res_high_po (rpm) with the 2 um contact slots of the kit;
//! sg13g2: rppd (pSD) / rhigh (pSD + nSD) with SalBlock over the body and a contact row 0.2 um from it.

use crate::cell::{Cell, Rect};
use crate::netlist::NetlistFragment;
use crate::util::{bbox, cont_to_m1, cut_array, tap_ring};
use crate::LayoutError;
use ciliafront_kits::rules::{for_kit, KitRules, LayerKey as L, Role as R};
use ciliafront_circuits::netlist::device_card;
use ciliafront_circuits::Device;
use ciliafront_kits::limits as lim;
use ciliafront_kits::{DevKind, Kit, KitId};

const FILE: &str = "crates/layout/src/res.rs";

/// Widths (nm) for which Magic's sky130 extraction names a fixed-width resistor (`_0p35` ...); the models exist
/// only for these.
pub const SKY130_RES_WIDTHS: [i64; 5] = [350, 690, 1410, 2850, 5730];

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ResKind {
    /// Precision/lower sheet: sky130 res_high_po, sg13g2 rppd.
    Prec,
    /// High sheet: sky130 res_xhigh_po, sg13g2 rhigh.
    High,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ResParams {
    pub kind: ResKind,
    pub w_nm: i64,
    /// Body length of one segment.
    pub seg_l_nm: i64,
    pub segments: u32,
    pub dummies: bool,
    pub tap_ring: bool,
    pub name: Option<String>,
}

impl ResParams {
    pub fn new(kind: ResKind, w_nm: i64, seg_l_nm: i64, segments: u32) -> ResParams {
        ResParams { kind, w_nm, seg_l_nm, segments, dummies: true, tap_ring: true, name: None }
    }
    /// Segments sized for a total number of squares (body length rounded to the kit grid).
    pub fn from_squares(kit: &Kit, kind: ResKind, w_nm: i64, squares: f64, segments: u32) -> Result<ResParams, LayoutError> {
        if !(squares.is_finite() && squares > 0.0) || segments == 0 {
            return Err(LayoutError::new(FILE, "squares", format!("{squares} squares over {segments} segments is not a resistor")));
        }
        let g = kit.grid_nm;
        let l = (squares * w_nm as f64 / segments as f64 / g as f64).round() as i64 * g;
        Ok(ResParams::new(kind, w_nm, l, segments))
    }
    pub fn cell_name(&self) -> String {
        if let Some(n) = &self.name {
            return n.clone();
        }
        let k = match self.kind {
            ResKind::Prec => "rprec",
            ResKind::High => "rhigh",
        };
        format!("{k}_w{}_l{}_s{}", self.w_nm, self.seg_l_nm, self.segments)
    }
    pub fn dev(&self) -> DevKind {
        match self.kind {
            ResKind::Prec => DevKind::ResPrec,
            ResKind::High => DevKind::ResHigh,
        }
    }
}

fn err(field: &str, reason: impl Into<String>) -> LayoutError {
    LayoutError::new(FILE, field, reason)
}

/// One segment's head metal (bottom, top) and poly.
struct Seg {
    bot: Rect,
    top: Rect,
}

/// Generate a series poly resistor with pins A, B and SUB.
pub fn res(kit: &Kit, p: &ResParams) -> Result<(Cell, NetlistFragment), LayoutError> {
    let k = for_kit(kit.id);
    let model = kit.model(p.dev()).ok_or_else(|| err("kind", format!("kit {} has no {:?} resistor", kit.id.name(), p.kind)))?;
    if p.segments == 0 || p.segments > lim::RES_MAX_SEGMENTS {
        return Err(err("segments", format!("{} is outside 1..={}", p.segments, lim::RES_MAX_SEGMENTS)));
    }
    for (f, v) in [("w_nm", p.w_nm), ("seg_l_nm", p.seg_l_nm)] {
        if !k.on_grid(v) {
            return Err(err(f, format!("{v} nm is off the {} nm grid", k.grid)));
        }
    }
    if p.w_nm < model.min_w_nm || p.seg_l_nm < model.min_l_nm {
        return Err(err("w_nm", format!("{}x{} nm is below the minimum {}x{} nm", p.w_nm, p.seg_l_nm, model.min_w_nm, model.min_l_nm)));
    }
    if p.seg_l_nm > lim::RES_MAX_SEG_L_NM || p.w_nm > lim::RES_MAX_W_NM {
        return Err(err("seg_l_nm", format!("segment longer than {} nm or wider than {} nm is not supported", lim::RES_MAX_SEG_L_NM, lim::RES_MAX_W_NM)));
    }
    let name = p.cell_name();
    let mut c = Cell::new(name.clone());
    let (w, l, n) = (p.w_nm, p.seg_l_nm, p.segments as i64);
    let mut segs = Vec::new();
    let devname;
    match kit.id {
        KitId::Sky130 => {
            let wi = SKY130_RES_WIDTHS
                .iter()
                .position(|&x| x == w)
                .ok_or_else(|| err("w_nm", format!("{w} nm is not one of the sky130 resistor widths {:?}", SKY130_RES_WIDTHS)))?;
            devname = format!("{}_{}", model.subckt, ["0p35", "0p69", "1p41", "2p85", "5p73"][wi]);
            // resistor to the neighbour's plain-poly head end: rpm.3 + rpm.7
            let gap = k.rule("poly.2")?.max(k.r(R::LiSpace)?).max(k.rule("rpm.3")? + k.rule("rpm.7")?);
            let gap = gap.max(k.r(R::Met1Space)? + 2 * head_overhang(sky130_seg(k, &mut Cell::new("probe"), 0, w, l, &name)?, w));
            for i in 0..n {
                segs.push(sky130_seg(k, &mut c, i * (w + gap), w, l, &name)?);
            }
            let polys = bbox(&c.shapes.iter().filter(|s| s.layer == L::Poly).map(|s| s.rect).collect::<Vec<_>>()).ok_or_else(|| err("segments", "no poly"))?;
            c.add(L::Npc, polys.grow(k.rule("kit.res.npc_enc")?));
            let e = k.rule("rpm.3")?;
            let imp = polys.grow(e);
            let imp = if imp.w() < k.rule("rpm.1a")? { imp.grow_xy(k.snap_up((k.rule("rpm.1a")? - imp.w() + 1) / 2), 0) } else { imp };
            c.add(if p.kind == ResKind::High { L::Urpm } else { L::Rpm }, imp);
            if p.dummies {
                // plain poly: poly.9 from the resistor and rpm.7 outside the (possibly widened) implant
                let dl = (polys.x0 - k.rule("poly.9")?).min(imp.x0 - k.rule("rpm.7")?);
                let dr = (polys.x1 + k.rule("poly.9")?).max(imp.x1 + k.rule("rpm.7")?);
                c.add(L::Poly, Rect::new(dl - w, polys.y0, dl, polys.y1));
                c.add(L::Poly, Rect::new(dr, polys.y0, dr + w, polys.y1));
            }
        }
        KitId::Sg13g2 => {
            devname = model.subckt.to_string();
            let gap = k.rule("Gat.b")?.max(k.rule("M1.b")? + 2 * head_overhang(sg13g2_seg(k, &mut Cell::new("probe"), 0, w, l, &name)?, w));
            for i in 0..n {
                segs.push(sg13g2_seg(k, &mut c, i * (w + gap), w, l, &name)?);
            }
            let polys = bbox(&c.shapes.iter().filter(|s| s.layer == L::Poly).map(|s| s.rect).collect::<Vec<_>>()).ok_or_else(|| err("segments", "no poly"))?;
            let imp = polys.grow(k.rule("Rppd.b")?);
            c.add(L::Pimp, imp);
            if p.kind == ResKind::High {
                c.add(L::Nimp, polys.grow(k.rule("Rhi.c")?));
            }
            c.add(L::ExtBlock, polys.grow(k.rule("Rppd.d")?));
            if p.dummies {
                let dg = k.rule("Sal.c")? + k.rule("Sal.d")?.max(k.rule("Rppd.d")?);
                let dg = dg.max(k.rule("Rppd.b")? + k.grid);
                c.add(L::Poly, Rect::new(polys.x0 - dg - w, polys.y0, polys.x0 - dg, polys.y1));
                c.add(L::Poly, Rect::new(polys.x1 + dg, polys.y0, polys.x1 + dg + w, polys.y1));
            }
        }
    }
    // series straps: segment i joins i+1 at the top when i is even, at the bottom when odd
    for i in 0..(segs.len().saturating_sub(1)) {
        let (a, b) = if i % 2 == 0 { (segs[i].top, segs[i + 1].top) } else { (segs[i].bot, segs[i + 1].bot) };
        c.add(L::Met1, Rect::new(a.x0, a.y0.max(b.y0), b.x1, a.y1.min(b.y1)));
    }
    let first = segs.first().ok_or_else(|| err("segments", "no segment"))?;
    let last = segs.last().ok_or_else(|| err("segments", "no segment"))?;
    c.port("A", L::Met1, first.bot);
    c.port("B", L::Met1, if n % 2 == 1 { last.top } else { last.bot });
    if p.tap_ring {
        let all = c.bbox().ok_or_else(|| err("segments", "empty"))?;
        let gap = match kit.id {
            KitId::Sky130 => k.rule("poly.9")?,
            KitId::Sg13g2 => k.rule("pSD.c")? + k.rule("EXTB.c")?,
        };
        let (outer, bot) = tap_ring(k, &mut c, all.grow(k.snap_up(gap)), false, &format!("{name}.tap"))?;
        if kit.id == KitId::Sky130 {
            // the resistor is P+ poly: p implant over the whole cell, as the kit draws it
            c.add(L::Pimp, outer.grow(k.r(R::ImpEncActive)?));
        }
        c.port("SUB", L::Met1, bot);
    } else if kit.id == KitId::Sky130 {
        let all = c.bbox().ok_or_else(|| err("segments", "empty"))?;
        c.add(L::Pimp, all);
    }
    let mut cards = Vec::new();
    for i in 0..n {
        let a = if i == 0 { "A".to_string() } else { format!("n{i}") };
        let b = if i == n - 1 { "B".to_string() } else { format!("n{}", i + 1) };
        // the one card writer (on sky130 it gives the fixed-width name that Magic extracts)
        let _ = &devname;
        cards.push(device_card(kit, &Device { name: format!("R{}", i + 1), kind: p.dev(), w_nm: w, l_nm: l, nf: 1, m: 1, nets: vec![a, b, "SUB".into()] }));
    }
    Ok((c, NetlistFragment { pins: vec!["A".into(), "B".into(), "SUB".into()], cards }))
}

/// How far a segment's head metal reaches beyond its poly on either side.
fn head_overhang(s: Seg, w: i64) -> i64 {
    [-s.bot.x0, -s.top.x0, s.bot.x1 - w, s.top.x1 - w].into_iter().max().unwrap_or(0).max(0)
}

/// sky130 segment at x0: poly body 0..l with a 2 um contact slot head at each end.
fn sky130_seg(k: &KitRules, c: &mut Cell, x0: i64, w: i64, l: i64, name: &str) -> Result<Seg, LayoutError> {
    let slot_w = k.rule("licon.1b")?;
    let slot_l = k.rule("licon.1c")?;
    let pe = k.rule("licon.8a")?;
    let ss = k.rule("kit.res.slot_space")?;
    let head = slot_l + pe;
    c.add(L::Poly, Rect::new(x0, -head, x0 + w, l + head));
    c.add(L::PolyRes, Rect::new(x0, 0, x0 + w, l));
    let ns = ((w - 2 * pe + ss) / (slot_w + ss)).max(1);
    let used = ns * slot_w + (ns - 1) * ss;
    let sx0 = x0 + k.snap_down((w - used) / 2);
    let mut heads = Vec::new();
    for (y0, y1) in [(-slot_l, 0), (l, l + slot_l)] {
        for j in 0..ns {
            let x = sx0 + j * (slot_w + ss);
            c.add(L::Cont, Rect::new(x, y0, x + slot_w, y1));
        }
        let li = Rect::new(x0, y0 - pe, x0 + w, y1 + pe);
        c.add(L::Li, li);
        let mc = k.r(R::McontW)?;
        let reg = Rect::new(x0, y0, x0 + w, y1);
        let cuts = cut_array(k, reg, mc, k.r(R::McontSpace)?, &format!("{name}.head"))?;
        for r in &cuts {
            c.add(L::Mcon, *r);
        }
        let bb = bbox(&cuts).ok_or_else(|| err("w_nm", "no mcon in head"))?;
        let m1 = bb.grow_xy(k.r(R::Met1EncMcont)?, k.r(R::Met1EncMcontEnd)?);
        c.add(L::Met1, m1);
        heads.push(m1);
    }
    Ok(Seg { bot: heads[0], top: heads[1] })
}

/// sg13g2 segment at x0: poly body 0..l under SalBlock, one contact row per head at the fixed distance from it.
fn sg13g2_seg(k: &KitRules, c: &mut Cell, x0: i64, w: i64, l: i64, name: &str) -> Result<Seg, LayoutError> {
    let cw = k.rule("Cnt.a")?;
    let d = k.rule("Rppd.c")?;
    let pe = k.rule("Cnt.d")?;
    let head = d + cw + pe;
    c.add(L::Poly, Rect::new(x0, -head, x0 + w, l + head));
    c.add(L::PolyRes, Rect::new(x0, 0, x0 + w, l));
    c.add(L::SalBlock, Rect::new(x0 - k.rule("Sal.c")?, 0, x0 + w + k.rule("Sal.c")?, l));
    let mut heads = Vec::new();
    for y0 in [-d - cw, l + d] {
        let reg = Rect::new(x0 + pe, y0, x0 + w - pe, y0 + cw);
        heads.push(cont_to_m1(k, c, reg, k.r(R::Met1W)?, Some(false), &format!("{name}.head"))?);
    }
    Ok(Seg { bot: heads[0], top: heads[1] })
}
