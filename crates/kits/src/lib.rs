//! ciliafront kits: per-kit data (device models, corner libraries, corners), one module per kit.
//! Everything kit-specific that the netlist and bench paths need lives here and nowhere else.
pub mod limits;
pub mod rules;
pub mod sg13g2;
pub mod sky130;

use std::fmt;

/// The kits we build for.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum KitId {
    Sky130,
    Sg13g2,
}

impl KitId {
    pub const ALL: [KitId; 2] = [KitId::Sky130, KitId::Sg13g2];
    pub fn name(self) -> &'static str {
        match self {
            KitId::Sky130 => "sky130",
            KitId::Sg13g2 => "sg13g2",
        }
    }
    pub fn parse(s: &str) -> Option<KitId> {
        match s {
            "sky130" => Some(KitId::Sky130),
            "sg13g2" => Some(KitId::Sg13g2),
            _ => None,
        }
    }
    pub fn kit(self) -> &'static Kit {
        match self {
            KitId::Sky130 => &sky130::KIT,
            KitId::Sg13g2 => &sg13g2::KIT,
        }
    }
}

impl fmt::Display for KitId {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.name())
    }
}

/// Kit-neutral device kinds used by the circuit descriptions. A kit maps each to its own model or says it has none.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum DevKind {
    Nmos,
    NmosLvt,
    Pmos,
    PmosLvt,
    /// Thick-oxide (3.3 V) MOS: far lower off-leakage than the core devices (sg13g2 sg13_hv_*; none on sky130 here).
    NmosHv,
    PmosHv,
    /// Precision (lower-sheet) poly resistor: sky130 res_high_po, sg13g2 rppd.
    ResPrec,
    /// High-sheet poly resistor: sky130 res_xhigh_po, sg13g2 rhigh.
    ResHigh,
    Mim,
    Pnp,
    /// Antenna protection diode: n+ diffusion in the p-substrate (sg13g2 dantenna, sky130 diode_pw2nd_05v5). Never
    /// set in a parameter file: the description adds one where a net's plates break the kit's antenna ratio
    /// (crates/circuits/src/antenna.rs). Terminals: anode (the substrate) and cathode (the protected net).
    Diode,
}

impl DevKind {
    pub fn parse(s: &str) -> Option<DevKind> {
        Some(match s {
            "nmos" => DevKind::Nmos,
            "nmos_lvt" => DevKind::NmosLvt,
            "pmos" => DevKind::Pmos,
            "pmos_lvt" => DevKind::PmosLvt,
            "nmos_hv" => DevKind::NmosHv,
            "pmos_hv" => DevKind::PmosHv,
            "res_prec" => DevKind::ResPrec,
            "res_high" => DevKind::ResHigh,
            "mim" => DevKind::Mim,
            "pnp" => DevKind::Pnp,
            "diode" => DevKind::Diode,
            _ => return None,
        })
    }
    pub fn name(self) -> &'static str {
        match self {
            DevKind::Nmos => "nmos",
            DevKind::NmosLvt => "nmos_lvt",
            DevKind::Pmos => "pmos",
            DevKind::PmosLvt => "pmos_lvt",
            DevKind::NmosHv => "nmos_hv",
            DevKind::PmosHv => "pmos_hv",
            DevKind::ResPrec => "res_prec",
            DevKind::ResHigh => "res_high",
            DevKind::Mim => "mim",
            DevKind::Pnp => "pnp",
            DevKind::Diode => "diode",
        }
    }
    pub fn is_mos(self) -> bool {
        matches!(self, DevKind::Nmos | DevKind::NmosLvt | DevKind::Pmos | DevKind::PmosLvt | DevKind::NmosHv | DevKind::PmosHv)
    }
    /// A p-channel MOS (its body is an n-well; an n-channel MOS's body is the p-substrate).
    pub fn is_pmos(self) -> bool {
        matches!(self, DevKind::Pmos | DevKind::PmosLvt | DevKind::PmosHv)
    }
    /// Number of terminals the kit-neutral description gives (MOS d g s b, resistor a b body, cap top bottom, pnp c b e).
    pub fn terminals(self) -> usize {
        match self {
            DevKind::Nmos | DevKind::NmosLvt | DevKind::Pmos | DevKind::PmosLvt | DevKind::NmosHv | DevKind::PmosHv => 4,
            DevKind::ResPrec | DevKind::ResHigh => 3,
            DevKind::Mim | DevKind::Diode => 2,
            DevKind::Pnp => 3,
        }
    }
}

