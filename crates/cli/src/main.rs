//! ciliafront: netlists, benches and the checker from one parameter set.
//!
//!   ciliafront netlist --kit sky130|sg13g2|all --design designs/X.toml [--overlay F.toml]... --out build
//!   ciliafront sim     --kit K --design D [--overlay F]... [--corner C|all] [--bench B|all] [--short] [--jobs N] --out build
//!   ciliafront check   --kit K --design D [--overlay F]... --out build [--datasheet docs/datasheet-K.md]
//!   sim and check take `--view pex` (the extracted top of `make pex` in place of the schematic's; `--block DIR`)
mod sim;
mod view;

use ciliafront_circuits::{blocks, Design};
use ciliafront_kits::KitId;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

#[derive(Clone)]
pub struct Args {
    pub cmd: String,
    pub kits: Vec<KitId>,
    pub design: PathBuf,
    pub overlays: Vec<PathBuf>,
    pub out: PathBuf,
    pub corner: String,
    pub bench: String,
    pub short: bool,
    pub jobs: usize,
    pub datasheet: Option<PathBuf>,
    pub spec: PathBuf,
    pub tag: Option<String>,
    /// Planted-fault mode: succeed only if this row is measured and fails.
    pub expect_fail: Option<String>,
    /// Rows known to fail (the datasheet says so); CI holds the list exact in both directions.
    pub known_fails: Option<PathBuf>,
    /// Netlist the benches simulate: the schematic top or the one extracted from the layout.
    pub view: view::View,
    /// Where `make block-views`/`make pex` write the block views (`<block>/<kit>/<design>/`).
    pub block: PathBuf,
    /// Couplings below this (fF) are left out of the extracted view (`--cthresh`, default view::CTHRESH_FF).
    pub cthresh: f64,
}

fn usage() -> String {
    "usage: ciliafront <netlist|sim|check> --kit sky130|sg13g2|all --design FILE [--overlay FILE]... --out DIR \
     [--corner NAME|all] [--bench NAME|all] [--short] [--jobs N] [--spec FILE] [--datasheet FILE] [--tag NAME] [--expect-fail ROW] [--known-fails FILE] [--view schematic|pex] [--block DIR] [--cthresh FF]"
        .into()
}

fn parse_args() -> Result<Args, String> {
    let mut it = std::env::args().skip(1);
    let cmd = it.next().ok_or_else(usage)?;
    let mut a = Args {
        cmd,
        kits: KitId::ALL.to_vec(),
        design: PathBuf::new(),
        overlays: vec![],
        out: PathBuf::from("build"),
        corner: "all".into(),
        bench: "all".into(),
        short: false,
        jobs: std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2),
        datasheet: None,
        spec: PathBuf::from("spec/preamp.toml"),
        tag: None,
        expect_fail: None,
        known_fails: None,
        view: view::View::Schematic,
        block: PathBuf::from("build/block"),
        cthresh: view::CTHRESH_FF,
    };
    while let Some(f) = it.next() {
        let mut val = || it.next().ok_or_else(|| format!("{f} needs a value\n{}", usage()));
        match f.as_str() {
            "--kit" => {
                let v = val()?;
                a.kits = if v == "all" { KitId::ALL.to_vec() } else { vec![KitId::parse(&v).ok_or_else(|| format!("--kit: unknown kit `{v}` (sky130, sg13g2, all)"))?] };
            }
            "--design" => a.design = val()?.into(),
            "--overlay" => a.overlays.push(val()?.into()),
            "--out" => a.out = val()?.into(),
            "--corner" => a.corner = val()?,
            "--bench" => a.bench = val()?,
            "--short" => a.short = true,
            "--jobs" => a.jobs = val()?.parse().map_err(|_| "--jobs: not a number".to_string())?,
            "--datasheet" => a.datasheet = Some(val()?.into()),
            "--spec" => a.spec = val()?.into(),
            "--tag" => a.tag = Some(val()?),
            "--expect-fail" => a.expect_fail = Some(val()?),
            "--known-fails" => a.known_fails = Some(val()?.into()),
            "--view" => {
                let v = val()?;
                a.view = view::View::parse(&v).ok_or_else(|| format!("--view: unknown view `{v}` (schematic, pex)"))?;
            }
            "--block" => a.block = val()?.into(),
            "--cthresh" => a.cthresh = val()?.parse().ok().filter(|x: &f64| *x >= 0.0).ok_or_else(|| "--cthresh: want a capacitance in fF, >= 0".to_string())?,
            o => return Err(format!("unknown flag `{o}`\n{}", usage())),
        }
    }
    if a.design.as_os_str().is_empty() {
        return Err(format!("--design is required\n{}", usage()));
    }
    Ok(a)
}

