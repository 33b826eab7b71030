//! Sign-off sweep: the device variants per kit, placed side by side in one test GDS, with one schematic per cell.

use crate::cell::{Cell, Instance};
use crate::mos::{mos, MosKind, MosParams};
use crate::netlist::NetlistFragment;
use crate::LayoutError;
use ciliafront_kits::{Kit, KitId};

/// One generated variant: cell, netlist and a short description.
pub struct Variant {
    pub device: &'static str,
    pub cell: Cell,
    pub netlist: NetlistFragment,
}

/// MOS variants of the sweep for a kit (at least 10 per kit).
pub fn mos_variants(kit: &Kit) -> Vec<MosParams> {
    use MosKind::*;
    let mut v = Vec::new();
    let (lmin, wmin) = match kit.id {
        KitId::Sky130 => (150, 420),
        KitId::Sg13g2 => (130, 300),
    };
    let mut add = |kind, w, l, f, m, d| {
        let mut p = MosParams::new(kind, w, l, f);
        p.mult = m;
        p.dummies = d;
        v.push(p);
    };
    add(Nmos, wmin, lmin, 1, 1, false);
    add(Nmos, 1000, 500, 1, 1, true);
    add(Nmos, 2000, 1000, 2, 1, true);
    add(Nmos, 5000, 4000, 4, 1, true);
    add(Nmos, 1500, lmin, 3, 2, true);
    add(Pmos, wmin, lmin, 1, 1, false);
    add(Pmos, 1000, 500, 2, 1, true);
    add(Pmos, 3000, 2000, 4, 1, true);
    add(Pmos, 10000, 4000, 2, 1, true);
    add(Pmos, 1200, 800, 5, 1, true);
    if kit.id == KitId::Sky130 {
        add(NmosLvt, 1000, 500, 2, 1, true);
        add(NmosLvt, 420, 150, 1, 1, true);
        add(PmosLvt, 1000, 350, 2, 1, true);
        add(PmosLvt, 4000, 1000, 4, 1, true);
    } else {
        add(Nmos, 10000, 130, 8, 1, true);
        add(Pmos, 2000, 130, 6, 1, true);
        // thick-oxide switches (the SG13G2 reference's precharge), from minimum size to many fingers
        add(NmosHv, wmin, 450, 1, 1, false);
        add(NmosHv, 5000, 450, 4, 1, true);
        add(PmosHv, wmin, 400, 1, 1, false);
        add(PmosHv, 6000, 400, 6, 1, true);
    }
    v
}

/// All variants of all device generators for a kit.
pub fn variants(kit: &Kit) -> Result<Vec<Variant>, LayoutError> {
    let mut out = Vec::new();
    for p in mos_variants(kit) {
        let (cell, netlist) = mos(kit, &p)?;
        out.push(Variant { device: "mos", cell, netlist });
    }
    for p in res_variants(kit) {
        let (cell, netlist) = crate::res::res(kit, &p)?;
        out.push(Variant { device: "res", cell, netlist });
    }
    for p in mim_variants(kit) {
        let (cell, netlist) = crate::mim::mim(kit, &p)?;
        out.push(Variant { device: "mim", cell, netlist });
    }
    for p in pair_variants(kit) {
        let (cell, netlist) = crate::mospair::mos_pair(kit, &p)?;
        out.push(Variant { device: "pair", cell, netlist });
    }
    for p in pnp_variants(kit) {
        let (cell, netlist) = crate::pnp::pnp(kit, &p)?;
        out.push(Variant { device: "pnp", cell, netlist });
    }
    Ok(out)
}

/// Matched-pair variants: interdigitated and common-centroid, n and p.
pub fn pair_variants(kit: &Kit) -> Vec<crate::mospair::PairParams> {
    use crate::mospair::{PairParams, PairPattern::*};
    use MosKind::*;
    let lmin = if kit.id == KitId::Sky130 { 150 } else { 130 };
    let pl = if kit.id == KitId::Sky130 { PmosLvt } else { Pmos };
    [(Nmos, 2000, 1000, 1, Interdigitated), (Nmos, 2000, 1000, 2, CommonCentroid), (Pmos, 4000, 2000, 2, CommonCentroid),
     (Pmos, 1500, 500, 3, Interdigitated), (Nmos, 5000, 4000, 4, CommonCentroid), (pl, 2000, 1000, 2, CommonCentroid),
     (Nmos, 1500, lmin, 2, Interdigitated), (Pmos, 1500, lmin.max(350), 2, CommonCentroid), (Nmos, 10000, 500, 1, Interdigitated),
     (Pmos, 3000, 1000, 4, Interdigitated)]
        .into_iter()
        .map(|(k, w, l, u, pat)| PairParams::new(k, w, l, u, pat))
        .collect()
}

/// PNP variants (sky130: the two emitter sizes Magic names).
pub fn pnp_variants(kit: &Kit) -> Vec<crate::pnp::PnpParams> {
    use crate::pnp::PnpParams;
    match kit.id {
        KitId::Sky130 => [(3400, 3400, 1), (680, 680, 1), (3400, 3400, 2), (680, 680, 2), (3400, 3400, 3), (680, 680, 4),
            (3400, 3400, 8), (680, 680, 8), (3400, 3400, 5), (680, 680, 3)].to_vec(),
        KitId::Sg13g2 => [(700, 2000, 1), (1000, 3000, 1), (700, 6000, 1), (700, 3000, 1), (1100, 2000, 1), (700, 2000, 2),
            (700, 2000, 8), (1000, 2000, 3), (700, 10000, 1), (800, 4000, 4)].to_vec(),
    }
    .into_iter()
    .map(|(w, l, n)| {
        let mut p = PnpParams::new(w, l);
        p.count = n;
        p
    })
    .collect()
}

