//! Runs the benches at the corners over a generated netlist and holds the results against the table.
use crate::{run_dir, write_atomic, Args};
use ciliafront_check::{datasheet, results::parse_log, svg, Record, Spec};
use ciliafront_circuits::Design;
use ciliafront_kits::{Corner, KitId};
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::{Arc, Mutex};
use std::time::{Duration, Instant};

/// One ngspice run.
#[derive(Clone, Debug)]
struct Job {
    bench: String,
    corner: &'static Corner,
    label: String,
    mismatch: bool,
    /// (gain, source resistance) settings; a bench with an `*@foreach` section runs them all in one deck.
    combos: Vec<(f64, f64)>,
}

impl Job {
    fn tag(&self) -> String {
        match self.combos.as_slice() {
            [(g, r)] => format!("{}_{}", self.bench, combo_tag(*g, *r)),
            _ => self.bench.clone(),
        }
    }
}

/// The tag a bench prints after `@` on its RESULT keys for one setting.
fn combo_tag(gain: f64, rsrc: f64) -> String {
    format!("g{gain}_r{rsrc}")
}

/// The benches of `benches/` in run order after start-up; a row may also name any other `benches/<name>.spice`.
const BENCHES: [&str; 7] = ["op", "ac", "noise", "thd", "offset", "psrr", "startup"];

/// Every bench a row names, known ones first: the CLI runs what `benches/` holds, no list to keep in step.
fn bench_names(spec: &Spec) -> Vec<String> {
    let mut v: Vec<String> = BENCHES.iter().map(|s| s.to_string()).collect();
    for r in &spec.rows {
        if r.bench != "corners" && !v.contains(&r.bench) {
            v.push(r.bench.clone());
        }
    }
    v
}
/// No single bench may hang a run: a bench over its time is stopped and its rows fail as "not measured".
const JOB_TIMEOUT: Duration = Duration::from_secs(1200);
/// The short forms (CI, 2 cores) get less. Measured on 2026-12-17 with two runs at a time pinned to two cores (the CI
/// machine's kind, other jobs on the other cores): the longest schematic run 51 s (SG13G2 rf_bgr bgr_dc at fast), the
/// longest post-layout run 68 s (SG13G2 rf_div's fixed-seed MC; 58 s on one idle core), the power-up benches at most
/// 51 s (173 s before issue 29, when a stop at the precharge release sent the run to Gear at 20 us over 260 ms); the
/// failing run of issue 29 now takes 36 s on one idle core. 240 s leaves 3.5x room over the longest; a run that hangs
/// in a DC solve (SG13G2 rf_bgr at slow) must not hold a CI core for 10 minutes. A run over half of this is printed as
/// SLOW, so that creeping time shows in CI's log before it fails a run.
const JOB_TIMEOUT_SHORT: Duration = Duration::from_secs(240);

fn pdk_root() -> String {
    std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into())
}

/// The (bench, gain, source resistance) triples the table asks for.
fn plan(spec: &Spec, d: &Design, kit: KitId, a: &Args) -> Result<Vec<Job>, String> {
    use ciliafront_check::spec::GainSel;
    let mut want: BTreeSet<(String, String, String)> = BTreeSet::new();
    for r in &spec.rows {
        if r.bench == "corners" {
            continue;
        }
        // rows of one reference only (e.g. the bandgap's temperature coefficient) run only for designs with it
        if !ciliafront_check::spec::row_applies(r, reference_name(d)) {
            continue;
        }
        if !a.benches.join(format!("{}.spice", r.bench)).is_file() {
            return Err(format!("{}: row `{}`: field `bench`: no bench `{}` in {}", a.spec.display(), r.id, r.bench, a.benches.display()));
        }
        let gains: Vec<f64> = match &r.gain {
            Some(GainSel::One(g)) => vec![*g],
            _ => d.gains.clone(),
        };
        for g in gains {
            if !d.gains.iter().any(|x| (x - g).abs() < 1e-9) {
                return Err(format!("{}: row `{}`: gain {g} is not one of the design's gains {:?}", a.spec.display(), r.id, d.gains));
            }
            want.insert((r.bench.clone(), format!("{g}"), format!("{}", r.rsrc)));
        }
    }
    // the cross-check benches (ciliafront_check::xcheck): the settings the applicable rows' second measurements need
    let xc = ciliafront_check::xcheck::needs(spec, reference_name(d), &d.gains);
    for (b, g, r) in &xc {
        if !a.benches.join(format!("{b}.spice")).is_file() {
            return Err(format!("crates/check/src/xcheck.rs: cross-check bench `{b}` is not in {}", a.benches.display()));
        }
        want.insert((b.clone(), format!("{g}"), format!("{r}")));
    }
    let mut names = bench_names(spec);
    for (b, _, _) in &xc {
        if !names.contains(b) {
            names.push(b.clone());
        }
    }
    let xc_at = xcheck_corners(a);
    let mut jobs = vec![];
    // CI's PVT points (--pvt-points): their corners, Monte Carlo points and benches replace --corner and --mc
    let listed = listed_points(a, kit, d)?;
    let (corners, mc_at) = match &listed {
        Some(l) => {
            let mut cs: Vec<&'static Corner> = vec![];
            for p in l {
                let c = kit.kit().any_corner(p.base()).expect("listed_points checked the name");
                if !cs.iter().any(|x| x.name == c.name) {
                    cs.push(c);
                }
            }
            (cs, l.iter().filter(|p| p.is_mc()).map(|p| kit.kit().any_corner(p.base()).unwrap().name).collect())
        }
        None => (selected_corners(a, kit)?, mc_corners(a, kit)?),
    };
    let wants = |c: &str, b: &str| {
        (a.bench == "all" || a.bench.split(',').any(|x| x == b)) && listed.as_ref().map_or(true, |l| l.iter().any(|p| p.base() == c && p.benches.iter().any(|x| x == b)))
    };
    for c in corners {
        for b in &names {
            if b.starts_with("xcheck_") && !xc_at.as_ref().map_or(true, |l| l.iter().any(|x| x == c.name)) {
                continue;
            }
            let b = b.as_str();
            if !wants(c.name, b) {
                continue;
            }
            let mut combos: Vec<(f64, f64)> = want.iter().filter(|w| w.0 == b).map(|w| (w.1.parse().unwrap(), w.2.parse().unwrap())).collect();
            if b == "startup" && !combos.is_empty() {
                // one start-up per gain any bench runs: each run starts from the state the chip powers up into at
                // its own gain (a high-impedance node can hold another DC state at another gain)
                let mut gs: Vec<f64> = want.iter().filter(|w| w.0 != "startup" && wants(c.name, &w.0)).map(|w| w.1.parse().unwrap()).collect();
                gs.extend(combos.iter().map(|c| c.0));
                gs.sort_by(f64::total_cmp);
                gs.dedup();
                combos = gs.into_iter().map(|g| (g, 0.0)).collect();
            }
            if combos.is_empty() {
                continue;
            }
            // One run per setting: each run solves its own operating point from the design's guesses (a run that
            // re-solved after switching the gain in place could settle in another DC state of a high-impedance node).
            for combo in combos {
                if ciliafront_check::mc::MC_BENCHES.contains(&b) || ciliafront_check::xcheck::MC_BENCHES.contains(&b) {
                    // Mismatch Monte Carlo at the MC corners (--mc, else the kit's); at every corner the op bench gives
                    // the nominal offset.
                    if mc_at.contains(&c.name) {
                        jobs.push(Job { bench: b.into(), corner: c, label: format!("{}+mc", c.name), mismatch: true, combos: vec![combo] });
                    }
                    continue;
                }
                jobs.push(Job { bench: b.into(), corner: c, label: c.name.to_string(), mismatch: false, combos: vec![combo] });
            }
        }
    }
    if jobs.is_empty() {
        return Err(format!("nothing to run for --corner {} --bench {}", a.corner, a.bench));
    }
    Ok(jobs)
}

/// This kit and design's points of `--pvt-points` (None without the flag), each a corner of the kit; a name that is
/// not is an error naming the file and line.
pub fn listed_points(a: &Args, kit: KitId, d: &Design) -> Result<Option<Vec<ciliafront_check::ci_points::Point>>, String> {
    let Some(f) = &a.pvt_points else { return Ok(None) };
    let text = std::fs::read_to_string(f).map_err(|e| format!("{}: {e}", f.display()))?;
    let all = ciliafront_check::ci_points::parse(&f.display().to_string(), &text)?;
    let mine: Vec<_> = all.into_iter().filter(|p| p.kit == kit.name() && p.design == d.name).collect();
    for p in &mine {
        if kit.kit().any_corner(p.base()).is_none() {
            return Err(format!("{}:{}: `{}` is not a corner or PVT point of {kit}", f.display(), p.line, p.base()));
        }
    }
    Ok(Some(mine))
}

