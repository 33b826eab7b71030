//! Parameter sets (designs/*.toml): parsed into typed values and validated, every error naming file, field and reason.
use crate::netlist::Device;
use ciliafront_kits::limits as lim;
use ciliafront_kits::rules::{for_kit, Role};
use ciliafront_kits::{DevKind, Kit, KitId};
use std::cell::RefCell;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, PartialEq)]
pub struct DesignError {
    pub file: String,
    pub field: String,
    pub reason: String,
}

impl fmt::Display for DesignError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        // a hostile key or value may carry line breaks: printed escaped, the error stays one line
        let clean = |s: &str| s.chars().map(|c| if c.is_control() { c.escape_default().to_string() } else { c.to_string() }).collect::<String>();
        write!(f, "{}: field `{}`: {}", clean(&self.file), clean(&self.field), clean(&self.reason))
    }
}
impl std::error::Error for DesignError {}

/// The preamp topology of a design.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Preamp {
    /// Inverting resistive feedback with transmission-gate gain switches and CMFB.
    Rf,
    /// Current-feedback instrumentation amplifier.
    Cfia,
}

/// The 0.6 V reference of a design.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Reference {
    Div,
    Bgr,
}

/// Size of one device as the parameter set gives it (lengths converted to nm on the kit grid).
#[derive(Clone, Debug, PartialEq)]
pub struct DevSize {
    pub kind: DevKind,
    pub w_nm: i64,
    pub l_nm: i64,
    pub nf: u32,
    pub m: u32,
}

#[derive(Clone, Debug, Default)]
pub struct KitSection {
    pub dev: BTreeMap<String, DevSize>,
    pub param: BTreeMap<String, f64>,
    /// Named circuit variants where a kit needs another topology (e.g. `bias = "beta_por"`).
    pub variant: BTreeMap<String, String>,
}

#[derive(Clone, Debug)]
pub struct Design {
    pub file: String,
    pub name: String,
    pub preamp: Preamp,
    pub reference: Reference,
    /// R1 of the rf preamp as the file states it (checked against the drawn string per kit in `blocks::build`);
    /// None for the CFIA, which has no R1.
    pub r1_ohm: Option<f64>,
    pub gains: Vec<f64>,
    pub kits: BTreeMap<&'static str, KitSection>,
}

/// Longest design name: it becomes a folder under --out and the top's SPICE subcircuit name.
const NAME_MAX_LEN: usize = 64;
/// The net every n-channel body, resistor body and substrate-PNP collector sits on (the p-substrate).
pub const SUBSTRATE_NET: &str = "vss";

/// A design name is a folder name and a SPICE name: letters, digits and `_` only (no path, no card break).
pub fn check_name(file: &str, field: &str, name: &str) -> Result<(), DesignError> {
    if name.is_empty() || name.len() > NAME_MAX_LEN || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        let shown: String = name.escape_debug().take(80).collect();
        return Err(err(file, field, format!("`{shown}` is not a name: 1..={NAME_MAX_LEN} characters of [A-Za-z0-9_]")));
    }
    Ok(())
}

fn err(file: &str, field: impl Into<String>, reason: impl Into<String>) -> DesignError {
    DesignError { file: file.into(), field: field.into(), reason: reason.into() }
}

/// Merge `over` into `base` table by table (overlays such as planted faults change single fields).
fn merge(base: &mut toml::Value, over: toml::Value) {
    match (base, over) {
        (toml::Value::Table(b), toml::Value::Table(o)) => {
            for (k, v) in o {
                match b.get_mut(&k) {
                    Some(bv) if bv.is_table() && v.is_table() => merge(bv, v),
                    _ => {
                        b.insert(k, v);
                    }
                }
            }
        }
        (b, o) => *b = o,
    }
}

