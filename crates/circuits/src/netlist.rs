//! Typed circuit values (devices as kind, W, L, fingers, multiplier, nets) and the SPICE writer.
use ciliafront_kits::{DevKind, DiodeCard, Kit};
use std::fmt::Write;

/// One primitive device of the kit, sizes in integer nm.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub kind: DevKind,
    pub w_nm: i64,
    pub l_nm: i64,
    pub nf: u32,
    pub m: u32,
    /// MOS: d g s b; resistor: a b body; MIM: top bottom; PNP: c b e.
    pub nets: Vec<String>,
}

/// An instance of another subcircuit of ours.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub nets: Vec<String>,
}

/// Matching intent of a group of devices: the layout draws a pair interdigitated or common-centroid, keeps a mirror's
/// devices side by side in one orientation, and a unit string's segments in one row in order.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Match {
    Pair,
    Mirror,
    String,
    /// The two halves of a differential path: the first half of `devices` is one side, the second half the other,
    /// device by device; the layout draws the second as the mirror image of the first about the block's axis.
    Halves,
    /// Switching parts (inverters, power-up logic): the layout puts them at the cell's far edge behind a guard ring.
    Switching,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub kind: Match,
    pub devices: Vec<String>,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub pins: Vec<String>,
    pub devices: Vec<Device>,
    pub instances: Vec<Instance>,
    /// Matched groups (part of the description, read by the layout; the netlist does not change).
    pub groups: Vec<Group>,
}

impl Subckt {
    pub fn new(name: &str, pins: &[&str]) -> Subckt {
        Subckt { name: name.into(), pins: pins.iter().map(|s| s.to_string()).collect(), ..Default::default() }
    }
    pub fn inst(&mut self, name: &str, cell: &Subckt, nets: &[&str]) {
        assert_eq!(cell.pins.len(), nets.len(), "instance {name} of {} has the wrong pin count", cell.name);
        self.instances.push(Instance { name: name.into(), cell: cell.name.clone(), nets: nets.iter().map(|s| s.to_string()).collect() });
    }
    /// Mark devices (by name) as a matched group.
    pub fn group(&mut self, kind: Match, devices: &[&str]) {
        self.groups.push(Group { kind, devices: devices.iter().map(|s| s.to_string()).collect() });
    }
    /// Mark the devices added in `a` and in `b` (index ranges) as the two mirrored halves of a differential path.
    pub fn halves(&mut self, a: std::ops::Range<usize>, b: std::ops::Range<usize>) {
        let mut devices: Vec<String> = self.devices[a].iter().map(|d| d.name.clone()).collect();
        devices.extend(self.devices[b].iter().map(|d| d.name.clone()));
        self.groups.push(Group { kind: Match::Halves, devices });
    }
    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.iter().find(|d| d.name == name)
    }

    /// The resistance (kit model, typical, 27 C) of the resistor chain that starts at net `from`: on through every
    /// node that joins exactly two resistor ends and nothing else (with `through_gates`, MOS gates may hang there too:
    /// they carry no current), to the first node where anything else meets; with the chain's end net and its number
    /// of resistors. None unless exactly one resistor touches `from`. The rf preamp's R1 is the chain from `in` to
    /// the amplifier's gate (its summing node); the CFIA's input bias string runs past the CMFB's gate to `vref`.
    pub fn chain_ohm(&self, kit: &Kit, from: &str, through_gates: bool) -> Option<(f64, String, usize)> {
        let is_res = |d: &Device| matches!(d.kind, DevKind::ResPrec | DevKind::ResHigh);
        let ends = |net: &str| -> Vec<usize> { self.devices.iter().enumerate().filter(|(_, d)| is_res(d) && d.nets[..2].iter().any(|n| n == net)).map(|(i, _)| i).collect() };
        // a terminal that can carry current: anything but a resistor's two ends, its body and a MOS gate
        let other = |net: &str| {
            self.instances.iter().any(|i| i.nets.iter().any(|n| n == net))
                || self.pins.iter().any(|p| p == net)
                || self.devices.iter().any(|d| {
                    d.nets.iter().enumerate().any(|(k, n)| n == net && !(is_res(d) && k < 2) && !(through_gates && d.kind.is_mos() && k == 1) && !(is_res(d) && k == 2))
                })
        };
        let first = ends(from);
        if first.len() != 1 {
            return None;
        }
        let (mut at, mut net, mut ohm, mut seen) = (first[0], from.to_string(), 0.0, vec![]);
        loop {
            let d = &self.devices[at];
            seen.push(at);
            ohm += kit.res_ohm(d.kind, d.w_nm, d.l_nm)? / d.m as f64;
            net = if d.nets[0] == net { d.nets[1].clone() } else { d.nets[0].clone() };
            let next: Vec<usize> = ends(&net).into_iter().filter(|i| !seen.contains(i)).collect();
            if next.len() != 1 || ends(&net).len() != 2 || other(&net) {
                return Some((ohm, net, seen.len()));
            }
            at = next[0];
        }
    }
}

