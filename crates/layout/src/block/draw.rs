//! Devices of a circuit description to drawn units: every device (or matched pair) of a `Subckt` becomes one or
//! more generator cells whose pins carry the description's nets. Sizes come only from the description.
//! Meaning of the sizes, the same as the netlist writer's: MOS `w` is one finger, the device has `nf * m` fingers of
//! it (drawn as several parallel units when one row would be too long; netgen adds parallel widths); a resistor of
//! length `l` is drawn as series segments of at most the kit's segment length (netgen adds series lengths), `m`
//! parallel copies; a MIM of `w x l` is `m` units in one array.

use crate::cell::{Cell, Rect};
use crate::mim::{mim, MimParams};
use crate::mos::{mos, MosKind, MosParams};
use crate::mospair::{mos_pair, PairParams, PairPattern};
use crate::res::{res, ResKind, ResParams};
use crate::LayoutError;
use ciliafront_circuits::{Device, Match, Subckt};
use ciliafront_kits::rules::LayerKey;
use ciliafront_kits::{DevKind, Kit};

const FILE: &str = "crates/layout/src/block/draw.rs";

/// Longest MOS row (nm) before a device is split into parallel units.
pub const MAX_ROW_NM: i64 = 60_000;
/// Widest MOS finger drawn (nm): every active point stays within the latch-up tap distance of the unit's ring
/// (sky130 LU.2/LU.3 15 um, sg13g2 LU.a/LU.b 20 um); wider fingers become parallel units of a fraction of the width.
pub const MAX_FINGER_NM: i64 = 20_000;
/// Longest resistor segment (nm) before a resistor is drawn as series segments.
pub const MAX_SEG_NM: i64 = ciliafront_kits::limits::RES_DRAW_SEG_L_NM;

/// A pin of a drawn unit: the description's net, its shape in the unit's frame and layer.
#[derive(Debug, Clone)]
pub struct UPin {
    pub net: String,
    pub rect: Rect,
    pub layer: LayerKey,
}

/// One drawn cell standing for (part of) one or two devices of the description.
#[derive(Debug, Clone)]
pub struct Unit {
    pub cell: Cell,
    pub pins: Vec<UPin>,
    /// Names of the description's devices this unit draws (for reports and placement order).
    pub devices: Vec<String>,
    /// Role group for placement: units of one matched group stay together.
    pub group: usize,
    pub kind: DevKind,
}

fn err(field: &str, reason: impl Into<String>) -> LayoutError {
    LayoutError::new(FILE, field, reason)
}

pub fn mos_kind(k: DevKind) -> Option<MosKind> {
    Some(match k {
        DevKind::Nmos => MosKind::Nmos,
        DevKind::Pmos => MosKind::Pmos,
        DevKind::NmosLvt => MosKind::NmosLvt,
        DevKind::PmosLvt => MosKind::PmosLvt,
        DevKind::NmosHv => MosKind::NmosHv,
        DevKind::PmosHv => MosKind::PmosHv,
        _ => return None,
    })
}

fn pins(cell: &Cell, map: &[(&str, &str)]) -> Result<Vec<UPin>, LayoutError> {
    map.iter()
        .map(|(port, net)| {
            let p = cell.ports.iter().find(|p| p.name == *port).ok_or_else(|| err(&cell.name, format!("generator gave no port {port}")))?;
            Ok(UPin { net: net.to_string(), rect: p.rect, layer: p.layer })
        })
        .collect()
}

/// Split `total` into `k` near-equal positive parts.
fn split(total: u32, k: u32) -> Vec<u32> {
    (0..k).map(|i| total / k + u32::from(i < total % k)).filter(|&n| n > 0).collect()
}

/// Finger pitch estimate (nm) used only to decide how many units a MOS row needs.
fn row_len(l: i64, fingers: u32) -> i64 {
    (l + 600) * fingers as i64
}

