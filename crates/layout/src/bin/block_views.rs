//! Lays out the whole top of a design for one kit from its circuit description: `<out>/<kit>/<design>/` gets
//! `<top>.gds`, `<top>.lef`, `<top>.spice` (the description's netlist: the LVS reference) and `layout.txt` (size,
//! counts, run time). Exit 1 if a net is left unrouted, 2 on a parameter or generator error.
//! With `--fault NAME` the same block with one planted fault goes to `<out>/<kit>/<design>/fault_<NAME>/` and
//! `fault.txt` names the check that must fail.
//! Usage: block_views <sky130|sg13g2> <design.toml> <outdir> [--fault NAME] [overlay.toml ...]

use ciliafront_circuits::{blocks, Design};
use ciliafront_kits::rules::for_kit;
use ciliafront_kits::KitId;
use ciliafront_layout::block::{lay_out_with, BlockFault};
use ciliafront_layout::{gds, write_lef};
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

fn run() -> Result<bool, String> {
    let args: Vec<String> = std::env::args().collect();
    if args.len() < 4 {
        return Err("usage: block_views <sky130|sg13g2> <design.toml> <outdir> [overlay.toml ...]".into());
    }
    let id = KitId::parse(&args[1]).ok_or_else(|| format!("unknown kit '{}'", args[1]))?;
    let mut fault = BlockFault::None;
    let mut overlays: Vec<PathBuf> = vec![];
    let mut rest = args[4..].iter();
    while let Some(a) = rest.next() {
        if a == "--fault" {
            let f = rest.next().ok_or("--fault needs a name")?;
            fault = BlockFault::parse(f).ok_or_else(|| format!("unknown fault '{f}' (one of {:?})", BlockFault::ALL.map(|f| f.name())))?;
        } else {
            overlays.push(PathBuf::from(a));
        }
    }
    let d = Design::load(Path::new(&args[2]), &overlays).map_err(|e| e.to_string())?;
    let t0 = Instant::now();
    let lib = blocks::build(&d, id).map_err(|e| e.to_string())?;
    let top = format!("cf_top_{}", d.name);
    let b = lay_out_with(id.kit(), &lib, &top, fault).map_err(|e| e.to_string())?;
    let mut dir = PathBuf::from(&args[3]).join(id.name()).join(&d.name);
    if fault != BlockFault::None {
        dir = dir.join(format!("fault_{}", fault.name()));
    }
    std::fs::create_dir_all(&dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    let k = for_kit(id);
    let netlist = lib.to_spice_lvs(id.kit(), &format!("{top}: the description the layout is drawn from (LVS reference)"));
    // write to temporaries first: a failed run leaves no half-written view behind
    let tmp = dir.join(".tmp");
    std::fs::create_dir_all(&tmp).map_err(|e| e.to_string())?;
    gds::write_gds(k, &b.cells, tmp.join(format!("{top}.gds"))).map_err(|e| e.to_string())?;
    let topc = b.cells.last().ok_or("no top cell")?;
    write_lef(k, topc, tmp.join(format!("{top}.lef"))).map_err(|e| e.to_string())?;
    std::fs::write(tmp.join(format!("{top}.spice")), netlist).map_err(|e| e.to_string())?;
    let r = &b.report;
    let secs = t0.elapsed().as_secs_f64();
    let text = format!(
        "top {top}\nkit {}\nopens {}\nsize_um {:.2} {:.2}\narea_mm2 {:.4}\ndevices {}\nunits {}\nnets {}\nvias {}\nunrouted {}\nseconds {secs:.2}\n{}",
        id.name(),
        r.opens.len(),
        r.w_nm as f64 / 1e3,
        r.h_nm as f64 / 1e3,
        (r.w_nm as f64 / 1e3) * (r.h_nm as f64 / 1e3) / 1e6,
        r.devices,
        r.units,
        r.nets,
        r.vias,
        r.unrouted.len(),
        r.unrouted.iter().map(|u| format!("UNROUTED {u}\n")).collect::<String>()
    );
    std::fs::write(tmp.join("layout.txt"), &text).map_err(|e| e.to_string())?;
    if fault != BlockFault::None {
        std::fs::write(dir.join("fault.txt"), format!("{} {}\n", fault.check(), fault.name())).map_err(|e| e.to_string())?;
    }
    for f in [format!("{top}.gds"), format!("{top}.lef"), format!("{top}.spice"), "layout.txt".into()] {
        std::fs::rename(tmp.join(&f), dir.join(&f)).map_err(|e| e.to_string())?;
    }
    let _ = std::fs::remove_dir(&tmp);
    eprintln!("LAYOUT {} {}: {:.1} x {:.1} um, {} devices in {} units, {} nets, {} vias, {} unrouted, {secs:.2} s -> {}", id.name(), d.name, r.w_nm as f64 / 1e3, r.h_nm as f64 / 1e3, r.devices, r.units, r.nets, r.vias, r.unrouted.len(), dir.display());
    for u in &r.unrouted {
        eprintln!("LAYOUT unrouted: {u}");
    }
    for u in r.opens.iter().take(20) {
        eprintln!("LAYOUT open: {u}");
    }
    Ok(r.unrouted.is_empty() && r.opens.is_empty())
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
