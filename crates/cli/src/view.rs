//! Which netlist the benches simulate: the schematic top the generator writes, or the top extracted from the layout
//! (`make pex`: Magic C extraction of the whole block, flat) in its place, under the schematic's name and pin order.
use crate::{run_dir, write_atomic, Args};
use ciliafront_circuits::Design;
use ciliafront_kits::KitId;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum View {
    Schematic,
    Pex,
}

impl View {
    pub fn parse(s: &str) -> Option<View> {
        match s {
            "schematic" | "sch" => Some(View::Schematic),
            "pex" => Some(View::Pex),
            _ => None,
        }
    }
    /// Suffix of the run folder: the two views' results live side by side (`rf_div`, `rf_div-pex`).
    pub fn suffix(self) -> &'static str {
        match self {
            View::Schematic => "",
            View::Pex => "-pex",
        }
    }
}

/// The extracted netlist `make pex` writes for a design's top.
pub fn extracted_path(a: &Args, kit: KitId, d: &Design) -> PathBuf {
    a.block.join(kit.name()).join(&d.name).join(format!("cf_top_{}.pex.spice", d.name))
}

/// Pins of `.subckt <name> ...` (continuation lines joined), or None.
fn subckt_pins(text: &str, name: &str) -> Option<Vec<String>> {
    let mut lines = text.lines().peekable();
    while let Some(l) = lines.next() {
        let f: Vec<&str> = l.split_whitespace().collect();
        if f.len() >= 2 && f[0].eq_ignore_ascii_case(".subckt") && f[1] == name {
            let mut pins: Vec<String> = f[2..].iter().map(|s| s.to_string()).collect();
            while let Some(c) = lines.peek().and_then(|n| n.strip_prefix('+')) {
                pins.extend(c.split_whitespace().map(|s| s.to_string()));
                lines.next();
            }
            return Some(pins.into_iter().filter(|p| !p.contains('=')).collect());
        }
    }
    None
}

/// The netlist the benches include for this view. Schematic: the generator's. Pex: the extracted top with its
/// `.subckt` line rewritten to the schematic top's pin order (the benches instantiate by position), written beside
/// the run; the device cards stay as Magic wrote them (the kit's subcircuits, so corners and mismatch apply).
pub fn netlist(a: &Args, kit: KitId, d: &Design, schematic: &Path) -> Result<PathBuf, String> {
    if a.view == View::Schematic {
        return Ok(schematic.to_path_buf());
    }
    let top = format!("cf_top_{}", d.name);
    let ext = extracted_path(a, kit, d);
    let text = std::fs::read_to_string(&ext).map_err(|e| format!("{}: {e} (run `make pex` first)", ext.display()))?;
    let sch = std::fs::read_to_string(schematic).map_err(|e| format!("{}: {e}", schematic.display()))?;
    let want = subckt_pins(&sch, &top).ok_or_else(|| format!("{}: no `.subckt {top}`", schematic.display()))?;
    let have = subckt_pins(&text, &top).ok_or_else(|| format!("{}: no `.subckt {top}`", ext.display()))?;
    let (mut w, mut h) = (want.clone(), have.clone());
    w.sort();
    h.sort();
    if w != h {
        return Err(format!("{}: `.subckt {top}` pins {have:?} are not the schematic's {want:?} ({})", ext.display(), schematic.display()));
    }
    let ndev = text.lines().filter(|l| l.starts_with('X') || l.starts_with('x')).count();
    if ndev == 0 {
        return Err(format!("{}: no device cards", ext.display()));
    }
    let caps = Caps::read(&text, &want, &ext)?;
    let (nfloat, nread) = (caps.floating.len(), caps.read);
    let mut out = format!("* {top} extracted from the layout ({}), pins in the schematic's order; do not edit\n", ext.display());
    out += &format!("* {nread} parasitic capacitors read; {nfloat} floating conductors (only capacitors on them) eliminated exactly (star-mesh)\n");
    let mut lines = text.lines().peekable();
    while let Some(l) = lines.next() {
        let f: Vec<&str> = l.split_whitespace().collect();
        if f.len() >= 2 && f[0].eq_ignore_ascii_case(".subckt") && f[1] == top {
            while lines.peek().is_some_and(|n| n.starts_with('+')) {
                lines.next();
            }
            out += &format!(".subckt {top} {}\n", want.join(" "));
        } else if l.starts_with(['C', 'c']) {
            // the capacitors are written below, after the floating conductors are taken out
        } else if f.first().is_some_and(|t| t.eq_ignore_ascii_case(".ends")) {
            out += &caps.reduced().cards();
            out += l;
            out.push('\n');
        } else {
            out += l;
            out.push('\n');
        }
    }
    let p = run_dir(a, kit, d).join(format!("{}.pex.spice", d.name));
    write_atomic(&p, &out)?;
    Ok(p)
}