/// How a kit writes lengths on a device card.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum LengthUnit {
    /// Unitless micrometres (the kit sets `.option scale=1u`).
    BareMicron,
    /// Micrometres with the `u` suffix.
    MicronSuffix,
}

/// One device model of a kit.
#[derive(Clone, Debug)]
pub struct Model {
    pub kind: DevKind,
    pub subckt: &'static str,
    /// Card parameter names for width, length, fingers and multiplier.
    pub w: &'static str,
    pub l: &'static str,
    pub nf: Option<&'static str>,
    pub m: &'static str,
    /// The multiplier the kit's mismatch sigma reads, when it is not `m` (sky130: `mult`, divided out as
    /// 1/sqrt(W*L*mult); the simulator's `m` alone multiplies the current but draws one sample for all copies).
    pub mult: Option<&'static str>,
    /// Minimum drawn width and length in nm (from the kit's rule table), used to validate parameter sets.
    pub min_w_nm: i64,
    pub min_l_nm: i64,
    /// Fixed-width variants that extraction names by width (sky130 `_1p41` resistors): (width nm, subcircuit).
    pub fixed_widths: &'static [(i64, &'static str)],
}

/// How a kit's protection diode card gives its size.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum DiodeCard {
    /// Drawn width and length (`w`, `l` of the model card, in the kit's length unit): sg13g2 dantenna.
    WidthLength,
    /// Junction area (um^2) and perimeter (um) as `area`/`perim`, in the simulator's units (`.option scale=1u`);
    /// the extraction tool writes them multiplied by `lvs_area`/`lvs_perim` (sky130A.tech: `a=area*1E12
    /// p=perim*1E6`), and the LVS reference is written the same way so that netgen compares like with like.
    AreaPerim { lvs_area: f64, lvs_perim: f64 },
}

/// A named corner: process (MOS) section, resistor and capacitor sections, temperature and supply.
#[derive(Clone, Debug)]
pub struct Corner {
    pub name: &'static str,
    pub mos: &'static str,
    pub res: &'static str,
    pub cap: &'static str,
    pub temp_c: f64,
    pub vdd: f64,
}

/// A process corner as the kit names it (its MOS library section), with the resistor and capacitor sections our
/// corners pair it with (slow MOS with the high-value R/C section, fast with the low one, the others typical).
#[derive(Clone, Debug)]
pub struct Process {
    /// Short name in PVT corner names (`tt` of `tt_27_1p2`).
    pub name: &'static str,
    pub mos: &'static str,
    pub res: &'static str,
    pub cap: &'static str,
}

/// The PVT grid's temperatures and supplies: the table's ranges (spec meta: -20..60 C, 1.1..1.4 V) and the nominal.
pub const PVT_TEMPS_C: [f64; 3] = [-20.0, 27.0, 60.0];
pub const PVT_VDDS: [f64; 3] = [1.1, 1.2, 1.4];

/// A PVT corner's name: process, temperature (`m` for minus), supply (`p` for the point): `ss_m20_1p1`.
pub fn pvt_name(process: &str, temp_c: f64, vdd: f64) -> String {
    let t = if temp_c < 0.0 { format!("m{}", -temp_c) } else { format!("{temp_c}") };
    format!("{process}_{t}_{}", format!("{vdd}").replace('.', "p"))
}

/// A kit's simulation data.
#[derive(Debug)]
pub struct Kit {
    pub id: KitId,
    /// The folder under $PDK_ROOT.
    pub pdk_dir: &'static str,
    pub grid_nm: i64,
    pub length_unit: LengthUnit,
    pub models: &'static [Model],
    pub corners: &'static [Corner],
    /// The corner the mismatch Monte Carlo runs at.
    pub mc_corner: &'static str,
    /// The kit's process corners, crossed with PVT_TEMPS_C and PVT_VDDS into the PVT grid (`make pvt`).
    pub process: &'static [Process],
    /// Nominal resistance of each resistor kind, from the kit's model cards (what a parameter set's R is checked by).
    pub resistors: &'static [(DevKind, ResModel)],
    /// Pelgrom coefficient of a MOS pair's Vgs difference under the kit's mismatch sections, mV um:
    /// sigma(dVgs) = A / sqrt(W L) per device (tests/mismatch_coeff.rs measures it with the kit's models).
    pub pair_avt_mv_um: &'static [(DevKind, f64)],
    /// The form of the protection diode's card (its model is `model(DevKind::Diode)`).
    pub diode_card: DiodeCard,
}

