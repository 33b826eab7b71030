//! Fuzz of the parameter-set validator: random and hostile values in place of rf_div's and cfia_div's numbers,
//! names and kinds (fixed seed, bounded in time). No input may panic, and whatever the validator accepts must build
//! into devices within the generators' limits; what it refuses must name a field.
use ciliafront_circuits::{blocks, Design};
use ciliafront_kits::limits as lim;
use ciliafront_kits::rules::Role;
use ciliafront_kits::{DevKind, KitId};
use std::path::Path;
use std::time::{Duration, Instant};

/// xorshift64*: a fixed seed gives the same inputs every run, so a failure reproduces.
struct Rng(u64);
impl Rng {
    fn next(&mut self) -> u64 {
        self.0 ^= self.0 >> 12;
        self.0 ^= self.0 << 25;
        self.0 ^= self.0 >> 27;
        self.0.wrapping_mul(0x2545_F491_4F6C_DD1D)
    }
    fn below(&mut self, n: usize) -> usize {
        (self.next() % n as u64) as usize
    }
}

const NUMBERS: &[&str] = &[
    "nan", "-nan", "inf", "-inf", "0", "-0.0", "-1", "1", "2", "1e300", "-1e300", "1e15", "1e-300", "5e-324", "9223372036854775807", "-9223372036854775808", "4294967297", "0.0001", "2.5", "1.41", "0.15", "30", "3000",
    "100.005", "200", "201", "401", "\"7\"", "[]", "{}", "true", "[1, 2]",
];
const WORDS: &[&str] = &["", "../x", "a\nb", "x y", "rf_div", "nmos", "pmos", "nmos_lvt", "pmos_lvt", "nmos_hv", "pmos_hv", "res_prec", "res_high", "mim", "pnp", "cmfb_sinks", "ext", "é", "\\u0000"];

/// A random number in a random decade, positive or negative.
fn random_number(r: &mut Rng) -> String {
    let mant = (r.next() % 100_000) as f64 / 1000.0;
    let exp = r.below(40) as i32 - 20;
    let sign = if r.below(5) == 0 { "-" } else { "" };
    if r.below(2) == 0 {
        format!("{sign}{}", (mant * 10f64.powi(exp.clamp(-3, 6))).round() as i64)
    } else {
        format!("{sign}{mant}e{exp}")
    }
}

/// Spans of the values in `key = value` pairs (numbers, strings, arrays) of a TOML text.
fn value_spans(text: &str) -> Vec<(usize, usize, bool)> {
    let b = text.as_bytes();
    let mut out = vec![];
    let mut i = 0;
    while i + 2 < b.len() {
        if b[i] == b'=' && b[i + 1] == b' ' {
            let s = i + 2;
            let (mut e, quoted) = (s, b[s] == b'"');
            if quoted {
                e += 1;
                while e < b.len() && b[e] != b'"' {
                    e += 1;
                }
                e += 1;
            } else if b[s] == b'[' {
                while e < b.len() && b[e] != b']' {
                    e += 1;
                }
                e += 1;
            } else if b[s] != b'{' {
                while e < b.len() && !matches!(b[e], b',' | b' ' | b'}' | b'\n') {
                    e += 1;
                }
            }
            if e > s && e <= b.len() {
                out.push((s, e, quoted));
            }
            i = e.max(i + 1);
        } else {
            i += 1;
        }
    }
    out
}

