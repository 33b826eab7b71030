//! state_page OUT.md SPEC KNOWN_FAILS PVT_POINTS PEX_DESIGNS DESIGN.toml...: writes the state page
//! (ciliafront_check::state) from the one list of figures not yet met; PEX_DESIGNS is a comma list of the designs
//! whose extracted view CI runs (`-` for none). Exit 2 with file and reason when an input cannot be read.
use ciliafront_check::state::{page, Design};
use std::process::ExitCode;

fn run() -> Result<(), String> {
    let a: Vec<String> = std::env::args().skip(1).collect();
    if a.len() < 6 {
        return Err("usage: state_page OUT.md SPEC KNOWN_FAILS PVT_POINTS PEX_DESIGNS DESIGN.toml...".into());
    }
    let read = |p: &str| std::fs::read_to_string(p).map_err(|e| format!("{p}: {e}"));
    let spec = ciliafront_check::Spec::load(std::path::Path::new(&a[1]))?;
    let kf = ciliafront_check::known_fails::parse(&a[2], &read(&a[2])?)?;
    let pts = ciliafront_check::ci_points::parse(&a[3], &read(&a[3])?)?;
    let pex: Vec<&str> = a[4].split(',').filter(|x| *x != "-").collect();
    let mut designs = vec![];
    for f in &a[5..] {
        let t: toml::Value = toml::from_str(&read(f)?).map_err(|e| format!("{f}: {e}"))?;
        let get = |k: &str| t.get("design").and_then(|d| d.get(k)).and_then(|v| v.as_str()).map(String::from).ok_or_else(|| format!("{f}: field `design.{k}`: missing"));
        let name = get("name")?;
        designs.push(Design { kinds: format!("{}+{}", get("preamp")?, get("reference")?), pex: pex.contains(&name.as_str()), name });
    }
    let kits: Vec<&str> = ciliafront_kits::KitId::ALL.iter().map(|k| k.name()).collect();
    let mc = |k: &str| ciliafront_kits::KitId::parse(k).map(|k| k.kit().mc_corner.to_string()).unwrap_or_default();
    let md = page(&spec, &kf, &pts, &designs, &kits, &mc);
    std::fs::write(&a[0], md).map_err(|e| format!("{}: {e}", a[0]))
}

fn main() -> ExitCode {
    match run() {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("state_page: {e}");
            ExitCode::from(2)
        }
    }
}