impl Design {
    /// Load a parameter set, with optional overlays applied in order (a later file wins field by field).
    pub fn load(base: &Path, overlays: &[PathBuf]) -> Result<Design, DesignError> {
        let file = base.display().to_string();
        let read = |p: &Path| -> Result<toml::Value, DesignError> {
            let f = p.display().to_string();
            let text = std::fs::read_to_string(p).map_err(|e| err(&f, "-", format!("cannot read: {e}")))?;
            text.parse::<toml::Value>().map_err(|e| err(&f, "-", format!("not valid TOML: {}", e.to_string().trim())))
        };
        let mut v = read(base)?;
        let mut label = file.clone();
        for o in overlays {
            merge(&mut v, read(o)?);
            label = format!("{label} + {}", o.display());
        }
        Design::from_value(&label, &v)
    }

    pub fn parse_str(file: &str, text: &str) -> Result<Design, DesignError> {
        let v = text.parse::<toml::Value>().map_err(|e| err(file, "-", format!("not valid TOML: {}", e.to_string().trim())))?;
        Design::from_value(file, &v)
    }

    fn from_value(file: &str, v: &toml::Value) -> Result<Design, DesignError> {
        let top = v.as_table().ok_or_else(|| err(file, "-", "top level must be a table"))?;
        for k in top.keys() {
            if !["design", "common", "sky130", "sg13g2"].contains(&k.as_str()) {
                return Err(err(file, k, "unknown section (expected design, common, sky130, sg13g2)"));
            }
        }
        let d = top.get("design").and_then(|x| x.as_table()).ok_or_else(|| err(file, "design", "missing [design] table"))?;
        let s = |t: &toml::Table, sec: &str, k: &str| -> Result<String, DesignError> {
            t.get(k).and_then(|x| x.as_str()).map(String::from).ok_or_else(|| err(file, format!("{sec}.{k}"), "missing or not a string"))
        };
        let name = s(d, "design", "name")?;
        check_name(file, "design.name", &name)?;
        let preamp = match s(d, "design", "preamp")?.as_str() {
            "rf" => Preamp::Rf,
            "cfia" => Preamp::Cfia,
            o => return Err(err(file, "design.preamp", format!("`{o}` is not a preamp topology (rf, cfia)"))),
        };
        let reference = match s(d, "design", "reference")?.as_str() {
            "div" => Reference::Div,
            "bgr" => Reference::Bgr,
            o => return Err(err(file, "design.reference", format!("`{o}` is not a reference (div, bgr)"))),
        };
        let c = top.get("common").and_then(|x| x.as_table()).ok_or_else(|| err(file, "common", "missing [common] table"))?;
        // every key is read by something: a misspelt one would be accepted and silently ignored
        for (sec, t, keys) in [("design", d, &["name", "preamp", "reference"][..]), ("common", c, &["r1_ohm", "gains"][..])] {
            if let Some(k) = t.keys().find(|k| !keys.contains(&k.as_str())) {
                return Err(err(file, format!("{sec}.{k}"), format!("unknown key (expected {})", keys.join(", "))));
            }
        }
        let r1_ohm = match (preamp, c.get("r1_ohm")) {
            (Preamp::Rf, None) => return Err(err(file, "common.r1_ohm", "missing: the rf preamp's R1 (Ohm)")),
            (Preamp::Cfia, Some(_)) => {
                return Err(err(file, "common.r1_ohm", "the cfia preamp has no R1 (its gain is the feedback string's tap ratio): remove the key"))
            }
            (Preamp::Cfia, None) => None,
            (Preamp::Rf, Some(v)) => {
                let r = num(Some(v)).ok_or_else(|| err(file, "common.r1_ohm", "not a number"))?;
                if !(r.is_finite() && r > 0.0) {
                    return Err(err(file, "common.r1_ohm", format!("must be a finite positive resistance (Ohm), got {r}")));
                }
                Some(r)
            }
        };
        let gains: Vec<f64> = c
            .get("gains")
            .and_then(|x| x.as_array())
            .ok_or_else(|| err(file, "common.gains", "missing or not an array"))?
            .iter()
            .map(|g| num(Some(g)))
            .collect::<Option<_>>()
            .ok_or_else(|| err(file, "common.gains", "every gain must be a number"))?;
        if gains.len() != 4 {
            return Err(err(file, "common.gains", format!("four gains, one per select line g0..g3; got {}", gains.len())));
        }
        // a gain of G needs at least G unit segments in its R2 string: above the longest string no layout exists
        let gmax = lim::STRING_MAX_UNITS as f64;
        for (i, g) in gains.iter().enumerate() {
            if !(g.is_finite() && *g > 1.0 && *g <= gmax) {
                let shown = if g.abs() > 1e6 { format!("{g:e}") } else { format!("{g}") };
                return Err(err(file, format!("common.gains[{i}]"), format!("{shown} is not a gain in (1, {gmax}] (R2 of at most {} unit segments)", lim::STRING_MAX_UNITS)));
            }
            if gains[..i].iter().any(|h| (h - g).abs() < 1e-9) {
                return Err(err(file, format!("common.gains[{i}]"), format!("{g} appears twice: each select line needs its own gain")));
            }
        }
        let mut kits = BTreeMap::new();
        for id in KitId::ALL {
            let kit = id.kit();
            let Some(sec) = top.get(id.name()) else {
                return Err(err(file, id.name(), "missing per-kit section"));
            };
            let sec = sec.as_table().ok_or_else(|| err(file, id.name(), "must be a table"))?;
            let mut ks = KitSection::default();
            for (k, v) in sec {
                match k.as_str() {
                    "dev" => {
                        let t = v.as_table().ok_or_else(|| err(file, format!("{id}.dev"), "must be a table"))?;
                        for (role, sz) in t {
                            ks.dev.insert(role.clone(), dev_size(file, kit, &format!("{id}.dev.\"{role}\""), sz)?);
                        }
                    }
                    "param" => {
                        let t = v.as_table().ok_or_else(|| err(file, format!("{id}.param"), "must be a table"))?;
                        for (p, x) in t {
                            let f = num(Some(x)).ok_or_else(|| err(file, format!("{id}.param.{p}"), "not a number"))?;
                            if !f.is_finite() {
                                return Err(err(file, format!("{id}.param.{p}"), format!("{f} is not a finite number")));
                            }
                            ks.param.insert(p.clone(), f);
                        }
                    }
                    "variant" => {
                        let t = v.as_table().ok_or_else(|| err(file, format!("{id}.variant"), "must be a table"))?;
                        for (p, x) in t {
                            let f = x.as_str().ok_or_else(|| err(file, format!("{id}.variant.{p}"), "must be a string"))?;
                            ks.variant.insert(p.clone(), f.to_string());
                        }
                    }
                    o => return Err(err(file, format!("{id}.{o}"), "unknown table (expected dev, param, variant)")),
                }
            }
            kits.insert(id.name(), ks);
        }
        Ok(Design { file: file.into(), name, preamp, reference, r1_ohm, gains, kits })
    }

