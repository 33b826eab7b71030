//! Layout rule tables, one per kit, keyed by the foundry's rule IDs (owned by the layout generator work).
//!
//! Every value is in integer nanometres (areas in nm^2). Generators never write a rule value as a literal:
//! they ask a kit for a [`Role`], which the kit maps to one of its own foundry rule IDs in its table.
//! IDs starting `kit.` are not design rules but constraints read off the kit's own generators or extraction rules
//! (e.g. the widest nBuLay island Magic takes as a pnpMPA); each says where it comes from.

pub mod sg13g2;
pub mod sky130;

use std::fmt;

pub use crate::KitId;

/// One design rule: the foundry's ID, its value (nm, or nm^2 for areas) and the rule text.
#[derive(Debug, Clone, Copy)]
pub struct Rule {
    pub id: &'static str,
    pub value: i64,
    pub what: &'static str,
}

/// Drawn layers the generators use; a kit maps each to a GDS (layer, datatype) or has none.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum LayerKey {
    /// Active area of transistors (sky130 diff, IHP Activ).
    Active,
    /// Tap diffusion (sky130 tap; IHP uses Activ for taps too).
    Tap,
    Poly,
    /// First contact (sky130 licon, IHP Cont).
    Cont,
    /// Local interconnect (sky130 only).
    Li,
    /// li-to-met1 contact (sky130 mcon).
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Via4,
    Met5,
    TopVia1,
    TopMet1,
    Nwell,
    /// n buried layer (IHP nBuLay).
    NBuLay,
    /// n+ implant (sky130 nsdm; IHP nSD).
    Nimp,
    /// p+ implant (sky130 psdm; IHP pSD).
    Pimp,
    /// Nitride poly cut over poly contacts (sky130 npc).
    Npc,
    /// Low-Vt implant (sky130 lvtn).
    Lvt,
    /// Thick gate oxide of the 3.3 V devices (IHP ThickGateOx).
    ThickOx,
    /// Poly resistor body marker (sky130 poly.res 66/13, IHP PolyRes 128/0).
    PolyRes,
    /// Precision resistor implant (sky130 rpm).
    Rpm,
    /// Extra-high resistor implant (sky130 urpm).
    Urpm,
    /// Silicide block (IHP SalBlock).
    SalBlock,
    /// Resistor extension block (IHP EXTBlock).
    ExtBlock,
    /// MIM capacitor top plate area (sky130 capm, IHP MIM).
    Mim,
    /// MIM top-plate via (IHP Vmim).
    Vmim,
    /// Bipolar marker (sky130 pnp 82/44).
    PnpMark,
    /// Diode recognition marker over a protection diode's diffusion (sky130 areaid.diode 81/23, IHP Recog.diode 99/31).
    DiodeMark,
    /// Cell outline.
    Boundary,
}

/// GDS layer and datatype.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct GdsLayer {
    pub layer: i16,
    pub datatype: i16,
}

/// Drawing, pin and label purposes of one layer.
#[derive(Debug, Clone, Copy)]
pub struct LayerMap {
    pub key: LayerKey,
    pub name: &'static str,
    pub drawing: GdsLayer,
    /// Pin purpose: shape plus text there makes a port in extraction.
    pub pin: Option<GdsLayer>,
    /// Label purpose: text names a net but is not a port.
    pub label: Option<GdsLayer>,
}

