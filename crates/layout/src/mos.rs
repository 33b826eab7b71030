//! MOS transistor generator: n/p, core, low-Vt and thick-oxide, W per finger, L, fingers, multiplier (more fingers),
//! poly dummies at both ends, gate strap on met1 over a poly bar, source strap on met1, drain strap on met2,
//! optional tap ring (p-tap for NMOS, n-tap in the n-well for PMOS).
//!
//! Drawing: active runs along x, gates are vertical poly fingers; source/drain columns alternate S, D, S, ...

use crate::cell::{Cell, Rect};
use crate::netlist::NetlistFragment;
use crate::util::{cont_to_m1, m1_strip_w_for_via, tap_ring, via1_in};
use crate::LayoutError;
use ciliafront_kits::rules::{for_kit, KitRules, LayerKey as L, Role as R};
use ciliafront_circuits::netlist::device_card;
use ciliafront_circuits::Device;
use ciliafront_kits::limits as lim;
use ciliafront_kits::{DevKind, Kit, KitId};

const FILE: &str = "crates/layout/src/mos.rs";

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum MosKind {
    Nmos,
    Pmos,
    NmosLvt,
    PmosLvt,
    /// Thick-oxide (3.3 V) devices, drawn inside a ThickGateOx region.
    NmosHv,
    PmosHv,
}

impl MosKind {
    pub fn dev(self) -> DevKind {
        match self {
            MosKind::Nmos => DevKind::Nmos,
            MosKind::Pmos => DevKind::Pmos,
            MosKind::NmosLvt => DevKind::NmosLvt,
            MosKind::PmosLvt => DevKind::PmosLvt,
            MosKind::NmosHv => DevKind::NmosHv,
            MosKind::PmosHv => DevKind::PmosHv,
        }
    }
    pub fn is_p(self) -> bool {
        matches!(self, MosKind::Pmos | MosKind::PmosLvt | MosKind::PmosHv)
    }
    pub fn is_lvt(self) -> bool {
        matches!(self, MosKind::NmosLvt | MosKind::PmosLvt)
    }
    pub fn is_thick(self) -> bool {
        matches!(self, MosKind::NmosHv | MosKind::PmosHv)
    }
}

/// MOS parameters (nm). `w_nm` is the width of one finger; the device's total width is w_nm * fingers * mult.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct MosParams {
    pub kind: MosKind,
    pub w_nm: i64,
    pub l_nm: i64,
    pub fingers: u32,
    pub mult: u32,
    /// Poly dummy stripes at both ends.
    pub dummies: bool,
    pub tap_ring: bool,
    /// Cell name; generated from the parameters when None.
    pub name: Option<String>,
    /// Planted fault for the sign-off tests; `Fault::None` for real use.
    pub fault: Fault,
}

/// Faults planted on purpose to prove that the checks catch them.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Fault {
    None,
    /// Active drawn one grid step narrower than the netlist (LVS property error).
    Narrow,
    /// Source strap cut between the source columns (LVS: net opened); needs 2+ fingers.
    Open,
    /// Source strap joined to the gate strap on met1 (LVS: nets shorted).
    Short,
    /// Extra met1 piece one grid step closer than the met1 spacing rule to the source strap (DRC).
    Spacing,
}

impl MosParams {
    pub fn new(kind: MosKind, w_nm: i64, l_nm: i64, fingers: u32) -> MosParams {
        MosParams { kind, w_nm, l_nm, fingers, mult: 1, dummies: true, tap_ring: true, name: None, fault: Fault::None }
    }
    pub fn cell_name(&self) -> String {
        if let Some(n) = &self.name {
            return n.clone();
        }
        let k = match self.kind {
            MosKind::Nmos => "nmos",
            MosKind::Pmos => "pmos",
            MosKind::NmosLvt => "nmoslvt",
            MosKind::PmosLvt => "pmoslvt",
            MosKind::NmosHv => "nmoshv",
            MosKind::PmosHv => "pmoshv",
        };
        format!("{k}_w{}_l{}_f{}_m{}", self.w_nm, self.l_nm, self.fingers, self.mult)
    }
}

fn err(field: &str, reason: impl Into<String>) -> LayoutError {
    LayoutError::new(FILE, field, reason)
}