    /// The per-kit view through which block builders take their sizes; it records what they used.
    pub fn ctx(&self, kit: KitId) -> Ctx<'_> {
        Ctx { design: self, kit, sec: &self.kits[kit.name()], used: RefCell::new(BTreeSet::new()), errors: RefCell::new(vec![]) }
    }
}

fn num(v: Option<&toml::Value>) -> Option<f64> {
    match v? {
        toml::Value::Float(f) => Some(*f),
        toml::Value::Integer(i) => Some(*i as f64),
        _ => None,
    }
}

/// um (float, as a designer writes it) to nm, on the kit grid and at most `max_nm`, or an error.
fn um_to_nm(file: &str, field: &str, kit: &Kit, um: f64, max_nm: i64) -> Result<i64, DesignError> {
    if !(um.is_finite() && um > 0.0 && um * 1000.0 <= max_nm as f64) {
        let shown = if um.abs() > 1e6 { format!("{um:e}") } else { format!("{um}") };
        return Err(err(file, field, format!("{shown} um is outside (0, {}] um, the most the layout generator draws", max_nm as f64 / 1000.0)));
    }
    let nm = (um * 1000.0).round() as i64;
    if (um * 1000.0 - nm as f64).abs() > 1e-6 || nm % kit.grid_nm != 0 {
        return Err(err(file, field, format!("{um} um is not on the {} nm grid of {}", kit.grid_nm, kit.id)));
    }
    Ok(nm)
}