/// A poly resistor's nominal value at the typical corner, as the kit's model card computes it (27 C, low field):
/// body `rsh (l + dl) / (w + dw)` plus `heads` end resistances `rhead / (w + dwh)`, both widths less the card's
/// narrow-width term `crowd * max(w_crowd - w, 0)` (lengths in um, resistances in Ohm); the body scaled by
/// `1 + tc1 (27 - tnom)` where the card's nominal temperature is not 27 C.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ResModel {
    pub rsh: f64,
    pub dl_um: f64,
    pub dw_um: f64,
    pub heads: f64,
    pub rhead: f64,
    pub dwh_um: f64,
    pub crowd: f64,
    pub w_crowd_um: f64,
    pub tc1: f64,
    pub tnom_c: f64,
}

impl ResModel {
    pub fn ohm(&self, w_nm: i64, l_nm: i64) -> f64 {
        let (w, l) = (w_nm as f64 / 1e3, l_nm as f64 / 1e3);
        let narrow = self.crowd * (self.w_crowd_um - w).max(0.0);
        let t = 1.0 + self.tc1 * (27.0 - self.tnom_c);
        t * self.rsh * (l + self.dl_um) / (w + self.dw_um - narrow) + self.heads * self.rhead / (w + self.dwh_um - narrow)
    }
}