fn mos_units(kit: &Kit, d: &Device, group: usize, narrow: bool) -> Result<Vec<Unit>, LayoutError> {
    let kind = mos_kind(d.kind).ok_or_else(|| err(&d.name, "not a MOS"))?;
    let total = d.nf * d.m;
    let k = (row_len(d.l_nm, total) + MAX_ROW_NM - 1) / MAX_ROW_NM;
    let grid = crate::for_kit(kit.id).grid;
    let parts = (1..=64).find(|p| d.w_nm / p <= MAX_FINGER_NM && d.w_nm % p == 0 && (d.w_nm / p) % grid == 0).ok_or_else(|| err(&d.name, format!("finger width {} nm does not split into on-grid parts of at most {MAX_FINGER_NM} nm", d.w_nm)))?;
    let mut out = vec![];
    for f in split(total, k.max(1) as u32).into_iter().flat_map(|f| std::iter::repeat(f).take(parts as usize)) {
        let g = if narrow { grid } else { 0 };
        let p = MosParams::new(kind, d.w_nm / parts - g, d.l_nm, f);
        let (cell, _) = mos(kit, &p).map_err(|e| err(&d.name, e.to_string()))?;
        let n = &d.nets;
        let pins = pins(&cell, &[("D", &n[0]), ("G", &n[1]), ("S", &n[2]), ("B", &n[3])])?;
        out.push(Unit { cell, pins, devices: vec![d.name.clone()], group, kind: d.kind });
    }
    Ok(out)
}

/// A matched pair on shared actives: common-centroid where each unit row holds an even count, else interdigitated.
/// Long pairs become several pair rows whose A/B roles alternate (a 2-D common centroid).
fn pair_units(kit: &Kit, a: &Device, b: &Device, group: usize, narrow: bool) -> Result<Option<Vec<Unit>>, LayoutError> {
    let same = a.kind == b.kind && a.w_nm == b.w_nm && a.l_nm == b.l_nm && a.nf * a.m == b.nf * b.m;
    if !same || a.nets[2] != b.nets[2] || a.nets[3] != b.nets[3] || (a.nf * a.m) % 2 == 1 {
        return Ok(None);
    }
    let Some(kind) = mos_kind(a.kind) else { return Ok(None) };
    if kind.is_thick() {
        return Ok(None);
    }
    let units = a.nf * a.m / 2;
    let rows = ((row_len(a.l_nm, 4 * units) + MAX_ROW_NM - 1) / MAX_ROW_NM).max(1) as u32;
    let rows = if units % rows == 0 { rows } else { (rows..=units).find(|r| units % r == 0).unwrap_or(units) };
    let per = units / rows;
    let grid = crate::for_kit(kit.id).grid;
    // wide fingers: more rows of narrower fingers (the latch-up tap distance), total width unchanged
    let Some(parts) = (1..=64u32).find(|&p| a.w_nm / p as i64 <= MAX_FINGER_NM && a.w_nm % p as i64 == 0 && (a.w_nm / p as i64) % grid == 0) else { return Ok(None) };
    let rows = rows * parts;
    let pattern = if per % 2 == 0 { PairPattern::CommonCentroid } else { PairPattern::Interdigitated };
    let p = PairParams::new(kind, a.w_nm / parts as i64 - if narrow { grid } else { 0 }, a.l_nm, per, pattern);
    let (cell, _) = match mos_pair(kit, &p) {
        Ok(x) => x,
        // too narrow for three strap rows over the active: drawn as two devices side by side
        Err(e) if e.field == "w_nm" => return Ok(None),
        Err(e) => return Err(err(&a.name, e.to_string())),
    };
    let mut out = vec![];
    for r in 0..rows {
        let (x, y) = if r % 2 == 0 { (a, b) } else { (b, a) };
        let pins = pins(&cell, &[("DA", &x.nets[0]), ("GA", &x.nets[1]), ("DB", &y.nets[0]), ("GB", &y.nets[1]), ("S", &a.nets[2]), ("B", &a.nets[3])])?;
        out.push(Unit { cell: cell.clone(), pins, devices: vec![a.name.clone(), b.name.clone()], group, kind: a.kind });
    }
    Ok(Some(out))
}

fn res_units(kit: &Kit, d: &Device, group: usize) -> Result<Vec<Unit>, LayoutError> {
    let kind = if d.kind == DevKind::ResHigh { ResKind::High } else { ResKind::Prec };
    let least = ((d.l_nm + MAX_SEG_NM - 1) / MAX_SEG_NM).max(1);
    let g = crate::for_kit(kit.id).grid;
    let segs = (least..=4 * least).find(|s| d.l_nm % s == 0 && (d.l_nm / s) % g == 0).ok_or_else(|| err(&d.name, format!("length {} nm does not split into {least}..{} equal on-grid segments", d.l_nm, 4 * least)))?;
    let mut out = vec![];
    for _ in 0..d.m {
        let mut p = ResParams::new(kind, d.w_nm, d.l_nm / segs, segs as u32);
        p.dummies = true;
        let (cell, _) = res(kit, &p).map_err(|e| err(&d.name, e.to_string()))?;
        let pins = pins(&cell, &[("A", &d.nets[0]), ("B", &d.nets[1]), ("SUB", &d.nets[2])])?;
        out.push(Unit { cell, pins, devices: vec![d.name.clone()], group, kind: d.kind });
    }
    Ok(out)
}