/// The corners the cross-check benches run at (`--xcheck`): None for every corner run (`all`), else a list (`typ` by
/// default, ciliafront_check::xcheck::CORNERS; `none` for no cross-check runs).
pub fn xcheck_corners(a: &Args) -> Option<Vec<String>> {
    match a.xcheck.as_deref() {
        None => Some(ciliafront_check::xcheck::CORNERS.iter().map(|s| s.to_string()).collect()),
        Some("all") => None,
        Some("none") => Some(vec![]),
        Some(l) => Some(l.split(',').map(String::from).collect()),
    }
}

/// The corners `--corner` names: `all` the kit's classic set (typ, slow, fast, sf, fs), `pvt` its PVT grid, else a
/// comma list of either kind's names.
fn selected_corners(a: &Args, kit: KitId) -> Result<Vec<&'static ciliafront_kits::Corner>, String> {
    let k = kit.kit();
    if a.corner == "all" {
        return Ok(k.corners.iter().collect());
    }
    let mut out: Vec<&'static ciliafront_kits::Corner> = vec![];
    for n in a.corner.split(',') {
        let add: Vec<&'static ciliafront_kits::Corner> = if n == "pvt" {
            k.pvt().iter().collect()
        } else {
            vec![k.any_corner(n).ok_or_else(|| format!("--corner: {kit} has no corner `{n}` (all, pvt, typ, slow, fast, sf, fs or a PVT name such as tt_27_1p2)"))?]
        };
        for c in add {
            if !out.iter().any(|o| o.name == c.name) {
                out.push(c);
            }
        }
    }
    Ok(out)
}

/// The corners the mismatch Monte Carlo runs at: `--mc` (comma list, `pvt` for the grid, `none`), else the kit's MC corner.
pub fn mc_corners(a: &Args, kit: KitId) -> Result<Vec<&'static str>, String> {
    let k = kit.kit();
    match a.mc.as_deref() {
        None => Ok(vec![k.mc_corner]),
        Some("none") => Ok(vec![]),
        Some("pvt") => Ok(k.pvt().iter().map(|c| c.name).collect()),
        Some(list) => {
            let mut v: Vec<&'static str> = vec![];
            for n in list.split(',') {
                let c = k.any_corner(n).ok_or_else(|| format!("--mc: {kit} has no corner `{n}`"))?.name;
                if !v.contains(&c) {
                    v.push(c);
                }
            }
            Ok(v)
        }
    }
}

/// The design's kinds as the table's `only_for` lists them: preamp and reference, `+`-joined (`rf+div`).
pub fn reference_name(d: &Design) -> &'static str {
    use ciliafront_circuits::design::{Preamp, Reference};
    match (d.preamp, d.reference) {
        (Preamp::Rf, Reference::Div) => "rf+div",
        (Preamp::Rf, Reference::Bgr) => "rf+bgr",
        (Preamp::Cfia, Reference::Div) => "cfia+div",
        (Preamp::Cfia, Reference::Bgr) => "cfia+bgr",
    }
}