/// A set of subcircuits in definition order (children before parents).
#[derive(Clone, Debug, Default)]
pub struct Library {
    pub cells: Vec<Subckt>,
}

impl Library {
    pub fn add(&mut self, s: Subckt) {
        if !self.cells.iter().any(|c| c.name == s.name) {
            self.cells.push(s);
        }
    }
    pub fn cell(&self, name: &str) -> Option<&Subckt> {
        self.cells.iter().find(|c| c.name == name)
    }

    /// Drawn device area per cell, um^2: (cell, MOS gate area W*L*m, resistor body W*L*m, MIM plate W*L*m, PNPs).
    /// A lower bound of the block area (no spacing, wells or routing), enough to compare topologies.
    pub fn areas(&self) -> Vec<(String, f64, f64, f64, u32)> {
        let um2 = |d: &Device, w: i64| (w as f64 / 1e3) * (d.l_nm as f64 / 1e3) * d.m as f64;
        self.cells
            .iter()
            .filter(|c| !c.devices.is_empty())
            .map(|c| {
                let (mut mos, mut res, mut mim, mut pnp) = (0.0, 0.0, 0.0, 0);
                for d in &c.devices {
                    match d.kind {
                        DevKind::Mim => mim += um2(d, d.w_nm),
                        DevKind::ResPrec | DevKind::ResHigh => res += um2(d, d.w_nm),
                        DevKind::Pnp => pnp += d.m,
                        // a protection diode is junction, not gate, resistor or plate area
                        DevKind::Diode => {}
                        _ => mos += um2(d, d.w_nm * d.nf as i64),
                    }
                }
                (c.name.clone(), mos, res, mim, pnp)
            })
            .collect()
    }

    /// Write every subcircuit as SPICE with the kit's device cards (the simulator's form).
    pub fn to_spice(&self, kit: &Kit, header: &str) -> String {
        self.write_spice(kit, header, Form::Sim)
    }

    /// The same netlist in the form the kit's extraction writes (the LVS reference): it differs only where the
    /// kit's extraction scales a parameter (the sky130 diode's area and perimeter, `DiodeCard::AreaPerim`).
    pub fn to_spice_lvs(&self, kit: &Kit, header: &str) -> String {
        self.write_spice(kit, header, Form::Lvs)
    }

    fn write_spice(&self, kit: &Kit, header: &str, form: Form) -> String {
        let mut s = String::new();
        for line in header.lines() {
            let _ = writeln!(s, "* {line}");
        }
        for c in &self.cells {
            let _ = writeln!(s, "\n.subckt {} {}", c.name, c.pins.join(" "));
            for d in &c.devices {
                s += &card(kit, d, form);
                s.push('\n');
            }
            for i in &c.instances {
                let _ = writeln!(s, "X{} {} {}", i.name, i.nets.join(" "), i.cell);
            }
            let _ = writeln!(s, ".ends {}", c.name);
        }
        s
    }
}

/// Which reader a netlist is for: the simulator, or netgen against the kit's extraction.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Form {
    Sim,
    Lvs,
}

/// One device card in the kit's own form (X-card on the kit's subcircuit model), for the simulator.
pub fn device_card(kit: &Kit, d: &Device) -> String {
    card(kit, d, Form::Sim)
}

