//! `ciliafront pvt`: holds the table at every point of the kit's PVT grid (results of `sim --corner pvt`), prints the
//! summary, writes the datasheet's PVT section, or names the worst Monte Carlo point of a row (`--worst ROW`).
use crate::{run_dir, sim, write_atomic, Args};
use ciliafront_check::{pvt, Record, Spec};
use ciliafront_circuits::Design;
use ciliafront_kits::KitId;

pub fn run(a: &Args, kit: KitId, d: &Design) -> Result<bool, String> {
    let spec = Spec::load(&a.spec)?;
    let rp = run_dir(a, kit, d).join("results.json");
    let text = std::fs::read_to_string(&rp).map_err(|e| format!("{}: {e} (run `ciliafront sim --corner pvt` first)", rp.display()))?;
    let recs: Vec<Record> = serde_json::from_str(&text).map_err(|e| format!("{}: {e}", rp.display()))?;
    let k = kit.kit();
    let points: Vec<pvt::Point> = k.pvt().iter().map(|c| pvt::Point { name: c.name.to_string(), vdd: c.vdd, temp_c: c.temp_c }).collect();
    if let Some(row) = &a.worst {
        if spec.row(row).is_none() {
            return Err(format!("--worst: no row `{row}` in {}", a.spec.display()));
        }
        let (c, v) = pvt::worst_mc(&spec, &recs, row, &points).ok_or_else(|| format!("{}: no Monte Carlo figure of row `{row}` at any PVT point", rp.display()))?;
        eprintln!("{kit} {}: worst Monte Carlo point of {row}: {c} ({v})", d.name);
        println!("{c}");
        return Ok(true);
    }
    // the nominal point: the PVT point with the typ corner's process, temperature and supply
    let typ = k.corner("typ").ok_or("kit has no typ corner")?;
    let typ_point = k.pvt().iter().find(|c| c.mos == typ.mos && c.temp_c == typ.temp_c && c.vdd == typ.vdd).map(|c| c.name).unwrap_or("");
    let reference = sim::reference_name(d);
    let spans = pvt::spans(&spec, &recs, reference, &points, typ_point);
    let mut mc = pvt::mc_verdicts(&spec, &recs, reference, &sim::mc_corners(a, kit)?);
    let floor = sim::input_pair_sigma_mv(d, kit)?;
    for (v, _) in mc.iter_mut() {
        ciliafront_check::mc::hold_spread(&spec, std::slice::from_mut(v), &recs, floor);
    }
    let title = format!("{kit} {}", d.name);
    let missing = pvt::not_run(&recs, &points);
    let screen: Vec<(String, f64)> = spec.rows.iter().filter(|r| ciliafront_check::mc::MC_BENCHES.contains(&r.bench.as_str())).flat_map(|r| pvt::mc_screen(&spec, &recs, &r.id, &points)).collect();
    let md = pvt::section(&title, &points, &missing, &spans, &mc, &screen);
    let fails = spans.iter().map(|s| s.fails.len()).sum::<usize>() + mc.iter().filter(|(v, _)| !v.pass).count();
    if !missing.is_empty() {
        println!("PVT NOT RUN {kit} {}: {} of {} points: {}", d.name, missing.len(), points.len(), missing.join(" "));
    }
    for s in &spans {
        for v in &s.fails {
            println!("PVT FAIL {kit} {} {} {}: {} {} against {} {}", d.name, v.row, v.corner, ciliafront_check::datasheet::fmt_val(v.value), v.unit, v.limit, v.note);
        }
    }
    for (v, other) in &mc {
        println!("MC {} {kit} {} {} {}: {} {} against {} ({})", if v.pass { "PASS" } else { "FAIL" }, d.name, v.row, v.corner, ciliafront_check::datasheet::fmt_val(v.value), v.unit, v.limit, if other.is_empty() { &v.note } else { other });
    }
    println!("{kit} {}: {} rows over {} PVT points, {fails} failing row-points", d.name, spans.len(), points.len());
    if let Some(f) = &a.pvt_points {
        // CI's points from this grid (ciliafront_check::ci_points): written only from a whole grid
        if !missing.is_empty() {
            return Err(format!("--pvt-points: {} of {} points did not run; CI's points are chosen from the whole grid only", missing.len(), points.len()));
        }
        let mc_worst: Vec<(String, String)> = spec
            .rows
            .iter()
            .filter(|r| ciliafront_check::mc::MC_BENCHES.contains(&r.bench.as_str()) && ciliafront_check::spec::row_applies(r, reference))
            .filter_map(|r| pvt::worst_mc(&spec, &recs, &r.id, &points).map(|(p, _)| (r.id.clone(), p)))
            .collect();
        let grid: Vec<String> = points.iter().map(|p| p.name.clone()).collect();
        let lines = ciliafront_check::ci_points::choose(&spec, &spans, &grid, typ_point, &mc_worst);
        let old = std::fs::read_to_string(f).unwrap_or_default();
        write_atomic(f, &ciliafront_check::ci_points::rewrite(&old, kit.name(), &d.name, &lines))?;
        for (p, b, r) in &lines {
            println!("PVT POINT {kit} {} {p}: {} ({r})", d.name, b.join(","));
        }
    }
    if let Some(ds) = &a.datasheet {
        write_atomic(ds, &md)?;
    }
    Ok(fails == 0 && missing.is_empty())
}