/// Rows x cols closest to square for `m` units.
fn array_shape(m: u32) -> (u32, u32) {
    let mut best = (1, m);
    for r in 1..=m {
        if m % r == 0 && r <= m / r {
            best = (r, m / r);
        }
    }
    best
}

fn mim_units(kit: &Kit, d: &Device, group: usize) -> Result<Vec<Unit>, LayoutError> {
    let (rows, cols) = array_shape(d.m);
    let p = MimParams::new(d.w_nm, d.l_nm, rows, cols);
    let (cell, _) = mim(kit, &p).map_err(|e| err(&d.name, e.to_string()))?;
    let pins = pins(&cell, &[("TOP", &d.nets[0]), ("BOT", &d.nets[1])])?;
    Ok(vec![Unit { cell, pins, devices: vec![d.name.clone()], group, kind: d.kind }])
}

fn diode_units(kit: &Kit, d: &Device, group: usize) -> Result<Vec<Unit>, LayoutError> {
    if d.w_nm != d.l_nm || d.nf * d.m != 1 {
        return Err(err(&d.name, format!("a protection diode is one square ({} x {} nm, nf {} m {} given)", d.w_nm, d.l_nm, d.nf, d.m)));
    }
    let (cell, _) = crate::diode::diode(kit, d.w_nm).map_err(|e| err(&d.name, e.to_string()))?;
    let pins = pins(&cell, &[("A", &d.nets[0]), ("K", &d.nets[1])])?;
    Ok(vec![Unit { cell, pins, devices: vec![d.name.clone()], group, kind: d.kind }])
}

/// Every device of a subcircuit as drawn units, matched groups first and together. `narrow` names a device drawn
/// one grid step narrower than the description says (a planted fault that LVS must catch).
pub fn units(kit: &Kit, s: &Subckt, narrow: Option<&str>) -> Result<Vec<Unit>, LayoutError> {
    let nar = |n: &str| narrow == Some(n);
    let mut done = vec![false; s.devices.len()];
    let idx = |n: &str| s.devices.iter().position(|d| d.name == n);
    let mut out = vec![];
    let mut group = 0;
    for g in &s.groups {
        let ids: Vec<usize> = g.devices.iter().filter_map(|n| idx(n)).filter(|&i| !done[i]).collect();
        if ids.is_empty() {
            continue;
        }
        group += 1;
        if g.kind == Match::Pair && ids.len() == 2 {
            let (a, b) = (&s.devices[ids[0]], &s.devices[ids[1]]);
            if let Some(u) = pair_units(kit, a, b, group, nar(&a.name) || nar(&b.name))? {
                out.extend(u);
                ids.iter().for_each(|&i| done[i] = true);
                continue;
            }
        }
        for &i in &ids {
            out.extend(device_units(kit, &s.devices[i], group, nar(&s.devices[i].name))?);
            done[i] = true;
        }
    }
    for (i, d) in s.devices.iter().enumerate() {
        if !done[i] {
            group += 1;
            out.extend(device_units(kit, d, group, nar(&d.name))?);
        }
    }
    Ok(out)
}

fn device_units(kit: &Kit, d: &Device, group: usize, narrow: bool) -> Result<Vec<Unit>, LayoutError> {
    match d.kind {
        k if k.is_mos() => mos_units(kit, d, group, narrow),
        DevKind::ResPrec | DevKind::ResHigh => res_units(kit, d, group),
        DevKind::Mim => mim_units(kit, d, group),
        DevKind::Pnp => Err(err(&d.name, "PNP devices are not placed in blocks yet")),
        DevKind::Diode => diode_units(kit, d, group),
        _ => Err(err(&d.name, "unknown device kind")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn split_is_near_equal_and_sums() {
        assert_eq!(split(200, 3), vec![67, 67, 66]);
        assert_eq!(split(5, 1), vec![5]);
        assert_eq!(array_shape(80), (8, 10));
        assert_eq!(array_shape(7), (1, 7));
    }
}
