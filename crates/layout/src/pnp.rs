//! Vertical PNP generator, drawn by us (the kit's fixed PNP cell is not used).
//! sky130: p+ emitter square in an n-well base with an n-tap base ring, p-tap collector ring (substrate) outside,
//! and the pnp marker over the well; Magic names the device by the emitter area (3.40 x 3.40 um -> W3p40L3p40,
//! 0.68 x 0.68 um -> W0p68L0p68). sg13g2 pnpMPA: p+ emitter in NWell over nBuLay, n base ring, p collector ring.

use crate::cell::{Cell, Rect};
use crate::netlist::NetlistFragment;
use crate::util::{cont_to_m1, tap_ring, via1_in};
use crate::LayoutError;
use ciliafront_kits::rules::{for_kit, LayerKey as L, Role as R};
use ciliafront_kits::limits as lim;
use ciliafront_kits::{Kit, KitId};

const FILE: &str = "crates/layout/src/pnp.rs";

/// Emitter sides (nm) whose area Magic's sky130 extraction names as a fixed PNP device, with the device name.
pub const SKY130_PNP: [(i64, &str); 2] = [(3400, "sky130_fd_pr__pnp_05v5_W3p40L3p40"), (680, "sky130_fd_pr__pnp_05v5_W0p68L0p68")];

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct PnpParams {
    /// Emitter width and length (nm); sky130 needs one of the square sizes in [`SKY130_PNP`].
    pub emitter_w_nm: i64,
    pub emitter_l_nm: i64,
    /// Unit transistors side by side, in parallel (e.g. 8 for the 8:1 bandgap pair's large side).
    pub count: u32,
    pub name: Option<String>,
}

impl PnpParams {
    pub fn new(emitter_w_nm: i64, emitter_l_nm: i64) -> PnpParams {
        PnpParams { emitter_w_nm, emitter_l_nm, count: 1, name: None }
    }
    pub fn cell_name(&self) -> String {
        self.name.clone().unwrap_or_else(|| format!("pnp_e{}x{}_n{}", self.emitter_w_nm, self.emitter_l_nm, self.count))
    }
}

fn err(field: &str, reason: impl Into<String>) -> LayoutError {
    LayoutError::new(FILE, field, reason)
}

/// Generate a PNP (or `count` in parallel) with pins C, B, E.
pub fn pnp(kit: &Kit, p: &PnpParams) -> Result<(Cell, NetlistFragment), LayoutError> {
    if p.count == 0 || p.count > lim::PNP_MAX_MULT {
        return Err(err("count", format!("{} is outside 1..={}", p.count, lim::PNP_MAX_MULT)));
    }
    let (unit, frag) = pnp_unit(kit, p)?;
    if p.count == 1 {
        return Ok((unit, frag));
    }
    let k = for_kit(kit.id);
    let name = p.cell_name();
    let mut c = Cell::new(name.clone());
    let bb = unit.bbox().ok_or_else(|| err("count", "empty unit"))?;
    // separate collector rings, their p implants one implant spacing apart (the wells then keep theirs too)
    let gap = k.r(R::TapActiveSpace)?.max(2 * k.r(R::ImpEncActive)? + k.r(R::ImpSpace)?);
    let pitch = bb.w() + k.snap_up(gap);
    let port = |n: &str| unit.ports.iter().find(|q| q.name == n).map(|q| q.rect).ok_or_else(|| err("count", format!("unit has no port {n}")));
    let (pe, pb, pc) = (port("E")?, port("B")?, port("C")?);
    let n = p.count as i64;
    for i in 0..n {
        c.merge(&unit, i * pitch, 0, false);
    }
    // collector rings joined on met1 across the gaps
    c.add(L::Met1, Rect::new(pc.x0, pc.y0, pc.x1 + (n - 1) * pitch, pc.y1));
    c.port("C", L::Met1, pc);
    // emitters and bases joined on met2 over via1 rows; the base bar runs along the base rings' top sides
    let v1 = k.r(R::Via1W)? + 2 * k.r(R::Met1EncVia1End)?;
    let vw = k.r(R::Via1W)? + 2 * k.r(R::Met1EncVia1)?;
    let (ex0, ex1) = if pe.w() >= vw { (pe.x0, pe.x1) } else { (k.snap_down(pe.cx() - vw / 2), k.snap_down(pe.cx() - vw / 2) + k.snap_up(vw)) };
    let e_row = Rect::new(ex0, k.snap_down(pe.cy() - v1 / 2), ex1, k.snap_down(pe.cy() - v1 / 2) + k.snap_up(v1));
    for i in 0..n {
        // small emitters: widen the met1 under the via row
        c.add(L::Met1, e_row.shift(i * pitch, 0));
    }
    let b_top = unit
        .shapes
        .iter()
        .filter(|s| s.layer == L::Met1 && s.rect.x0 == pb.x0 && s.rect.x1 == pb.x1 && s.rect.y0 > pe.y1)
        .map(|s| s.rect)
        .max_by_key(|r| r.y1)
        .ok_or_else(|| err("count", "unit has no base ring top side"))?;
    let mut bars = Vec::new();
    for (row, pin) in [(e_row, "E"), (b_top, "B")] {
        let mut vias = Vec::new();
        for i in 0..n {
            vias.push(via1_in(k, &mut c, row.shift(i * pitch, 0), &format!("{name}.{pin}.via1"))?);
        }
        let vb = crate::util::bbox(&vias).ok_or_else(|| err("count", "no via"))?;
        let m2 = vb.grow_xy(k.r(R::Met2EncVia1End)?, k.r(R::Met2EncVia1)?);
        let m2 = if m2.h() < k.r(R::Met2W)? { m2.grow_xy(0, k.snap_up((k.r(R::Met2W)? - m2.h() + 1) / 2)) } else { m2 };
        c.add(L::Met2, m2);
        c.port(pin, L::Met2, m2);
        bars.push(m2);
    }
    if bars[0].y1 + k.r(R::Met2Space)? > bars[1].y0 {
        return Err(err("emitter_l_nm", "emitter and base bars would touch"));
    }
    let mut cards = Vec::new();
    for i in 0..n {
        cards.push(frag.cards[0].replacen("XQ1 ", &format!("XQ{} ", i + 1), 1));
    }
    Ok((c, NetlistFragment { pins: frag.pins, cards }))
}