/// The parasitic capacitors of a flat extraction, summed per node pair (femtofarads).
struct Caps {
    pairs: BTreeMap<(String, String), f64>,
    /// Nets that touch no device and no pin, only capacitors: dummy poly, unused plates. They make the DC matrix
    /// singular (ngspice then falls into gmin stepping for minutes), and they carry no current.
    floating: BTreeSet<String>,
    read: usize,
}

impl Caps {
    fn read(text: &str, pins: &[String], src: &Path) -> Result<Caps, String> {
        let mut pairs: BTreeMap<(String, String), f64> = BTreeMap::new();
        let mut wired: BTreeSet<String> = pins.iter().cloned().collect();
        let mut read = 0;
        for (i, l) in text.lines().enumerate() {
            let f: Vec<&str> = l.split('$').next().unwrap_or("").split_whitespace().collect();
            match f.first().and_then(|t| t.chars().next()).map(|c| c.to_ascii_uppercase()) {
                Some('C') => {
                    if f.len() != 4 {
                        return Err(format!("{}:{}: capacitor card `{l}`: want `Cname a b value`", src.display(), i + 1));
                    }
                    let v = spice_value(f[3]).ok_or_else(|| format!("{}:{}: capacitor value `{}` is not a number", src.display(), i + 1, f[3]))?;
                    read += 1;
                    if f[1] != f[2] && v > 0.0 {
                        *pairs.entry(key(f[1], f[2])).or_default() += v * 1e15;
                    }
                }
                // device (and resistor) terminals: every positional field but a subcircuit's name
                Some('X') => wired.extend(f[1..].iter().take_while(|t| !t.contains('=')).collect::<Vec<_>>().split_last().map(|x| x.1).unwrap_or(&[]).iter().map(|s| s.to_string())),
                Some('R') | Some('M') | Some('D') | Some('Q') => wired.extend(f.iter().skip(1).take(2).map(|s| s.to_string())),
                _ => {}
            }
        }
        let floating = pairs.keys().flat_map(|(a, b)| [a, b]).filter(|n| !wired.contains(*n)).cloned().collect();
        Ok(Caps { pairs, floating, read })
    }
    /// Take out every floating conductor: a node held by capacitors alone is eliminated exactly (star-mesh:
    /// C_ij += C_i C_j / sum C), so the couplings it carries between its neighbours stay.
    fn reduced(&self) -> Caps {
        let mut adj: BTreeMap<String, BTreeMap<String, f64>> = BTreeMap::new();
        for ((a, b), c) in &self.pairs {
            *adj.entry(a.clone()).or_default().entry(b.clone()).or_default() += c;
            *adj.entry(b.clone()).or_default().entry(a.clone()).or_default() += c;
        }
        for n in &self.floating {
            let nb = adj.remove(n).unwrap_or_default();
            let sum: f64 = nb.values().sum();
            for m in nb.keys() {
                if let Some(x) = adj.get_mut(m) {
                    x.remove(n);
                }
            }
            let v: Vec<(&String, &f64)> = nb.iter().collect();
            for i in 0..v.len() {
                for j in i + 1..v.len() {
                    let c = v[i].1 * v[j].1 / sum;
                    *adj.entry(v[i].0.clone()).or_default().entry(v[j].0.clone()).or_default() += c;
                    *adj.entry(v[j].0.clone()).or_default().entry(v[i].0.clone()).or_default() += c;
                }
            }
        }
        let mut pairs = BTreeMap::new();
        for (a, nb) in &adj {
            for (b, c) in nb {
                if a < b {
                    pairs.insert((a.clone(), b.clone()), *c);
                }
            }
        }
        Caps { pairs, floating: BTreeSet::new(), read: self.read }
    }
    fn cards(&self) -> String {
        let mut s = String::new();
        for (k, ((a, b), c)) in self.pairs.iter().enumerate() {
            s += &format!("Cpex{k} {a} {b} {c:.6}f\n");
        }
        s
    }
}

fn key(a: &str, b: &str) -> (String, String) {
    if a < b { (a.into(), b.into()) } else { (b.into(), a.into()) }
}

