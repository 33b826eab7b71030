//! MIM capacitor generator: rows x cols of unit caps (each within the kit's maximum) on one shared bottom plate
//! and one shared top plate. sky130 cap_mim_m3_1: capm on met3, via3 to a met4 top plate, bottom plate brought up
//! to a met4 strip by a via3 column beside the array. sg13g2 cap_cmim: MIM on Metal5, Vmim to a TopMetal1 top plate,
//! the bottom plate's pin on a Metal5 tab.

use crate::cell::{Cell, Rect};
use crate::netlist::NetlistFragment;
use crate::util::{bbox, cut_array};
use crate::LayoutError;
use ciliafront_kits::rules::{for_kit, LayerKey as L, Role as R};
use ciliafront_circuits::netlist::device_card;
use ciliafront_circuits::Device;
use ciliafront_kits::limits as lim;
use ciliafront_kits::{DevKind, Kit, KitId};

const FILE: &str = "crates/layout/src/mim.rs";

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct MimParams {
    /// Unit cap width and length (nm).
    pub w_nm: i64,
    pub l_nm: i64,
    pub rows: u32,
    pub cols: u32,
    pub name: Option<String>,
}

impl MimParams {
    pub fn new(w_nm: i64, l_nm: i64, rows: u32, cols: u32) -> MimParams {
        MimParams { w_nm, l_nm, rows, cols, name: None }
    }
    pub fn cell_name(&self) -> String {
        self.name.clone().unwrap_or_else(|| format!("mim_w{}_l{}_{}x{}", self.w_nm, self.l_nm, self.rows, self.cols))
    }
}

fn err(field: &str, reason: impl Into<String>) -> LayoutError {
    LayoutError::new(FILE, field, reason)
}

