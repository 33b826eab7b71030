//! Parameter sets (designs/*.toml): parsed into typed values and validated, every error naming file, field and reason.
use crate::netlist::Device;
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
        write!(f, "{}: field `{}`: {}", self.file, self.field, self.reason)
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
    pub r1_ohm: f64,
    pub gains: Vec<f64>,
    pub kits: BTreeMap<&'static str, KitSection>,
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
        let r1_ohm = num(c.get("r1_ohm")).ok_or_else(|| err(file, "common.r1_ohm", "missing or not a number"))?;
        if !(r1_ohm > 0.0) {
            return Err(err(file, "common.r1_ohm", format!("must be positive, got {r1_ohm}")));
        }
        let gains: Vec<f64> = c
            .get("gains")
            .and_then(|x| x.as_array())
            .ok_or_else(|| err(file, "common.gains", "missing or not an array"))?
            .iter()
            .map(|g| num(Some(g)))
            .collect::<Option<_>>()
            .ok_or_else(|| err(file, "common.gains", "every gain must be a number"))?;
        if gains.len() != 4 || gains.iter().any(|g| *g <= 1.0) {
            return Err(err(file, "common.gains", "four gains, each above 1, one per select line g0..g3"));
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

/// um (float, as a designer writes it) to nm, on the kit grid or an error.
fn um_to_nm(file: &str, field: &str, kit: &Kit, um: f64) -> Result<i64, DesignError> {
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
    let int = |k: &str| -> Result<u32, DesignError> {
        match t.get(k) {
            None => Ok(1),
            Some(toml::Value::Integer(i)) if *i >= 1 && *i <= 10_000 => Ok(*i as u32),
            Some(x) => Err(err(file, format!("{field}.{k}"), format!("must be an integer 1..10000, got {x}"))),
        }
    };
    let (nf, m) = (int("nf")?, int("m")?);
    let (w_nm, l_nm) = if kind == DevKind::Pnp {
        (0, 0)
    } else {
        let w = num(t.get("w")).ok_or_else(|| err(file, format!("{field}.w"), "missing or not a number (um)"))?;
        let l = num(t.get("l")).ok_or_else(|| err(file, format!("{field}.l"), "missing or not a number (um)"))?;
        let (w_nm, l_nm) = (um_to_nm(file, &format!("{field}.w"), kit, w)?, um_to_nm(file, &format!("{field}.l"), kit, l)?);
        if w_nm < model.min_w_nm {
            return Err(err(file, format!("{field}.w"), format!("{w} um is below the {} minimum {} um", model.subckt, model.min_w_nm as f64 / 1000.0)));
        }
        if l_nm < model.min_l_nm {
            return Err(err(file, format!("{field}.l"), format!("{l} um is below the {} minimum {} um", model.subckt, model.min_l_nm as f64 / 1000.0)));
        }
        (w_nm, l_nm)
    };
    if nf > 1 && !kind.is_mos() {
        return Err(err(file, format!("{field}.nf"), "fingers apply to MOS only; use m"));
    }
    Ok(DevSize { kind, w_nm, l_nm, nf, m })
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