/// Fill a bench template: `{{NAME}}` placeholders and the `*@param NAME full short` defaults.
#[allow(clippy::too_many_arguments)]
fn deck(a: &Args, d: &Design, kit: KitId, job: &Job, netlist: &Path, out_prefix: &Path, guess: &str, enables: &[String], rin: f64) -> Result<String, String> {
    let path = a.benches.join(format!("{}.spice", job.bench));
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
    let c = job.corner;
    let mut body = expand_foreach(&path, &text, job, d)?;
    for line in text.lines() {
        if let Some(p) = line.strip_prefix("*@param ") {
            let f: Vec<&str> = p.split_whitespace().collect();
            if f.len() != 3 {
                return Err(format!("{}: `*@param` wants NAME FULL SHORT: `{line}`", path.display()));
            }
            // --param NAME=VALUE (e.g. the Monte Carlo's sample count in `make pvt`) overrides both forms
            let v = a.params.iter().find(|(n, _)| n == f[0]).map(|(_, v)| v.as_str());
            body = body.replace(&format!("{{{{{}}}}}", f[0]), v.unwrap_or(if a.short { f[2] } else { f[1] }));
        }
    }
    let top = format!("cf_top_{}", d.name);
    let seed = 20261216u64;
    // Outside a foreach section the gain select and source are those of the first setting.
    let mut vals = vec![("TOP", top), ("VDD", format!("{}", c.vdd)), ("VMID", format!("{}", c.vdd / 2.0)), ("OUT", out_prefix.display().to_string()), ("SEED", seed.to_string()), ("TEMP", format!("{}", c.temp_c))];
    vals.extend(setting_values(d, c.vdd, job.combos[0]));
    vals.push(("EXT", external_parts(d, kit)));
    // the kit's name, for a bench that must treat one kit's models differently (a step limit, say)
    vals.push(("KIT", kit.name().to_string()));
    // the resistance at `in` as drawn (the coupling capacitor's AC steady state in the THD and click benches)
    vals.push(("RIN", format!("{rin}")));
    vals.push(("ENABLES", enables.iter().map(|n| format!("v(xdut.{n})")).collect::<Vec<_>>().join(" ")));
    for (k, v) in vals {
        body = body.replace(&format!("{{{{{k}}}}}"), &v);
    }
    // a stability bench's loop breaks go into a copy of the netlist written for this run only
    let mut netlist = netlist.to_path_buf();
    if text.contains("*@probe ") {
        let nl = std::fs::read_to_string(&netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
        if let Some((copy, paths)) = probe_netlist(&path, &text, &nl, &format!("cf_top_{}", d.name))? {
            for (n, p) in paths {
                body = body.replace(&format!("{{{{PROBE_{}}}}}", n.to_ascii_uppercase()), &p);
            }
            netlist = PathBuf::from(format!("{}.probed.spice", out_prefix.display()));
            std::fs::write(&netlist, copy).map_err(|e| format!("{}: {e}", netlist.display()))?;
        }
    }
    if let Some(i) = body.find("{{") {
        return Err(format!("{}: unfilled placeholder near `{}`", path.display(), &body[i..(i + 20).min(body.len())]));
    }
    // a bench that powers up from 0 V (`uic`, the start-up benches) takes no guess: ngspice would start it there
    if !text.contains(" uic") {
        body = body.replacen("Xdut ", &format!("{guess}Xdut "), 1);
    }
    let (title, rest) = body.split_once('\n').unwrap_or((&body, ""));
    let models = kit.kit().model_lines(&pdk_root(), c, job.mismatch);
    Ok(format!(
        "{title} [{} {} {} gain {} rsrc {}]\n{models}.include {}\n.temp {}\n{rest}",
        kit,
        d.name,
        job.label,
        job.combos.iter().map(|x| x.0.to_string()).collect::<Vec<_>>().join(","),
        job.combos.iter().map(|x| x.1.to_string()).collect::<Vec<_>>().join(","),
        netlist.canonicalize().map_err(|e| format!("{}: {e}", netlist.display()))?.display(),
        c.temp_c
    ))
}

/// `.nodeset` lines from the last point of the start-up run at this corner and gain (ngspice ASCII raw file), or
/// nothing when that start-up did not run or ended with the power-up still held (that state is not a DC solution).
fn powerup_nodeset(dir: &Path, gain: f64, enables: &[String], vdd: f64) -> String {
    let raw = dir.join(format!("startup_{}.final.raw", combo_tag(gain, 0.0)));
    let Ok(text) = std::fs::read_to_string(&raw) else { return String::new() };
    let mut names: Vec<(String, bool)> = vec![];
    let mut lines = text.lines();
    for l in lines.by_ref() {
        if l.starts_with("Variables:") {
            break;
        }
    }
    for l in lines.by_ref() {
        if l.starts_with("Values:") {
            break;
        }
        let f: Vec<&str> = l.split_whitespace().collect();
        if f.len() >= 3 {
            names.push((f[1].to_string(), f[2] == "voltage"));
        }
    }
    // values: "<point>\t<v0>" then one value per line; keep the last complete point
    let vals: Vec<f64> = lines.flat_map(|l| l.split_whitespace().last()).filter_map(|t| t.parse().ok()).collect();
    if names.is_empty() || vals.len() < names.len() {
        return String::new();
    }
    let last = &vals[vals.len() - names.len()..];
    let held = names.iter().zip(last).any(|((n, _), v)| enables.iter().any(|e| *n == format!("v(xdut.{e})")) && *v > vdd / 2.0);
    if held {
        return String::new();
    }
    let mut out = String::from("* operating-point guess: the end of the start-up run at this corner\n");
    for ((n, is_v), v) in names.iter().zip(last) {
        // names read `v(net)`; internal nodes of the kit's device models (`#body` ...) are left to the simulator,
        // Magic's names of unlabelled extracted nets (`xdut.a_120_45#`, the pex view) are kept
        let net = n.strip_prefix("v(").and_then(|x| x.strip_suffix(')')).unwrap_or(n);
        let model_internal = net.rsplit('.').next().is_some_and(|s| s.contains('#') && !s.ends_with('#'));
        if *is_v && !model_internal && net != "time" {
            out += &format!(".nodeset v({net}) = {v:.6}\n");
        }
    }
    out
}

/// The design's power-up enable nets below the top instance (`blocks::powerup_enables`).
fn enables(d: &Design, kit: KitId) -> Result<Vec<String>, String> {
    let lib = ciliafront_circuits::blocks::build(d, kit).map_err(|e| e.to_string())?;
    Ok(ciliafront_circuits::blocks::powerup_enables(&lib, &format!("cf_top_{}", d.name)))
}

/// The preamp input pair's own Pelgrom sigma (mV): the least spread the offset row's Monte Carlo may show.
pub fn input_pair_sigma_mv(d: &Design, kit: KitId) -> Result<f64, String> {
    let lib = ciliafront_circuits::blocks::build(d, kit).map_err(|e| e.to_string())?;
    ciliafront_circuits::blocks::input_pair_sigma_mv(&lib, kit).ok_or_else(|| format!("{}: {kit}: no input pair (Match::Pair) in the preamp, or no mismatch coefficient for its kind (crates/kits)", d.file))
}

/// The resistance the source works into at `in` as the description draws it (`blocks::input_ohm`, `{{RIN}}` in the
/// benches): R1 of the rf preamp, the CFIA's bias string.
fn input_ohm(d: &Design, kit: KitId) -> Result<f64, String> {
    let lib = ciliafront_circuits::blocks::build(d, kit).map_err(|e| e.to_string())?;
    ciliafront_circuits::blocks::input_ohm(&lib, kit).ok_or_else(|| format!("{}: no resistor chain at `in` on {kit}", d.file))
}

/// The board parts a design needs at its pins, as bench lines (`{{EXT}}`): the reference pin's capacitor of the `ext`
/// reference (`<kit>.param.ext_cref_nf`); a comment line where there are none.
fn external_parts(d: &Design, kit: KitId) -> String {
    match d.kits.get(kit.name()).and_then(|k| k.param.get("ext_cref_nf")) {
        Some(nf) => format!("* board part at the reference pin\nCEXT_REF vref 0 {nf}n"),
        None => "* no board part at the block's pins".to_string(),
    }
}

/// Placeholder values of one (gain, source) setting: one-hot select lines, source resistance, the tag.
fn setting_values(d: &Design, vdd: f64, (gain, rsrc): (f64, f64)) -> Vec<(&'static str, String)> {
    let gi = d.gains.iter().position(|g| (g - gain).abs() < 1e-9).unwrap();
    let sel = |i: usize| if gi == i { format!("{vdd}") } else { "0".into() };
    vec![
        ("G0", sel(0)),
        ("G1", sel(1)),
        ("G2", sel(2)),
        ("G3", sel(3)),
        ("RSRC", if rsrc > 0.0 { format!("{rsrc}") } else { "1m".into() }),
        ("TAG", combo_tag(gain, rsrc)),
    ]
}

/// Repeat the `*@foreach` .. `*@end` section once per setting; a bench without one takes exactly one setting.
fn expand_foreach(path: &Path, text: &str, job: &Job, d: &Design) -> Result<String, String> {
    let Some(i0) = text.find("*@foreach\n") else {
        if job.combos.len() != 1 {
            return Err(format!("{}: {} settings asked for but the bench has no `*@foreach` section", path.display(), job.combos.len()));
        }
        return Ok(text.to_string());
    };
    let i1 = text[i0..].find("*@end\n").map(|k| k + i0).ok_or_else(|| format!("{}: `*@foreach` without `*@end`", path.display()))?;
    let section = &text[i0 + "*@foreach\n".len()..i1];
    let mut out = text[..i0].to_string();
    for (k, combo) in job.combos.iter().enumerate() {
        let mut s = section.to_string();
        for (name, v) in setting_values(d, job.corner.vdd, *combo) {
            s = s.replace(&format!("{{{{{name}}}}}"), &v);
        }
        s = s.replace("{{NOISEPLOT}}", &(4 * k + 1).to_string());
        out += &s;
    }
    out += &text[i1 + "*@end\n".len()..];
    Ok(out)
}

/// The netlist copy with its loop breaks and each probe's (NAME, instance path).
type Probed = (String, Vec<(String, String)>);

/// A loop break that keeps the DC point, for the stability benches: each `*@probe NAME SUBCKT NET DEVICE.PIN` line of
/// a bench moves that one terminal of DEVICE (named as in the netlist; pin d/g/s/b or a 1-based node number) in
/// SUBCKT from NET onto a new net `stb_NAME`, and puts an instance `Xstb_NAME NET stb_NAME stb_probe` of the bench's
/// own probe subcircuit between the two halves. Only this copy, written for that bench, holds the probe; the block
/// netlist of layout and LVS never does. Lines that share a NAME are alternatives (another kit's or design's device):
/// the first whose DEVICE has NET at PIN is used. Returns the copy and each probe's instance path for
/// Terminal index of a MOS card's pin named in a `*@probe` line (d g s b), shared with the extracted view's lookup.
pub fn mos_pin(pin: &str) -> Option<usize> {
    ["d", "g", "s", "b"].iter().position(|p| *p == pin)
}

/// `{{PROBE_NAME}}`, or None for a bench without probe lines.
fn probe_netlist(bench: &Path, text: &str, netlist: &str, top: &str) -> Result<Option<Probed>, String> {
    let mut probes: Vec<(String, Vec<[String; 4]>)> = vec![];
    for line in text.lines() {
        let Some(p) = line.strip_prefix("*@probe ") else { continue };
        let f: Vec<String> = p.split_whitespace().map(|x| x.to_ascii_lowercase()).collect();
        let [name, sub, net, dp] = f.as_slice() else {
            return Err(format!("{}: `*@probe` wants NAME SUBCKT NET DEVICE.PIN: `{line}`", bench.display()));
        };
        let alt = [name.clone(), sub.clone(), net.clone(), dp.clone()];
        match probes.iter_mut().find(|x| &x.0 == name) {
            Some(x) => x.1.push(alt),
            None => probes.push((name.clone(), vec![alt])),
        }
    }
    if probes.is_empty() {
        return Ok(None);
    }
    let mut lines: Vec<String> = netlist.lines().map(String::from).collect();
    // node tokens of an element line: between its name and the last token that is not `key=value` (model/subckt)
    let nodes = |l: &str| -> Vec<String> {
        let t: Vec<String> = l.split_whitespace().map(|x| x.to_ascii_lowercase()).collect();
        let m = t.iter().rposition(|x| !x.contains('=')).unwrap_or(0);
        if m > 1 { t[1..m].to_vec() } else { vec![] }
    };
    // the subckt each line lies in
    let owner = |lines: &[String], i: usize| -> Option<String> {
        lines[..=i].iter().rev().find_map(|l| {
            let t: Vec<&str> = l.split_whitespace().collect();
            match t.first().map(|x| x.to_ascii_lowercase()) {
                Some(k) if k == ".ends" => Some(String::new()),
                Some(k) if k == ".subckt" => t.get(1).map(|x| x.to_ascii_lowercase()),
                _ => None,
            }
        }).filter(|s| !s.is_empty())
    };
    let top = top.to_ascii_lowercase();
    let mut paths = vec![];
    for (name, alts) in &probes {
        let hit = alts.iter().find_map(|[_, sub, net, dp]| {
            let (dev, pin) = dp.split_once('.')?;
            // a MOS pin by name, any other device's by its 1-based terminal number
            let k = match mos_pin(pin) {
                Some(k) => k,
                None => pin.parse::<usize>().ok()?.checked_sub(1)?,
            };
            let i = (0..lines.len()).find(|&i| {
                lines[i].split_whitespace().next().is_some_and(|t| t.eq_ignore_ascii_case(dev)) && owner(&lines, i).as_deref() == Some(sub.as_str())
            })?;
            (nodes(&lines[i]).get(k) == Some(net)).then(|| (i, k, sub.clone(), net.clone()))
        });
        // the flat extracted view (`--view pex`): the device is a joined card named by a `*@origin` line
        let hit = hit.or_else(|| crate::view::origin_probe(&lines, alts, &top));
        let Some((i, k, sub, net)) = hit else {
            let tried: Vec<String> = alts.iter().map(|a| format!("{} {} {}", a[1], a[2], a[3])).collect();
            return Err(format!("{}: `*@probe {name}`: no alternative matches the netlist (tried: {})", bench.display(), tried.join("; ")));
        };
        let half = format!("stb_{name}");
        let mut t: Vec<String> = lines[i].split_whitespace().map(String::from).collect();
        t[k + 1] = half.clone();
        lines[i] = t.join(" ");
        lines.insert(i + 1, format!("Xstb_{name} {net} {half} stb_probe"));
        // instance path from the bench's Xdut down to the probe: one instance per level, else the break is ambiguous
        let mut path = vec![format!("xstb_{name}")];
        let mut cur = sub;
        while cur != top {
            let inst: Vec<usize> = (0..lines.len())
                .filter(|&j| {
                    let t: Vec<&str> = lines[j].split_whitespace().collect();
                    t.first().is_some_and(|x| x.to_ascii_lowercase().starts_with('x')) && t.iter().rev().find(|x| !x.contains('=')).is_some_and(|x| x.eq_ignore_ascii_case(&cur))
                })
                .collect();
            let [j] = inst.as_slice() else {
                return Err(format!("{}: `*@probe {name}`: subckt `{cur}` has {} instances below `{top}`; a break needs exactly one", bench.display(), inst.len()));
            };
            path.push(lines[*j].split_whitespace().next().unwrap_or("").to_ascii_lowercase());
            cur = owner(&lines, *j).ok_or_else(|| format!("{}: `*@probe {name}`: instance of `{cur}` outside any subckt", bench.display()))?;
        }
        path.push("xdut".into());
        path.reverse();
        paths.push((name.clone(), path.join(".")));
    }
    Ok(Some((lines.join("\n") + "\n", paths)))
}

fn run_ngspice(dir: &Path, deck_name: &str, log: &Path, timeout: Duration) -> Result<String, String> {
    let logf = std::fs::File::create(log).map_err(|e| format!("{}: {e}", log.display()))?;
    let mut child = Command::new("ngspice")
        .arg("-b")
        .arg(deck_name)
        .current_dir(dir)
        .stdout(logf.try_clone().map_err(|e| e.to_string())?)
        .stderr(logf)
        .stdin(Stdio::null())
        .spawn()
        .map_err(|e| format!("cannot start ngspice: {e}"))?;
    let t0 = Instant::now();
    loop {
        if let Some(_st) = child.try_wait().map_err(|e| e.to_string())? {
            break;
        }
        if t0.elapsed() > timeout {
            let _ = child.kill();
            return Err(format!("{}: ngspice ran over {} s and was stopped", log.display(), timeout.as_secs()));
        }
        std::thread::sleep(Duration::from_millis(50));
    }
    std::fs::read_to_string(log).map_err(|e| format!("{}: {e}", log.display()))
}

fn results_path(a: &Args, kit: KitId, d: &Design) -> PathBuf {
    run_dir(a, kit, d).join("results.json")
}

/// What a run needs and can refuse (the table, the plan and the benches it names, the power-up enables), checked
/// before any file of the run is written.
pub fn validate(a: &Args, kit: KitId, d: &Design) -> Result<(), String> {
    let spec = Spec::load(&a.spec)?;
    plan(&spec, d, kit, a)?;
    enables(d, kit)?;
    Ok(())
}

/// The plan as text, one run per line (`kit corner-label bench gain rsrc [mismatch]`), start-up runs first as they
/// run: what `sim --dry-run` prints, writing nothing.
pub fn plan_lines(a: &Args, kit: KitId, d: &Design) -> Result<Vec<String>, String> {
    let spec = Spec::load(&a.spec)?;
    let mut jobs = plan(&spec, d, kit, a)?;
    jobs.sort_by_key(|j| j.bench != "startup");
    Ok(jobs
        .iter()
        .flat_map(|j| j.combos.iter().map(move |(g, r)| format!("{kit} {} {} {g} {r}{}", j.label, j.bench, if j.mismatch { " mismatch" } else { "" })))
        .collect())
}

/// Run every job of the plan, a few at a time, and merge the figures into results.json.
pub fn run(a: &Args, kit: KitId, d: &Design, netlist: &Path) -> Result<bool, String> {
    let spec = Spec::load(&a.spec)?;
    let jobs = plan(&spec, d, kit, a)?;
    let base = run_dir(a, kit, d);
    let n = jobs.len();
    // Start-up runs first (popped from the end): their final state is every other run's operating-point guess.
    let mut jobs = jobs;
    jobs.sort_by_key(|j| j.bench == "startup");
    let startups = Arc::new((Mutex::new(jobs.iter().filter(|j| j.bench == "startup").count()), std::sync::Condvar::new()));
    // Each run folder gets its .spiceinit once, before any run starts: a run reading a half-written one would
    // miss `ngbehavior=hsa` and mis-bin the sky130 models.
    for label in jobs.iter().map(|j| j.label.clone()).collect::<BTreeSet<_>>() {
        write_atomic(&base.join(&label).join(".spiceinit"), &kit.kit().spiceinit(&pdk_root()))?;
    }
    let queue = Arc::new(Mutex::new(jobs.into_iter().enumerate().collect::<Vec<_>>()));
    let recs = Arc::new(Mutex::new(Vec::<Record>::new()));
    let errs = Arc::new(Mutex::new(Vec::<String>::new()));
    let failed = Arc::new(Mutex::new(Vec::<Job>::new()));
    let done = Arc::new(Mutex::new(0usize));
    // the enables are one design's, the same for every job: built once here
    let enables = crate::view::enables(a, netlist, enables(d, kit)?)?;
    let enables = enables.as_slice();
    let rin = input_ohm(d, kit)?;
    let t0 = Instant::now();
    eprintln!("[{kit} {}] {n} bench runs on {} jobs", d.name, a.jobs);
    std::thread::scope(|s| {
        for _ in 0..a.jobs.max(1) {
            let (queue, recs, errs, done, startups, failed) = (queue.clone(), recs.clone(), errs.clone(), done.clone(), startups.clone(), failed.clone());
            let base = base.clone();
            s.spawn(move || loop {
                let Some((_i, job)) = queue.lock().unwrap().pop() else { break };
                if job.bench != "startup" {
                    let (m, cv) = &*startups;
                    let mut left = m.lock().unwrap();
                    while *left > 0 {
                        left = cv.wait(left).unwrap();
                    }
                }
                let dir = base.join(&job.label);
                let limit = if a.short { JOB_TIMEOUT_SHORT } else { JOB_TIMEOUT };
                let t = Instant::now();
                let r = (|| -> Result<Vec<Record>, String> {
                    let name = format!("{}.cir", job.tag());
                    let prefix = dir.join(job.tag()).canonicalize().unwrap_or(dir.join(job.tag()));
                    let guess = powerup_nodeset(&base.join(job.corner.name), job.combos[0].0, enables, job.corner.vdd);
                    let text = deck(a, d, kit, &job, netlist, &std::path::absolute(&prefix).unwrap_or(prefix.clone()), &guess, enables, rin)?;
                    std::fs::write(dir.join(&name), text).map_err(|e| e.to_string())?;
                    let log = run_ngspice(&dir, &name, &dir.join(format!("{}.log", job.tag())), limit)?;
                    let mut out = vec![];
                    for (k, v) in parse_log(&log) {
                        // `key@g7.2_r0` names its setting; a plain key belongs to the bench's only setting.
                        let (key, (gain, rsrc)) = match k.split_once('@') {
                            Some((key, tag)) => match job.combos.iter().find(|c| combo_tag(c.0, c.1) == tag) {
                                Some(c) => (key.to_string(), *c),
                                None => return Err(format!("{}: RESULT tag `{tag}` is not a setting of this run", job.bench)),
                            },
                            None => (k.clone(), job.combos[0]),
                        };
                        let rec = Record { bench: job.bench.clone(), corner: job.label.clone(), gain, rsrc, key: key.clone(), value: v };
                        let k = key;
                        if job.bench == "op" && k == "vod_mv" {
                            // The nominal offset at each corner, no mismatch: the same row as the Monte Carlo.
                            out.push(Record { bench: "offset".into(), key: "vod_mv".into(), value: v.map(f64::abs), ..rec.clone() });
                        }
                        out.push(rec);
                    }
                    if job.bench == "startup" {
                        out.push(startup_figure(&job, &prefix, &out)?);
                    }
                    if job.bench.starts_with("powerup") {
                        out.extend(powerup_figures(&job, &prefix, &out)?);
                    }
                    if job.bench.starts_with("gainstep") {
                        out.extend(gainstep_figures(&job, &prefix, &out, rin)?);
                    }
                    if out.is_empty() {
                        return Err(format!("{}: ngspice printed no RESULT (see the log)", dir.join(format!("{}.log", job.tag())).display()));
                    }
                    Ok(out)
                })();
                if job.bench == "startup" {
                    let (m, cv) = &*startups;
                    *m.lock().unwrap() -= 1;
                    cv.notify_all();
                }
                let mut k = done.lock().unwrap();
                *k += 1;
                match r {
                    Ok(v) => {
                        let brief: Vec<String> = v.iter().map(|r| format!("{}={}", r.key, datasheet::fmt_val(r.value))).collect();
                        let secs = t.elapsed().as_secs_f64();
                        eprintln!("[{}/{n}] {kit} {} {} {:.1} s  {}", *k, job.label, job.tag(), secs, brief.join(" "));
                        // creeping run time shows in CI's log before it fails a run: a run over half its limit
                        if secs > limit.as_secs_f64() / 2.0 {
                            eprintln!("SLOW {kit} {} {}: {:.1} s, over half its {} s limit", job.label, job.tag(), secs, limit.as_secs());
                        }
                        recs.lock().unwrap().extend(v);
                    }
                    Err(e) => {
                        eprintln!("[{}/{n}] {kit} {} {} FAILED: {e}", *k, job.label, job.tag());
                        errs.lock().unwrap().push(e);
                        failed.lock().unwrap().push(job.clone());
                    }
                }
            });
        }
    });
    let new = Arc::try_unwrap(recs).unwrap().into_inner().unwrap();
    // Merge: a re-run replaces the figures of the same bench, corner, gain and source.
    let rp = results_path(a, kit, d);
    let mut all: Vec<Record> = std::fs::read_to_string(&rp).ok().and_then(|t| serde_json::from_str(&t).ok()).unwrap_or_default();
    all.retain(|o| !new.iter().any(|r| r.bench == o.bench && r.corner == o.corner && r.gain == o.gain && r.rsrc == o.rsrc));
    // a run that failed this time drops its old figures too: a stale value must not stand in for a failed re-run
    let failed = Arc::try_unwrap(failed).unwrap().into_inner().unwrap();
    all.retain(|o| !failed.iter().any(|j| j.bench == o.bench && j.label == o.corner && j.combos.iter().any(|c| c.0 == o.gain && c.1 == o.rsrc)));
    all.extend(new);
    all.sort_by(|x, y| (&x.bench, &x.corner, x.key.as_str()).cmp(&(&y.bench, &y.corner, y.key.as_str())).then(x.gain.total_cmp(&y.gain)));
    write_atomic(&rp, &serde_json::to_string_pretty(&all).unwrap())?;
    let errs = Arc::try_unwrap(errs).unwrap().into_inner().unwrap();
    eprintln!("[{kit} {}] {n} runs in {:.0} s, {} failed; results in {}", d.name, t0.elapsed().as_secs_f64(), errs.len(), rp.display());
    // A bench that failed leaves its rows without figures: the checker fails them as "not measured".
    Ok(true)
}

/// Start-up figure of one run (ciliafront_check::results::startup_settle_ms reads the bench's columns).
fn startup_figure(job: &Job, prefix: &Path, recs: &[Record]) -> Result<Record, String> {
    let p = PathBuf::from(format!("{}.startup.dat", prefix.display()));
    let text = std::fs::read_to_string(&p).map_err(|e| format!("{}: {e}", p.display()))?;
    let run = |k: &str| recs.iter().find(|r| r.key == k).and_then(|r| r.value).ok_or_else(|| format!("{}: no `RESULT {k}`", job.bench));
    // a run the simulator stopped before its planned end tells nothing (its last instant is no settling time)
    let value = if run("su_tend_s")? < 0.999 * run("su_tplan_s")? {
        None
    } else {
        ciliafront_check::results::startup_settle_ms(&text, job.corner.vdd).map_err(|e| format!("{}: {e}", p.display()))?
    };
    Ok(Record { bench: "startup".into(), corner: job.label.clone(), gain: job.combos[0].0, rsrc: job.combos[0].1, key: "t_settle_ms".into(), value })
}

/// Power-up with the board's source (benches `powerup_*`): judged against the DC operating point the bench solved
/// first at the same corner (RESULT pu_op_outp/outn/vref), not against the end of the run. `t_pu_ms`: the later of the
/// enables' release for good and the last time outp, outn or vref is more than 10 mV from it (the run's length, a
/// lower bound, if the run ends outside or still held; no figure if the simulator stopped the run early); `pu_kick_mv`: the largest output excursion from it after the release (what the wearer hears).
fn powerup_figures(job: &Job, prefix: &Path, recs: &[Record]) -> Result<Vec<Record>, String> {
    let op = |k: &str| recs.iter().find(|r| r.key == k).and_then(|r| r.value).ok_or_else(|| format!("{}: no `RESULT {k}` (operating point)", job.bench));
    let (op_p, op_n, op_r) = (op("pu_op_outp")?, op("pu_op_outn")?, op("pu_op_vref")?);
    let p = PathBuf::from(format!("{}.powerup.dat", prefix.display()));
    let text = std::fs::read_to_string(&p).map_err(|e| format!("{}: {e}", p.display()))?;
    let rows: Vec<Vec<f64>> = text.lines().map(|l| l.split_whitespace().filter_map(|t| t.parse().ok()).collect()).filter(|v: &Vec<f64>| v.len() >= 8).collect();
    if rows.is_empty() {
        return Err(format!("{}: empty", p.display()));
    }
    // columns: (t, v) of outp, outn, vref, vdd, then the enables; an enable holds while above half the supply of
    // that instant (during a slow ramp the timer may end before the supply reaches half its final value)
    let held = |r: &Vec<f64>| (9..r.len()).step_by(2).any(|k| r[k] > r[7] / 2.0 && r[7] > 0.3);
    let off = |r: &Vec<f64>| (r[1] - op_p).abs() > 0.01 || (r[3] - op_n).abs() > 0.01 || (r[5] - op_r).abs() > 0.01;
    let t_rel = rows.iter().filter(|r| held(r)).map(|r| r[0]).fold(0.0, f64::max);
    let t_set = rows.iter().filter(|r| held(r) || off(r)).map(|r| r[0]).fold(0.0, f64::max);
    let last = rows.last().unwrap();
    // a run the simulator stopped before its planned end tells nothing; one that ran to its end unsettled gives its
    // length as a lower bound (the bench runs longer than the row's limit, so the row fails with a value)
    let planned = op("pu_tplan_s")?;
    if last[0] < 0.999 * planned {
        let rec = |key: &str| Record { bench: job.bench.clone(), corner: job.label.clone(), gain: job.combos[0].0, rsrc: job.combos[0].1, key: key.into(), value: None };
        return Ok(vec![rec("t_pu_ms"), rec("pu_kick_mv"), rec("pu_release_ms")]);
    }
    let t_pu = Some(if held(last) || off(last) { planned * 1e3 } else { t_set * 1e3 });
    let kick = if held(last) { None } else { Some(rows.iter().filter(|r| r[0] > t_rel).map(|r| (r[1] - op_p).abs().max((r[3] - op_n).abs()) * 1e3).fold(0.0, f64::max)) };
    let rec = |key: &str, value| Record { bench: job.bench.clone(), corner: job.label.clone(), gain: job.combos[0].0, rsrc: job.combos[0].1, key: key.into(), value };
    Ok(vec![rec("t_pu_ms", t_pu), rec("pu_kick_mv", kick), rec("pu_release_ms", Some(t_rel * 1e3))])
}

/// The gain changes of the `gainstep_*` benches at zero shift: (time, gain after the change). The bench's tone
/// crosses zero at both; the peak case shifts them by a quarter period (RESULT gainstep_shift_ms).
const GAINSTEPS: [(f64, f64); 2] = [(1.5e-3, 28.8), (4.0e-3, 7.2)];
/// Fit window before and after each change, and the gap after it left to the transient.
const GS_WIN: f64 = 1e-3;
const GS_GAP: f64 = 0.5e-3;
/// Tone of the gainstep benches (Hz) and the band the click is limited to (Hz, 2nd-order Butterworth).
const GS_TONE: f64 = 1e3;
const GS_BAND: f64 = 10e3;

/// Linear interpolation of (t, v) rows (ascending t) at `t`.
fn interp(rows: &[(f64, f64)], t: f64) -> f64 {
    let i = rows.partition_point(|r| r.0 < t);
    if i == 0 {
        return rows[0].1;
    }
    if i >= rows.len() {
        return rows[rows.len() - 1].1;
    }
    let (a, b) = (rows[i - 1], rows[i]);
    if b.0 <= a.0 { b.1 } else { a.1 + (b.1 - a.1) * (t - a.0) / (b.0 - a.0) }
}

/// Basis of the fits: DC and drift about `tc`, then sin/cos of harmonics 1-3 of the tone.
fn gs_basis(t: f64, tc: f64) -> [f64; 8] {
    let w = 2.0 * std::f64::consts::PI * GS_TONE;
    let mut b = [1.0, (t - tc) * 1e3, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0];
    for k in 0..3 {
        b[2 + 2 * k] = ((k + 1) as f64 * w * t).sin();
        b[3 + 2 * k] = ((k + 1) as f64 * w * t).cos();
    }
    b
}

/// Least-squares fit of `gs_basis` to the rows over [t0, t1) on a 1 us grid (normal equations, Gauss elimination).
fn gs_fit(rows: &[(f64, f64)], t0: f64, t1: f64, tc: f64) -> [f64; 8] {
    let mut a = [[0.0; 9]; 8];
    let n = ((t1 - t0) / 1e-6).round() as usize;
    for i in 0..n {
        let t = t0 + i as f64 * 1e-6;
        let (b, v) = (gs_basis(t, tc), interp(rows, t));
        for r in 0..8 {
            for c in 0..8 {
                a[r][c] += b[r] * b[c];
            }
            a[r][8] += b[r] * v;
        }
    }
    for c in 0..8 {
        let p = (c..8).max_by(|&x, &y| a[x][c].abs().total_cmp(&a[y][c].abs())).unwrap();
        a.swap(c, p);
        for r in 0..8 {
            if r != c && a[c][c] != 0.0 {
                let f = a[r][c] / a[c][c];
                for k in c..9 {
                    a[r][k] -= f * a[c][k];
                }
            }
        }
    }
    let mut x = [0.0; 8];
    for r in 0..8 {
        x[r] = if a[r][r] != 0.0 { a[r][8] / a[r][r] } else { 0.0 };
    }
    x
}

fn gs_eval(x: &[f64; 8], t: f64, tc: f64, tone_only: bool) -> f64 {
    let b = gs_basis(t, tc);
    (if tone_only { 2 } else { 0 }..8).map(|k| x[k] * b[k]).sum()
}

/// One gainstep run, per change: (time, gain after, raw spike mV, band-limited spike mV, DC step mV) of the output
/// `rows` (t, vd). The ideal change: the tone refitted after it with the DC and drift of before; the deviation from
/// it is the click, its largest value in the gap and the after window the spike (raw, and through the band).
fn gainstep_case(rows: &[(f64, f64)], shift: f64) -> Vec<(f64, f64, f64, f64, f64)> {
    let mut out = vec![];
    for (t0, g) in GAINSTEPS {
        let tc = t0 + shift;
        let before = gs_fit(rows, tc - GS_WIN, tc, tc);
        let after = gs_fit(rows, tc + GS_GAP, tc + GS_GAP + GS_WIN, tc);
        let step = (after[0] - before[0]) * 1e3;
        // 2nd-order Butterworth low-pass by the bilinear transform on a 0.1 us grid, run from the before window
        let dt = 1e-7;
        let k = (std::f64::consts::PI * GS_BAND * dt).tan();
        let q = std::f64::consts::SQRT_2;
        let norm = 1.0 / (1.0 + q * k + k * k);
        let (b0, b1, b2) = (k * k * norm, 2.0 * k * k * norm, k * k * norm);
        let (a1, a2) = (2.0 * (k * k - 1.0) * norm, (1.0 - q * k + k * k) * norm);
        let (mut x1, mut x2, mut y1, mut y2) = (0.0, 0.0, 0.0, 0.0);
        let (mut raw, mut band) = (0.0f64, 0.0f64);
        let n = ((GS_WIN + GS_GAP + GS_WIN) / dt).round() as usize;
        for i in 0..n {
            let t = tc - GS_WIN + i as f64 * dt;
            let ideal = if t < tc { gs_eval(&before, t, tc, false) } else { gs_eval(&after, t, tc, true) + before[0] + before[1] * (t - tc) * 1e3 };
            let d = interp(rows, t) - ideal;
            let y = b0 * d + b1 * x1 + b2 * x2 - a1 * y1 - a2 * y2;
            (x2, x1, y2, y1) = (x1, d, y1, y);
            if t >= tc {
                raw = raw.max(d.abs());
                band = band.max(y.abs());
            }
        }
        out.push((tc, g, raw * 1e3, band * 1e3, step));
    }
    out
}

/// Sound pressure level (dB re 20 uPa) at the microphone that gives `mv` at the output at `gain`, for an electret
/// of 10 mV/Pa (-40 dBV/Pa, an assumed sensitivity: 80 mV peak full scale is then 109 dB SPL): for the report only.
fn click_spl_db(mv: f64, gain: f64) -> f64 {
    20.0 * (mv * 1e-3 / gain / 10e-3 / 20e-6).log10()
}

/// The gainstep figures of one run, referred to the input with the gain after each change and the source
/// (R2/(R1 + Rs)): `spike_uv` (band-limited), `step_uv` (DC), the worse of the two changes; `spike_raw_uv` and
/// `click_spl_db` beside.
fn gainstep_figures(job: &Job, prefix: &Path, recs: &[Record], r1: f64) -> Result<Vec<Record>, String> {
    let shift = recs.iter().find(|r| r.key == "gainstep_shift_ms").and_then(|r| r.value).ok_or_else(|| format!("{}: no `RESULT gainstep_shift_ms`", job.bench))? * 1e-3;
    let p = PathBuf::from(format!("{}.gainstep.dat", prefix.display()));
    let text = std::fs::read_to_string(&p).map_err(|e| format!("{}: {e}", p.display()))?;
    let rows: Vec<(f64, f64)> = text.lines().filter_map(|l| {
        let v: Vec<f64> = l.split_whitespace().filter_map(|t| t.parse().ok()).collect();
        (v.len() >= 2).then(|| (v[0], v[1]))
    }).collect();
    let tend = rows.last().map(|r| r.0).unwrap_or(0.0);
    let rec = |key: &str, value| Record { bench: job.bench.clone(), corner: job.label.clone(), gain: job.combos[0].0, rsrc: job.combos[0].1, key: key.into(), value };
    if tend < GAINSTEPS[1].0 + shift + GS_GAP + GS_WIN {
        // a run that stopped early gives no figure: its rows fail as not measured
        return Ok(vec![rec("spike_uv", None), rec("step_uv", None)]);
    }
    let (mut spike, mut step, mut raw, mut spl) = (0.0f64, 0.0f64, 0.0f64, f64::MIN);
    for (_, g, r, b, s) in gainstep_case(&rows, shift) {
        let geff = g * r1 / (r1 + job.combos[0].1);
        spike = spike.max(b * 1e3 / geff);
        step = step.max(s.abs() * 1e3 / geff);
        raw = raw.max(r * 1e3 / geff);
        spl = spl.max(click_spl_db(b.max(s.abs()), geff));
    }
    Ok(vec![rec("spike_uv", Some(spike)), rec("step_uv", Some(step)), rec("spike_raw_uv", Some(raw)), rec("click_spl_db", Some(spl))])
}

/// Hold results.json against the table; print it, write verdicts.json and the datasheet section with plots.
pub fn check(a: &Args, kit: KitId, d: &Design) -> Result<bool, String> {
    let spec = Spec::load(&a.spec)?;
    let rp = results_path(a, kit, d);
    let text = std::fs::read_to_string(&rp).map_err(|e| format!("{}: {e} (run `ciliafront sim` first)", rp.display()))?;
    let recs: Vec<Record> = serde_json::from_str(&text).map_err(|e| format!("{}: {e}", rp.display()))?;
    // Corners held: those that were run, and always typical, the two extremes and the mismatch Monte Carlo (a
    // missing one fails as not measured instead of vanishing from the table).
    // Points of the PVT grid that have records are held too, with their own supply and temperature.
    let k = kit.kit();
    // With --pvt-points, the grid's points held are exactly the listed ones (a missing one fails as not measured),
    // each for the benches listed there; records at other grid points (an earlier run) are not held.
    let listed = listed_points(a, kit, d)?;
    let is_listed = |name: &str| listed.as_ref().map_or(true, |l| l.iter().any(|p| p.base() == name && !p.is_mc()));
    let mut corners: Vec<(String, f64, f64)> = k
        .corners
        .iter()
        .filter(|c| ["typ", "slow", "fast"].contains(&c.name) || recs.iter().any(|r| r.corner == c.name))
        .chain(k.pvt().iter().filter(|c| {
            k.corner(c.name).is_none() && if listed.is_some() { is_listed(c.name) } else { recs.iter().any(|r| r.corner == c.name) }
        }))
        .map(|c| (c.name.to_string(), c.vdd, c.temp_c))
        .collect();
    let mut mcs = mc_corners(a, kit)?;
    for p in listed.iter().flatten().filter(|p| p.is_mc()) {
        let n = k.any_corner(p.base()).expect("listed_points checked the name").name;
        if !mcs.contains(&n) {
            mcs.push(n);
        }
    }
    for m in mcs {
        let c = k.any_corner(m).ok_or_else(|| format!("{kit}: no corner `{m}` for the Monte Carlo"))?;
        corners.push((ciliafront_check::mc::label(c.name), c.vdd, c.temp_c));
    }
    if let (Some(l), Some(f)) = (&listed, &a.pvt_points) {
        let skipped: BTreeSet<&str> = recs.iter().map(|r| r.corner.as_str()).filter(|c| !corners.iter().any(|x| x.0 == *c) && k.corner(c.trim_end_matches("+mc")).is_none()).collect();
        println!("PVT POINTS {kit} {}: {} listed in {}{}", d.name, l.len(), f.display(), if skipped.is_empty() { String::new() } else { format!("; records at {} not held (not listed)", skipped.into_iter().collect::<Vec<_>>().join(" ")) });
    }
    let held = |c: &str, b: &str| match listed.as_ref().and_then(|l| l.iter().find(|p| p.point == c)) {
        // the Monte Carlo bench's nominal figure comes from `op` at a point that is not a Monte Carlo label
        Some(p) => p.benches.iter().any(|x| x == b || (x == "op" && !p.is_mc() && ciliafront_check::mc::MC_BENCHES.contains(&b))),
        // a grid point (or its Monte Carlo label) not listed is not held when a list is given
        None => listed.is_none() || k.corner(c.trim_end_matches("+mc")).is_some() || !k.pvt().iter().any(|g| g.name == c.trim_end_matches("+mc")),
    };
    let reference = reference_name(d);
    let mut vs = ciliafront_check::evaluate_where(&spec, &recs, reference, &corners, &held);
    ciliafront_check::mc::hold_spread(&spec, &mut vs, &recs, input_pair_sigma_mv(d, kit)?);
    let post = crate::view::postlayout(a, kit, d, &spec, &recs, reference, &corners)?;
    let title = format!("{kit} {} ({})", d.name, a.tag.clone().unwrap_or_else(|| "design".into()));
    print!("{}", datasheet::text_table(&title, &vs));
    let base = run_dir(a, kit, d);
    write_atomic(&base.join("verdicts.json"), &serde_json::to_string_pretty(&vs).unwrap())?;
    let pass = vs.iter().all(|v| v.pass);
    // every figure against its second measurement (ciliafront_check::xcheck); not in the planted design-fault mode,
    // which runs one bench at one corner to see one row fail
    // `--xcheck none` (the post-layout view in CI: the same bench code, cross-checked on the schematic) says so
    let xo = if a.expect_fail.is_none() && a.xcheck.as_deref() != Some("none") {
        // the second readouts of the waveform benches (their own data read by other code) join the xcheck records
        let mut xr = recs.clone();
        xr.extend(ciliafront_check::xcheck::readouts(&run_dir(a, kit, d), &recs, &corners, input_ohm(d, kit)?));
        Some(ciliafront_check::xcheck::hold(&spec, &xr, reference, &corners))
    } else {
        None
    };
    if a.xcheck.as_deref() == Some("none") && a.expect_fail.is_none() {
        println!("XCHECK {kit} {}: not held here (--xcheck none): no second measurements were run for this view", d.name);
    }
    if let Some(xo) = &xo {
        for l in &xo.lines {
            println!("{l}");
        }
        let n_ok = xo.pairs.iter().filter(|p| p.ok && p.second.is_some()).count();
        println!("XCHECK {kit} {}: {n_ok} of {} figures agree with their second measurement{}", d.name, xo.pairs.len(), if xo.ok { "" } else { "; CROSS-CHECK FAILED" });
        write_atomic(&base.join("xcheck.json"), &serde_json::to_string_pretty(&xo.pairs).unwrap())?;
    }
    if let Some(row) = &a.expect_xcheck {
        // A planted bench fault is caught when the row's figure and its second measurement disagree.
        let Some(xo) = xo.as_ref() else { return Err("--expect-xcheck: the cross-check is not held with --expect-fail or --xcheck none".into()) };
        if spec.row(row).is_none() {
            return Err(format!("--expect-xcheck: no row `{row}` in {}", a.spec.display()));
        }
        let hit = ciliafront_check::xcheck::caught(xo, row);
        for p in xo.pairs.iter().filter(|p| &p.row == row) {
            println!("{} {kit} {row} at {} gain {} source {}: {} vs second {} {} ({})", if hit { "CAUGHT" } else { "MISSED" }, p.corner, p.gain, p.rsrc, datasheet::fmt_val(p.primary), datasheet::fmt_val(p.second), p.unit, if p.ok { "agree" } else { "disagree" });
        }
        if xo.pairs.iter().all(|p| &p.row != row) {
            println!("MISSED {kit} {row}: no figure and second measurement were paired");
        }
        return Ok(hit);
    }
    let xok = xo.as_ref().map_or(true, |x| x.ok);
    if let Some(kf) = &a.known_fails {
        return Ok(known_fails(kf, &spec, kit, &crate::view::listed(a, d), &vs)? && xok);
    }
    if let Some(row) = &a.expect_fail {
        // A planted fault is caught only when its row was measured and failed; "not measured" catches nothing.
        let hit: Vec<_> = vs.iter().filter(|v| &v.row == row && v.value.is_some() && !v.pass).collect();
        if spec.row(row).is_none() {
            return Err(format!("--expect-fail: no row `{row}` in {}", a.spec.display()));
        }
        for v in &hit {
            println!("CAUGHT {kit} {row} at {}: {} {} against {}", v.corner, datasheet::fmt_val(v.value), v.unit, v.limit);
        }
        if hit.is_empty() {
            let seen: Vec<String> = vs.iter().filter(|v| &v.row == row && v.value.is_some()).map(|v| format!("{} {} {}", v.corner, datasheet::fmt_val(v.value), if v.pass { "PASS" } else { "FAIL" })).collect();
            let seen = if seen.is_empty() { "not measured".to_string() } else { seen.join(", ") };
            println!("MISSED {kit} {row}: the planted fault passed the row (or it was not measured): {seen}");
        }
        return Ok(!hit.is_empty());
    }
    if let Some(ds) = &a.datasheet {
        let img = ds.parent().unwrap_or(Path::new(".")).join("img");
        let mut md = format!("## {kit}: {}\n\nParameter set `{}`; corners: ", d.name, d.file);
        md += &kit.kit().corners.iter().map(|c| format!("{} ({} {} C {} V)", c.name, c.mos, c.temp_c, c.vdd)).collect::<Vec<_>>().join(", ");
        md += &format!("; mismatch Monte Carlo at {}+mc.\n\n", kit.kit().mc_corner);
        md += &format!("{} of {} row-corner checks pass.\n\n", vs.iter().filter(|v| v.pass).count(), vs.len());
        md += &datasheet::md_table(&vs);
        md += &plots(&base, &img, kit, &crate::view::listed(a, d))?;
        md += &post;
        if let Some(xo) = &xo {
            md += &xcheck_table(xo);
        }
        write_atomic(ds, &md)?;
    }
    Ok(pass && xok)
}

/// The datasheet's cross-check section: each figure beside its second measurement (ciliafront_check::xcheck).
fn xcheck_table(xo: &ciliafront_check::xcheck::Outcome) -> String {
    let f = |v: Option<f64>| datasheet::fmt_val(v);
    let mut md = String::from("\n### Cross-check: each figure against a second measurement\n\n");
    md += "Second measurement by another path (crates/check/src/xcheck.rs, docs/reports/xcheck.md); `off` against `tol` in the row's unit (dB for THD).\n\n";
    md += "| row | corner | gain | source | figure | second | off / tol | second measurement |\n|---|---|---|---|---|---|---|---|\n";
    for p in &xo.pairs {
        md += &format!("| {} | {} | {} | {} | {} {} | {} | {} / {}{} | {} |\n", p.row, p.corner, p.gain, p.rsrc, f(p.primary), p.unit, f(p.second), f(p.off), f(Some(p.tol)), if p.ok { "" } else { " **FAIL**" }, p.method);
    }
    let none: Vec<&String> = xo.lines.iter().filter(|l| l.starts_with("XCHECK NONE")).collect();
    if !none.is_empty() {
        md += "\nRows without a second measurement:\n\n";
        for l in none {
            md += &format!("- {}\n", l.trim_start_matches("XCHECK NONE "));
        }
    }
    md
}

fn plots(base: &Path, img: &Path, kit: KitId, d: &Design) -> Result<String, String> {
    let typ = base.join("typ");
    let mut md = String::from("\n");
    let mut bode = vec![];
    for g in &d.gains {
        let t = combo_tag(*g, 0.0);
        let p = typ.join(format!("ac_{t}.bode_{t}.dat"));
        if let Ok(t) = std::fs::read_to_string(&p) {
            bode.push(svg::Series { label: format!("gain {g}"), pts: svg::read_wrdata(&t, 0) });
        }
    }
    let mut emit = |name: &str, title: &str, svgtext: String| -> Result<(), String> {
        let f = format!("{kit}-{}-{name}.svg", d.name);
        write_atomic(&img.join(&f), &svgtext)?;
        md += &format!("![{title}](img/{f})\n\n");
        Ok(())
    };
    if !bode.is_empty() {
        emit("bode", "Bode, every gain, typ", svg::plot(&format!("{kit} {}: differential gain, typ", d.name), "frequency (Hz)", "gain (dB)", true, &bode))?;
    }
    if let Ok(t) = std::fs::read_to_string(typ.join(format!("noise_{t}.noise_{t}.dat", t = combo_tag(7.2, 0.0)))) {
        let pts = svg::read_wrdata(&t, 0).into_iter().map(|(f, v)| (f, v * 1e9)).collect();
        emit("noise", "input-referred noise density, gain 7.2, typ", svg::plot(&format!("{kit} {}: input noise, gain 7.2, typ", d.name), "frequency (Hz)", "nV/rtHz", true, &[svg::Series { label: "input".into(), pts }]))?;
    }
    if let Ok(t) = std::fs::read_to_string(typ.join(format!("thd_{}.spec.dat", combo_tag(7.2, 0.0)))) {
        let pts = svg::read_wrdata(&t, 0).into_iter().filter(|p| p.0 > 0.0 && p.0 <= 20e3).collect();
        emit("spectrum", "output spectrum, 80 mV 1 kHz, gain 7.2, typ", svg::plot(&format!("{kit} {}: output spectrum 80 mV 1 kHz", d.name), "frequency (Hz)", "dBV", false, &[svg::Series { label: "vod".into(), pts }]))?;
    }
    Ok(md)
}

/// Hold the failing rows against the list of known failures (ciliafront_check::known_fails): every failure listed
/// with its measured value, none worse than its tolerance or unmeasured, no listed row passing or left unheld.
fn known_fails(path: &Path, spec: &Spec, kit: KitId, d: &Design, vs: &[ciliafront_check::Verdict]) -> Result<bool, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let kf = ciliafront_check::known_fails::parse(&path.display().to_string(), &text)?;
    let o = ciliafront_check::known_fails::hold(&kf, spec, kit.name(), &d.name, vs);
    for l in &o.lines {
        println!("{l}");
    }
    Ok(o.ok)
}