/// Generate a MIM array with pins TOP and BOT.
pub fn mim(kit: &Kit, p: &MimParams) -> Result<(Cell, NetlistFragment), LayoutError> {
    let k = for_kit(kit.id);
    let model = kit.model(DevKind::Mim).ok_or_else(|| err("kit", format!("kit {} has no MIM device", kit.id.name())))?;
    for (f, v) in [("w_nm", p.w_nm), ("l_nm", p.l_nm)] {
        if !k.on_grid(v) {
            return Err(err(f, format!("{v} nm is off the {} nm grid", k.grid)));
        }
        if v < k.r(R::MimW)?.max(model.min_w_nm) {
            return Err(err(f, format!("{v} nm is below the minimum MIM width {} nm ({})", k.r(R::MimW)?, k.role_id(R::MimW)?)));
        }
    }
    if k.has(R::MimMaxSide) && p.w_nm.max(p.l_nm) > k.r(R::MimMaxSide)? {
        return Err(err("w_nm", format!("unit side above {} nm ({})", k.r(R::MimMaxSide)?, k.role_id(R::MimMaxSide)?)));
    }
    if k.has(R::MimMaxArea) && p.w_nm * p.l_nm > k.r(R::MimMaxArea)? {
        return Err(err("w_nm", format!("unit area {} nm^2 above {} ({})", p.w_nm * p.l_nm, k.r(R::MimMaxArea)?, k.role_id(R::MimMaxArea)?)));
    }
    if p.rows == 0 || p.cols == 0 || p.rows.saturating_mul(p.cols) > lim::MIM_MAX_UNITS {
        return Err(err("rows", format!("{}x{} array is outside 1..={} units", p.rows, p.cols, lim::MIM_MAX_UNITS)));
    }
    let name = p.cell_name();
    let mut c = Cell::new(name.clone());
    let (w, l) = (p.w_nm, p.l_nm);
    let sp = k.r(R::MimSpace)?;
    let vw = k.r(R::MimViaW)?;
    // sky130: top-plate vias on a coarse pitch (the plate carries uA; a full array is 1.4 M cuts in one block)
    let vs = if kit.id == KitId::Sky130 { k.rule("kit.capm.via_pitch")? - vw } else { k.r(R::MimViaSpace)? };
    let ve = k.r(R::MimEncVia)?;
    let mut caps = Vec::new();
    for r in 0..p.rows as i64 {
        for q in 0..p.cols as i64 {
            let cap = Rect::new(q * (w + sp), r * (l + sp), q * (w + sp) + w, r * (l + sp) + l);
            c.add(L::Mim, cap);
            let vl = if kit.id == KitId::Sky130 { L::Via3 } else { L::Vmim };
            for v in cut_array(k, cap.grow(-ve), vw, vs, &format!("{name}.via"))? {
                c.add(vl, v);
            }
            caps.push(cap);
        }
    }
    let arr = bbox(&caps).ok_or_else(|| err("rows", "empty array"))?;
    let be = k.r(R::MimBotEnc)?;
    match kit.id {
        KitId::Sky130 => {
            // top plate: met4 over the via3 arrays, one sheet over the whole array
            let vias: Vec<Rect> = c.shapes.iter().filter(|s| s.layer == L::Via3).map(|s| s.rect).collect();
            // a unit small enough for one via (2 um at the 2 um pitch) still needs the plate's minimum area (m4.4a)
            let top = crate::util::grow_to_area(k, bbox(&vias).ok_or_else(|| err("w_nm", "no via3"))?.grow(k.rule("m4.3")?), k.r(R::Met4Area)?);
            c.add(L::Met4, top);
            c.port("TOP", L::Met4, top);
            // bottom contact column right of the array: clear of capm (capm.5) and of the wide top plate (m4.5b)
            // the strip encloses its vias by the larger met3/met4 enclosure, so a routing pad fits it without overhang
            let se = k.rule("m4.3")?.max(k.rule("via3.5")?);
            let vx0 = k.snap_up((arr.x1 + k.rule("capm.5")?).max(top.x1 + k.rule("m4.2")?.max(k.rule("m4.5b")?) + se));
            let col = Rect::new(vx0, arr.y0, vx0 + vw, arr.y1);
            let vias = cut_array(k, col, vw, vs, &format!("{name}.botvia"))?;
            for v in &vias {
                c.add(L::Via3, *v);
            }
            let vb = bbox(&vias).ok_or_else(|| err("l_nm", "no bottom via"))?;
            let strip = vb.grow(se);
            let strip = if strip.w() < k.rule("m4.1")? { strip.grow_xy(k.snap_up((k.rule("m4.1")? - strip.w() + 1) / 2), 0) } else { strip };
            let strip = crate::util::grow_to_area(k, strip, k.r(R::Met4Area)?);
            c.add(L::Met4, strip);
            c.port("BOT", L::Met4, strip);
            let m3 = arr.grow(be).union(&vb.grow(k.rule("via3.4")?));
            c.add(L::Met3, m3);
        }
        KitId::Sg13g2 => {
            let vias: Vec<Rect> = c.shapes.iter().filter(|s| s.layer == L::Vmim).map(|s| s.rect).collect();
            let top = bbox(&vias).ok_or_else(|| err("w_nm", "no Vmim"))?.grow(k.r(R::MimTopEncVia)?);
            let top = top.union(&Rect::new(top.x0, top.y0, top.x0 + k.rule("TM1.a")?, top.y0 + k.rule("TM1.a")?));
            c.add(L::TopMet1, top);
            // bottom plate with a tab beyond the top plate's reach for the pin
            let m5 = arr.grow(be);
            let tab_x0 = k.snap_up(top.x1.max(arr.x1) + k.r(R::MimTopSpaceMim)?);
            let tab = Rect::new(m5.x1.min(tab_x0), m5.y0, tab_x0 + k.rule("TM1.a")?, m5.y0 + k.rule("TM1.a")?);
            c.add(L::Met5, m5);
            c.add(L::Met5, tab);
            // both plates come down to Metal4 pads, where a block's router (Metal3/Metal4) reaches them
            let v4 = k.r(R::Via4W)?;
            let e4 = k.r(R::Met4EncVia4)?;
            let bot_tab = Rect::new(tab_x0, tab.y0, tab.x1, tab.y1);
            let bcut = Rect::centered(k.snap_down(bot_tab.cx()), k.snap_down(bot_tab.cy()), v4, v4);
            c.add(L::Via4, bcut);
            let bpad = crate::util::grow_to_area(k, bcut.grow(e4), k.r(R::Met4Area)?);
            c.add(L::Met4, bpad);
            c.port("BOT", L::Met4, bpad);
            // top plate: a TopMetal1 arm left of the Metal5 plate, TopVia1 onto a Metal5 island, Via4 to Metal4
            let tv = k.rule("TV1.a")?;
            let tm_w = k.rule("TM1.a")?;
            let isl_w = (tv + 2 * k.r(R::Met5EncTopVia1)?).max(v4 + 2 * k.r(R::Met5EncVia4)?).max(k.r(R::Met5W)?);
            let isl_x1 = m5.x0 - k.r(R::Met3WideSpace)?.max(k.r(R::Met5Space)?) - k.grid;
            let cy = k.snap_down(top.y0 + tm_w / 2);
            let isl = Rect::new(isl_x1 - isl_w.max(tm_w), cy - isl_w.max(tm_w) / 2, isl_x1, cy - isl_w.max(tm_w) / 2 + isl_w.max(tm_w));
            let isl = Rect::new(k.snap_down(isl.x0), k.snap_down(isl.y0), isl.x1, k.snap_up(isl.y1));
            c.add(L::Met5, isl);
            let tcut = Rect::centered(k.snap_down(isl.cx()), k.snap_down(isl.cy()), tv, tv);
            c.add(L::TopVia1, tcut);
            let arm = Rect::new(isl.x0, top.y0, top.x0 + tm_w, top.y0 + tm_w).union(&tcut.grow(k.rule("TV1.d")?));
            c.add(L::TopMet1, arm);
            let tcut4 = Rect::centered(k.snap_down(isl.cx()), k.snap_down(isl.cy()), v4, v4);
            // Via4 stacked under the TopVia1 cut: the island holds both
            c.add(L::Via4, tcut4);
            let tpad = crate::util::grow_to_area(k, tcut4.grow(e4), k.r(R::Met4Area)?);
            c.add(L::Met4, tpad);
            c.port("TOP", L::Met4, tpad);
        }
    }
    let mut cards = Vec::new();
    for i in 0..caps.len() {
        cards.push(device_card(kit, &Device { name: format!("C{}", i + 1), kind: DevKind::Mim, w_nm: w, l_nm: l, nf: 1, m: 1, nets: vec!["TOP".into(), "BOT".into()] }));
    }
    Ok((c, NetlistFragment { pins: vec!["TOP".into(), "BOT".into()], cards }))
}