/// Build directory of one kit and design (a tag names a variant such as a planted fault).
pub fn run_dir(a: &Args, kit: KitId, d: &Design) -> PathBuf {
    a.out.join(kit.name()).join(a.tag.clone().unwrap_or_else(|| d.name.clone()) + a.view.suffix())
}

/// Write a file whole or not at all (temp file + rename), so a failed run leaves no half-written view.
pub fn write_atomic(path: &Path, text: &str) -> Result<(), String> {
    if let Some(p) = path.parent() {
        std::fs::create_dir_all(p).map_err(|e| format!("{}: {e}", p.display()))?;
    }
    let tmp = path.with_extension("tmp~");
    std::fs::write(&tmp, text).map_err(|e| format!("{}: {e}", tmp.display()))?;
    std::fs::rename(&tmp, path).map_err(|e| format!("{}: {e}", path.display()))
}

pub fn netlist_path(a: &Args, kit: KitId, d: &Design) -> PathBuf {
    run_dir(a, kit, d).join(format!("{}.spice", d.name))
}

/// Build and write the netlist of every kit asked for; all kits are built before any file is written.
fn netlists(a: &Args, d: &Design) -> Result<Vec<(KitId, PathBuf)>, String> {
    let mut built = vec![];
    for &k in &a.kits {
        let lib = blocks::build(d, k).map_err(|e| e.to_string())?;
        let header = format!("ciliafront {} for {} (generated from {}; do not edit)", d.name, k, d.file);
        let mut area = format!("# drawn device area of {} on {k}, um^2 (devices only: no spacing, wells, routing)\ncell\tmos\tres\tmim\tpnp\n", d.name);
        for (c, mos, res, mim, pnp) in lib.areas() {
            area += &format!("{c}\t{mos:.0}\t{res:.0}\t{mim:.0}\t{pnp}\n");
        }
        built.push((k, lib.to_spice(k.kit(), &header), area));
    }
    let mut out = vec![];
    for (k, text, area) in built {
        let p = netlist_path(a, k, d);
        write_atomic(&p, &text)?;
        write_atomic(&p.with_extension("area.tsv"), &area)?;
        out.push((k, p));
    }
    Ok(out)
}

fn run() -> Result<bool, String> {
    let a = parse_args()?;
    let d = Design::load(&a.design, &a.overlays).map_err(|e| e.to_string())?;
    match a.cmd.as_str() {
        "netlist" => {
            for (k, p) in netlists(&a, &d)? {
                println!("{k}: wrote {}", p.display());
            }
            Ok(true)
        }
        "sim" => {
            let nl = netlists(&a, &d)?;
            let mut ok = true;
            for (k, p) in nl {
                ok &= sim::run(&a, k, &d, &view::netlist(&a, k, &d, &p)?)?;
            }
            Ok(ok)
        }
        "check" => {
            let mut ok = true;
            for &k in &a.kits {
                ok &= sim::check(&a, k, &d)?;
            }
            Ok(ok)
        }
        o => Err(format!("unknown command `{o}`\n{}", usage())),
    }
}

fn main() -> ExitCode {
    match run() {
        Ok(true) => ExitCode::SUCCESS,
        Ok(false) => ExitCode::from(1),
        Err(e) => {
            eprintln!("error: {e}");
            ExitCode::from(2)
        }
    }
}
