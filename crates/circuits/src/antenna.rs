//! Antenna protection, decided from the description: a net whose MIM plates are large against the MOS gates it
//! drives collects charge on the plates' metal during processing and can break those gates' oxide. The kit's deck
//! is the judge (SG13G2 run_drc.py `--antenna`, Ant.b/Ant.e; SKY130 Magic `antennacheck`); this pass puts a
//! reverse-biased protection diode (n+ diffusion in the p-substrate: the kit's own diode model) on every net that
//! needs one, so that the simulation netlist, the LVS reference and the layout all carry it.
//!
//! Why here and not in the layout: the diode is a device of the circuit (its leakage and capacitance load the net in
//! simulation; LVS must find it), so it belongs to the one description. What the description knows is the plates
//! (W x L x m of each MIM on the net) and the gates (W x L x nf x m); the wires are drawn later. The plates are the
//! charge collectors that matter (a 50 x 50 um plate is 2500 um^2; a routed wire is tens), so the rule compares the
//! plates with the kit's ratio (its limits are data keyed by rule ID in crates/kits: `Role::AntRatio` ...) and keeps
//! `PLATE_SHARE` of the limit for them: the rest is left to the net's wires. The deck checks what is drawn.
use crate::netlist::{Device, Library, Subckt};
use ciliafront_kits::rules::{for_kit, Role as R};
use ciliafront_kits::{DevKind, KitId};
use std::collections::BTreeMap;

/// Share of the kit's antenna ratio (without a diode) that a net's MIM plates may use before the net gets a
/// protection diode; the rest is left to its wires, which the description does not know (they are routed after it).
/// Where the ratio allowed with a diode grows with the diode's area (SKY130), the diode is sized so that the plates
/// use this share of it; where it is a constant (SG13G2 Ant.e), plates that reach it alone are an error.
pub const PLATE_SHARE: f64 = 0.5;

/// Smallest side of a protection diode (nm): 1 um (1 um^2, 6 x SG13G2's Ant.g, so the deck's `area > 0.16` holds
/// with margin). Chosen from measured runs (2026-12-17), not from a rule of the kit. With SG13G2's dantenna on the
/// timer nets, ngspice stopped ("timestep too small", trouble in the model's darea/dcorner elements) or crawled
/// through some benches at the timer's release edge, for some sizes and not others:
/// - cfia_div's start-up at slow stopped with 0.405 um;
/// - rf_bgr's reference ramp at typ stopped with 0.6, 0.78, 1.5 and 3 um;
/// - rf_div's power-up at typ stopped with 2 um, and at typ and slow with 1.2 um (1.2 um also stopped rf_bgr's ramp);
/// - rf_div's post-layout power-up at slow took more than 6 minutes with 1 um, against 25-95 s with 0.405 um.
/// 1 um is the size with which every schematic bench of the three designs ran; the post-layout slow power-up is
/// left failing (docs/reports/layout.md, "Antenna rules").
pub const MIN_SIDE_NM: i64 = 1_000;

/// Name prefix of the protection diodes the pass adds (`DANT_<net>`).
pub const PREFIX: &str = "DANT_";

/// What the pass found for one net that got a diode (for reports and tests).
#[derive(Clone, Debug, PartialEq)]
pub struct Protected {
    /// The cell the net lives in and its name there.
    pub cell: String,
    pub net: String,
    /// Gate area (um^2), plate measure (um^2: area, or sidewall where the kit measures that) and their ratio.
    pub gate_um2: f64,
    pub plate_um2: f64,
    pub ratio: f64,
    /// Side of the square diode drawn (nm).
    pub side_nm: i64,
}

#[derive(Default)]
struct Net {
    /// Owner cell and the net's name there (the shallowest cell the net appears in).
    owner: Option<(String, String)>,
    gate: f64,
    plate: f64,
    /// Junction area of MOS sources/drains on the net (um^2): one column of W x the kit's S/D extension each.
    junction: f64,
}