/// One device card in the kit's own form for the simulator or for LVS.
pub fn card(kit: &Kit, d: &Device, form: Form) -> String {
    let m = kit.model(d.kind).unwrap_or_else(|| panic!("kit {} has no {:?}: the design validator must reject this", kit.id, d.kind));
    let mut s = format!("X{} {} {}", d.name, d.nets.join(" "), m.subckt);
    match d.kind {
        DevKind::Pnp => {}
        DevKind::Diode => match kit.diode_card {
            DiodeCard::WidthLength => {
                let _ = write!(s, " {}={} {}={}", m.w, kit.len(d.w_nm), m.l, kit.len(d.l_nm));
            }
            DiodeCard::AreaPerim { lvs_area, lvs_perim } => {
                // junction area in um^2 and perimeter in um (the kit's `.option scale=1u`)
                let area = (d.w_nm as f64 / 1e3) * (d.l_nm as f64 / 1e3);
                let perim = 2.0 * (d.w_nm + d.l_nm) as f64 / 1e3;
                let (a, p) = if form == Form::Lvs { (area * lvs_area, perim * lvs_perim) } else { (area, perim) };
                let _ = write!(s, " {}={} {}={}", m.w, fmt_g(a), m.l, fmt_g(p));
            }
        },
        DevKind::ResPrec | DevKind::ResHigh if m.fixed_widths.iter().any(|f| f.0 == d.w_nm) => {
            let fixed = m.fixed_widths.iter().find(|f| f.0 == d.w_nm).unwrap().1;
            s = format!("X{} {} {fixed} {}={}", d.name, d.nets.join(" "), m.l, kit.len(d.l_nm));
        }
        DevKind::Mim | DevKind::ResPrec | DevKind::ResHigh => {
            let _ = write!(s, " {}={} {}={}", m.w, kit.len(d.w_nm), m.l, kit.len(d.l_nm));
        }
        _ => {
            // ngbehavior=hsa (sky130) and PSP (sg13g2) both take W as the total width over nf fingers.
            let _ = write!(s, " {}={} {}={}", m.w, kit.len(d.w_nm * d.nf as i64), m.l, kit.len(d.l_nm));
            if let Some(nf) = m.nf {
                let _ = write!(s, " {nf}={}", d.nf);
            }
        }
    }
    if d.m != 1 {
        // The kit's mismatch multiplier first, then the simulator's `m` (netgen merges on `m` and drops `mult`),
        // as the kit's xschem symbols write them.
        if let Some(mult) = m.mult {
            let _ = write!(s, " {mult}={}", d.m);
        }
        let _ = write!(s, " {}={}", m.m, d.m);
    }
    s
}

/// A number in the shortest form that reads back to the same value (no float noise such as 0.30000000000000004).
fn fmt_g(v: f64) -> String {
    if v != 0.0 && (v.abs() >= 1e6 || v.abs() < 1e-3) {
        // nine significant digits, then the shortest form of that
        let s: f64 = format!("{v:.8e}").parse().unwrap_or(v);
        format!("{s:e}")
    } else {
        format!("{}", (v * 1e9).round() / 1e9)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use ciliafront_kits::KitId;

    fn dev(kind: DevKind, m: u32) -> Device {
        let nets = ["a", "b", "c", "d"][..kind.terminals()].iter().map(|s| s.to_string()).collect();
        Device { name: "M1".into(), kind, w_nm: 1410, l_nm: 2000, nf: 2, m, nets }
    }

    /// SKY130 divides its mismatch sigma by sqrt(mult), not by the simulator's m: a multiplied device carries both.
    #[test]
    fn sky130_multiplied_devices_carry_mult_and_m() {
        let kit = KitId::Sky130.kit();
        for kind in [DevKind::Nmos, DevKind::PmosLvt, DevKind::ResPrec, DevKind::ResHigh, DevKind::Mim, DevKind::Pnp] {
            let c = device_card(kit, &dev(kind, 4));
            assert!(c.ends_with(" mult=4 m=4"), "{kind:?}: {c}");
            let c1 = device_card(kit, &dev(kind, 1));
            assert!(!c1.contains("mult=") && !c1.contains(" m="), "{kind:?} single: {c1}");
        }
        assert_eq!(device_card(kit, &dev(DevKind::Nmos, 3)), "XM1 a b c d sky130_fd_pr__nfet_01v8 W=2.82 L=2 nf=2 mult=3 m=3");
    }

    /// SG13G2's subcircuits pass `m` to the device and divide their mismatch by sqrt(m): `m` alone, no `mult`.
    #[test]
    fn sg13g2_writes_m_only() {
        let kit = KitId::Sg13g2.kit();
        assert_eq!(device_card(kit, &dev(DevKind::Nmos, 4)), "XM1 a b c d sg13_lv_nmos w=2.82u l=2u ng=2 m=4");
        assert!(!device_card(kit, &dev(DevKind::ResPrec, 4)).contains("mult"));
    }
}
