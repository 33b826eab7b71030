//! A cell's LEF held against its GDS. A placer puts the macro's box where the LEF says and a router connects where
//! the LEF puts the pins, so: the MACRO is the cell; SIZE is the GDS outline and ORIGIN puts the macro's lower-left on
//! the outline's (LEF geometry is in the GDS cell's own frame: the GDS origin sits at the macro's origin, as Magic
//! writes and reads it); every LEF pin rectangle lies on the GDS pin label of the same name on the same metal, inside
//! the GDS pin shape under that label; every GDS pin label lies in a LEF rectangle of its pin on its metal.
//! The LEF comes from our own reader (crates/layout/src/lef_read.rs), the GDS side from gds_pins.rs.

use crate::cell::Rect;
use crate::gds_pins::GdsAbstract;
use crate::lef_read::{LefMacro, LefRect};
use ciliafront_kits::rules::{KitRules, LayerKey};

/// One compared item: what the LEF says, what the GDS says, and every reason they disagree (none: they agree).
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub item: String,
    pub lef: String,
    pub gds: String,
    pub fails: Vec<String>,
}

/// The comparison of one cell.
#[derive(Debug, Clone)]
pub struct Report {
    pub rows: Vec<Row>,
    /// Names of the pins (either side) that disagree, in report order.
    pub bad_pins: Vec<String>,
    pub pins: usize,
}

impl Report {
    pub fn agrees(&self) -> bool {
        self.rows.iter().all(|r| r.fails.is_empty())
    }
    /// The rows, one a line, `OK` or `FAIL: reasons`.
    pub fn lines(&self) -> Vec<String> {
        self.rows
            .iter()
            .map(|r| {
                let v = if r.fails.is_empty() { "OK".to_string() } else { format!("FAIL: {}", r.fails.join("; ")) };
                format!("{:<12} LEF {} | GDS {} | {v}", r.item, r.lef, r.gds)
            })
            .collect()
    }
    /// One line: how many pins agree and which items do not.
    pub fn summary(&self) -> String {
        let bad_items: Vec<&str> = self.rows.iter().filter(|r| !r.fails.is_empty() && !r.item.starts_with("PIN ")).map(|r| r.item.as_str()).collect();
        let mut s = format!("{}/{} pins agree", self.pins - self.bad_pins.len(), self.pins);
        if !self.bad_pins.is_empty() {
            s.push_str(&format!("; pins that disagree: {}", self.bad_pins.join(", ")));
        }
        if !bad_items.is_empty() {
            s.push_str(&format!("; disagree: {}", bad_items.join(", ")));
        } else {
            s.push_str("; MACRO, SIZE and ORIGIN agree with the outline");
        }
        s
    }
}

/// Micron text of a database-unit value.
struct Um {
    per_um: f64,
    places: usize,
}

impl Um {
    fn new(per_um: f64) -> Um {
        Um { per_um, places: per_um.log10().ceil().max(0.0) as usize }
    }
    fn v(&self, d: i64) -> String {
        format!("{:.*}", self.places, d as f64 / self.per_um)
    }
    fn pt(&self, x: i64, y: i64) -> String {
        format!("({} {})", self.v(x), self.v(y))
    }
    fn rect(&self, r: &Rect) -> String {
        format!("({} {} {} {})", self.v(r.x0), self.v(r.y0), self.v(r.x1), self.v(r.y1))
    }
    /// A LEF micron value in database units; a value between grid points cannot coincide with GDS geometry.
    fn dbu(&self, v: f64, what: &str) -> Result<i64, String> {
        let x = v * self.per_um;
        let r = x.round();
        if (x - r).abs() > 1e-3 {
            return Err(format!("{what} {v} um is not on the GDS database grid ({} um)", 1.0 / self.per_um));
        }
        Ok(r as i64)
    }
}

fn in_rect(r: &Rect, x: i64, y: i64) -> bool {
    r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1
}