/// MIM variants: single units from the minimum to the kit's maximum, and arrays.
pub fn mim_variants(kit: &Kit) -> Vec<crate::mim::MimParams> {
    use crate::mim::MimParams;
    let big = match kit.id {
        KitId::Sky130 => 30000,
        KitId::Sg13g2 => 75000,
    };
    [(2000, 2000, 1, 1), (5000, 5000, 1, 1), (10000, 10000, 1, 1), (10000, 5000, 1, 1), (big, big, 1, 1),
     (10000, 10000, 2, 2), (5000, 5000, 1, 4), (12000, 12000, 3, 2), (3000, 8000, 2, 3), (big / 2, big / 2, 2, 2)]
        .into_iter()
        .map(|(w, l, r, c)| MimParams::new(w, l, r, c))
        .collect()
}

/// Poly resistor variants (both sheet kinds, widths, segment counts, dummies on and off).
pub fn res_variants(kit: &Kit) -> Vec<crate::res::ResParams> {
    use crate::res::{ResKind::*, ResParams};
    let mut v = Vec::new();
    let ws: [i64; 3] = match kit.id {
        KitId::Sky130 => [350, 690, 1410],
        KitId::Sg13g2 => [500, 1000, 2000],
    };
    for (kind, w, l, s, d) in [
        (High, ws[0], 5000, 1, true),
        (High, ws[0], 10000, 2, true),
        (High, ws[1], 4000, 3, true),
        (High, ws[2], 20000, 4, true),
        (High, ws[0], 2000, 6, false),
        (Prec, ws[0], 5000, 1, true),
        (Prec, ws[1], 8000, 2, true),
        (Prec, ws[2], 3000, 3, true),
        (Prec, ws[1], 1000, 5, false),
        (Prec, ws[2], 30000, 2, true),
    ] {
        let mut p = ResParams::new(kind, w, l, s);
        p.dummies = d;
        v.push(p);
    }
    v
}

/// Top cell placing every variant side by side (rows of `per_row`), spaced by `gap` nm.
pub fn top_cell(name: &str, cells: &[&Cell], gap: i64, per_row: usize) -> Cell {
    let mut top = Cell::new(name);
    let (mut x, mut y, mut row_h) = (0i64, 0i64, 0i64);
    for (i, c) in cells.iter().enumerate() {
        let bb = c.bbox().unwrap_or(crate::cell::Rect::new(0, 0, 0, 0));
        if i > 0 && i % per_row == 0 {
            y += row_h + gap;
            x = 0;
            row_h = 0;
        }
        top.instances.push(Instance { cell: c.name.clone(), x: x - bb.x0, y: y - bb.y0, orient: Default::default() });
        x += bb.w() + gap;
        row_h = row_h.max(bb.h());
    }
    top
}

/// Planted faults: (check that must fail, variant); the `pass` control is the same device unfaulted. Each fault cell carries the netlist of the intended device.
pub fn fault_variants(kit: &Kit) -> Result<Vec<(&'static str, Variant)>, LayoutError> {
    use crate::mos::Fault;
    let mut out = Vec::new();
    for (check, fault, tag) in [
        ("pass", Fault::None, "control"),
        ("lvs", Fault::Narrow, "narrow"),
        ("lvs", Fault::Open, "open"),
        ("lvs", Fault::Short, "short"),
        ("drc", Fault::Spacing, "spacing"),
    ] {
        let mut p = MosParams::new(MosKind::Nmos, 1000, 500, 2);
        p.fault = fault;
        p.name = Some(format!("fault_{tag}"));
        let (cell, netlist) = mos(kit, &p)?;
        out.push((check, Variant { device: "fault", cell, netlist }));
    }
    // resistor segment and MIM unit drawn one grid step smaller than their netlists say
    let g = crate::for_kit(kit.id).grid;
    let (rw, cw) = match kit.id {
        KitId::Sky130 => (690, 10000),
        KitId::Sg13g2 => (1000, 10000),
    };
    let mut rp = crate::res::ResParams::new(crate::res::ResKind::High, rw, 10000, 2);
    rp.name = Some("fault_res_narrow".into());
    let (_, rnet) = crate::res::res(kit, &rp)?;
    rp.seg_l_nm -= g;
    let (rcell, _) = crate::res::res(kit, &rp)?;
    out.push(("lvs", Variant { device: "fault", cell: rcell, netlist: rnet }));
    let mut mp = crate::mim::MimParams::new(cw, cw, 1, 2);
    mp.name = Some("fault_mim_narrow".into());
    let (_, mnet) = crate::mim::mim(kit, &mp)?;
    mp.w_nm -= g;
    let (mcell, _) = crate::mim::mim(kit, &mp)?;
    out.push(("lvs", Variant { device: "fault", cell: mcell, netlist: mnet }));
    Ok(out)
}
