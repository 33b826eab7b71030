//! Writes the sign-off sweep for one kit: `<out>/<kit>/sweep.gds` (every variant cell plus the top cell
//! `sweep_<kit>`), `<out>/<kit>/<cell>.spice` schematics, `<out>/<kit>/cells.txt` (device and cell per line),
//! one GDS per cell under `<out>/<kit>/cells/`, and `faults.gds` + `faults.txt` (check and cell per line)
//! holding the planted faults that the checks must catch.
//! Usage: layout_views <kit> <outdir>

use ciliafront_kits::rules::for_kit;
use ciliafront_kits::KitId;
use ciliafront_layout::sweep::{fault_variants, top_cell, variants};
use ciliafront_layout::{gds, LayoutError};
use std::fs;
use std::path::PathBuf;
use std::process::ExitCode;

fn run() -> Result<(), LayoutError> {
    const FILE: &str = "crates/layout/src/bin/layout_views.rs";
    let args: Vec<String> = std::env::args().collect();
    if args.len() != 3 {
        return Err(LayoutError::new(FILE, "args", "usage: layout_views <sky130|sg13g2> <outdir>"));
    }
    let id = KitId::parse(&args[1]).ok_or_else(|| LayoutError::new(FILE, "kit", format!("unknown kit '{}'", args[1])))?;
    let kit = id.kit();
    let k = for_kit(id);
    let dir = PathBuf::from(&args[2]).join(id.name());
    let io = |e: std::io::Error, p: &std::path::Path| LayoutError::new(FILE, &p.display().to_string(), e.to_string());
    // stale cells of earlier parameter sets must not linger beside the new ones
    if dir.join("cells").exists() {
        fs::remove_dir_all(dir.join("cells")).map_err(|e| io(e, &dir))?;
    }
    fs::create_dir_all(dir.join("cells")).map_err(|e| io(e, &dir))?;
    let vs = variants(kit)?;
    let mut list = String::new();
    for v in &vs {
        let p = dir.join(format!("{}.spice", v.cell.name));
        fs::write(&p, v.netlist.subckt(&v.cell.name)).map_err(|e| io(e, &p))?;
        list.push_str(&format!("{} {}\n", v.device, v.cell.name));
        gds::write_gds(k, std::slice::from_ref(&v.cell), dir.join("cells").join(format!("{}.gds", v.cell.name)))?;
        ciliafront_layout::write_lef(k, &v.cell, dir.join("cells").join(format!("{}.lef", v.cell.name)))?;
    }
    let p = dir.join("cells.txt");
    fs::write(&p, list).map_err(|e| io(e, &p))?;
    let refs: Vec<_> = vs.iter().map(|v| &v.cell).collect();
    let top = top_cell(&format!("sweep_{}", id.name()), &refs, 5000, 6);
    let mut all: Vec<_> = vs.into_iter().map(|v| v.cell).collect();
    all.push(top);
    gds::write_gds(k, &all, dir.join("sweep.gds"))?;
    // planted faults, in their own GDS, one check each
    let fs_ = fault_variants(kit)?;
    let mut flist = String::new();
    for (check, v) in &fs_ {
        let p = dir.join(format!("{}.spice", v.cell.name));
        fs::write(&p, v.netlist.subckt(&v.cell.name)).map_err(|e| io(e, &p))?;
        flist.push_str(&format!("{check} {}\n", v.cell.name));
    }
    let p = dir.join("faults.txt");
    fs::write(&p, flist).map_err(|e| io(e, &p))?;
    let fcells: Vec<_> = fs_.into_iter().map(|(_, v)| v.cell).collect();
    gds::write_gds(k, &fcells, dir.join("faults.gds"))?;
    Ok(())
}

fn main() -> ExitCode {
    match run() {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("error: {e}");
            ExitCode::from(2)
        }
    }
}