#[cfg(test)]
mod probe_tests {
    use super::*;

    /// Lines of `b` that are not in `a` (with multiplicity) and the count of `a`'s lines missing from `b`.
    fn diff(a: &str, b: &str) -> (Vec<String>, usize) {
        let mut left: Vec<&str> = a.lines().collect();
        let mut added = vec![];
        for l in b.lines() {
            match left.iter().position(|x| *x == l) {
                Some(i) => {
                    left.remove(i);
                }
                None => added.push(l.to_string()),
            }
        }
        (added, left.len())
    }

    const SMALL: &str = ".subckt inner a b\nXM1 d a s b nch W=1 L=1\nXM2 a a s b nch W=1 L=1\n.ends inner\n.subckt cf_top_t a b\nXI a b inner\n.ends cf_top_t\n";

    #[test]
    fn splits_one_terminal_and_names_the_path() {
        // the first alternative does not match (XM1's drain is `d`): the second one is taken
        let bench = "*@probe p inner a XM1.d\n*@probe p inner a XM1.g\n";
        let (copy, paths) = probe_netlist(Path::new("b.spice"), bench, SMALL, "cf_top_t").unwrap().unwrap();
        assert_eq!(paths, vec![("p".to_string(), "xdut.xi.xstb_p".to_string())]);
        let (added, removed) = diff(SMALL, &copy);
        assert_eq!(removed, 1, "only the device line changes");
        assert_eq!(added, vec!["XM1 d stb_p s b nch W=1 L=1".to_string(), "Xstb_p a stb_p stb_probe".to_string()]);
        // the diode-connected XM2 keeps `a` at its gate: the split is at the one named terminal
        assert!(copy.contains("XM2 a a s b nch W=1 L=1"));
    }