fn dev_size(file: &str, kit: &Kit, field: &str, v: &toml::Value) -> Result<DevSize, DesignError> {
    let t = v.as_table().ok_or_else(|| err(file, field, "must be an inline table { kind, w, l, nf, m }"))?;
    for k in t.keys() {
        if !["kind", "w", "l", "nf", "m"].contains(&k.as_str()) {
            return Err(err(file, format!("{field}.{k}"), "unknown key (kind, w, l, nf, m)"));
        }
    }
    let ks = t.get("kind").and_then(|x| x.as_str()).ok_or_else(|| err(file, format!("{field}.kind"), "missing"))?;
    let kind = DevKind::parse(ks).ok_or_else(|| err(file, format!("{field}.kind"), format!("`{ks}` is not a device kind")))?;
    let model = kit.model(kind).ok_or_else(|| err(file, format!("{field}.kind"), format!("{} has no `{ks}` device", kit.id)))?;
    // the generator's limits for this kind of device (crates/kits/src/limits.rs, read by crates/layout too)
    let (max_nf, max_m, max_w, max_l) = match kind {
        // nf x m fingers in all: the generator draws cells of MOS_MAX_FINGERS, at most MOS_MAX_MULT of them
        k if k.is_mos() => (lim::MOS_MAX_FINGERS * lim::MOS_MAX_MULT, lim::MOS_MAX_FINGERS * lim::MOS_MAX_MULT, lim::MOS_MAX_W_NM, lim::MOS_MAX_L_NM),
        DevKind::ResPrec | DevKind::ResHigh => (1, lim::RES_MAX_MULT, lim::RES_MAX_W_NM, lim::res_max_l_nm()),
        DevKind::Mim => (1, lim::MIM_MAX_UNITS, i64::MAX, i64::MAX),
        DevKind::Pnp => (1, lim::PNP_MAX_MULT, 0, 0),
        _ => (1, 1, 0, 0),
    };
    let int = |k: &str, max: u32| -> Result<u32, DesignError> {
        match t.get(k) {
            None => Ok(1),
            Some(toml::Value::Integer(i)) if *i >= 1 && *i <= max as i64 => Ok(*i as u32),
            Some(x) => Err(err(file, format!("{field}.{k}"), format!("must be an integer 1..={max} for a {}, got {x}", kind.name()))),
        }
    };
    if !kind.is_mos() && t.get("nf").is_some_and(|x| x.as_integer() != Some(1)) {
        return Err(err(file, format!("{field}.nf"), "fingers apply to MOS only; use m"));
    }
    let (nf, m) = (int("nf", max_nf)?, int("m", max_m)?);
    if kind.is_mos() && nf as u64 * m as u64 > (lim::MOS_MAX_FINGERS * lim::MOS_MAX_MULT) as u64 {
        return Err(err(file, format!("{field}.nf"), format!("nf x m = {} fingers, above the {} the generator draws ({} cells of {})", nf as u64 * m as u64, lim::MOS_MAX_FINGERS * lim::MOS_MAX_MULT, lim::MOS_MAX_MULT, lim::MOS_MAX_FINGERS)));
    }
    let (w_nm, l_nm) = if kind == DevKind::Pnp {
        if let Some(k) = ["w", "l"].iter().find(|k| t.contains_key(**k)) {
            return Err(err(file, format!("{field}.{k}"), "the kit's PNP has a fixed emitter; give only m"));
        }
        (0, 0)
    } else {
        let w = num(t.get("w")).ok_or_else(|| err(file, format!("{field}.w"), "missing or not a number (um)"))?;
        let l = num(t.get("l")).ok_or_else(|| err(file, format!("{field}.l"), "missing or not a number (um)"))?;
        let (w_nm, l_nm) = (um_to_nm(file, &format!("{field}.w"), kit, w, max_w)?, um_to_nm(file, &format!("{field}.l"), kit, l, max_l)?);
        if w_nm < model.min_w_nm {
            return Err(err(file, format!("{field}.w"), format!("{w} um is below the {} minimum {} um", model.subckt, model.min_w_nm as f64 / 1000.0)));
        }
        if l_nm < model.min_l_nm {
            return Err(err(file, format!("{field}.l"), format!("{l} um is below the {} minimum {} um", model.subckt, model.min_l_nm as f64 / 1000.0)));
        }
        if kind == DevKind::Mim {
            mim_unit(file, field, kit, w_nm, l_nm)?;
        }
        (w_nm, l_nm)
    };
    Ok(DevSize { kind, w_nm, l_nm, nf, m })
}