impl Kit {
    pub fn model(&self, kind: DevKind) -> Option<&Model> {
        self.models.iter().find(|m| m.kind == kind)
    }
    /// Nominal resistance (Ohm, typical corner, 27 C) of one resistor of `kind` drawn w x l; None for a kind that is
    /// not a resistor or that the kit lacks.
    pub fn res_ohm(&self, kind: DevKind, w_nm: i64, l_nm: i64) -> Option<f64> {
        self.resistors.iter().find(|(k, _)| *k == kind).map(|(_, r)| r.ohm(w_nm, l_nm))
    }
    /// sigma (mV) of the Vgs difference of a matched pair of `kind`, each device of `area_um2` gate area.
    pub fn pair_sigma_mv(&self, kind: DevKind, area_um2: f64) -> Option<f64> {
        self.pair_avt_mv_um.iter().find(|(k, _)| *k == kind).map(|(_, a)| a / area_um2.sqrt())
    }
    pub fn corner(&self, name: &str) -> Option<&Corner> {
        self.corners.iter().find(|c| c.name == name)
    }
    /// The PVT grid: every process corner at every temperature and supply (process-major, 45 points for 5 corners).
    pub fn pvt(&'static self) -> &'static [Corner] {
        static SKY130: std::sync::OnceLock<Vec<Corner>> = std::sync::OnceLock::new();
        static SG13G2: std::sync::OnceLock<Vec<Corner>> = std::sync::OnceLock::new();
        let cell = match self.id {
            KitId::Sky130 => &SKY130,
            KitId::Sg13g2 => &SG13G2,
        };
        cell.get_or_init(|| {
            let mut v = vec![];
            for p in self.process {
                for t in PVT_TEMPS_C {
                    for vdd in PVT_VDDS {
                        // built once per kit for the life of the program: the names may live as long
                        let name: &'static str = Box::leak(pvt_name(p.name, t, vdd).into_boxed_str());
                        v.push(Corner { name, mos: p.mos, res: p.res, cap: p.cap, temp_c: t, vdd });
                    }
                }
            }
            v
        })
    }
    /// A named corner of the classic set (typ, slow, ...) or of the PVT grid (`tt_27_1p2`).
    pub fn any_corner(&'static self, name: &str) -> Option<&'static Corner> {
        self.corners.iter().find(|c| c.name == name).or_else(|| self.pvt().iter().find(|c| c.name == name))
    }
    /// Format a length in nm the way this kit's cards want it.
    pub fn len(&self, nm: i64) -> String {
        let um = fmt_um(nm);
        match self.length_unit {
            LengthUnit::BareMicron => um,
            LengthUnit::MicronSuffix => format!("{um}u"),
        }
    }
    /// The model-library lines for a corner; `mismatch` turns on the kit's device mismatch.
    pub fn model_lines(&self, pdk_root: &str, corner: &Corner, mismatch: bool) -> String {
        match self.id {
            KitId::Sky130 => sky130::model_lines(pdk_root, corner, mismatch),
            KitId::Sg13g2 => sg13g2::model_lines(pdk_root, corner, mismatch),
        }
    }
    /// The `.spiceinit` the kit needs beside a deck.
    pub fn spiceinit(&self, pdk_root: &str) -> String {
        match self.id {
            KitId::Sky130 => sky130::spiceinit(),
            KitId::Sg13g2 => sg13g2::spiceinit(pdk_root),
        }
    }
}

/// nm to a micrometre string without trailing zeros (1500 -> "1.5").
pub fn fmt_um(nm: i64) -> String {
    let neg = nm < 0;
    let a = nm.unsigned_abs();
    let (i, f) = (a / 1000, a % 1000);
    let mut s = if f == 0 { format!("{i}") } else { format!("{i}.{:03}", f).trim_end_matches('0').to_string() };
    if neg {
        s.insert(0, '-');
    }
    s
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn um_format() {
        assert_eq!(fmt_um(1500), "1.5");
        assert_eq!(fmt_um(150), "0.15");
        assert_eq!(fmt_um(4000), "4");
        assert_eq!(fmt_um(5), "0.005");
    }
    #[test]
    fn pvt_grid_is_every_process_at_every_temperature_and_supply() {
        assert_eq!(pvt_name("ss", -20.0, 1.1), "ss_m20_1p1");
        assert_eq!(pvt_name("tt", 27.0, 1.2), "tt_27_1p2");
        assert_eq!(pvt_name("ff", 60.0, 1.4), "ff_60_1p4");
        let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
        for k in KitId::ALL {
            let kit = k.kit();
            let g = kit.pvt();
            assert_eq!(g.len(), 45, "{k}: 5 process corners x 3 temperatures x 3 supplies");
            let names: std::collections::BTreeSet<&str> = g.iter().map(|c| c.name).collect();
            assert_eq!(names.len(), 45, "{k}: PVT names must be unique");
            for p in kit.process {
                for t in PVT_TEMPS_C {
                    for v in PVT_VDDS {
                        let c = kit.any_corner(&pvt_name(p.name, t, v)).unwrap_or_else(|| panic!("{k}: no {}", pvt_name(p.name, t, v)));
                        assert!(c.mos == p.mos && c.temp_c == t && c.vdd == v);
                    }
                }
            }
            // the grid holds the classic corners' conditions: typ, slow, fast are points of it
            for n in ["typ", "slow", "fast"] {
                let c = kit.corner(n).unwrap();
                assert!(g.iter().any(|p| p.mos == c.mos && p.res == c.res && p.cap == c.cap && p.temp_c == c.temp_c && p.vdd == c.vdd), "{k}: {n} is not a PVT point");
            }
            // every process corner is a section of the kit's own MOS library
            let lib = match k {
                KitId::Sky130 => format!("{root}/sky130A/libs.tech/combined/sky130.lib.spice"),
                KitId::Sg13g2 => format!("{root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"),
            };
            let text = std::fs::read_to_string(&lib).unwrap_or_else(|e| panic!("{lib}: {e}"));
            for p in kit.process {
                let sec = format!(".lib {}\n", p.mos).to_lowercase();
                assert!(text.to_lowercase().replace('\r', "").contains(&sec), "{lib}: no section {}", p.mos);
            }
        }
    }
    #[test]
    fn every_kit_has_the_named_corners() {
        for k in KitId::ALL {
            let kit = k.kit();
            for c in ["typ", "slow", "fast", "sf", "fs"] {
                assert!(kit.corner(c).is_some(), "{k} lacks corner {c}");
            }
            let s = kit.corner("slow").unwrap();
            let f = kit.corner("fast").unwrap();
            assert!(s.vdd < 1.15 && s.temp_c < 0.0, "slow corner must be low supply and cold");
            assert!(f.vdd > 1.35 && f.temp_c > 50.0, "fast corner must be high supply and hot");
        }
    }
}