/// One PNP unit with pins C, B, E on met1.
fn pnp_unit(kit: &Kit, p: &PnpParams) -> Result<(Cell, NetlistFragment), LayoutError> {
    let k = for_kit(kit.id);
    let (ew, el) = (p.emitter_w_nm, p.emitter_l_nm);
    for (f, v) in [("emitter_w_nm", ew), ("emitter_l_nm", el)] {
        if !k.on_grid(v) {
            return Err(err(f, format!("{v} nm is off the {} nm grid", k.grid)));
        }
    }
    let devname = match kit.id {
        KitId::Sky130 => {
            let d = SKY130_PNP.iter().find(|(s, _)| *s == ew && *s == el);
            d.map(|(_, n)| n.to_string()).ok_or_else(|| {
                err("emitter_w_nm", format!("{ew}x{el} nm: sky130 extraction names only square emitters of {:?} nm", SKY130_PNP.iter().map(|x| x.0).collect::<Vec<_>>()))
            })?
        }
        KitId::Sg13g2 => {
            if ew < k.rule("kit.pnpMPA.min_we")? || el < k.rule("kit.pnpMPA.min_le")? {
                return Err(err("emitter_w_nm", format!("{ew}x{el} nm is below the pnpMPA minimum emitter")));
            }
            "pnpMPA".to_string()
        }
    };
    let name = p.cell_name();
    let mut c = Cell::new(name.clone());
    let e = Rect::new(0, 0, ew, el);
    let ie = k.r(R::ImpEncActive)?;
    c.add(L::Active, e);
    c.add(L::Pimp, e.grow(ie));
    let aec = k.r(R::ActiveEncCont)?;
    let em1 = cont_to_m1(k, &mut c, e.grow(-aec), k.r(R::Met1W)?, None, &format!("{name}.emitter"))?;
    c.port("E", L::Met1, em1);
    // base ring: n-tap in the well, clear of the emitter and of its p implant
    let imp_gap = match kit.id {
        // sky130 draws nsdm on the base ring: the two implants must not meet
        KitId::Sky130 => 2 * ie + k.grid,
        KitId::Sg13g2 => ie + k.rule("pSD.d1")?,
    };
    let g1 = k.snap_up(k.r(R::TapActiveSpace)?.max(imp_gap).max(em1.x1 - e.x1 + k.r(R::Met1Space)?));
    let (bouter, bbot) = tap_ring(k, &mut c, e.grow(g1), true, &format!("{name}.base"))?;
    c.port("B", L::Met1, bbot);
    let well = bouter.grow(k.r(R::NwellEncNtap)?.max(k.r(R::NwellEncPactive)?));
    let nbl = bouter.grow(if kit.id == KitId::Sg13g2 { k.rule("kit.pnpMPA.nbl_ext")? } else { 0 });
    if kit.id == KitId::Sg13g2 && nbl.w().min(nbl.h()) > k.rule("kit.pnpMPA.nbl_max")? {
        return Err(err("emitter_w_nm", format!("{ew} nm emitter makes the nBuLay island {} nm wide; extraction needs <= {} nm (kit.pnpMPA.nbl_max)", nbl.w().min(nbl.h()), k.rule("kit.pnpMPA.nbl_max")?)));
    }
    c.add(L::Nwell, well);
    // collector ring: p-tap outside the well
    let g2 = match kit.id {
        KitId::Sky130 => k.rule("difftap.11")?,
        // the collector's P+ Activ keeps NBL.f from the buried layer
        KitId::Sg13g2 => k.rule("NW.f")?.max(nbl.x1 - well.x1 + k.rule("NBL.f")?),
    };
    let g2 = k.snap_up(g2.max(2 * ie - k.r(R::NwellEncNtap)? + k.grid));
    let (couter, cbot) = tap_ring(k, &mut c, well.grow(g2), false, &format!("{name}.collector"))?;
    c.port("C", L::Met1, cbot);
    match kit.id {
        KitId::Sky130 => c.add(L::PnpMark, well.grow(g2)),
        KitId::Sg13g2 => {
            c.add(L::NBuLay, nbl);
            let _ = couter;
        }
    }
    let card = match kit.id {
        KitId::Sky130 => format!("XQ1 C B E {devname} m=1"),
        // pnpMPA is compared by emitter area (m^2, as p) and perimeter
        KitId::Sg13g2 => {
            let a = ew * el;
            format!("XQ1 C B E {devname} a={}p p={}u m=1", ciliafront_kits::fmt_um(a / 1000), ciliafront_kits::fmt_um(2 * (ew + el)))
        }
    };
    Ok((c, NetlistFragment { pins: vec!["C".into(), "B".into(), "E".into()], cards: vec![card] }))
}
