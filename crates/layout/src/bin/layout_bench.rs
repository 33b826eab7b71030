//! Generator benchmark (not a timed test, not in `make test`): per kit, the whole block from the description to its
//! GDS + LEF + netlist, and a sweep of 100 MOS variants (generated and written to one GDS), each over several runs.
//! Prints one line per item: `BENCH <kit> <item> runs <n> min <s> median <s> max <s>`.
//! Usage: layout_bench <design.toml> <outdir> [runs]

use ciliafront_circuits::{blocks, Design};
use ciliafront_kits::rules::for_kit;
use ciliafront_kits::KitId;
use ciliafront_layout::block::lay_out;
use ciliafront_layout::sweep::mos_variants;
use ciliafront_layout::{gds, mos, write_lef, Cell, MosKind, MosParams};
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

const FILE: &str = "crates/layout/src/bin/layout_bench.rs";

/// The whole block of `design` on kit `id`, written under `dir`.
fn block(id: KitId, d: &Design, dir: &Path) -> Result<(), String> {
    let lib = blocks::build(d, id).map_err(|e| e.to_string())?;
    let top = format!("cf_top_{}", d.name);
    let b = lay_out(id.kit(), &lib, &top).map_err(|e| e.to_string())?;
    if !b.report.unrouted.is_empty() || !b.report.opens.is_empty() {
        return Err(format!("{FILE}: {top} on {}: {} unrouted, {} opens", id.name(), b.report.unrouted.len(), b.report.opens.len()));
    }
    let k = for_kit(id);
    gds::write_gds(k, &b.cells, dir.join(format!("{top}.gds"))).map_err(|e| e.to_string())?;
    write_lef(k, b.cells.last().ok_or("no top cell")?, dir.join(format!("{top}.lef"))).map_err(|e| e.to_string())?;
    std::fs::write(dir.join(format!("{top}.spice")), lib.to_spice(id.kit(), &top)).map_err(|e| e.to_string())
}

/// 100 MOS variants: both polarities, five widths and five lengths from the sweep's smallest device, 1 and 4 fingers.
fn mos100(id: KitId) -> Result<Vec<MosParams>, String> {
    let min = mos_variants(id.kit()).into_iter().next().ok_or(format!("{FILE}: no MOS variant for {}", id.name()))?;
    let g = for_kit(id).grid;
    let snap = |v: i64| v.div_euclid(g) * g;
    let mut v = vec![];
    for kind in [MosKind::Nmos, MosKind::Pmos] {
        for wf in [1, 2, 4, 8, 16] {
            for lf in [1, 2, 3, 5, 8] {
                for nf in [1, 4] {
                    v.push(MosParams::new(kind, snap(min.w_nm * wf), snap(min.l_nm * lf), nf));
                }
            }
        }
    }
    Ok(v)
}

fn sweep(id: KitId, ps: &[MosParams], dir: &Path) -> Result<(), String> {
    let mut cells: Vec<Cell> = vec![];
    for p in ps {
        let (c, _) = mos(id.kit(), p).map_err(|e| format!("{p:?}: {e}"))?;
        cells.push(c);
    }
    cells.sort_by(|a, b| a.name.cmp(&b.name));
    cells.dedup_by(|a, b| a.name == b.name);
    gds::write_gds(for_kit(id), &cells, dir.join("mos100.gds")).map_err(|e| e.to_string())
}

fn timed(runs: usize, mut f: impl FnMut() -> Result<(), String>) -> Result<Vec<f64>, String> {
    let mut t = vec![];
    for _ in 0..runs {
        let t0 = Instant::now();
        f()?;
        t.push(t0.elapsed().as_secs_f64());
    }
    t.sort_by(|a, b| a.total_cmp(b));
    Ok(t)
}

fn run() -> Result<(), String> {
    let args: Vec<String> = std::env::args().collect();
    if args.len() < 3 {
        return Err("usage: layout_bench <design.toml> <outdir> [runs]".into());
    }
    let runs: usize = match args.get(3) {
        Some(r) => r.parse().map_err(|_| format!("{FILE}: runs: '{r}' is not a count"))?,
        None => 5,
    };
    if runs == 0 {
        return Err(format!("{FILE}: runs: at least one run"));
    }
    let d = Design::load(Path::new(&args[1]), &[]).map_err(|e| e.to_string())?;
    for id in KitId::ALL {
        let dir = PathBuf::from(&args[2]).join(id.name());
        std::fs::create_dir_all(&dir).map_err(|e| format!("{}: {e}", dir.display()))?;
        let ps = mos100(id)?;
        let items: [(&str, Vec<f64>); 2] = [(&d.name, timed(runs, || block(id, &d, &dir))?), ("mos100", timed(runs, || sweep(id, &ps, &dir))?)];
        for (what, t) in items {
            println!("BENCH {} {what} runs {runs} min {:.2} median {:.2} max {:.2} s", id.name(), t[0], t[t.len() / 2], t[t.len() - 1]);
        }
    }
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
