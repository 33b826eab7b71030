//! Vertical PNP generator, drawn by us (the kit's fixed PNP cell is not used).
//! sky130: p+ emitter square in an n-well base with an n-tap base ring, p-tap collector ring (substrate) outside,
//! and the pnp marker over the well; Magic names the device by the emitter area (3.40 x 3.40 um -> W3p40L3p40,
//! 0.68 x 0.68 um -> W0p68L0p68). sg13g2 pnpMPA: p+ emitter in NWell over nBuLay, n base ring, p collector ring.

use crate::cell::{Cell, Rect};
use crate::netlist::NetlistFragment;
use crate::util::{cont_to_m1, tap_ring};
use crate::LayoutError;
use ciliafront_kits::rules::{for_kit, LayerKey as L, Role as R};
use ciliafront_kits::{Kit, KitId};

const FILE: &str = "crates/layout/src/pnp.rs";

/// Emitter sides (nm) whose area Magic's sky130 extraction names as a fixed PNP device, with the device name.
pub const SKY130_PNP: [(i64, &str); 2] = [(3400, "sky130_fd_pr__pnp_05v5_W3p40L3p40"), (680, "sky130_fd_pr__pnp_05v5_W0p68L0p68")];

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct PnpParams {
    /// Emitter width and length (nm); sky130 needs one of the square sizes in [`SKY130_PNP`].
    pub emitter_w_nm: i64,
    pub emitter_l_nm: i64,
    pub name: Option<String>,
}

impl PnpParams {
    pub fn new(emitter_w_nm: i64, emitter_l_nm: i64) -> PnpParams {
        PnpParams { emitter_w_nm, emitter_l_nm, name: None }
    }
    pub fn cell_name(&self) -> String {
        self.name.clone().unwrap_or_else(|| format!("pnp_e{}x{}", self.emitter_w_nm, self.emitter_l_nm))
    }
}

fn err(field: &str, reason: impl Into<String>) -> LayoutError {
    LayoutError::new(FILE, field, reason)
}

/// Generate a PNP with pins C, B, E.
pub fn pnp(kit: &Kit, p: &PnpParams) -> Result<(Cell, NetlistFragment), LayoutError> {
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
            if ew < k.rule("pnpMPA.we")? || el < k.rule("pnpMPA.le")? {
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
    let nbl = bouter.grow(if kit.id == KitId::Sg13g2 { k.rule("pnpMPA.nbl")? } else { 0 });
    if kit.id == KitId::Sg13g2 && nbl.w().min(nbl.h()) > k.rule("pnpMPA.nblmax")? {
        return Err(err("emitter_w_nm", format!("{ew} nm emitter makes the nBuLay island {} nm wide; extraction needs <= {} nm (pnpMPA.nblmax)", nbl.w().min(nbl.h()), k.rule("pnpMPA.nblmax")?)));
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