/// A SPICE number with an optional scale suffix (`0.23f`, `1.5p`, `0`).
fn spice_value(t: &str) -> Option<f64> {
    let t = t.to_ascii_lowercase();
    let (num, mult) = [("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("k", 1e3), ("a", 1e-18)]
        .iter()
        .find_map(|(s, m)| t.strip_suffix(s).map(|n| (n.to_string(), *m)))
        .unwrap_or((t.clone(), 1.0));
    num.parse::<f64>().ok().map(|v| v * mult)
}

/// The power-up enables as the view names them. The extracted netlist is flat and names only the nets the layout
/// labels: an enable below the top instance (`xpre.en`) is found under Magic's flat name (`xpre/en`) if labelled,
/// a top-level `en` under its own; one without a label cannot be watched and is left out (said on stderr).
pub fn enables(a: &Args, netlist: &Path, enables: Vec<String>) -> Result<Vec<String>, String> {
    if a.view == View::Schematic {
        return Ok(enables);
    }
    let text = std::fs::read_to_string(netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
    let nodes: std::collections::BTreeSet<&str> = text.lines().filter(|l| l.starts_with(['X', 'x', 'C', 'c', 'R', 'r'])).flat_map(|l| l.split_whitespace().skip(1)).collect();
    let mut out = vec![];
    for e in enables {
        let flat = e.replace('.', "/");
        if nodes.contains(flat.as_str()) {
            out.push(flat);
        } else {
            eprintln!("note: power-up enable `{e}` has no label in the extracted netlist {}: the start-up figure watches the outputs only", netlist.display());
        }
    }
    Ok(out)
}

/// The design as the known-fails list names it in this view (`rf_div`, `rf_div-pex`).
pub fn listed(a: &Args, d: &Design) -> Design {
    Design { name: format!("{}{}", d.name, a.view.suffix()), ..d.clone() }
}

/// Post-layout view: the schematic's results of the same forms (`<out>/<kit>/<design>/results.json`) beside these,
/// row by row and corner by corner; prints the comparison and returns its datasheet section (empty for the schematic).
pub fn postlayout(a: &Args, kit: KitId, d: &Design, spec: &ciliafront_check::Spec, pex: &[ciliafront_check::Record], reference: &str, corners: &[(String, f64, f64)]) -> Result<String, String> {
    if a.view == View::Schematic {
        return Ok(String::new());
    }
    let sch_args = Args { view: View::Schematic, ..a.clone() };
    let rp = run_dir(&sch_args, kit, d).join("results.json");
    let text = std::fs::read_to_string(&rp).map_err(|e| format!("{}: {e} (the schematic's benches must run first, same forms)", rp.display()))?;
    let sch: Vec<ciliafront_check::Record> = serde_json::from_str(&text).map_err(|e| format!("{}: {e}", rp.display()))?;
    let cs = ciliafront_check::postlayout::compare(spec, &sch, pex, reference, corners);
    print!("{}", ciliafront_check::postlayout::text_table(&format!("{kit} {}", d.name), &cs));
    write_atomic(&run_dir(a, kit, d).join("postlayout.json"), &serde_json::to_string_pretty(&cs).unwrap())?;
    Ok(format!("
### Post-layout: schematic vs extracted view

Extracted view: `{}` (Magic C extraction of the whole top, flat, `make pex`); schematic figures from `{}`.

{}", extracted_path(a, kit, d).display(), rp.display(), ciliafront_check::postlayout::md_table(&cs)))
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn pins_with_continuation() {
        let t = "* x\n.subckt top a b\n+ c d\nX1 a b c d nfet\n.ends\n";
        assert_eq!(subckt_pins(t, "top").unwrap(), vec!["a", "b", "c", "d"]);
        assert!(subckt_pins(t, "other").is_none());
    }
    /// A floating node between a and b (1 fF each side) becomes 0.5 fF from a to b; its 2 fF to vss splits in
    /// proportion; the device's nodes stay; a zero capacitor is dropped.
    #[test]
    fn floating_node_eliminated_exactly() {
        let t = ".subckt top a b vss\nX1 a b vss vss nfet w=1 l=1\nC1 a fl 1f\nC2 fl b 1f\nC3 fl vss 2f $ **FLOATING\nC4 a b 0\n.ends\n";
        let pins: Vec<String> = ["a", "b", "vss"].iter().map(|s| s.to_string()).collect();
        let c = Caps::read(t, &pins, Path::new("t")).unwrap();
        assert_eq!(c.floating.iter().collect::<Vec<_>>(), vec!["fl"]);
        let r = c.reduced();
        assert!((r.pairs[&key("a", "b")] - 0.25).abs() < 1e-12);
        assert!((r.pairs[&key("a", "vss")] - 0.5).abs() < 1e-12);
        assert!((r.pairs[&key("b", "vss")] - 0.5).abs() < 1e-12);
        assert_eq!(r.pairs.len(), 3);
        assert_eq!(spice_value("1.5p"), Some(1.5e-12));
    }
}