/// Rule roles that generic generator code asks for; each kit maps a role to one of its foundry rule IDs.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Role {
    ActiveW,
    ActiveSpace,
    PolyW,
    PolySpace,
    PolyActiveSpace,
    /// Source/drain extension of active beyond gate.
    SdExt,
    /// Poly end cap beyond active.
    PolyEndcap,
    ContW,
    ContSpace,
    ActiveEncCont,
    TapEncCont,
    ContGateSpace,
    PolyEncCont,
    PolyEncContEnd,
    PolyContActiveSpace,
    LiW,
    LiSpace,
    LiEncContEnd,
    LiArea,
    McontW,
    McontSpace,
    Met1EncMcont,
    Met1EncMcontEnd,
    NpcEncCont,
    NpcGateSpace,
    Met1W,
    Met1Space,
    Met1EncCont,
    Met1EncContEnd,
    Met1Area,
    Via1W,
    Via1Space,
    Met1EncVia1,
    Met1EncVia1End,
    Met2W,
    Met2Space,
    Met2EncVia1,
    Met2EncVia1End,
    Met2Area,
    ImpEncActive,
    ImpW,
    ImpSpace,
    /// Implant space to the gate of the opposite type.
    ImpGateSpace,
    /// p implant enclosure of a PFET gate.
    ImpEncGate,
    /// p implant spacing to a poly contact (the gate contact must stay n-doped).
    ImpSpacePolyCont,
    NwellW,
    NwellEncPactive,
    NwellSpaceNactive,
    NwellEncNtap,
    /// Tap (non-butting) spacing to active of the other type.
    TapActiveSpace,
    LvtEncGate,
    LvtW,
    /// Minimum channel length of a low-Vt PFET.
    LvtPfetL,
    /// Thick-oxide rules: enclosure of the active, of the gate over active, space to active outside, width, space.
    ThickOxEncActive,
    ThickOxEncGate,
    ThickOxSpaceActive,
    ThickOxW,
    ThickOxSpace,
    /// Inside thick oxide: NWell enclosure of P+ active, p implant enclosure of a PFET gate, p implant space to an
    /// NFET gate (each replaces its thin-oxide counterpart there).
    NwellEncPactiveThick,
    ImpEncGateThick,
    ImpGateSpaceThick,
    /// Resistor rules.
    ResW,
    ResImpEncPoly,
    ResContToBody,
    ResMarkerEncPoly,
    ResPolySpace,
    /// MIM rules.
    MimW,
    MimSpace,
    MimBotEnc,
    MimViaW,
    MimViaSpace,
    MimEncVia,
    MimTopEncVia,
    MimMaxArea,
    /// Largest unit side (sky130: the size the kit's own generator allows).
    MimMaxSide,
    MimTopSpaceMim,
    /// Latch-up: max distance of active to a tap.
    LatchupDist,
    /// Spacing to met1/met2 wider than the kit's wide-metal threshold (a pin stack next to a wide drain bar).
    Met1WideSpace,
    Met2WideSpace,
    /// Width from which the wide-metal spacing applies.
    Met1WideW,
    Met2WideW,
    /// Routing stack above the devices: via2 (met2-met3), met3, via3 (met3-met4), met4 (the block router's layers).
    Via2W,
    Via2Space,
    Met2EncVia2,
    Met2EncVia2End,
    Met3W,
    Met3Space,
    /// Spacing to met3 wider than the kit's wide-metal threshold.
    Met3WideSpace,
    Met3EncVia2,
    Met3EncVia2End,
    Met3Area,
    Via3W,
    Via3Space,
    Met3EncVia3,
    Met3EncVia3End,
    Met4W,
    Met4Space,
    Met4WideSpace,
    Met4EncVia3,
    Met4EncVia3End,
    Met4Area,
    /// Spacing of other met3 to a MIM bottom plate (sky130 capm.2b_a).
    MimBotKeepout,
    /// Via4 (met4-met5) and the top-via of an IHP MIM's terminal stack.
    Via4W,
    Via4Space,
    Met4EncVia4,
    Met5EncVia4,
    Met5W,
    Met5Space,
    Met5EncTopVia1,
    /// Antenna rules (the kit's own check is the judge; these let the description decide where a protection diode
    /// goes and how large: crates/circuits/src/antenna.rs). Ratios are plain numbers, not nm.
    /// Largest ratio of a net's metal to its gate area without a protection diode.
    AntRatio,
    /// With a protection diode: the ratio allowed is `AntRatioDiode + AntDiodeSlope * diode area (um^2)`.
    AntRatioDiode,
    /// Present only where the allowed ratio grows with the diode's area (per um^2 of diode).
    AntDiodeSlope,
    /// Smallest diode that counts as protection (nm^2).
    AntDiodeMinArea,
    /// Present only where the kit measures a metal by its sidewall (perimeter x thickness, nm), not its area: the
    /// thickness of the metal over a MIM plate.
    AntPlateThickness,
}