/// The kit's antenna data (from its rule table).
struct Limits {
    ratio: f64,
    ratio_diode: f64,
    slope: Option<f64>,
    min_area_um2: f64,
    thickness_um: Option<f64>,
    /// Smallest diode side (nm): one contact with the active's enclosure on both sides, at least `MIN_SIDE_NM`.
    min_side_nm: i64,
    sd_ext_um: f64,
    grid: i64,
}

fn limits(kit: KitId) -> Result<Limits, String> {
    let k = for_kit(kit);
    let e = |e: ciliafront_kits::rules::RuleError| e.to_string();
    Ok(Limits {
        ratio: k.r(R::AntRatio).map_err(e)? as f64,
        ratio_diode: k.r(R::AntRatioDiode).map_err(e)? as f64,
        slope: if k.has(R::AntDiodeSlope) { Some(k.r(R::AntDiodeSlope).map_err(e)? as f64) } else { None },
        min_area_um2: if k.has(R::AntDiodeMinArea) { k.r(R::AntDiodeMinArea).map_err(e)? as f64 / 1e6 } else { 0.0 },
        thickness_um: if k.has(R::AntPlateThickness) { Some(k.r(R::AntPlateThickness).map_err(e)? as f64 / 1e3) } else { None },
        min_side_nm: (k.r(R::ContW).map_err(e)? + 2 * k.r(R::ActiveEncCont).map_err(e)?).max(MIN_SIDE_NM),
        sd_ext_um: k.r(R::SdExt).map_err(e)? as f64 / 1e3,
        grid: k.grid,
    })
}

fn um(nm: i64) -> f64 {
    nm as f64 / 1e3
}

/// Walk the hierarchy below `cell`, `map` giving the global name of each of its pins.
fn walk(lib: &Library, cell: &Subckt, prefix: &str, map: &BTreeMap<String, String>, lim: &Limits, nets: &mut BTreeMap<String, Net>) {
    let global = |n: &str| map.get(n).cloned().unwrap_or_else(|| format!("{prefix}{n}"));
    let touch = |n: &str, nets: &mut BTreeMap<String, Net>| -> String {
        let g = global(n);
        let e = nets.entry(g.clone()).or_default();
        if e.owner.is_none() {
            e.owner = Some((cell.name.clone(), n.to_string()));
        }
        g
    };
    for d in &cell.devices {
        for n in &d.nets {
            touch(n, nets);
        }
        match d.kind {
            k if k.is_mos() => {
                let fingers = (d.nf * d.m) as f64;
                let g = touch(&d.nets[1], nets);
                nets.get_mut(&g).unwrap().gate += um(d.w_nm) * um(d.l_nm) * fingers;
                for t in [0, 2] {
                    let g = touch(&d.nets[t], nets);
                    nets.get_mut(&g).unwrap().junction += um(d.w_nm) * lim.sd_ext_um;
                }
            }
            DevKind::Mim => {
                let m = d.m as f64;
                let plate = match lim.thickness_um {
                    Some(t) => 2.0 * (um(d.w_nm) + um(d.l_nm)) * t * m,
                    None => um(d.w_nm) * um(d.l_nm) * m,
                };
                for t in [0, 1] {
                    let g = touch(&d.nets[t], nets);
                    nets.get_mut(&g).unwrap().plate += plate;
                }
            }
            DevKind::Diode => {
                let g = touch(&d.nets[1], nets);
                nets.get_mut(&g).unwrap().junction += um(d.w_nm) * um(d.l_nm);
            }
            _ => {}
        }
    }
    for i in &cell.instances {
        let Some(child) = lib.cell(&i.cell) else { continue };
        let mut m = BTreeMap::new();
        for (p, n) in child.pins.iter().zip(&i.nets) {
            m.insert(p.clone(), touch(n, nets));
        }
        walk(lib, child, &format!("{prefix}{}/", i.name), &m, lim, nets);
    }
}

