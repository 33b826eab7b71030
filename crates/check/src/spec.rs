//! The specification table (spec/*.toml) as typed rows.
use crate::results::Record;
use crate::Verdict;
use serde::{Deserialize, Serialize};

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(untagged)]
pub enum GainSel {
    One(f64),
    Word(String),
}

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Row {
    pub id: String,
    pub block: String,
    pub name: String,
    pub condition: String,
    pub unit: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub brief: String,
    pub paper: String,
    pub revised: String,
    pub bench: String,
    pub key: String,
    pub gain: Option<GainSel>,
    #[serde(default)]
    pub rsrc: f64,
    #[serde(default)]
    pub only_for: Vec<String>,
    #[serde(default)]
    pub only_nominal_supply_for: Vec<String>,
}

#[derive(Clone, Debug, Deserialize)]
pub struct Meta {
    pub version: u32,
    pub fixed_at: String,
    pub temperature_range_c: [f64; 2],
    pub supply_range_v: [f64; 2],
    pub sampling_rate_hz: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Spec {
    pub meta: Meta,
    #[serde(rename = "row")]
    pub rows: Vec<Row>,
}

impl Spec {
    pub fn load(path: &std::path::Path) -> Result<Spec, String> {
        let f = path.display();
        let text = std::fs::read_to_string(path).map_err(|e| format!("{f}: cannot read: {e}"))?;
        let s: Spec = toml::from_str(&text).map_err(|e| format!("{f}: {}", e.to_string().trim()))?;
        for r in &s.rows {
            if r.min.is_none() && r.max.is_none() {
                return Err(format!("{f}: row `{}`: field `min`/`max`: a row needs at least one limit", r.id));
            }
            if r.brief.trim().is_empty() {
                return Err(format!("{f}: row `{}`: field `brief`: the brief's figure must be printed beside the limit (write '-' if it gives none)", r.id));
            }
        }
        Ok(s)
    }
    pub fn nominal_vdd(&self) -> f64 {
        1.2
    }
    pub fn row(&self, id: &str) -> Option<&Row> {
        self.rows.iter().find(|r| r.id == id)
    }
}

/// One row of the lock file (tests/cases/spec-limits.lock): the whole row, every field, as one line of JSON.
pub fn lock_line(row: &Row) -> String {
    serde_json::to_string(row).expect("a row serialises")
}

/// Hold the table to its lock: every locked row present and unchanged in every field (limits, bench, key, gain,
/// source, scope), and every row of the table locked. Returns one problem per line, empty when they agree.
pub fn check_lock(spec: &Spec, lock_path: &str, lock: &str) -> Vec<String> {
    let mut problems = vec![];
    let mut seen = vec![];
    for (i, line) in lock.lines().enumerate() {
        let t = line.trim();
        if t.is_empty() || t.starts_with('#') {
            continue;
        }
        let at = format!("{lock_path}:{}", i + 1);
        let locked: serde_json::Value = match serde_json::from_str(t) {
            Ok(v) => v,
            Err(e) => {
                problems.push(format!("{at}: not a locked row: {e}"));
                continue;
            }
        };
        let Some(id) = locked.get("id").and_then(|x| x.as_str()) else {
            problems.push(format!("{at}: a locked row without `id`"));
            continue;
        };
        seen.push(id.to_string());
        let Some(row) = spec.row(id) else {
            problems.push(format!("row `{id}` ({at}) is gone from the table: no row of the brief is removed"));
            continue;
        };
        let now = serde_json::to_value(row).expect("a row serialises");
        let (Some(a), Some(b)) = (locked.as_object(), now.as_object()) else { continue };
        for k in a.keys().chain(b.keys().filter(|k| !a.contains_key(*k))) {
            let (was, is) = (a.get(k).unwrap_or(&serde_json::Value::Null), b.get(k).unwrap_or(&serde_json::Value::Null));
            if was != is {
                problems.push(format!("row `{id}`: field `{k}` is {is}, the lock ({at}) has {was}: a row changes only with its written reason and the lock"));
            }
        }
    }
    for r in &spec.rows {
        if !seen.contains(&r.id) {
            problems.push(format!("row `{}` is not in {lock_path}: a new row is added to the lock with it: {}", r.id, lock_line(r)));
        }
    }
    problems
}

impl Row {
    pub fn matches(&self, r: &Record) -> bool {
        if r.bench != self.bench || r.key != self.key || (r.rsrc - self.rsrc).abs() > 1e-9 {
            return false;
        }
        match &self.gain {
            Some(GainSel::One(g)) => (r.gain - g).abs() < 1e-9,
            _ => true,
        }
    }
    pub fn limit_text(&self) -> String {
        match (self.min, self.max) {
            (Some(a), Some(b)) => format!("{a} .. {b}"),
            (Some(a), None) => format!(">= {a}"),
            (None, Some(b)) => format!("<= {b}"),
            (None, None) => "-".into(),
        }
    }
    fn margin(&self, v: f64) -> f64 {
        let lo = self.min.map(|m| v - m).unwrap_or(f64::INFINITY);
        let hi = self.max.map(|m| m - v).unwrap_or(f64::INFINITY);
        lo.min(hi)
    }
    /// Judge one corner: over several records (one per gain for "all" rows) the worst one counts.
    pub fn judge(&self, corner: &str, recs: &[&Record]) -> Verdict {
        let mut v = Verdict {
            row: self.id.clone(),
            name: self.name.clone(),
            corner: corner.into(),
            value: None,
            unit: self.unit.clone(),
            limit: self.limit_text(),
            brief: self.brief.clone(),
            margin: None,
            pass: false,
            note: String::new(),
        };
        if recs.is_empty() {
            v.note = "not measured".into();
            return v;
        }
        if let Some(r) = recs.iter().find(|r| r.value.is_none()) {
            v.note = format!("bench gave no value (gain {})", r.gain);
            return v;
        }
        let worst = recs.iter().min_by(|a, b| self.margin(a.value.unwrap()).total_cmp(&self.margin(b.value.unwrap()))).unwrap();
        let val = worst.value.unwrap();
        v.value = Some(val);
        v.margin = Some(self.margin(val));
        v.pass = self.margin(val) >= 0.0;
        if recs.len() > 1 {
            v.note = format!("worst at gain {}", worst.gain);
        }
        v
    }
}

/// Kinds of a design as the table's `only_for` and `only_nominal_supply_for` name them: its preamp and its reference
/// joined by `+` (e.g. `rf+div`).
pub fn has_kind(kinds: &str, k: &str) -> bool {
    kinds.split('+').any(|x| x == k)
}

/// A row holds for a design when every kind its `only_for` names is one of the design's kinds (`["div"]`: both
/// preamps with the divider; `["rf", "div"]`: rf_div alone).
pub fn row_applies(row: &Row, kinds: &str) -> bool {
    row.only_for.iter().all(|k| has_kind(kinds, k))
}