/// A MIM's w x l is one unit of its array: within the kit's largest unit side and area (rule table).
fn mim_unit(file: &str, field: &str, kit: &Kit, w_nm: i64, l_nm: i64) -> Result<(), DesignError> {
    let k = for_kit(kit.id);
    let rule = |r: Role| k.r(r).map_err(|e| err(file, field, e.to_string()));
    if k.has(Role::MimMaxSide) && w_nm.max(l_nm) > rule(Role::MimMaxSide)? {
        let id = k.role_id(Role::MimMaxSide).unwrap_or("-");
        return Err(err(file, format!("{field}.w"), format!("MIM unit side {} um is above the {} um of {id}; use m units", w_nm.max(l_nm) as f64 / 1e3, rule(Role::MimMaxSide)? as f64 / 1e3)));
    }
    if k.has(Role::MimMaxArea) && (w_nm as i128) * (l_nm as i128) > rule(Role::MimMaxArea)? as i128 {
        let id = k.role_id(Role::MimMaxArea).unwrap_or("-");
        return Err(err(file, format!("{field}.w"), format!("MIM unit area {} um^2 is above the {} um^2 of {id}; use m units", (w_nm as f64 / 1e3) * (l_nm as f64 / 1e3), rule(Role::MimMaxArea)? as f64 / 1e6)));
    }
    Ok(())
}

/// Polarity of a device at its place: an n-channel body, a resistor body and a substrate PNP's collector are the
/// p-substrate (`vss`); a p-channel body is an n-well, never the substrate. None when the kind fits.
fn polarity(kind: DevKind, nets: &[&str]) -> Option<String> {
    let sub = |n: &str| n == SUBSTRATE_NET;
    if kind.is_mos() {
        let body = nets[3];
        return match (kind.is_pmos(), sub(body)) {
            (true, true) => Some(format!("a p-channel device needs an n-well body, this place has its body on the substrate `{body}` (an n-channel place)")),
            (false, false) => Some(format!("an n-channel device's body is the substrate, this place has its body on `{body}` (a p-channel place)")),
            _ => None,
        };
    }
    match kind {
        DevKind::ResPrec | DevKind::ResHigh if !sub(nets[2]) => Some(format!("a resistor's body is the substrate, this place has `{}` there (not a resistor place)", nets[2])),
        DevKind::Pnp if !sub(nets[0]) => Some(format!("a substrate PNP's collector is the substrate, this place has `{}` there (not a PNP place)", nets[0])),
        _ => None,
    }
}

/// Per-kit view of a design for the block builders.
pub struct Ctx<'a> {
    pub design: &'a Design,
    pub kit: KitId,
    sec: &'a KitSection,
    used: RefCell<BTreeSet<String>>,
    errors: RefCell<Vec<DesignError>>,
}