/// One kit's layout data.
#[derive(Debug)]
pub struct KitRules {
    pub kit: KitId,
    /// File that holds the table (named in errors).
    pub source: &'static str,
    /// Manufacturing grid in nm.
    pub grid: i64,
    pub rules: &'static [Rule],
    pub roles: &'static [(Role, &'static str)],
    pub layers: &'static [LayerMap],
}

/// An error naming the file, the field and the reason.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct RuleError {
    pub file: String,
    pub field: String,
    pub reason: String,
}

impl RuleError {
    pub fn new(file: &str, field: &str, reason: &str) -> RuleError {
        RuleError { file: file.into(), field: field.into(), reason: reason.into() }
    }
}

impl fmt::Display for RuleError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: {}: {}", self.file, self.field, self.reason)
    }
}
impl std::error::Error for RuleError {}

impl KitRules {
    /// Rule value by foundry rule ID.
    pub fn rule(&self, id: &str) -> Result<i64, RuleError> {
        self.rules
            .iter()
            .find(|r| r.id == id)
            .map(|r| r.value)
            .ok_or_else(|| RuleError::new(self.source, id, "rule ID not in the kit's rule table"))
    }
    /// Foundry rule ID a role maps to.
    pub fn role_id(&self, role: Role) -> Result<&'static str, RuleError> {
        self.roles
            .iter()
            .find(|(r, _)| *r == role)
            .map(|(_, id)| *id)
            .ok_or_else(|| RuleError::new(self.source, &format!("{role:?}"), "role not mapped to a rule for this kit"))
    }
    /// Rule value for a role.
    pub fn r(&self, role: Role) -> Result<i64, RuleError> {
        self.rule(self.role_id(role)?)
    }
    /// Whether the kit has a rule for this role.
    pub fn has(&self, role: Role) -> bool {
        self.role_id(role).is_ok()
    }
    pub fn layer(&self, key: LayerKey) -> Result<&'static LayerMap, RuleError> {
        self.layers
            .iter()
            .find(|l| l.key == key)
            .ok_or_else(|| RuleError::new(self.source, &format!("{key:?}"), "layer not in the kit's layer map"))
    }
    pub fn has_layer(&self, key: LayerKey) -> bool {
        self.layer(key).is_ok()
    }
    /// Round up to the grid.
    pub fn snap_up(&self, v: i64) -> i64 {
        let g = self.grid;
        (v + g - 1).div_euclid(g) * g
    }
    /// Round down to the grid.
    pub fn snap_down(&self, v: i64) -> i64 {
        v.div_euclid(self.grid) * self.grid
    }
    pub fn on_grid(&self, v: i64) -> bool {
        v.rem_euclid(self.grid) == 0
    }
}

/// Table of a kit by id.
pub fn for_kit(id: KitId) -> &'static KitRules {
    match id {
        KitId::Sky130 => &sky130::RULES,
        KitId::Sg13g2 => &sg13g2::RULES,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_role_id_is_in_its_table_and_on_grid() {
        for k in [for_kit(KitId::Sky130), for_kit(KitId::Sg13g2)] {
            for (role, id) in k.roles {
                let v = k.rule(id).unwrap_or_else(|e| panic!("{role:?}: {e}"));
                assert!(v >= 0, "{id}");
            }
            for r in k.rules {
                if !r.id.contains("area") && !r.what.contains("um^2") && !r.what.contains("count") && !r.what.contains("(ratio)") {
                    assert!(k.on_grid(r.value), "{} {} off grid", r.id, r.value);
                }
            }
            let mut ids: Vec<_> = k.rules.iter().map(|r| r.id).collect();
            ids.sort();
            let n = ids.len();
            ids.dedup();
            assert_eq!(n, ids.len(), "duplicate rule IDs in {:?}", k.kit);
        }
    }

    #[test]
    fn unknown_rule_names_file_and_field() {
        let e = for_kit(KitId::Sky130).rule("nope.1").unwrap_err();
        assert!(e.file.contains("sky130"));
        assert_eq!(e.field, "nope.1");
    }
}
