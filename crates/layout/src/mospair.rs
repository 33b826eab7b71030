//! Matched MOS pair on one shared active: devices A and B with a common source, drawn interdigitated (ABAB) or
//! common-centroid (ABBA) in units of two fingers that share a drain column. Gate A is strapped above the active,
//! gate B below it; source, drain A and drain B run on three met2 bars over the active. Poly dummies and a tap ring
//! as in [`crate::mos`]. Pins DA DB GA GB S B.

use crate::cell::{Cell, Rect};
use crate::mos::MosKind;
use crate::netlist::NetlistFragment;
use crate::util::{bbox, cont_to_m1, grow_to_area, m1_strip_w_for_via, tap_ring, via1_in};
use crate::LayoutError;
use ciliafront_kits::rules::{for_kit, LayerKey as L, Role as R};
use ciliafront_circuits::netlist::device_card;
use ciliafront_circuits::Device;
use ciliafront_kits::Kit;

const FILE: &str = "crates/layout/src/mospair.rs";

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PairPattern {
    /// A B A B ...
    Interdigitated,
    /// A B B A A B B A ... (needs an even number of units per device)
    CommonCentroid,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct PairParams {
    pub kind: MosKind,
    /// Width of one finger (nm).
    pub w_nm: i64,
    pub l_nm: i64,
    /// Units per device; a unit is two fingers around one drain column, so each device has 2 * units fingers.
    pub units: u32,
    pub pattern: PairPattern,
    pub dummies: bool,
    pub name: Option<String>,
}

impl PairParams {
    pub fn new(kind: MosKind, w_nm: i64, l_nm: i64, units: u32, pattern: PairPattern) -> PairParams {
        PairParams { kind, w_nm, l_nm, units, pattern, dummies: true, name: None }
    }
    pub fn cell_name(&self) -> String {
        self.name.clone().unwrap_or_else(|| {
            let k = match self.kind {
                MosKind::Nmos => "n",
                MosKind::Pmos => "p",
                MosKind::NmosLvt => "nlvt",
                MosKind::PmosLvt => "plvt",
                MosKind::NmosHv => "nhv",
                MosKind::PmosHv => "phv",
            };
            let p = match self.pattern {
                PairPattern::Interdigitated => "id",
                PairPattern::CommonCentroid => "cc",
            };
            format!("pair{k}_{p}_w{}_l{}_u{}", self.w_nm, self.l_nm, self.units)
        })
    }
    /// Device of each unit, left to right (true = A).
    pub fn sequence(&self) -> Vec<bool> {
        let n = 2 * self.units as usize;
        (0..n)
            .map(|i| match self.pattern {
                PairPattern::Interdigitated => i % 2 == 0,
                PairPattern::CommonCentroid => i % 4 == 0 || i % 4 == 3,
            })
            .collect()
    }
}

fn err(field: &str, reason: impl Into<String>) -> LayoutError {
    LayoutError::new(FILE, field, reason)
}

/// Generate the pair and its two netlist cards.
pub fn mos_pair(kit: &Kit, p: &PairParams) -> Result<(Cell, NetlistFragment), LayoutError> {
    let k = for_kit(kit.id);
    let model = kit.model(p.kind.dev()).ok_or_else(|| err("kind", format!("kit {} has no {:?} device", kit.id.name(), p.kind)))?;
    if p.kind.is_thick() {
        // the pair's tap ring keeps only the thin-oxide spacings; a thick-oxide pair would need the TGO ones too
        return Err(err("kind", "thick-oxide pairs are not drawn (single devices are: mos.rs)"));
    }
    if p.units == 0 || p.units > 50 {
        return Err(err("units", format!("{} is outside 1..=50", p.units)));
    }
    if p.pattern == PairPattern::CommonCentroid && p.units % 2 == 1 {
        return Err(err("units", "common centroid needs an even number of units per device"));
    }
    for (f, v) in [("w_nm", p.w_nm), ("l_nm", p.l_nm)] {
        if !k.on_grid(v) {
            return Err(err(f, format!("{v} nm is off the {} nm grid", k.grid)));
        }
    }
    let lmin = model.min_l_nm.max(k.r(R::PolyW)?);
    if p.l_nm < lmin || p.l_nm > 50_000 {
        return Err(err("l_nm", format!("{} nm is outside {lmin}..=50000 nm", p.l_nm)));
    }
    let seq = p.sequence();
    let nf = 2 * seq.len() as i64;
    let (w, l) = (p.w_nm, p.l_nm);
    let name = p.cell_name();
    let mut c = Cell::new(name.clone());
    let cw = k.r(R::ContW)?;
    let aec = k.r(R::ActiveEncCont)?;
    let m1s = k.r(R::Met1Space)?;
    let m1w = m1_strip_w_for_via(k)?.max(k.r(R::Met1W)?);
    let mut sd = (cw + 2 * k.r(R::ContGateSpace)?).max(m1w + m1s - l).max(k.r(R::SdExt)?);
    if k.has(R::LiSpace) {
        sd = sd.max(k.r(R::LiW)? + k.r(R::LiSpace)? - l);
    }
    let sd = k.snap_up(sd);
    let pitch = l + sd;
    // three strap rows (S, drain B, drain A) must fit over the active
    let v = k.r(R::Via1W)?;
    // each bar takes a via2 with its enclosure (a block's pin stack lands on it)
    let bar_h = (v + 2 * k.r(R::Met2EncVia1)?).max(k.r(R::Met2W)?).max(k.r(R::Via2W)? + 2 * k.r(R::Met2EncVia2)?.max(k.r(R::Met2EncVia2End)?));
    let row = k.snap_up((v + k.r(R::Via1Space)?).max(bar_h + k.r(R::Met2Space)?));
    let need = 2 * row + v + 2 * k.r(R::Met1EncVia1End)?;
    if w < need.max(cw + 2 * aec).max(model.min_w_nm) {
        return Err(err("w_nm", format!("{w} nm is too narrow for three strap rows over the active (needs {need} nm)")));
    }
    let diff = Rect::new(0, 0, nf * l + (nf + 1) * sd, w);
    c.add(L::Active, diff);
    let mut strips = Vec::new();
    for j in 0..=nf {
        let x0 = k.snap_down(j * pitch + sd / 2 - cw / 2);
        strips.push(cont_to_m1(k, &mut c, Rect::new(x0, aec, x0 + cw, w - aec), m1w, Some(true), &format!("{name}.sd{j}"))?);
    }
    // via rows centred on the active; strip j: even = source (row 0), odd = drain of its unit (B row 1, A row 2)
    let y_row0 = k.snap_down(w / 2 - row - v / 2);
    let mut rows: [Vec<Rect>; 3] = [Vec::new(), Vec::new(), Vec::new()];
    for (j, s) in strips.iter().enumerate() {
        let r = if j % 2 == 0 { 0 } else if seq[(j - 1) / 2] { 2 } else { 1 };
        let vy = y_row0 + r as i64 * row;
        let e = k.r(R::Met1EncVia1End)?;
        let m1 = Rect::new(s.x0, (vy - e).min(s.y0), s.x1, (vy + v + e).max(s.y1));
        if m1 != *s {
            c.add(L::Met1, m1);
        }
        rows[r].push(via1_in(k, &mut c, Rect::new(s.x0, vy - e, s.x1, vy + v + e), &format!("{name}.strap{j}"))?);
    }
    for (r, pin) in [(0usize, "S"), (1, "DB"), (2, "DA")] {
        let vb = bbox(&rows[r]).ok_or_else(|| err("units", "empty strap row"))?;
        let m2 = vb.grow_xy(k.r(R::Met2EncVia1End)?, k.r(R::Met2EncVia1)?);
        let m2 = if m2.h() < bar_h { m2.grow_xy(0, k.snap_up((bar_h - m2.h() + 1) / 2)) } else { m2 };
        let m2 = Rect::new(diff.x0.min(m2.x0), m2.y0, diff.x1.max(m2.x1), m2.y1);
        let m2 = grow_to_area(k, m2, k.r(R::Met2Area)?);
        c.add(L::Met2, m2);
        c.port(pin, L::Met2, m2);
    }
    // gate rows: A above, B below, each clear of the other device's finger ends
    let endcap = k.r(R::PolyEndcap)?;
    let ps = k.r(R::PolySpace)?;
    let pe = k.r(R::PolyEncContEnd)?;
    let m1_enc_side = if k.has_layer(L::Li) { k.r(R::Met1EncMcont)? } else { k.r(R::Met1EncCont)? };
    let top_m1 = c.shapes.iter().filter(|s| s.layer == L::Met1).map(|s| s.rect.y1).max().unwrap_or(w);
    let bot_m1 = c.shapes.iter().filter(|s| s.layer == L::Met1).map(|s| s.rect.y0).min().unwrap_or(0);
    let li_top = c.shapes.iter().filter(|s| s.layer == L::Li).map(|s| s.rect.y1).max().unwrap_or(w);
    let li_bot = c.shapes.iter().filter(|s| s.layer == L::Li).map(|s| s.rect.y0).min().unwrap_or(0);
    let mut dist = k.r(R::PolyContActiveSpace)?.max(endcap + ps + pe);
    if p.kind.is_p() && k.has(R::ImpSpacePolyCont) {
        dist = dist.max(k.r(R::ImpEncActive)? + k.r(R::ImpSpacePolyCont)?);
    }
    let mut cy_top = (w + dist).max(top_m1 + m1s + m1_enc_side);
    let mut cy_bot = (-dist).min(bot_m1 - m1s - m1_enc_side);
    if k.has_layer(L::Li) {
        cy_top = cy_top.max(li_top + k.r(R::LiSpace)?);
        cy_bot = cy_bot.min(li_bot - k.r(R::LiSpace)?);
    }
    let cy_top = k.snap_up(cy_top);
    let cy_bot = k.snap_down(cy_bot) - cw;
    let fx = |f: i64| sd + f * pitch;
    let mut bars = Vec::new();
    for (is_a, cy0, pin) in [(true, cy_top, "GA"), (false, cy_bot, "GB")] {
        let fingers: Vec<i64> = (0..nf).filter(|f| seq[(*f / 2) as usize] == is_a).collect();
        let x0 = fx(*fingers.first().ok_or_else(|| err("units", "device without fingers"))?);
        let x1 = fx(*fingers.last().ok_or_else(|| err("units", "device without fingers"))?) + l;
        let pbar = Rect::new(x0, cy0 - pe, x1, cy0 + cw + pe);
        c.add(L::Poly, pbar);
        for f in &fingers {
            let (y0, y1) = if is_a { (-endcap, pbar.y1) } else { (pbar.y0, w + endcap) };
            c.add(L::Poly, Rect::new(fx(*f), y0, fx(*f) + l, y1));
        }
        let reg = Rect::new(x0 + pe, cy0, x1 - pe, cy0 + cw);
        let gm1 = cont_to_m1(k, &mut c, reg, k.r(R::Met1W)?, Some(false), &format!("{name}.{pin}"))?;
        if k.has_layer(L::Npc) {
            c.add(L::Npc, Rect::new(reg.x0, cy0, reg.x1, cy0 + cw).grow(k.r(R::NpcEncCont)?));
        }
        c.port(pin, L::Met1, gm1);
        bars.push(pbar);
    }
    if p.dummies {
        let gap = k.snap_up(k.r(R::PolyActiveSpace)?.max(ps - sd));
        let dw = l;
        for x in [diff.x0 - gap - dw, diff.x1 + gap] {
            c.add(L::Poly, Rect::new(x, -endcap, x + dw, w + endcap));
        }
    }
    let ie = k.r(R::ImpEncActive)?;
    let dev_imp = crate::mos::implants(&mut c, k, p.kind, diff)?;
    let dev_bb = c.bbox_of(&[L::Active, L::Poly, L::Li, L::Met1, L::Met2, L::Cont]).ok_or_else(|| err("w_nm", "empty"))?;
    let mut gap = k.r(R::TapActiveSpace)?.max(m1s).max(k.r(R::PolyActiveSpace)?).max(2 * ie + k.grid);
    if k.has(R::LiSpace) {
        gap = gap.max(k.r(R::LiSpace)?);
    }
    if k.has(R::ImpGateSpace) {
        gap = gap.max(ie + k.r(R::ImpGateSpace)?);
    }
    if let Some(r) = dev_imp {
        let extra = dev_bb.min_inset(&r);
        gap = gap.max(-extra + ie + k.grid);
    }
    let (outer, bot) = tap_ring(k, &mut c, dev_bb.grow(k.snap_up(gap)), p.kind.is_p(), &format!("{name}.tap"))?;
    c.port("B", L::Met1, bot);
    if p.kind.is_p() {
        c.add(L::Nwell, diff.grow(k.r(R::NwellEncPactive)?).union(&outer.grow(k.r(R::NwellEncNtap)?)));
    }
    let wt = w * nf / 2;
    let _ = (wt, model);
    let card = |n: &str, d: &str, g: &str| {
        let nets = [d, g, "S", "B"].map(String::from).to_vec();
        device_card(kit, &Device { name: n.trim_start_matches('X').into(), kind: p.kind.dev(), w_nm: w, l_nm: l, nf: (nf / 2) as u32, m: 1, nets })
    };
    Ok((
        c,
        NetlistFragment {
            pins: ["DA", "DB", "GA", "GB", "S", "B"].iter().map(|s| s.to_string()).collect(),
            cards: vec![card("XMA", "DA", "GA"), card("XMB", "DB", "GB")],
        },
    ))
}
