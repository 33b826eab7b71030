//! ciliafront: netlists, benches and the checker from one parameter set.
//!
//!   ciliafront netlist --kit sky130|sg13g2|all --design designs/X.toml [--overlay F.toml]... --out build
//!   ciliafront sim     --kit K --design D [--overlay F]... [--corner C,..|all|pvt] [--mc C,..|none] [--param NAME=V]...
//!                      [--bench B|all] [--short] [--dry-run] [--jobs N] --out build
//!   ciliafront check   --kit K --design D [--overlay F]... --out build [--datasheet docs/datasheet-K.md]
//!   sim and check take `--benches DIR` (bench scripts, default benches/) and `--xcheck CORNERS` (where the cross-check
//!   benches run, default typ); check takes `--expect-xcheck ROW` (a planted bench fault: that row's cross-check fails)
//!   sim and check take `--view pex` (the extracted top of `make pex` in place of the schematic's; `--block DIR`)
//!   ciliafront pvt     --kit K --design D --out build/pvt [--mc C,..] [--datasheet FILE] [--worst ROW] [--pvt-points FILE]
//!   sim and check take `--pvt-points FILE` (CI's PVT points, ciliafront_check::ci_points): sim runs the listed points'
//!   benches only, check holds them; pvt writes the kit and design's lines of FILE from the whole grid
mod pvt;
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
    /// Extracted resistors below this (Ohm) are shorted (`--rshort`, default view::RSHORT_OHM).
    pub rshort: f64,
    /// The fingers of one transistor within this resistance (Ohm) of each other are joined (`--rmesh`, default
    /// view::RMESH_OHM; inf joins every finger of a device, 0 keeps each finger on its own node).
    pub rmesh: f64,
    /// Nodes of the extracted resistor networks faster than this (ps) are eliminated (`--tau`, default view::TAU_PS).
    pub tau_ps: f64,
    /// `sim` prints its plan and writes nothing.
    pub dry_run: bool,
    /// Corners of the mismatch Monte Carlo (comma list or `none`); the kit's MC corner when not given.
    pub mc: Option<String>,
    /// Bench `*@param` overrides (`--param NMC=200`).
    pub params: Vec<(String, String)>,
    /// `pvt`: print the worst Monte Carlo point of this row instead of the section.
    pub worst: Option<String>,
    /// Where the bench scripts are read from (`benches/`; the planted bench faults point at a patched copy).
    pub benches: PathBuf,
    /// Corners of the cross-check benches (`benches/xcheck_*.spice`): `typ` unless `--xcheck all|none|C,..`.
    pub xcheck: Option<String>,
    /// Planted bench-fault mode: succeed only if this row's cross-check disagreed (both figures present).
    pub expect_xcheck: Option<String>,
    /// The PVT points CI holds beyond its classic corners (`--pvt-points tests/cases/pvt-points.txt`): `sim` runs
    /// them (their benches only), `check` holds them, `pvt` writes this kit and design's lines from the grid.
    pub pvt_points: Option<PathBuf>,
}

/// Most ngspice runs at once: each holds a netlist and its models in memory (a few hundred MB on SG13G2).
const MAX_JOBS: usize = 64;