/// Point in a closed polygon (its edges count as inside).
fn in_polygon(p: &[(i64, i64)], x: i64, y: i64) -> bool {
    let n = p.len();
    let mut inside = false;
    for i in 0..n {
        let (a, b) = (p[i], p[(i + 1) % n]);
        // on the edge
        let cross = (b.0 - a.0) as i128 * (y - a.1) as i128 - (b.1 - a.1) as i128 * (x - a.0) as i128;
        if cross == 0 && a.0.min(b.0) <= x && x <= a.0.max(b.0) && a.1.min(b.1) <= y && y <= a.1.max(b.1) {
            return true;
        }
        if (a.1 > y) != (b.1 > y) {
            let xi = a.0 as f64 + (y - a.1) as f64 * (b.0 - a.0) as f64 / (b.1 - a.1) as f64;
            if (x as f64) < xi {
                inside = !inside;
            }
        }
    }
    inside
}

/// A rectangle inside a closed rectilinear polygon: its corners inside and no polygon edge through its interior.
/// None if the polygon has a slanted edge (not compared).
fn rect_in_polygon(r: &Rect, p: &[(i64, i64)]) -> Option<bool> {
    let n = p.len();
    let mut ok = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1)].iter().all(|&(x, y)| in_polygon(p, x, y));
    for i in 0..n {
        let (a, b) = (p[i], p[(i + 1) % n]);
        if a.0 == b.0 {
            ok &= !(r.x0 < a.0 && a.0 < r.x1 && a.1.max(b.1) > r.y0 && a.1.min(b.1) < r.y1);
        } else if a.1 == b.1 {
            ok &= !(r.y0 < a.1 && a.1 < r.y1 && a.0.max(b.0) > r.x0 && a.0.min(b.0) < r.x1);
        } else {
            return None;
        }
    }
    Some(ok)
}