    #[test]
    fn no_probe_lines_no_copy_and_a_bad_line_names_the_bench() {
        assert!(probe_netlist(Path::new("b.spice"), "* no probes\n", SMALL, "cf_top_t").unwrap().is_none());
        let e = probe_netlist(Path::new("benches/x.spice"), "*@probe p inner zz XM1.g\n", SMALL, "cf_top_t").unwrap_err();
        assert!(e.contains("benches/x.spice") && e.contains("`*@probe p`") && e.contains("no alternative"), "{e}");
        let e = probe_netlist(Path::new("benches/x.spice"), "*@probe p inner a\n", SMALL, "cf_top_t").unwrap_err();
        assert!(e.contains("NAME SUBCKT NET DEVICE.PIN"), "{e}");
    }

    /// On the generated SKY130 rf_div netlist: the reference buffer's loop broken at its feedback device's gate.
    #[test]
    fn generated_netlist_differs_only_at_the_terminal() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let d = Design::load(&root.join("designs/rf_div.toml"), &[]).unwrap();
        let nl = ciliafront_circuits::blocks::build(&d, KitId::Sky130).unwrap().to_spice(KitId::Sky130.kit(), "test");
        let bench = "*@probe ref cf_ref_div vref XMB2.g\n*@probe ref cf_ref_div vref XMB1.g\n";
        let (copy, paths) = probe_netlist(Path::new("stb.spice"), bench, &nl, "cf_top_rf_div").unwrap().unwrap();
        assert_eq!(paths[0].1, "xdut.xref.xstb_ref");
        let (added, removed) = diff(&nl, &copy);
        assert_eq!(removed, 1);
        assert_eq!(added.len(), 2);
        let old = nl.lines().find(|l| l.starts_with("XMB1 ")).unwrap();
        let new: Vec<&str> = added[0].split_whitespace().collect();
        let was: Vec<&str> = old.split_whitespace().collect();
        let changed: Vec<usize> = (0..was.len()).filter(|&i| was[i] != new[i]).collect();
        assert_eq!((changed, new[2]), (vec![2], "stb_ref"), "only the gate of XMB1 moves");
        assert_eq!(added[1], "Xstb_ref vref stb_ref stb_probe");
    }
}

