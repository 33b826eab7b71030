//! Holds a cell's LEF against its GDS (crates/layout/src/lef_check.rs): prints each compared item (MACRO, OUTLINE,
//! SIZE, ORIGIN, one line per pin with the LEF layer and rectangle, the GDS label's layer and place, and the verdict),
//! then `SIGNOFF lef <kit> <cell> PASS|FAIL|ERROR` with a one-line summary.
//! Exit 0: the LEF agrees with the GDS; 1: it does not; 2: the pair could not be compared (a file missing or
//! unreadable, the cell not in the GDS, a LEF construct the check does not model).
//! Usage: lef_check <sky130|sg13g2> <gds> <lef> <cell>

use ciliafront_kits::rules::for_kit;
use ciliafront_kits::KitId;
use ciliafront_layout::gds_pins::read_gds_abstract;
use ciliafront_layout::lef_check::compare;
use ciliafront_layout::lef_read::read_lef;
use std::process::ExitCode;

fn run(args: &[String]) -> Result<bool, String> {
    if args.len() != 5 {
        return Err("usage: lef_check <sky130|sg13g2> <gds> <lef> <cell>".into());
    }
    let (kit, gds, lef, cell) = (&args[1], &args[2], &args[3], &args[4]);
    let id = KitId::parse(kit).ok_or_else(|| format!("unknown kit '{kit}' (sky130 or sg13g2)"))?;
    let k = for_kit(id);
    let text = std::fs::read_to_string(lef).map_err(|e| format!("{lef}: LEF: {e}"))?;
    let macros = read_lef(&text, lef).map_err(|e| e.to_string())?;
    let g = read_gds_abstract(k, gds, cell).map_err(|e| e.to_string())?;
    let rep = compare(k, &g, &macros, cell).map_err(|e| format!("{lef}: {e}"))?;
    println!("LEF-CHECK {kit} {cell}: {lef} against {gds} (outline: {})", g.outline_from);
    for l in rep.lines() {
        println!("{l}");
    }
    let verdict = if rep.agrees() { "PASS" } else { "FAIL" };
    println!("SIGNOFF lef {kit} {cell} {verdict}: {}", rep.summary());
    Ok(rep.agrees())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().collect();
    match run(&args) {
        Ok(true) => ExitCode::SUCCESS,
        Ok(false) => ExitCode::from(1),
        Err(e) => {
            eprintln!("error: {e}");
            let (kit, cell) = (args.get(1).map_or("?", |s| s.as_str()), args.get(4).map_or("?", |s| s.as_str()));
            println!("SIGNOFF lef {kit} {cell} ERROR: {e}");
            ExitCode::from(2)
        }
    }
}