fn usage() -> String {
    "usage: ciliafront <netlist|sim|check|pvt> --kit sky130|sg13g2|all --design FILE [--overlay FILE]... --out DIR \
     [--corner NAME,..|all|pvt] [--mc CORNER,..|none] [--param NAME=VALUE]... [--bench NAME|all] [--short] [--dry-run] [--jobs N] [--spec FILE] \
     [--datasheet FILE] [--tag NAME] [--expect-fail ROW] [--expect-xcheck ROW] [--known-fails FILE] [--benches DIR] [--xcheck typ|all|none|C,..] [--worst ROW] [--pvt-points FILE] [--view schematic|pex] [--block DIR] [--cthresh FF] [--rshort OHM] [--tau PS] [--rmesh OHM]"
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
        rshort: view::RSHORT_OHM,
        rmesh: view::RMESH_OHM,
        tau_ps: view::TAU_PS,
        dry_run: false,
        mc: None,
        params: vec![],
        worst: None,
        benches: PathBuf::from("benches"),
        xcheck: None,
        expect_xcheck: None,
        pvt_points: None,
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
            "--dry-run" => a.dry_run = true,
            "--jobs" => {
                let v = val()?;
                a.jobs = v.parse().ok().filter(|n| (1..=MAX_JOBS).contains(n)).ok_or_else(|| format!("--jobs: `{v}` is not a count in 1..={MAX_JOBS}"))?;
            }
            "--datasheet" => a.datasheet = Some(val()?.into()),
            "--spec" => a.spec = val()?.into(),
            "--tag" => {
                // a tag names a folder under --out, like a design name: the same characters only
                let v = val()?;
                ciliafront_circuits::design::check_name("--tag", "value", &v).map_err(|e| e.to_string())?;
                a.tag = Some(v);
            }
            "--expect-fail" => a.expect_fail = Some(val()?),
            "--known-fails" => a.known_fails = Some(val()?.into()),
            "--view" => {
                let v = val()?;
                a.view = view::View::parse(&v).ok_or_else(|| format!("--view: unknown view `{v}` (schematic, pex)"))?;
            }
            "--block" => a.block = val()?.into(),
            "--cthresh" => a.cthresh = val()?.parse().ok().filter(|x: &f64| *x >= 0.0).ok_or_else(|| "--cthresh: want a capacitance in fF, >= 0".to_string())?,
            "--rshort" => a.rshort = val()?.parse().ok().filter(|x: &f64| *x >= 0.0).ok_or_else(|| "--rshort: want a resistance in Ohm, >= 0".to_string())?,
            "--tau" => a.tau_ps = val()?.parse().ok().filter(|x: &f64| *x >= 0.0).ok_or_else(|| "--tau: want a time constant in ps, >= 0".to_string())?,
            "--rmesh" => a.rmesh = val()?.parse().ok().filter(|x: &f64| *x >= 0.0).ok_or_else(|| "--rmesh: want a resistance in Ohm, >= 0 (inf: every finger)".to_string())?,
            "--mc" => a.mc = Some(val()?),
            "--worst" => a.worst = Some(val()?),
            "--benches" => a.benches = val()?.into(),
            "--xcheck" => a.xcheck = Some(val()?),
            "--expect-xcheck" => a.expect_xcheck = Some(val()?),
            "--pvt-points" => a.pvt_points = Some(val()?.into()),
            "--param" => {
                let v = val()?;
                let (n, x) = v.split_once('=').filter(|(n, x)| !n.is_empty() && !x.is_empty()).ok_or_else(|| format!("--param: want NAME=VALUE, got `{v}`"))?;
                a.params.push((n.to_string(), x.to_string()));
            }
            o => return Err(format!("unknown flag `{o}`\n{}", usage())),
        }
    }
    if a.design.as_os_str().is_empty() {
        return Err(format!("--design is required\n{}", usage()));
    }
    for &k in &a.kits {
        // `pvt` and the PVT grid's points (`ss_m20_1p1`) are corners too (make pvt runs them)
        for c in a.corner.split(',').filter(|c| *c != "all" && *c != "pvt") {
            if k.kit().any_corner(c).is_none() {
                let names: Vec<&str> = k.kit().corners.iter().map(|c| c.name).collect();
                return Err(format!("--corner: `{c}` is not a corner of {k} ({}, pvt, or a PVT point such as ss_m20_1p1)", names.join(", ")));
            }
        }
    }
    // --xcheck names corners of every kit asked for (or all / none)
    if let Some(x) = a.xcheck.as_deref().filter(|x| *x != "all" && *x != "none") {
        for &k in &a.kits {
            for c in x.split(',') {
                if k.kit().any_corner(c).is_none() {
                    return Err(format!("--xcheck: `{c}` is not a corner of {k} (all, none, or corner names such as typ,slow,fast)"));
                }
            }
        }
    }
    // every file a run writes lies under --out: the datasheet too
    if let Some(ds) = &a.datasheet {
        if !inside(&a.out, ds) {
            return Err(format!("--datasheet: `{}` is not under --out `{}` (nothing is written outside it)", ds.display(), a.out.display()));
        }
    }
    for b in a.bench.split(',').filter(|b| *b != "all") {
        let ok = !b.is_empty() && b.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') && a.benches.join(format!("{b}.spice")).is_file();
        if !ok {
            return Err(format!("--bench: no bench `{}` in benches/", b.escape_debug()));
        }
    }
    Ok(a)
}

/// `p` lies under `dir`, read lexically: no `..` in it, and `dir`'s components first (`.` ignored).
fn inside(dir: &Path, p: &Path) -> bool {
    use std::path::Component;
    let norm = |x: &Path| x.components().filter(|c| !matches!(c, Component::CurDir)).collect::<PathBuf>();
    !p.components().any(|c| matches!(c, Component::ParentDir)) && norm(p).starts_with(norm(dir)) && norm(p) != norm(dir)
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
            // the whole plan of every kit is checked before the first file is written
            let mut a = a;
            if a.pvt_points.is_some() {
                // kits with no point listed for this design have nothing to run: said, not an error
                let mut keep = vec![];
                for &k in &a.kits {
                    if sim::listed_points(&a, k, &d)?.is_some_and(|l| l.is_empty()) {
                        println!("PVT POINTS {k} {}: none listed in {}", d.name, a.pvt_points.as_ref().unwrap().display());
                    } else {
                        keep.push(k);
                    }
                }
                a.kits = keep;
            }
            for &k in &a.kits {
                sim::validate(&a, k, &d)?;
            }
            if a.dry_run {
                for &k in &a.kits {
                    for l in sim::plan_lines(&a, k, &d)? {
                        println!("{l}");
                    }
                }
                return Ok(true);
            }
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
        "pvt" => {
            let mut ok = true;
            for &k in &a.kits {
                ok &= pvt::run(&a, k, &d)?;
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