#[cfg(test)]
mod gainstep_tests {
    use super::*;
    /// A synthetic output: 1 kHz tone of 100 mV, 400 mV after the first change, 100 mV after the second; a DC step
    /// of +1 mV at the first change and a 5 mV, 5 us spike at the second: the figures must find exactly those.
    #[test]
    fn finds_step_and_spike() {
        let w = 2.0 * std::f64::consts::PI * 1e3;
        let (t1, t2) = (GAINSTEPS[0].0, GAINSTEPS[1].0);
        let rows: Vec<(f64, f64)> = (0..95_000)
            .map(|i| {
                let t = i as f64 * 1e-7;
                let amp = if t < t1 || t >= t2 { 0.1 } else { 0.4 };
                let dc = if t < t1 { 0.0 } else { 1e-3 };
                let spike = if (t2..t2 + 5e-6).contains(&t) { 5e-3 } else { 0.0 };
                (t, amp * (w * t).sin() + dc + spike)
            })
            .collect();
        let f = gainstep_case(&rows, 0.0);
        let (_, _, raw1, band1, step1) = f[0];
        assert!((step1 - 1.0).abs() < 0.01, "step {step1}");
        assert!((raw1 - 1.0).abs() < 0.02 && band1 > 0.95 && band1 < 1.1, "spike at a pure step {raw1} {band1}");
        let (_, _, raw2, band2, step2) = f[1];
        assert!(step2.abs() < 0.01, "no step at the second change: {step2}");
        assert!((raw2 - 5.0).abs() < 0.1, "raw spike {raw2}");
        // 5 us of 5 mV carries 25 nVs: through 10 kHz it is a fraction of a mV
        assert!(band2 < 1.5 && band2 > 0.1, "band spike {band2}");
        assert!((click_spl_db(1.0, 28.8) - 44.8).abs() < 0.1);
    }
}