impl Ctx<'_> {
    fn field(&self, t: &str, role: &str) -> String {
        format!("{}.{t}.\"{role}\"", self.kit)
    }
    /// A device of role `role` (e.g. "ota.in") with the given nets; a missing or ill-fitting size is recorded as an error.
    pub fn dev(&self, role: &str, name: &str, nets: &[&str]) -> Device {
        self.used.borrow_mut().insert(format!("dev.{role}"));
        let d = match self.sec.dev.get(role) {
            Some(s) => s.clone(),
            None => {
                self.errors.borrow_mut().push(err(&self.design.file, self.field("dev", role), "missing device size"));
                DevSize { kind: DevKind::Nmos, w_nm: 1000, l_nm: 1000, nf: 1, m: 1 }
            }
        };
        if d.kind.terminals() != nets.len() {
            self.errors.borrow_mut().push(err(
                &self.design.file,
                self.field("dev", role),
                format!("kind {} does not fit this place in the circuit ({} terminals wanted)", d.kind.name(), nets.len()),
            ));
        } else if let Some(why) = polarity(d.kind, nets) {
            self.errors.borrow_mut().push(err(&self.design.file, self.field("dev", role), format!("kind {} does not fit this place in the circuit: {why}", d.kind.name())));
        }
        Device { name: name.into(), kind: d.kind, w_nm: d.w_nm, l_nm: d.l_nm, nf: d.nf, m: d.m, nets: nets.iter().map(|s| s.to_string()).collect() }
    }
    /// The kind a role was given (to choose the body net of a MOS, say).
    pub fn kind(&self, role: &str) -> Option<DevKind> {
        self.sec.dev.get(role).map(|d| d.kind)
    }
    pub fn param(&self, name: &str) -> f64 {
        self.used.borrow_mut().insert(format!("param.{name}"));
        match self.sec.param.get(name) {
            Some(v) => *v,
            None => {
                self.errors.borrow_mut().push(err(&self.design.file, format!("{}.param.{name}", self.kit), "missing parameter"));
                1.0
            }
        }
    }
    /// An integer parameter (a count of units, say) in `lo..=hi`.
    pub fn count(&self, name: &str, lo: u32, hi: u32) -> u32 {
        let v = self.param(name);
        if v.fract() != 0.0 || v < lo as f64 || v > hi as f64 {
            self.errors.borrow_mut().push(err(&self.design.file, format!("{}.param.{name}", self.kit), format!("must be an integer in {lo}..={hi}, got {v}")));
            return lo;
        }
        v as u32
    }
    /// The variant chosen for `name`, one of `allowed` (the first is the default when the design names none).
    pub fn variant(&self, name: &str, allowed: &[&str]) -> String {
        self.used.borrow_mut().insert(format!("variant.{name}"));
        match self.sec.variant.get(name) {
            None => allowed[0].to_string(),
            Some(v) if allowed.contains(&v.as_str()) => v.clone(),
            Some(v) => {
                self.errors.borrow_mut().push(err(&self.design.file, format!("{}.variant.{name}", self.kit), format!("`{v}` is not one of {allowed:?}")));
                allowed[0].to_string()
            }
        }
    }
    pub fn fail(&self, field: &str, reason: String) {
        self.errors.borrow_mut().push(err(&self.design.file, format!("{}.{field}", self.kit), reason));
    }
    /// An error whose cause is a kit-neutral field (`common.gains`) that this kit's circuit cannot build.
    pub fn fail_common(&self, field: &str, reason: String) {
        self.errors.borrow_mut().push(err(&self.design.file, field.to_string(), reason));
    }
    /// All errors met while building, plus every size or parameter that no builder used (a typo, most likely).
    pub fn finish(self) -> Result<(), DesignError> {
        let used = self.used.into_inner();
        let mut errors = self.errors.into_inner();
        for role in self.sec.dev.keys() {
            if !used.contains(&format!("dev.{role}")) {
                errors.push(err(&self.design.file, format!("{}.dev.\"{role}\"", self.kit), "not used by the circuit (misspelt role?)"));
            }
        }
        for p in self.sec.variant.keys() {
            if !used.contains(&format!("variant.{p}")) {
                errors.push(err(&self.design.file, format!("{}.variant.{p}", self.kit), "not used by the circuit (misspelt name?)"));
            }
        }
        for p in self.sec.param.keys() {
            if !used.contains(&format!("param.{p}")) {
                errors.push(err(&self.design.file, format!("{}.param.{p}", self.kit), "not used by the circuit (misspelt name?)"));
            }
        }
        match errors.into_iter().next() {
            Some(e) => Err(e),
            None => Ok(()),
        }
    }
}