/// What the validator promises about an accepted design: every device within the generators' limits.
fn within_limits(k: KitId, d: &ciliafront_circuits::Device) -> Result<(), String> {
    let rules = ciliafront_kits::rules::for_kit(k);
    let mim_side = rules.r(Role::MimMaxSide).unwrap_or(i64::MAX);
    let mim_area = rules.r(Role::MimMaxArea).unwrap_or(i64::MAX);
    let ok = match d.kind {
        k if k.is_mos() => d.w_nm > 0 && d.w_nm <= lim::MOS_MAX_W_NM && d.l_nm > 0 && d.l_nm <= lim::MOS_MAX_L_NM && d.nf * d.m <= lim::MOS_MAX_FINGERS * lim::MOS_MAX_MULT,
        DevKind::ResPrec | DevKind::ResHigh => d.w_nm > 0 && d.w_nm <= lim::RES_MAX_W_NM && d.l_nm > 0 && d.l_nm <= lim::res_max_l_nm() && d.m <= lim::RES_MAX_MULT,
        DevKind::Mim => d.w_nm > 0 && d.l_nm > 0 && d.w_nm.max(d.l_nm) <= mim_side && d.w_nm * d.l_nm <= mim_area && d.m <= lim::MIM_MAX_UNITS,
        DevKind::Pnp => d.m <= lim::PNP_MAX_MULT,
        _ => true,
    };
    if ok {
        Ok(())
    } else {
        Err(format!("{} {:?} w {} l {} nf {} m {}", d.name, d.kind, d.w_nm, d.l_nm, d.nf, d.m))
    }
}

#[test]
fn random_and_hostile_values_never_panic() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let bases: Vec<String> = ["designs/rf_div.toml", "designs/cfia_div.toml"].iter().map(|p| std::fs::read_to_string(root.join(p)).unwrap()).collect();
    let mut rng = Rng(0x5EED_C11A_F00D_2026);
    let t0 = Instant::now();
    let (mut accepted, mut refused, mut n) = (0, 0, 0);
    // a fixed number of inputs, cut short only if the machine is very slow (the CI budget is seconds, not minutes)
    while n < 3000 && t0.elapsed() < Duration::from_secs(8) {
        n += 1;
        let base = &bases[rng.below(bases.len())];
        let spans = value_spans(base);
        let mut edits: Vec<(usize, usize, String)> = vec![];
        for _ in 0..1 + rng.below(3) {
            let (s, e, quoted) = spans[rng.below(spans.len())];
            let v = if quoted {
                format!("{:?}", WORDS[rng.below(WORDS.len())])
            } else if rng.below(2) == 0 {
                NUMBERS[rng.below(NUMBERS.len())].to_string()
            } else {
                random_number(&mut rng)
            };
            if !edits.iter().any(|x| x.0 == s) {
                edits.push((s, e, v));
            }
        }
        edits.sort_by(|a, b| b.0.cmp(&a.0));
        let mut text = base.clone();
        for (s, e, v) in &edits {
            text.replace_range(*s..*e, v);
        }
        let input = text.clone();
        let r = std::panic::catch_unwind(move || -> Result<(), String> {
            match Design::parse_str("fuzz.toml", &text) {
                Err(e) => {
                    assert!(!e.field.is_empty() && !e.reason.is_empty(), "an error without field or reason: {e}");
                    Ok(())
                }
                Ok(d) => {
                    for k in KitId::ALL {
                        if let Ok(lib) = blocks::build(&d, k) {
                            let devices: usize = lib.cells.iter().map(|c| c.devices.len()).sum();
                            assert!(devices < 100_000, "{devices} devices built");
                            for c in &lib.cells {
                                for dev in &c.devices {
                                    within_limits(k, dev).map_err(|e| format!("{k}: accepted beyond the limits: {e}"))?;
                                }
                            }
                            let _ = lib.to_spice(k.kit(), "fuzz");
                        }
                    }
                    Err(String::new())
                }
            }
        });
        match r {
            Ok(Ok(())) => refused += 1,
            Ok(Err(e)) if e.is_empty() => accepted += 1,
            Ok(Err(e)) => panic!("input #{n}: {e}\nedits {:?}", edits),
            Err(_) => panic!("input #{n} panicked; edits {:?}\n{input}", edits),
        }
    }
    eprintln!("fuzz: {n} inputs in {:.1} s, {accepted} parsed, {refused} refused", t0.elapsed().as_secs_f64());
    assert!(n >= 200, "only {n} inputs in the time");
    assert!(refused > n / 4, "hostile values must mostly be refused: {refused} of {n}");
}