/// Generate a MOS cell with pins D G S B and its netlist card.
pub fn mos(kit: &Kit, p: &MosParams) -> Result<(Cell, NetlistFragment), LayoutError> {
    let k = for_kit(kit.id);
    let model = kit
        .model(p.kind.dev())
        .ok_or_else(|| err("kind", format!("kit {} has no {:?} device", kit.id.name(), p.kind)))?;
    if p.fingers == 0 || p.fingers > lim::MOS_MAX_FINGERS {
        return Err(err("fingers", format!("{} is outside 1..={}", p.fingers, lim::MOS_MAX_FINGERS)));
    }
    if p.mult == 0 || p.mult > lim::MOS_MAX_MULT {
        return Err(err("mult", format!("{} is outside 1..={}", p.mult, lim::MOS_MAX_MULT)));
    }
    for (f, v) in [("w_nm", p.w_nm), ("l_nm", p.l_nm)] {
        if !k.on_grid(v) {
            return Err(err(f, format!("{v} nm is off the {} nm grid", k.grid)));
        }
    }
    if p.kind == MosKind::PmosLvt && k.has(R::LvtPfetL) && p.l_nm < k.r(R::LvtPfetL)? {
        return Err(err("l_nm", format!("{} nm is below the low-Vt PFET minimum {} nm ({})", p.l_nm, k.r(R::LvtPfetL)?, k.role_id(R::LvtPfetL)?)));
    }
    if p.l_nm < model.min_l_nm.max(k.r(R::PolyW)?) {
        return Err(err("l_nm", format!("{} nm is below the minimum {} nm", p.l_nm, model.min_l_nm.max(k.r(R::PolyW)?))));
    }
    let cw = k.r(R::ContW)?;
    let aec = k.r(R::ActiveEncCont)?;
    // below one contact with its active enclosure the contacts sit on wider active pads (a dog-bone), as the kit's
    // own cells draw narrow devices
    let wcont = cw + 2 * aec;
    let wmin = model.min_w_nm.max(k.r(R::ActiveW)?);
    if p.w_nm < wmin {
        return Err(err("w_nm", format!("{} nm is below the minimum width {} nm", p.w_nm, wmin)));
    }
    if p.w_nm > lim::MOS_MAX_W_NM || p.l_nm > lim::MOS_MAX_L_NM {
        return Err(err("w_nm", format!("finger width above {} nm or length above {} nm is not supported", lim::MOS_MAX_W_NM, lim::MOS_MAX_L_NM)));
    }
    let nf = (p.fingers * p.mult) as i64;
    let l = p.l_nm;
    let w = if p.fault == Fault::Narrow { p.w_nm - k.grid } else { p.w_nm };
    let name = p.cell_name();
    let mut c = Cell::new(name.clone());

    // source/drain column width: contact with gate spacing, met1 strips (wide enough for via1) spaced, diff extension
    let m1w = m1_strip_w_for_via(k)?.max(k.r(R::Met1W)?);
    let dog = p.w_nm < wcont;
    let mut sd = if dog { cw + 2 * (aec + k.r(R::PolyActiveSpace)?) } else { cw + 2 * k.r(R::ContGateSpace)? };
    sd = sd.max(m1w + k.r(R::Met1Space)? - l);
    sd = sd.max(k.r(R::SdExt)?);
    if k.has(R::LiSpace) {
        sd = sd.max(k.r(R::LiW)? + k.r(R::LiSpace)? - l);
    }
    let sd = k.snap_up(sd);
    let pitch = l + sd;
    let diff = Rect::new(0, 0, nf * l + (nf + 1) * sd, w);
    c.add(L::Active, diff);
    // active extent in y: the channel, or the contact pads of a dog-bone centred on it
    let (ay0, ay1) = if dog {
        let y0 = -k.snap_up((wcont - w + 1) / 2);
        (y0, y0 + wcont)
    } else {
        (0, w)
    };

    // source/drain contact columns
    let mut s_strips = Vec::new();
    let mut d_strips = Vec::new();
    for j in 0..=nf {
        let cx = j * pitch + sd / 2;
        let x0 = k.snap_down(cx - cw / 2);
        let region = Rect::new(x0, ay0 + aec, x0 + cw, ay1 - aec);
        if dog {
            c.add(L::Active, Rect::new(x0 - aec, ay0, x0 + cw + aec, ay1));
        }
        let m1 = cont_to_m1(k, &mut c, region, m1w, Some(true), &format!("{name}.sd{j}"))?;
        if j % 2 == 0 {
            s_strips.push(m1);
        } else {
            d_strips.push(m1);
        }
    }
    // drain strips: room for a via1 column, then the met2 drain bar
    let v1h = k.r(R::Via1W)? + 2 * k.r(R::Met1EncVia1End)?;
    let mut vias = Vec::new();
    for (i, s) in d_strips.iter_mut().enumerate() {
        if s.h() < v1h {
            let d = k.snap_up((v1h - s.h() + 1) / 2);
            *s = s.grow_xy(0, d);
            c.add(L::Met1, *s);
        }
        // a drain bar wide enough for the wide-metal rule keeps its ends that far in, so the source bar and the gate
        // row beside it can take a via and a met2 pad
        let keep = k.r(R::Met2WideSpace)? + k.r(R::Met2EncVia1End)?;
        let vreg = if s.h() >= k.r(R::Met2WideW)? + 2 * keep { s.grow_xy(0, -keep) } else { *s };
        vias.push(via1_in(k, &mut c, vreg, &format!("{name}.drain{i}.via1"))?);
    }
    let vb = crate::util::bbox(&vias).ok_or_else(|| err("fingers", "no drain column"))?;
    let mut m2 = vb.grow_xy(k.r(R::Met2EncVia1End)?, k.r(R::Met2EncVia1)?);
    if m2.h() < k.r(R::Met2W)? {
        m2 = m2.grow_xy(0, k.snap_up((k.r(R::Met2W)? - m2.h() + 1) / 2));
    }
    let m2 = crate::util::grow_to_area(k, m2, k.r(R::Met2Area)?);
    c.add(L::Met2, m2);
    c.port("D", L::Met2, m2);

    // source bar below the drain strips
    let m1s = k.r(R::Met1Space)?;
    let d_bot = d_strips.iter().map(|r| r.y0).min().unwrap_or(0);
    let d_top = d_strips.iter().map(|r| r.y1).max().unwrap_or(ay1);
    let sbar_h = k.snap_up(2 * k.r(R::Met1W)?);
    let sbar_y1 = d_bot - m1s;
    let s_x0 = s_strips.iter().map(|r| r.x0).min().unwrap_or(0);
    let s_x1 = s_strips.iter().map(|r| r.x1).max().unwrap_or(0);
    let sbar = Rect::new(s_x0, sbar_y1 - sbar_h, s_x1, sbar_y1);
    if p.fault == Fault::Open {
        if s_strips.len() < 2 {
            return Err(err("fault", "an opened source strap needs two or more fingers"));
        }
        // cut the bar under the first drain column
        let cx = d_strips[0].cx();
        let hg = k.snap_up(m1s / 2 + k.grid);
        c.add(L::Met1, Rect::new(sbar.x0, sbar.y0, cx - hg, sbar.y1));
        c.add(L::Met1, Rect::new(cx + hg, sbar.y0, sbar.x1, sbar.y1));
    } else {
        c.add(L::Met1, sbar);
    }
    if p.fault == Fault::Spacing {
        let gap = m1s - k.grid;
        c.add(L::Met1, Rect::new(sbar.x0, sbar.y0 - gap - sbar_h, sbar.x1, sbar.y0 - gap));
    }
    for s in &s_strips {
        c.add(L::Met1, Rect::new(s.x0, sbar.y0, s.x1, s.y1.max(sbar.y1)));
    }
    let sport = if p.fault == Fault::Open { Rect::new(sbar.x0, sbar.y0, s_strips[0].x1, sbar.y1) } else { sbar };
    c.port("S", L::Met1, sport);

    // gate contact row above everything of the source/drain columns
    let top_m1 = s_strips.iter().chain(d_strips.iter()).map(|r| r.y1).max().unwrap_or(ay1).max(d_top);
    let mut cy0 = ay1 + k.r(R::PolyContActiveSpace)?;
    let m1_enc_side = if k.has_layer(L::Li) { k.r(R::Met1EncMcont)? } else { k.r(R::Met1EncCont)? };
    // the gate strap is tall enough to take a via1 (a block's pin stack lands on it)
    let gate_m1_w = m1_strip_w_for_via(k)?.max(k.r(R::Met1W)?);
    let cut_in_strap = if k.has_layer(L::Li) { k.r(R::McontW)? } else { cw };
    let m1_enc_side = m1_enc_side.max(k.snap_up((gate_m1_w - cut_in_strap + 1) / 2));
    cy0 = cy0.max(top_m1 + m1s + m1_enc_side);
    if k.has_layer(L::Li) {
        let li_top = c.shapes.iter().filter(|s| s.layer == L::Li).map(|s| s.rect.y1).max().unwrap_or(ay1);
        cy0 = cy0.max(li_top + k.r(R::LiSpace)?);
    }
    if p.kind.is_p() && k.has(R::ImpSpacePolyCont) {
        // the p implant around the active must stay clear of the poly contacts
        cy0 = cy0.max(ay1 + k.r(R::ImpEncActive)? + k.r(R::ImpSpacePolyCont)?);
    }
    let cy0 = k.snap_up(cy0);
    let pe = k.r(R::PolyEncContEnd)?;
    let g_x0 = sd;
    let g_x1 = sd + (nf - 1) * pitch + l;
    // poly bar wide enough for at least one contact
    let need = cw + 2 * pe;
    let (bx0, bx1) = if g_x1 - g_x0 < need {
        let ex = k.snap_up((need - (g_x1 - g_x0) + 1) / 2);
        (g_x0 - ex, g_x1 + ex)
    } else {
        (g_x0, g_x1)
    };
    let pbar = Rect::new(bx0, cy0 - pe, bx1, cy0 + cw + pe);
    c.add(L::Poly, pbar);
    let endcap = k.r(R::PolyEndcap)?;
    for i in 0..nf {
        let x0 = sd + i * pitch;
        c.add(L::Poly, Rect::new(x0, -endcap, x0 + l, pbar.y1));
    }
    let greg = Rect::new(bx0 + pe, cy0, bx1 - pe, cy0 + cw);
    let gm1 = cont_to_m1(k, &mut c, greg, gate_m1_w, Some(false), &format!("{name}.gate"))?;
    if k.has_layer(L::Npc) {
        let conts: Vec<Rect> = c.shapes.iter().filter(|s| s.layer == L::Cont && s.rect.y0 >= cy0).map(|s| s.rect).collect();
        if let Some(bb) = crate::util::bbox(&conts) {
            c.add(L::Npc, bb.grow(k.r(R::NpcEncCont)?));
        }
    }
    c.port("G", L::Met1, gm1);
    if p.fault == Fault::Short {
        let s0 = s_strips[0];
        c.add(L::Met1, Rect::new(s0.x0, s0.y1 - k.grid, s0.x1, gm1.y1));
        c.add(L::Met1, Rect::new(s0.x0, gm1.y0, gm1.x0 + k.grid, gm1.y1));
    }

    // dummies: poly stripes outside the active at both ends, spaced from the gates and the bar
    if p.dummies {
        let ps = k.r(R::PolySpace)?;
        let overhang = g_x0 - bx0;
        let gap = k.snap_up(k.r(R::PolyActiveSpace)?.max(ps + overhang - sd));
        let dw = l.max(k.r(R::PolyW)?);
        c.add(L::Poly, Rect::new(diff.x0 - gap - dw, ay0 - endcap, diff.x0 - gap, ay1 + endcap));
        c.add(L::Poly, Rect::new(diff.x1 + gap, ay0 - endcap, diff.x1 + gap + dw, ay1 + endcap));
    }

    // implants and wells around the device
    let ie = k.r(R::ImpEncActive)?;
    let act = Rect::new(diff.x0, ay0, diff.x1, ay1);
    let dev_imp = implants(&mut c, k, p.kind, act)?;
    let thick = thick_oxide(&mut c, k, p.kind, act)?;

    // tap ring
    let dev_bb = c
        .bbox_of(&[L::Active, L::Poly, L::Li, L::Met1, L::Met2, L::Cont])
        .ok_or_else(|| err("w_nm", "empty device"))?;
    let nw_enc = if p.kind.is_thick() { k.r(R::NwellEncPactiveThick)? } else { k.r(R::NwellEncPactive)? };
    let mut nwell_core = act.grow(nw_enc);
    if p.tap_ring {
        let mut gap = k.r(R::TapActiveSpace)?.max(m1s).max(k.r(R::PolyActiveSpace)?);
        if k.has(R::LiSpace) {
            gap = gap.max(k.r(R::LiSpace)?);
        }
        // keep the tap's implant clear of the device's implant and gates
        gap = gap.max(2 * ie + k.grid);
        if k.has(R::ImpGateSpace) {
            gap = gap.max(ie + k.r(R::ImpGateSpace)?);
        }
        if let Some(r) = dev_imp {
            // ring implant (grown ie from the tap) must not overlap the device implant
            let extra = dev_bb.min_inset(&r);
            gap = gap.max(-extra + ie + k.grid);
        }
        if let Some(t) = thick {
            // the tap stays outside the thick oxide, its active TGO.b away, its implant pSD.j1 from an NFET gate
            let r = t.grow(k.r(R::ThickOxSpaceActive)?);
            let extra = dev_bb.min_inset(&r);
            gap = gap.max(-extra);
            if !p.kind.is_p() {
                gap = gap.max(ie + k.r(R::ImpGateSpaceThick)?);
            }
        }
        let inner = dev_bb.grow(k.snap_up(gap));
        let (outer, bot) = tap_ring(k, &mut c, inner, p.kind.is_p(), &format!("{name}.tap"))?;
        c.port("B", L::Met1, bot);
        nwell_core = nwell_core.union(&outer.grow(k.r(R::NwellEncNtap)?));
    }
    if p.kind.is_p() {
        c.add(L::Nwell, nwell_core);
    }

    // netlist card: total width over all fingers
    let wt = p.w_nm * nf;
    // the one card writer the netlists use (W of one finger times nf)
    let _ = (wt, model);
    let card = device_card(kit, &Device { name: "M1".into(), kind: p.kind.dev(), w_nm: p.w_nm, l_nm: l, nf: nf as u32, m: 1, nets: ["D", "G", "S", "B"].map(String::from).to_vec() });
    Ok((c, NetlistFragment { pins: vec!["D".into(), "G".into(), "S".into(), "B".into()], cards: vec![card] }))
}