/// Compare the LEF macros read from a file with the GDS abstract of `cell`. Err: the pair cannot be compared (a
/// LEF construct this check does not model), with the reason.
pub fn compare(k: &KitRules, g: &GdsAbstract, macros: &[LefMacro], cell: &str) -> Result<Report, String> {
    let um = Um::new(g.dbu_per_um);
    let mut rows = vec![];
    let found: Vec<&LefMacro> = macros.iter().filter(|m| m.name == cell).collect();
    let gds_pins: Vec<&str> = g.labels.iter().map(|l| l.name.as_str()).collect();
    let m = match found.as_slice() {
        [m] => {
            rows.push(Row { item: "MACRO".into(), lef: format!("{} (line {})", m.name, m.line), gds: format!("cell {cell}"), fails: vec![] });
            *m
        }
        [] => {
            let names: Vec<&str> = macros.iter().map(|m| m.name.as_str()).collect();
            let fail = format!("no MACRO {cell} in the LEF (it holds: {})", if names.is_empty() { "none".into() } else { names.join(", ") });
            rows.push(Row { item: "MACRO".into(), lef: names.join(", "), gds: format!("cell {cell}"), fails: vec![fail] });
            let mut bad: Vec<String> = vec![];
            for p in &gds_pins {
                if !bad.iter().any(|b| b == p) {
                    bad.push(p.to_string());
                }
            }
            return Ok(Report { pins: bad.len(), bad_pins: bad, rows });
        }
        more => {
            let lines: Vec<String> = more.iter().map(|m| m.line.to_string()).collect();
            rows.push(Row { item: "MACRO".into(), lef: cell.into(), gds: format!("cell {cell}"), fails: vec![format!("MACRO {cell} defined {} times (lines {})", more.len(), lines.join(", "))] });
            more[0]
        }
    };
    if let Some(f) = &m.foreign {
        if f.offset.is_some_and(|o| o != (0.0, 0.0)) || f.orient.as_deref().is_some_and(|o| o != "N") {
            return Err(format!("FOREIGN {} with offset {:?} and orientation {:?}: this check compares only FOREIGN at 0 0 N", f.name, f.offset, f.orient));
        }
        let fails = if f.name == cell { vec![] } else { vec![format!("FOREIGN names cell {}, not {cell}", f.name)] };
        rows.push(Row { item: "FOREIGN".into(), lef: f.name.clone(), gds: format!("cell {cell}"), fails });
    }
    // the outline and the GDS's own geometry
    let o = &g.outline;
    let mut fails = vec![];
    if o.min_inset(&g.extent) < 0 {
        fails.push(format!("the cell's geometry {} reaches beyond its outline", um.rect(&g.extent)));
    }
    rows.push(Row { item: "OUTLINE".into(), lef: "-".into(), gds: format!("{} {}", g.outline_from, um.rect(o)), fails });
    // SIZE against the outline's width and height
    let mut fails = vec![];
    let lef_size = match m.size {
        None => {
            fails.push("the macro has no SIZE".into());
            "none".to_string()
        }
        Some((w, h)) => {
            match (um.dbu(w, "SIZE width"), um.dbu(h, "SIZE height")) {
                (Ok(wd), Ok(hd)) => {
                    if wd != o.w() {
                        fails.push(format!("width {} is not the outline's {}", um.v(wd), um.v(o.w())));
                    }
                    if hd != o.h() {
                        fails.push(format!("height {} is not the outline's {}", um.v(hd), um.v(o.h())));
                    }
                }
                (a, b) => fails.extend([a.err(), b.err()].into_iter().flatten()),
            }
            format!("{w:.p$} BY {h:.p$}", p = um.places)
        }
    };
    rows.push(Row { item: "SIZE".into(), lef: lef_size, gds: format!("{} x {}", um.v(o.w()), um.v(o.h())), fails });
    // ORIGIN: the macro's lower-left lies at -ORIGIN in the GDS frame, and must be the outline's
    let (ox, oy) = m.origin.unwrap_or((0.0, 0.0));
    let mut fails = vec![];
    match (um.dbu(ox, "ORIGIN x"), um.dbu(oy, "ORIGIN y")) {
        (Ok(x), Ok(y)) => {
            if (-x, -y) != (o.x0, o.y0) {
                fails.push(format!("puts the macro's lower-left at {} of the GDS, the outline's is at {}", um.pt(-x, -y), um.pt(o.x0, o.y0)));
            }
        }
        (a, b) => fails.extend([a.err(), b.err()].into_iter().flatten()),
    }
    let lef_origin = format!("{ox:.p$} {oy:.p$}{}", if m.origin.is_none() { " (none written: 0 0)" } else { "" }, p = um.places);
    rows.push(Row { item: "ORIGIN".into(), lef: lef_origin, gds: format!("lower-left {}", um.pt(o.x0, o.y0)), fails });
    // pins, in the LEF's order, then labels the LEF lacks
    let mut names: Vec<String> = vec![];
    for n in m.pins.iter().map(|p| &p.name).chain(g.labels.iter().map(|l| &l.name)) {
        if !names.contains(n) {
            names.push(n.clone());
        }
    }
    let mut bad_pins = vec![];
    for name in &names {
        let row = pin_row(k, g, m, name, &um)?;
        if !row.fails.is_empty() {
            bad_pins.push(name.clone());
        }
        rows.push(row);
    }
    Ok(Report { pins: names.len(), bad_pins, rows })
}