/// The p-substrate's net in a cell: the body of its NMOS devices, else its `vss` pin.
fn substrate(cell: &Subckt) -> Option<String> {
    cell.devices
        .iter()
        .find(|d| matches!(d.kind, DevKind::Nmos | DevKind::NmosLvt | DevKind::NmosHv))
        .map(|d| d.nets[3].clone())
        .or_else(|| cell.pins.iter().find(|p| *p == "vss").cloned())
}

/// Add a protection diode to every net of the hierarchy below `top` whose MIM plates break `PLATE_SHARE` of the
/// kit's antenna ratio over its gates, unless the junctions already on it protect it. Returns what it added, or an
/// error naming the net when one diode cannot protect it (the kit's ratio with a diode is a constant).
pub fn protect(lib: &mut Library, kit: KitId, top: &str) -> Result<Vec<Protected>, String> {
    let lim = limits(kit)?;
    let Some(t) = lib.cell(top) else { return Err(format!("antenna: no top cell {top}")) };
    let mut nets = BTreeMap::new();
    let pins: BTreeMap<String, String> = t.pins.iter().map(|p| (p.clone(), p.clone())).collect();
    walk(lib, t, "", &pins, &lim, &mut nets);
    let mut out = vec![];
    for (g, n) in &nets {
        let Some((cell, local)) = &n.owner else { continue };
        if n.gate <= 0.0 || n.plate <= 0.0 {
            continue;
        }
        let ratio = n.plate / n.gate;
        // the ratio the net is allowed with the junctions it already has (none: the ratio without a diode)
        let protected_now = n.junction > lim.min_area_um2 && n.junction > 0.0;
        let allowed = if protected_now { lim.ratio_diode + lim.slope.map_or(0.0, |s| s * n.junction) } else { lim.ratio };
        if ratio <= PLATE_SHARE * allowed {
            continue;
        }
        let c = lib.cell(cell).ok_or_else(|| format!("antenna: no cell {cell}"))?;
        let Some(sub) = substrate(c) else {
            return Err(format!("antenna: net {g} (cell {cell}) needs a protection diode, but the cell has no substrate net (no NMOS body, no vss pin)"));
        };
        if sub == *local {
            continue;
        }
        let area = match lim.slope {
            // the diode allows more with its area: sized so that the plates use PLATE_SHARE of what it allows
            Some(s) => ((ratio / PLATE_SHARE - lim.ratio_diode) / s - n.junction).max(0.0),
            None if ratio < lim.ratio_diode => 0.0,
            None => {
                return Err(format!(
                    "antenna: net {g} (cell {cell}): its MIM plates alone reach ratio {ratio:.0} over {:.3} um^2 of gate, at or above the kit's ratio with a protection diode ({}): no diode protects it; give the net more gate area or smaller plates",
                    n.gate, lim.ratio_diode
                ))
            }
        };
        let area = area.max(lim.min_area_um2);
        let mut side = ((area * 1e6).sqrt().ceil() as i64).max(lim.min_side_nm);
        side = (side + lim.grid - 1) / lim.grid * lim.grid;
        // the kit's minimum counts as protection only above it (SG13G2's deck: diode area > Ant.g)
        while ((side * side) as f64) <= lim.min_area_um2 * 1e6 {
            side += lim.grid;
        }
        let name = format!("{PREFIX}{local}");
        let c = lib.cells.iter_mut().find(|c| c.name == *cell).unwrap();
        if c.devices.iter().any(|d| d.name == name) {
            continue;
        }
        c.devices.push(Device { name, kind: DevKind::Diode, w_nm: side, l_nm: side, nf: 1, m: 1, nets: vec![sub, local.clone()] });
        out.push(Protected { cell: cell.clone(), net: local.clone(), gate_um2: n.gate, plate_um2: n.plate, ratio, side_nm: side });
    }
    Ok(out)
}