/// Implants (and the low-Vt layer) around a device's active area; shared by the single device and the pair.
/// Returns the implant rectangle drawn, if the kit draws one for this polarity.
pub(crate) fn implants(c: &mut Cell, k: &KitRules, kind: MosKind, diff: Rect) -> Result<Option<Rect>, LayoutError> {
    let ie = k.r(R::ImpEncActive)?;
    let dev_imp = if kind.is_p() {
        // p implant covers the gates with their own enclosure where the kit asks for one
        let e = if kind.is_thick() {
            ie.max(k.r(R::ImpEncGateThick)?)
        } else if k.has(R::ImpEncGate) {
            ie.max(k.r(R::ImpEncGate)?)
        } else {
            ie
        };
        let r = diff.grow(e);
        c.add(L::Pimp, r);
        Some(r)
    } else if k.kit == KitId::Sky130 {
        let r = diff.grow(ie);
        c.add(L::Nimp, r);
        Some(r)
    } else {
        None
    };
    if kind.is_lvt() {
        if !k.has_layer(L::Lvt) {
            return Err(err("kind", format!("kit {} draws no low-Vt layer", k.kit.name())));
        }
        c.add(L::Lvt, diff.grow(k.r(R::LvtEncGate)?));
    }
    Ok(dev_imp)
}

/// The thick-oxide region of a 3.3 V device: the active grown by the larger of TGO.a (over active) and TGO.c (over the
/// gates, which lie inside the active), at least TGO.f wide. None for a core device.
pub(crate) fn thick_oxide(c: &mut Cell, k: &KitRules, kind: MosKind, diff: Rect) -> Result<Option<Rect>, LayoutError> {
    if !kind.is_thick() {
        return Ok(None);
    }
    if !k.has_layer(L::ThickOx) {
        return Err(err("kind", format!("kit {} draws no thick-oxide layer", k.kit.name())));
    }
    let mut r = diff.grow(k.r(R::ThickOxEncActive)?.max(k.r(R::ThickOxEncGate)?));
    let wmin = k.r(R::ThickOxW)?;
    if r.w() < wmin {
        r = r.grow_xy(k.snap_up((wmin - r.w() + 1) / 2), 0);
    }
    if r.h() < wmin {
        r = r.grow_xy(0, k.snap_up((wmin - r.h() + 1) / 2));
    }
    c.add(L::ThickOx, r);
    Ok(Some(r))
}