fn pin_row(k: &KitRules, g: &GdsAbstract, m: &LefMacro, name: &str, um: &Um) -> Result<Row, String> {
    let lname = |key: LayerKey| k.layer(key).map_or("?", |l| l.name);
    let pins: Vec<_> = m.pins.iter().filter(|p| p.name == name).collect();
    let labels: Vec<_> = g.labels.iter().filter(|l| l.name == name).collect();
    let mut fails = vec![];
    if pins.len() > 1 {
        let lines: Vec<String> = pins.iter().map(|p| p.line.to_string()).collect();
        fails.push(format!("PIN {name} written {} times (lines {})", pins.len(), lines.join(", ")));
    }
    for p in &pins {
        if let Some((kw, line)) = p.other.first() {
            return Err(format!("PIN {name}: {kw} at line {line} is port geometry this check does not compare (RECT only)"));
        }
    }
    let rects: Vec<&LefRect> = pins.iter().flat_map(|p| p.rects.iter()).collect();
    let lef = if pins.is_empty() {
        "none".to_string()
    } else if rects.is_empty() {
        "no RECT".to_string()
    } else {
        rects.iter().map(|r| format!("{} ({:.p$} {:.p$} {:.p$} {:.p$})", r.layer, r.rect[0], r.rect[1], r.rect[2], r.rect[3], p = um.places)).collect::<Vec<_>>().join(", ")
    };
    let gds = if labels.is_empty() {
        "none".to_string()
    } else {
        labels.iter().map(|l| format!("{} label {}", lname(l.layer), um.pt(l.x, l.y))).collect::<Vec<_>>().join(", ")
    };
    if pins.is_empty() {
        fails.push(format!("the GDS pin label {name} has no LEF pin"));
    } else if rects.is_empty() {
        fails.push(format!("PIN {name} has no RECT"));
    }
    if labels.is_empty() && !pins.is_empty() {
        let mut f = format!("no GDS pin label {name}");
        if let Some(t) = g.net_texts.iter().find(|t| t.name == name) {
            f.push_str(&format!(" (a text {name} on {}'s label purpose names a net, not a port)", lname(t.layer)));
        }
        fails.push(f);
    }
    // each LEF rectangle in the GDS frame, on a kit layer
    let mut placed: Vec<(Option<LayerKey>, Rect, &LefRect)> = vec![];
    for r in &rects {
        let key = k.layers.iter().find(|l| l.name == r.layer).map(|l| l.key);
        if key.is_none() {
            fails.push(format!("LEF layer {} (line {}) is not a layer of {}", r.layer, r.line, k.source));
        }
        let c: Result<Vec<i64>, String> = r.rect.iter().map(|&v| um.dbu(v, &format!("RECT at line {}:", r.line))).collect();
        match c {
            Ok(c) => placed.push((key, Rect::new(c[0], c[1], c[2], c[3]), r)),
            Err(e) => fails.push(e),
        }
    }
    for (key, rect, r) in &placed {
        let Some(key) = key else { continue };
        let on: Vec<_> = labels.iter().filter(|l| l.layer == *key && in_rect(rect, l.x, l.y)).collect();
        if on.is_empty() {
            // say what the rectangle does hold: the label on another metal, another pin's label, or nothing
            let mut what = vec![];
            for l in g.labels.iter().filter(|l| in_rect(rect, l.x, l.y)) {
                if l.name == name {
                    what.push(format!("the {name} label there is on {}", lname(l.layer)));
                } else if l.layer == *key {
                    what.push(format!("it holds the {} label", l.name));
                }
            }
            if what.is_empty() {
                what.push("no pin label lies in it".into());
            }
            fails.push(format!("LEF {} rect {} (line {}) is not on the {name} label: {}", r.layer, um.rect(rect), r.line, what.join(", ")));
            continue;
        }
        // inside the pin shape under the label: where extraction and the router meet the same metal
        let mut inside = false;
        for (_, poly) in g.pin_shapes.iter().filter(|(pk, _)| pk == key) {
            if !on.iter().any(|l| in_polygon(poly, l.x, l.y)) {
                continue;
            }
            match rect_in_polygon(rect, poly) {
                Some(v) => inside |= v,
                None => return Err(format!("the GDS pin shape under label {name} on {} is not rectilinear: not compared", r.layer)),
            }
        }
        if !inside {
            fails.push(format!("LEF {} rect {} (line {}) reaches beyond the GDS pin shape under the {name} label", r.layer, um.rect(rect), r.line));
        }
    }
    for l in &labels {
        let covered = placed.iter().any(|(key, rect, _)| *key == Some(l.layer) && in_rect(rect, l.x, l.y));
        if !covered && !pins.is_empty() {
            fails.push(format!("the GDS {name} label at {} on {} lies in no LEF rect of PIN {name} on {}", um.pt(l.x, l.y), lname(l.layer), lname(l.layer)));
        }
    }
    Ok(Row { item: format!("PIN {name}"), lef, gds, fails })
}
