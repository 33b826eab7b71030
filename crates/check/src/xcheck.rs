//! Cross-check of every reported figure against a second, independent measurement (issue 24).
//!
//! The table's figures are printed by one bench each; a slip in a bench's own code (a factor of 2, a swapped sign or
//! dB sense, a worst case taken the wrong way) moves the figure without moving the circuit, and the limit alone may
//! not see it. So each row's figure is paired with a second figure of the same circuit, at the same corner, gain and
//! source, measured by another path (`benches/xcheck_*.spice`: another analysis, or another readout written apart
//! from the primary bench), and the two must agree within the tolerance of the figure's kind (`tolerance`, the one
//! place it is written). A disagreement or a missing second figure fails `ciliafront check`. Rows for which no
//! second measurement is sound within CI's time are listed in `UNCHECKED` with the reason, and printed every run.
use crate::datasheet::fmt_val;
use crate::spec::{row_applies, GainSel};
use crate::{Record, Row, Spec};

/// How close two measurements of one figure must be, by kind of figure.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Tol {
    /// |a - b| <= max(abs, rel x |b|), in the row's unit
    AbsRel { abs: f64, rel: f64 },
    /// |a - b| <= x, in dB (the row's unit is dB)
    Db(f64),
    /// |20 log10(a / b)| <= x dB (a positive ratio figure such as THD in %; a sign change always fails)
    Ratio(f64),
    /// A dB figure with a noise floor: |a - b| <= abs dB where either lies above `floor`; both below it (the
    /// simulator's own noise, read apart by two methods), |a - b| <= rel x |b|
    DbFloor { floor: f64, abs: f64, rel: f64 },
}

/// The kinds of figure and their agreement tolerance, with the reason: the ONE place the tolerances are written.
/// Each must be tight enough that a figure 2x off (6.0 dB, 100 % or 50 %), a swapped sign or dB sense, or a worst
/// case taken the wrong way (where that moves the figure by more than the floor) fails, and loose enough for the
/// difference between the two methods measured on every design and kit at typ (docs/reports/xcheck.md).
pub fn tolerance(kind: &str) -> Option<(Tol, &'static str)> {
    Some(match kind {
        "current" => (Tol::AbsRel { abs: 0.0, rel: 0.02 }, "op vs the end of a transient, vdd source vs vss pin: Kirchhoff; 2 % covers the bench-only gate-line and capacitor currents (measured < 0.1 %)"),
        "dc_mv" => (Tol::AbsRel { abs: 0.05, rel: 0.02 }, "op vs the end of a 20 us transient: the same DC state, differences of a few uV; a 2x or sign fault shows where the figure exceeds 0.05 mV, 1/400 of the +-20 mV and 15 mV limits"),
        "dc_v" => (Tol::AbsRel { abs: 0.0, rel: 0.002 }, "op vs the end of a transient: the same DC state; 0.2 % of 0.6 V = 1.2 mV, a tenth of the 5 % window's distance to a 2x fault"),
        "gain" => (Tol::AbsRel { abs: 0.0, rel: 0.02 }, "ac small-signal |H(1 kHz)| vs the fundamental of a 10 mV sine in a transient (DFT over one period): the same linear gain at 10 mV, measured within 0.15 %; 2 % (a 2x fault is 50-100 %)"),
        "flat_db" => (Tol::AbsRel { abs: 0.005, rel: 0.1 }, "two ac readouts on different grids and code: the deviation peaks at the band edges, which both grids hold; 0.005 dB + 10 % (a 2x fault is 50 %)"),
        "corner" => (Tol::AbsRel { abs: 0.0, rel: 0.05 }, "the -3 dB crossing interpolated on two grids (15 vs 24 points a decade, linear-in-f vs log-log): within 1 %; 5 % (a 2x fault is 50-100 %)"),
        "atten_db" => (Tol::Db(0.3), "attenuation read at 1.024 MHz on the sweep vs a single-frequency ac run: identical but for interpolation; 0.3 dB (a 2x or sign fault moves a 10-50 dB figure by as much)"),
        "noise" => (Tol::AbsRel { abs: 0.0, rel: 0.08 }, "output noise integrated here (trapezoid, 10 points a decade), referred by the 1 kHz transient gain, vs ngspice's input-referred integral, which divides each frequency by |H(f)|: the in-band gain stays within the 0.5 dB flatness limit, < 6 % in rms; measured within 1.9 % (SG13G2 rf_bgr vref); 8 % (a 2x fault is 50-100 %)"),
        "psrr_db" => (Tol::Db(1.0), "ac ratio vs a transient with 10 mV of supply ripple and the transient's own signal gain: measured within 0.21 dB (39-78 dB, every design and kit at typ, SKY130 rf_div at slow/fast); 1 dB (a 2x fault is 6 dB, a swapped sense twice the figure)"),
        "thd" => (Tol::Ratio(1.5), "ngspice fourier over the last period (drift removed) vs a Hann-windowed DFT over two periods, each in its own transient: measured within 0.35 dB at 0.005-0.37 %; 1.5 dB (a 2x fault is 6 dB)"),
        "time_ms" => (Tol::AbsRel { abs: 0.05, rel: 0.02 }, "the same waveform read by other code to the same definition: equal to the sample; 2 % or 0.05 ms (a 2x fault is 50-100 %)"),
        "excursion_mv" => (Tol::AbsRel { abs: 0.2, rel: 0.03 }, "the same waveform against the DC state of another run (xcheck_dc): a few uV apart; 3 % or 0.2 mV (a 2x fault is 50-100 %)"),
        "ring_db" => (Tol::DbFloor { floor: -100.0, abs: 1.0, rel: 0.4 }, "slopes by differences vs ngspice's deriv on the same samples: a ring above -100 dB reads the same to 0.01 dB, held to 1 dB (a tail slope read as the smallest instead of the largest moved SKY130's differential ring by 9 dB); below -100 dB the tail is the integrator's noise, which the two read apart (SG13G2 vref behind 2.2 uF: -115.6 vs -134.6 dB, 14 %), held to 40 % (a 2x fault is 72-100 %, halving or a sign flip leaves the floor)"),
        "margin_deg" => (Tol::AbsRel { abs: 1.0, rel: 0.03 }, "the unity-gain crossing interpolated in log f vs ngspice's meas (linear in f) on the same Bode data: within 0.2 deg; 1 deg or 3 % (a 2x fault is 50-100 %)"),
        "margin_db" => (Tol::AbsRel { abs: 0.5, rel: 0.05 }, "the phase crossing interpolated in log f vs ngspice's meas: within 0.2 dB; 0.5 dB or 5 % (a 2x fault is 50-100 %)"),
        "click_uv" => (Tol::AbsRel { abs: 2.0, rel: 0.08 }, "the same waveform read by another fit (Cholesky vs Gauss) and another discretisation of the 10 kHz filter (RK4 vs bilinear): steps equal, spikes within 0.03 % at typ; the narrow raw spike at the 10 ns select edges passes the two filters differently by up to 3.0 % (SG13G2 rf_div zero crossing at slow/fast); 8 % or 2 uV, a fortieth of the 80 uV limit (a 2x fault is 50-100 %)"),
        "line" => (Tol::AbsRel { abs: 0.2, rel: 0.1 }, "the same DC path swept on a finer grid (25 vs 50 mV): vref's span is monotonic in the supply where the reference regulates, so both grids hold its ends; 10 % or 0.2 mV/V, a fiftieth of the 10 mV/V limit (a 2x fault is 50-100 %)"),
        "tc" => (Tol::AbsRel { abs: 0.5, rel: 0.02 }, "the same nine points read by other code: equal; 2 % or 0.5 ppm/C (a 2x fault is 50-100 %)"),
        "vdd_min" => (Tol::AbsRel { abs: 0.001, rel: 0.01 }, "the same sweep read by other code: the same sweep point; 1 % (a 2x fault is 50-100 %)"),
        _ => return None,
    })
}

/// How the second figure of a row is made from the cross-check records at the row's corner, gain and source.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Second {
    /// A figure an xcheck bench prints (bench, key).
    Rec(&'static str, &'static str),
    /// The magnitude of a figure an xcheck bench prints (the offset row holds |vod|).
    Abs(&'static str, &'static str),
    /// Input-referred noise: xcheck_noise's integrated output noise / xcheck_tone's 1 kHz gain.
    NoiseIn,
    /// The chip's share with the source: the above less the source's own 4kTRs (computed here) in quadrature.
    NoiseChip,
    /// PSRR at 1 kHz (false) or 10 kHz (true): 20 log10(transient signal gain / transient supply gain).
    Psrr(bool),
    /// The reference's supply rejection at 1 kHz: -20 log10(vdd -> vref gain in the transient).
    RefPsrr,
}

/// One row kind (bench, key) and its second measurement.
#[derive(Clone, Copy, Debug)]
pub struct Recipe {
    pub bench: &'static str,
    pub key: &'static str,
    pub kind: &'static str,
    pub second: Second,
    /// The xcheck benches the second figure needs at the row's gain and source.
    pub needs: &'static [&'static str],
    /// What the second measurement is, for the printed line and the report.
    pub method: &'static str,
    /// The second figure at a mismatch Monte Carlo label (`typ+mc`), for a row a Monte Carlo bench measures.
    pub mc: Option<Second>,
}

pub const RECIPES: &[Recipe] = &[
    Recipe { bench: "op", key: "idd_ua", kind: "current", second: Second::Rec("xcheck_dc", "xc_idd_ua"), needs: &["xcheck_dc"], method: "current out of the vss pin at the end of a transient" , mc: None },
    Recipe { bench: "op", key: "vocm_err_mv", kind: "dc_mv", second: Second::Rec("xcheck_dc", "xc_vocm_err_mv"), needs: &["xcheck_dc"], method: "end of a transient" , mc: None },
    Recipe { bench: "op", key: "vref_v", kind: "dc_v", second: Second::Rec("xcheck_dc", "xc_vref_v"), needs: &["xcheck_dc"], method: "end of a transient" , mc: None },
    Recipe { bench: "op", key: "vref_frac", kind: "dc_v", second: Second::Rec("xcheck_dc", "xc_vref_frac"), needs: &["xcheck_dc"], method: "end of a transient, v(vref)/v(vdd)" , mc: None },
    Recipe { bench: "offset", key: "vod_mv", kind: "dc_mv", second: Second::Abs("xcheck_dc", "xc_vod_mv"), needs: &["xcheck_dc", "xcheck_mc"], method: "|vod| at the end of a transient; at the Monte Carlo label the same draws read by DC sweeps, statistics by sums (xcheck_mc)", mc: Some(Second::Rec("xcheck_mc", "xc_vod_mv")) },
    Recipe { bench: "ac", key: "gain_1k", kind: "gain", second: Second::Rec("xcheck_tone", "xc_gain_1k"), needs: &["xcheck_tone"], method: "fundamental of a 10 mV 1 kHz sine in a transient, own DFT" , mc: None },
    Recipe { bench: "ac", key: "flat_db", kind: "flat_db", second: Second::Rec("xcheck_band", "xc_flat_db"), needs: &["xcheck_band"], method: "own ac readout, max |dB - dB(1 kHz)| on its own grid" , mc: None },
    Recipe { bench: "ac", key: "f3db", kind: "corner", second: Second::Rec("xcheck_band", "xc_f3db"), needs: &["xcheck_band"], method: "own ac readout, log-log interpolated crossing of |H(1 kHz)|/sqrt(2)" , mc: None },
    Recipe { bench: "ac", key: "atten_fs_db", kind: "atten_db", second: Second::Rec("xcheck_band", "xc_atten_fs_db"), needs: &["xcheck_band"], method: "own ac run at exactly 1 kHz and 1.024 MHz" , mc: None },
    Recipe { bench: "thd", key: "thd_pct", kind: "thd", second: Second::Rec("xcheck_thd1k", "xc_thd_dft_pct"), needs: &["xcheck_thd1k"], method: "own transient, Hann DFT over two periods (primary: ngspice fourier)" , mc: None },
    Recipe { bench: "thd_src1k", key: "thd_pct", kind: "thd", second: Second::Rec("xcheck_thd1k", "thd_pct"), needs: &["xcheck_thd1k"], method: "own transient, ngspice fourier (primary: own Hann DFT)" , mc: None },
    Recipe { bench: "thd_src100", key: "thd_pct", kind: "thd", second: Second::Rec("xcheck_thd100", "thd_pct"), needs: &["xcheck_thd100"], method: "own transient, ngspice fourier (primary: own Hann DFT)" , mc: None },
    Recipe { bench: "thd_src10k", key: "thd_pct", kind: "thd", second: Second::Rec("xcheck_thd10k", "thd_pct"), needs: &["xcheck_thd10k"], method: "own transient, ngspice fourier (primary: own Hann DFT)" , mc: None },
    Recipe { bench: "noise", key: "vin_rms_uv", kind: "noise", second: Second::NoiseIn, needs: &["xcheck_noise", "xcheck_tone"], method: "own integral of the output density / transient gain" , mc: None },
    Recipe { bench: "noise", key: "vin_chip_rms_uv", kind: "noise", second: Second::NoiseChip, needs: &["xcheck_noise", "xcheck_tone"], method: "own integral of the output density / transient gain, less 4kTRs computed here" , mc: None },
    Recipe { bench: "noise", key: "vref_rms_uv", kind: "noise", second: Second::Rec("xcheck_vrnoise", "xc_vref_rms_uv"), needs: &["xcheck_vrnoise"], method: "own integral of the vref density" , mc: None },
    Recipe { bench: "psrr", key: "psrr_1k_db", kind: "psrr_db", second: Second::Psrr(false), needs: &["xcheck_psrr", "xcheck_tone"], method: "transient: supply ripple vs signal tone, own DFT" , mc: None },
    Recipe { bench: "psrr", key: "psrr_10k_db", kind: "psrr_db", second: Second::Psrr(true), needs: &["xcheck_psrr", "xcheck_tone"], method: "transient: supply ripple vs signal tone, own DFT" , mc: None },
    Recipe { bench: "bgr_psrr", key: "ref_psrr_1k_db", kind: "psrr_db", second: Second::RefPsrr, needs: &["xcheck_psrr"], method: "transient: supply ripple at vref, own DFT" , mc: None },
    Recipe { bench: "startup", key: "t_settle_ms", kind: "time_ms", second: Second::Rec("startup", "xc_t_settle_ms"), needs: &[], method: "second readout of the start-up waveform (no second run: cost)", mc: None },
    Recipe { bench: "powerup_100u", key: "t_pu_ms", kind: "time_ms", second: Second::Rec("powerup_100u", "xc_t_pu_ms"), needs: &[], method: "second readout of the power-up waveform against xcheck_dc's DC state (no second run: cost)", mc: None },
    Recipe { bench: "powerup_10m", key: "t_pu_ms", kind: "time_ms", second: Second::Rec("powerup_10m", "xc_t_pu_ms"), needs: &[], method: "second readout of the power-up waveform against xcheck_dc's DC state (no second run: cost)", mc: None },
    Recipe { bench: "powerup_100u", key: "pu_kick_mv", kind: "excursion_mv", second: Second::Rec("powerup_100u", "xc_pu_kick_mv"), needs: &[], method: "second readout of the power-up waveform against xcheck_dc's DC state (no second run: cost)", mc: None },
    Recipe { bench: "powerup_10m", key: "pu_kick_mv", kind: "excursion_mv", second: Second::Rec("powerup_10m", "xc_pu_kick_mv"), needs: &[], method: "second readout of the power-up waveform against xcheck_dc's DC state (no second run: cost)", mc: None },
    Recipe { bench: "kick", key: "ring_ref_db", kind: "ring_db", second: Second::Rec("kick", "xc_ring_ref_db"), needs: &[], method: "second readout of the kick waveform, slopes by differences (no second run: cost)", mc: None },
    Recipe { bench: "kick", key: "ring_cm_db", kind: "ring_db", second: Second::Rec("kick", "xc_ring_cm_db"), needs: &[], method: "second readout of the kick waveform, slopes by differences (no second run: cost)", mc: None },
    Recipe { bench: "kick", key: "ring_dm_db", kind: "ring_db", second: Second::Rec("kick", "xc_ring_dm_db"), needs: &[], method: "second readout of the kick waveform, slopes by differences (no second run: cost)", mc: None },
    Recipe { bench: "stb", key: "pm_ref_deg", kind: "margin_deg", second: Second::Rec("stb", "xc_pm_ref_deg"), needs: &[], method: "second readout of the loop gain's Bode data (same Tian probe runs)", mc: None },
    Recipe { bench: "stb", key: "pm_cm_deg", kind: "margin_deg", second: Second::Rec("stb", "xc_pm_cm_deg"), needs: &[], method: "second readout of the loop gain's Bode data (same Tian probe runs)", mc: None },
    Recipe { bench: "stb", key: "pm_dm_deg", kind: "margin_deg", second: Second::Rec("stb", "xc_pm_dm_deg"), needs: &[], method: "second readout of the loop gain's Bode data (same Tian probe runs)", mc: None },
    Recipe { bench: "stb", key: "gm_ref_db", kind: "margin_db", second: Second::Rec("stb", "xc_gm_ref_db"), needs: &[], method: "second readout of the loop gain's Bode data (same Tian probe runs)", mc: None },
    Recipe { bench: "stb", key: "gm_cm_db", kind: "margin_db", second: Second::Rec("stb", "xc_gm_cm_db"), needs: &[], method: "second readout of the loop gain's Bode data (same Tian probe runs)", mc: None },
    Recipe { bench: "stb", key: "gm_dm_db", kind: "margin_db", second: Second::Rec("stb", "xc_gm_dm_db"), needs: &[], method: "second readout of the loop gain's Bode data (same Tian probe runs)", mc: None },
    Recipe { bench: "stb", key: "gm_bias_db", kind: "margin_db", second: Second::Rec("stb", "xc_gm_bias_db"), needs: &[], method: "second readout of the loop gain's Bode data (same Tian probe runs)", mc: None },
    Recipe { bench: "bgr_ramp", key: "vref_ramp_settle_ms", kind: "time_ms", second: Second::Rec("bgr_ramp", "xc_vref_ramp_settle_ms"), needs: &[], method: "second readout of the ramp waveform (no second run: cost)", mc: None },
    Recipe { bench: "bgr_dc", key: "tc_ppm", kind: "tc", second: Second::Rec("bgr_dc", "xc_tc_ppm"), needs: &[], method: "second readout of the bench's nine temperature points", mc: None },
    Recipe { bench: "bgr_dc", key: "vdd_min_v", kind: "vdd_min", second: Second::Rec("bgr_dc", "xc_vdd_min_v"), needs: &[], method: "second readout of the bench's supply sweep", mc: None },
    Recipe { bench: "gainstep_zc", key: "spike_uv", kind: "click_uv", second: Second::Rec("gainstep_zc", "xc_spike_uv"), needs: &[], method: "second readout of the gain-change waveform: own tone fit (Cholesky) and own band filter (RK4) (no second run: cost)", mc: None },
    Recipe { bench: "gainstep_sil", key: "spike_uv", kind: "click_uv", second: Second::Rec("gainstep_sil", "xc_spike_uv"), needs: &[], method: "second readout of the gain-change waveform: own tone fit (Cholesky) and own band filter (RK4) (no second run: cost)", mc: None },
    Recipe { bench: "gainstep_zc", key: "step_uv", kind: "click_uv", second: Second::Rec("gainstep_zc", "xc_step_uv"), needs: &[], method: "second readout of the gain-change waveform: own tone fit (Cholesky) (no second run: cost)", mc: None },
    Recipe { bench: "gainstep_pk", key: "step_uv", kind: "click_uv", second: Second::Rec("gainstep_pk", "xc_step_uv"), needs: &[], method: "second readout of the gain-change waveform: own tone fit (Cholesky) (no second run: cost)", mc: None },
    Recipe { bench: "gainstep_sil", key: "step_uv", kind: "click_uv", second: Second::Rec("gainstep_sil", "xc_step_uv"), needs: &[], method: "second readout of the gain-change waveform: own tone fit (Cholesky) (no second run: cost)", mc: None },
    Recipe { bench: "bgr_dc", key: "line_mv_per_v", kind: "line", second: Second::Rec("xcheck_bgrline", "xc_line_mv_per_v"), needs: &["xcheck_bgrline"], method: "the supply swept again on its own 25 mV grid, span read by own code", mc: None },
];

/// Row kinds (bench, key) with no second measurement in CI, each with its reason; printed by every check.
pub const UNCHECKED: &[(&str, &str, &str)] = &[
    ("corners", "vdd_v", "derived by the checker: the block works at the range end when its gain and output-CM rows pass there; those rows are cross-checked at typ"),
    ("corners", "temp_c", "derived by the checker from the gain and output-CM rows at the range end (as vdd_v)"),
];

/// The corners the cross-check benches run at by default (CI): the bench code is the same at every corner, so a
/// slip in it shows at typ; `ciliafront sim --xcheck all` runs them wherever the primaries run.
pub const CORNERS: [&str; 1] = ["typ"];

/// Cross-check benches that run under device mismatch, at the Monte Carlo corners that are cross-check corners.
pub const MC_BENCHES: [&str; 1] = ["xcheck_mc"];

pub fn recipe(row: &Row) -> Option<&'static Recipe> {
    RECIPES.iter().find(|r| r.bench == row.bench && r.key == row.key)
}

fn unchecked(bench: &str, key: &str) -> Option<&'static str> {
    UNCHECKED.iter().find(|u| u.0 == bench && u.1 == key).map(|u| u.2)
}

/// The xcheck runs (bench, gain, source) the applicable rows need, for the plan.
pub fn needs(spec: &Spec, kinds: &str, gains: &[f64]) -> Vec<(String, f64, f64)> {
    let mut out: Vec<(String, f64, f64)> = vec![];
    for row in spec.rows.iter().filter(|r| row_applies(r, kinds)) {
        let Some(rc) = recipe(row) else { continue };
        let gs: Vec<f64> = match &row.gain {
            Some(GainSel::One(g)) => vec![*g],
            _ => gains.to_vec(),
        };
        for b in rc.needs {
            for g in &gs {
                if !out.iter().any(|o| o.0 == *b && (o.1 - g).abs() < 1e-9 && (o.2 - row.rsrc).abs() < 1e-9) {
                    out.push((b.to_string(), *g, row.rsrc));
                }
            }
        }
    }
    out
}

/// One primary figure and its second measurement.
#[derive(Clone, Debug, serde::Serialize)]
pub struct Pairing {
    pub row: String,
    pub corner: String,
    pub gain: f64,
    pub rsrc: f64,
    pub unit: String,
    pub primary: Option<f64>,
    pub second: Option<f64>,
    pub kind: String,
    pub method: String,
    /// |difference| in the tolerance's measure, and the tolerance there
    pub off: Option<f64>,
    pub tol: f64,
    pub ok: bool,
    pub note: String,
}

fn find(recs: &[Record], bench: &str, key: &str, corner: &str, gain: f64, rsrc: f64) -> Option<f64> {
    recs.iter()
        .find(|r| r.bench == bench && r.key == key && r.corner == corner && (r.gain - gain).abs() < 1e-9 && (r.rsrc - rsrc).abs() < 1e-9)
        .and_then(|r| r.value)
}

/// Boltzmann's constant (J/K).
const K_B: f64 = 1.380649e-23;
/// The noise rows' band, Hz.
const BAND_HZ: f64 = 10e3 - 100.0;

/// The second figure of a row at one corner, gain and source, or why there is none.
pub fn second(rc: &Recipe, recs: &[Record], corner: &str, gain: f64, rsrc: f64, temp_c: f64) -> Result<f64, String> {
    let get = |b: &str, k: &str| find(recs, b, k, corner, gain, rsrc).ok_or_else(|| format!("no `{k}` from {b} at {corner} gain {gain} source {rsrc} Ohm"));
    Ok(match rc.second {
        Second::Rec(b, k) => get(b, k)?,
        Second::Abs(b, k) => get(b, k)?.abs(),
        Second::NoiseIn | Second::NoiseChip => {
            let (vout, g) = (get("xcheck_noise", "xc_vout_rms_uv")?, get("xcheck_tone", "xc_gain_1k")?);
            if g <= 0.0 {
                return Err(format!("transient gain {g} at gain {gain}"));
            }
            let vin = vout / g;
            if rc.second == Second::NoiseIn {
                vin
            } else {
                let src = (4.0 * K_B * (temp_c + 273.15) * rsrc * BAND_HZ).sqrt() * 1e6;
                if vin <= src {
                    return Err(format!("input noise {vin:.4} uVrms at or below the source's own {src:.4} uVrms"));
                }
                (vin * vin - src * src).sqrt()
            }
        }
        Second::Psrr(hi) => {
            let (gs, gv) = if hi { (get("xcheck_tone", "xc_gain_10k")?, get("xcheck_psrr", "xc_vdd_vod_10k")?) } else { (get("xcheck_tone", "xc_gain_1k")?, get("xcheck_psrr", "xc_vdd_vod_1k")?) };
            if gs <= 0.0 || gv <= 0.0 {
                return Err(format!("gains {gs} / {gv} not positive"));
            }
            20.0 * (gs / gv).log10()
        }
        Second::RefPsrr => {
            let g = get("xcheck_psrr", "xc_vdd_vref_1k")?;
            if g <= 0.0 {
                return Err(format!("vdd -> vref gain {g} not positive"));
            }
            -20.0 * g.log10()
        }
    })
}

/// Compare two figures of one kind: (difference in the tolerance's measure, its limit, agree).
pub fn agree(tol: Tol, primary: f64, second: f64) -> (f64, f64, bool) {
    match tol {
        Tol::AbsRel { abs, rel } => {
            let lim = abs.max(rel * second.abs());
            let d = (primary - second).abs();
            (d, lim, d <= lim)
        }
        Tol::Db(x) => {
            let d = (primary - second).abs();
            (d, x, d <= x)
        }
        Tol::DbFloor { floor, abs, rel } => {
            let d = (primary - second).abs();
            let lim = if primary < floor && second < floor { rel * second.abs() } else { abs };
            (d, lim, d <= lim)
        }
        Tol::Ratio(x) => {
            if primary <= 0.0 || second <= 0.0 {
                return (f64::INFINITY, x, false);
            }
            let d = (20.0 * (primary / second).log10()).abs();
            (d, x, d <= x)
        }
    }
}

/// What holding the cross-checks found: lines to print, the pairings, and whether every figure agreed.
#[derive(Clone, Debug, Default)]
pub struct Outcome {
    pub lines: Vec<String>,
    pub pairs: Vec<Pairing>,
    pub ok: bool,
}

/// Pair every applicable row's figure with its second measurement at every corner where cross-check records exist,
/// and at the required corners (`CORNERS` of those run): a row kind without a recipe or an UNCHECKED reason fails, as
/// does a missing second figure or a disagreement beyond the kind's tolerance. `corners`: (name, supply, temperature).
pub fn hold(spec: &Spec, recs: &[Record], kinds: &str, corners: &[(String, f64, f64)]) -> Outcome {
    let mut o = Outcome { ok: true, ..Default::default() };
    let required = |c: &str| CORNERS.iter().any(|x| *x == c || crate::mc::label(x) == c);
    let xc_corners: Vec<&(String, f64, f64)> = corners.iter().filter(|c| required(&c.0) || recs.iter().any(|r| r.bench.starts_with("xcheck_") && r.corner == c.0)).collect();
    for row in spec.rows.iter().filter(|r| row_applies(r, kinds)) {
        let Some(rc) = recipe(row) else {
            if let Some(why) = unchecked(&row.bench, &row.key) {
                o.lines.push(format!("XCHECK NONE {}: {why}", row.id));
            } else {
                o.ok = false;
                o.lines.push(format!("XCHECK FAIL {}: no second measurement for {} `{}` and no reason in crates/check/src/xcheck.rs UNCHECKED", row.id, row.bench, row.key));
            }
            continue;
        };
        let (tol, _) = tolerance(rc.kind).expect("every recipe's kind has a tolerance");
        for (corner, _, temp) in &xc_corners {
            // a Monte Carlo label holds only the rows a Monte Carlo measures, with their own second figure
            let is_mc = corner.ends_with(&crate::mc::label(""));
            let sec = if is_mc {
                match rc.mc {
                    Some(m) => Recipe { second: m, ..*rc },
                    None => continue,
                }
            } else {
                *rc
            };
            let rc = &sec;
            let prim: Vec<&Record> = recs.iter().filter(|r| &r.corner == corner && row.matches(r)).collect();
            if prim.is_empty() {
                // the row itself fails as not measured (evaluate); nothing to pair
                o.lines.push(format!("XCHECK SKIP {} at {corner}: the row has no figure here (it fails as not measured)", row.id));
                continue;
            }
            for p in prim {
                let mut pr = Pairing {
                    row: row.id.clone(),
                    corner: corner.clone(),
                    gain: p.gain,
                    rsrc: p.rsrc,
                    unit: row.unit.clone(),
                    primary: p.value,
                    second: None,
                    kind: rc.kind.into(),
                    method: rc.method.into(),
                    off: None,
                    tol: 0.0,
                    ok: false,
                    note: String::new(),
                };
                let at = format!("{} at {corner} gain {} source {} Ohm", row.id, p.gain, p.rsrc);
                match (p.value, second(rc, recs, corner, p.gain, p.rsrc, *temp)) {
                    (None, _) => {
                        pr.note = "the row has no figure (it fails as not measured)".into();
                        pr.ok = true;
                        o.lines.push(format!("XCHECK SKIP {at}: {}", pr.note));
                    }
                    (Some(_), Err(e)) => {
                        pr.note = format!("no second measurement: {e}");
                        o.ok = false;
                        o.lines.push(format!("XCHECK FAIL {at}: {} {} {}; {}", row.bench, fmt_val(p.value), row.unit, pr.note));
                    }
                    (Some(a), Ok(b)) => {
                        let (d, lim, ok) = agree(tol, a, b);
                        pr.second = Some(b);
                        pr.off = Some(d);
                        pr.tol = lim;
                        pr.ok = ok;
                        let word = if ok { "ok  " } else { "FAIL" };
                        o.lines.push(format!("XCHECK {word} {at}: {} {} {} vs {} {} ({}); off by {} against {} ({})", row.bench, fmt_val(Some(a)), row.unit, fmt_val(Some(b)), row.unit, rc.method, fmt_val(Some(d)), fmt_val(Some(lim)), rc.kind));
                        if !ok {
                            o.ok = false;
                        }
                    }
                }
                o.pairs.push(pr);
            }
        }
    }
    if xc_corners.is_empty() {
        o.ok = false;
        o.lines.push("XCHECK FAIL: no corner with cross-check figures (run `ciliafront sim` with the xcheck benches at typ)".into());
    }
    o
}

/// Planted bench faults: the row's cross-check must have disagreed at some corner with both figures present.
pub fn caught(o: &Outcome, row: &str) -> bool {
    o.pairs.iter().any(|p| p.row == row && p.second.is_some() && p.primary.is_some() && !p.ok)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spec() -> Spec {
        Spec::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../../spec/preamp.toml"))).unwrap()
    }
    fn rec(bench: &str, key: &str, gain: f64, rsrc: f64, v: f64) -> Record {
        Record { bench: bench.into(), corner: "typ".into(), gain, rsrc, key: key.into(), value: Some(v) }
    }
    fn corners() -> Vec<(String, f64, f64)> {
        vec![("typ".into(), 1.2, 27.0), ("slow".into(), 1.1, -20.0), ("fast".into(), 1.4, 60.0), ("typ+mc".into(), 1.2, 27.0)]
    }
    /// A one-row table: the op bench's supply current.
    fn idd_spec() -> Spec {
        let mut s = spec();
        s.rows.retain(|r| r.id == "idd");
        s
    }
    fn pair<'a>(o: &'a Outcome, row: &str) -> &'a Pairing {
        o.pairs.iter().find(|p| p.row == row).unwrap_or_else(|| panic!("{row} not paired: {:?}", o.lines))
    }

    #[test]
    fn a_supply_current_at_half_its_value_fails_and_the_true_one_passes() {
        // SKY130 rf_div typ: the op bench's 119.906 uA against the vss pin's current at the end of the transient
        let good = vec![rec("op", "idd_ua", 7.2, 0.0, 119.906), rec("xcheck_dc", "xc_idd_ua", 7.2, 0.0, 119.906)];
        let o = hold(&idd_spec(), &good, "rf+div", &corners());
        assert!(o.ok && pair(&o, "idd").ok, "{:?}", o.lines);
        // the fault: printed at half (59.953 uA), still within the 170 uA limit
        let half = vec![rec("op", "idd_ua", 7.2, 0.0, 59.953), rec("xcheck_dc", "xc_idd_ua", 7.2, 0.0, 119.906)];
        let o = hold(&idd_spec(), &half, "rf+div", &corners());
        assert!(!o.ok && caught(&o, "idd"), "{:?}", o.lines);
        assert!(o.lines.iter().any(|l| l.starts_with("XCHECK FAIL idd") && l.contains("59.953") && l.contains("119.906")), "both figures named: {:?}", o.lines);
        // 1 % apart (a gate line's leakage, a capacitor's current at the transient's end) is one measurement
        let near = vec![rec("op", "idd_ua", 7.2, 0.0, 121.1), rec("xcheck_dc", "xc_idd_ua", 7.2, 0.0, 119.906)];
        assert!(hold(&idd_spec(), &near, "rf+div", &corners()).ok);
    }

    #[test]
    fn a_missing_second_figure_fails_and_a_missing_primary_is_left_to_the_row() {
        let o = hold(&idd_spec(), &[rec("op", "idd_ua", 7.2, 0.0, 119.9)], "rf+div", &corners());
        assert!(!o.ok && o.lines.iter().any(|l| l.starts_with("XCHECK FAIL idd") && l.contains("no second measurement")), "{:?}", o.lines);
        // the second measurement at another gain is not this row's
        let o = hold(&idd_spec(), &[rec("op", "idd_ua", 7.2, 0.0, 119.9), rec("xcheck_dc", "xc_idd_ua", 3.6, 0.0, 119.9)], "rf+div", &corners());
        assert!(!o.ok);
        // no primary figure: the row fails as not measured in evaluate(); the cross-check names it, adds no pass
        let o = hold(&idd_spec(), &[rec("xcheck_dc", "xc_idd_ua", 7.2, 0.0, 119.9)], "rf+div", &corners());
        assert!(o.pairs.is_empty() && o.lines.iter().any(|l| l.starts_with("XCHECK SKIP idd")), "{:?}", o.lines);
    }

    #[test]
    fn every_tolerance_catches_a_factor_of_two_and_a_swapped_sign() {
        // representative figures of each kind (SKY130 / SG13G2 rf_div at typ)
        let figs: &[(&str, &[f64])] = &[
            ("current", &[119.9, 78.8]),
            ("dc_mv", &[0.51, -0.34, 5.0]),
            ("dc_v", &[0.6016, 0.5013]),
            ("gain", &[3.58, 7.15, 28.5, 5.6]),
            ("flat_db", &[0.0163, 0.0837, 0.4]),
            ("corner", &[60939.0, 1.5e5]),
            ("atten_db", &[27.7, 46.5, 10.0]),
            ("noise", &[3.4, 1.35, 0.076]),
            ("psrr_db", &[56.4, 50.8, 43.0]),
            ("thd", &[0.0047, 0.02, 0.143]),
            ("time_ms", &[3.65, 5.25, 233.4, 260.0]),
            ("excursion_mv", &[590.7, 12.0]),
            ("ring_db", &[-118.7, -49.8, -47.6, 2.4]),
            ("margin_deg", &[67.5, 55.1, 100.9]),
            ("margin_db", &[17.8, 6.6, 128.1]),
            ("tc", &[70.3, 189.5]),
            ("line", &[1.32, 14.5]),
            ("click_uv", &[272.1, 533.1, 4733.9, 20.0]),
            ("vdd_min", &[0.95, 1.08]),
        ];
        for (kind, xs) in figs {
            let (tol, why) = tolerance(kind).unwrap();
            assert!(!why.is_empty());
            for &x in *xs {
                assert!(agree(tol, x, x).2, "{kind} {x} against itself");
                assert!(!agree(tol, 2.0 * x, x).2, "{kind}: {x} x2 must fail");
                assert!(!agree(tol, 0.5 * x, x).2, "{kind}: {x} /2 must fail");
                assert!(!agree(tol, -x, x).2, "{kind}: {x} with its sign swapped must fail");
            }
        }
        for rc in RECIPES {
            assert!(tolerance(rc.kind).is_some(), "{} {}: kind {} has no tolerance", rc.bench, rc.key, rc.kind);
        }
    }

    #[test]
    fn psrr_is_referred_by_the_transient_gain_and_a_swapped_sense_fails() {
        let mut s = spec();
        s.rows.retain(|r| r.id == "psrr_1k" || r.id == "psrr_10k");
        // signal gain 7.15 and supply gain 0.0108 V/V at 1 kHz: 20 log10(7.15/0.0108) = 56.4 dB
        let mut recs = vec![
            rec("xcheck_tone", "xc_gain_1k", 7.2, 0.0, 7.1528),
            rec("xcheck_tone", "xc_gain_10k", 7.2, 0.0, 7.0809),
            rec("xcheck_psrr", "xc_vdd_vod_1k", 7.2, 0.0, 0.010801),
            rec("xcheck_psrr", "xc_vdd_vod_10k", 7.2, 0.0, 0.020534),
            rec("psrr", "psrr_1k_db", 7.2, 0.0, 56.446),
            rec("psrr", "psrr_10k_db", 7.2, 0.0, 50.829),
        ];
        let o = hold(&s, &recs, "rf+div", &corners());
        assert!(o.ok, "{:?}", o.lines);
        assert!((pair(&o, "psrr_1k").second.unwrap() - 56.42).abs() < 0.05);
        recs[4].value = Some(-56.446);
        let o = hold(&s, &recs, "rf+div", &corners());
        assert!(!o.ok && caught(&o, "psrr_1k") && !caught(&o, "psrr_10k"));
    }

    #[test]
    fn noise_is_the_output_integral_over_the_gain_less_the_source() {
        let mut s = spec();
        s.rows.retain(|r| r.id == "noise_7p2" || r.id == "noise_rs5k_7p2");
        // SKY130 rf_div typ: 24.337 uVrms at the output / 7.1528 = 3.4025 uVrms at the input (bench: 3.404)
        let recs = vec![
            rec("xcheck_noise", "xc_vout_rms_uv", 7.2, 0.0, 24.3373),
            rec("xcheck_tone", "xc_gain_1k", 7.2, 0.0, 7.1528),
            rec("noise", "vin_rms_uv", 7.2, 0.0, 3.404),
            // with 5 kOhm: 20.798 / 5.5973 = 3.7158 total; 4kTRs over 9.9 kHz at 27 C = 0.9058 uVrms; chip 3.6037
            rec("xcheck_noise", "xc_vout_rms_uv", 7.2, 5000.0, 20.7983),
            rec("xcheck_tone", "xc_gain_1k", 7.2, 5000.0, 5.5973),
            rec("noise", "vin_chip_rms_uv", 7.2, 5000.0, 3.6052),
        ];
        let o = hold(&s, &recs, "rf+div", &corners());
        assert!(o.ok, "{:?}", o.lines);
        assert!((pair(&o, "noise_rs5k_7p2").second.unwrap() - 3.6037).abs() < 0.001);
        let src = (4.0 * K_B * 300.15 * 5000.0 * BAND_HZ).sqrt() * 1e6;
        assert!((src - 0.9058).abs() < 1e-3, "{src}");
        // the figure at 2x and the source not taken out (the total 3.7158 against the chip's 3.6037 agrees within the
        // method tolerance: the 4kTRs share is small; 2x is not)
        let mut bad = recs.clone();
        bad[2].value = Some(6.808);
        assert!(caught(&hold(&s, &bad, "rf+div", &corners()), "noise_7p2"));
        // an input noise at or below the source's own cannot give a chip share: no second figure, a failure
        let mut low = recs.clone();
        low[3].value = Some(4.0);
        let o = hold(&s, &low, "rf+div", &corners());
        assert!(!o.ok && o.lines.iter().any(|l| l.contains("noise_rs5k_7p2") && l.contains("at or below the source")), "{:?}", o.lines);
    }

    #[test]
    fn rows_of_every_gain_pair_per_gain_and_a_worst_case_taken_the_wrong_way_fails() {
        let mut s = spec();
        s.rows.retain(|r| r.id == "flatness");
        let mut recs = vec![];
        for (g, f) in [(3.6, 0.0163), (7.2, 0.0167), (14.4, 0.0267), (28.8, 0.0837)] {
            recs.push(rec("ac", "flat_db", g, 0.0, f));
            recs.push(rec("xcheck_band", "xc_flat_db", g, 0.0, f));
        }
        let o = hold(&s, &recs, "rf+div", &corners());
        assert!(o.ok && o.pairs.len() == 4, "{:?}", o.lines);
        // the smaller deviation kept at 28.8 (the peak above the 1 kHz gain instead of the 10 kHz droop)
        recs[6].value = Some(0.00043);
        let o = hold(&s, &recs, "rf+div", &corners());
        assert!(!o.ok && o.pairs.iter().filter(|p| !p.ok).count() == 1, "{:?}", o.lines);
    }

    #[test]
    fn every_row_of_the_table_has_a_second_measurement_or_a_written_reason() {
        let s = spec();
        for r in &s.rows {
            assert!(recipe(r).is_some() || unchecked(&r.bench, &r.key).is_some(), "row {} ({} {}) has neither", r.id, r.bench, r.key);
        }
        // a row kind nobody wrote a second measurement or a reason for fails the check
        let mut s2 = idd_spec();
        s2.rows[0].key = "idd_new_ua".into();
        let o = hold(&s2, &[], "rf+div", &corners());
        assert!(!o.ok && o.lines.iter().any(|l| l.contains("no second measurement for op `idd_new_ua`")), "{:?}", o.lines);
        // and the reasons are printed
        let mut s3 = spec();
        s3.rows.retain(|r| r.id == "supply");
        let o = hold(&s3, &[], "rf+bgr", &corners());
        assert!(o.ok && o.lines.iter().any(|l| l.starts_with("XCHECK NONE supply")), "{:?}", o.lines);
    }

    #[test]
    fn the_plan_needs_the_cross_check_runs_of_the_applicable_rows() {
        let s = spec();
        let g = [3.6, 7.2, 14.4, 28.8];
        let div = needs(&s, "rf+div", &g);
        let has = |v: &[(String, f64, f64)], b: &str, gain: f64, r: f64| v.iter().any(|x| x.0 == b && x.1 == gain && x.2 == r);
        // noise with the source at every gain needs the transient gain with the source there
        for gain in g {
            assert!(has(&div, "xcheck_tone", gain, 5000.0) && has(&div, "xcheck_noise", gain, 5000.0) && has(&div, "xcheck_band", gain, 0.0));
        }
        assert!(has(&div, "xcheck_thd100", 7.2, 5000.0) && has(&div, "xcheck_dc", 7.2, 0.0) && has(&div, "xcheck_psrr", 7.2, 0.0));
        // the bandgap design runs no source rows of the divider designs, but its own reference PSRR
        let bgr = needs(&s, "rf+bgr", &g);
        assert!(!has(&bgr, "xcheck_thd100", 7.2, 5000.0) && !has(&bgr, "xcheck_noise", 3.6, 5000.0));
        assert!(has(&bgr, "xcheck_tone", 7.2, 5000.0), "gain_7p2_rs5k holds for every design");
    }

    #[test]
    fn waveform_readouts_read_settling_excursion_and_ring() {
        use super::readout::*;
        // start-up: outputs 100 mV off until 3 ms, enable held until 1 ms, 20 ms run at 10 us
        let w: String = (0..=2000)
            .map(|i| {
                let t = i as f64 * 1e-5;
                let (p, n) = if t < 3e-3 { (0.55, 0.65) } else { (0.6, 0.6) };
                format!("{t:e} {p} {t:e} {n} {t:e} 0.6 {t:e} {}\n", if t < 1e-3 { 1.2 } else { 0.0 })
            })
            .collect();
        assert!((startup_ms(&w, 1.2).unwrap() - 2.99).abs() < 0.011);
        // held to the end: the run's length, a lower bound
        let held = w.replace(" 0\n", " 1.2\n");
        assert!((startup_ms(&held, 1.2).unwrap() - 20.0).abs() < 1e-9);
        // power-up: released at 5 ms, then the outputs 20 mV from the DC state at 10 ms, back within 5 mV after 50 ms
        let pw: String = (0..=4000)
            .map(|i| {
                let t = i as f64 * 1e-4;
                let d = if (10e-3..50e-3).contains(&t) { 0.020 } else { 0.005 };
                format!("{t:e} {} {t:e} {} {t:e} 0.6 {t:e} 1.2 {t:e} {}\n", 0.6 + d, 0.6 - d, if t < 5e-3 { 1.2 } else { 0.0 })
            })
            .collect();
        let (tpu, kick) = powerup(&pw, (0.6, 0.6, 0.6), 0.4).unwrap();
        assert!((tpu - 49.9).abs() < 0.11 && (kick.unwrap() - 20.0).abs() < 1e-6, "{tpu} {kick:?}");
        // a run stopped before its planned end gives nothing
        assert!(powerup(&pw, (0.6, 0.6, 0.6), 0.5).is_none());
        // kick: W = 3 us; a ring of 5 MHz decaying with 0.5 us on vref: about -17.4 dB per us, so the last us of the
        // watch (1-2 us after... 3-4 us) against the first lies near -35 dB; a sustained ring near 0 dB
        let ring = |tau: f64| -> String {
            (0..=10000)
                .map(|i| {
                    let t = i as f64 * 1e-9;
                    let v = |k: f64| if t >= k { 1e-3 * (-(t - k) / tau).exp() * (2.0 * std::f64::consts::PI * 5e6 * (t - k)).sin() } else { 0.0 };
                    format!("{t:e} {} {t:e} {} {t:e} {}\n", 0.6 + v(1e-6), 0.6 + v(4e-6) + v(7e-6), 0.6 + v(4e-6) - v(7e-6))
                })
                .collect()
        };
        let (r, c, d) = kick_db(&ring(0.5e-6)).unwrap();
        let expect = 20.0 * (-2.0f64 / 0.5).exp().log10();
        assert!((r - expect).abs() < 1.5 && (c - expect).abs() < 1.5 && (d - expect).abs() < 1.5, "{r} {c} {d} vs {expect}");
        let (r, _, _) = kick_db(&ring(1.0)).unwrap();
        assert!(r.abs() < 0.5, "a sustained ring reads 0 dB: {r}");
    }

    #[test]
    fn loop_margins_of_a_two_pole_loop_match_the_analysis() {
        // T(f) = 1000 / ((1 + j f/100) (1 + j f/1e6)), 20 points a decade 0.1 Hz-10 GHz; the bias column below 0 dB
        let t = |f: f64| {
            let (a, b) = (f / 100.0, f / 1e6);
            // 1/((1+ja)(1+jb)) = (1 - ab - j(a+b)) / ((1+a^2)(1+b^2))
            let (re, im) = ((1.0 - a * b) * 1000.0, -(a + b) * 1000.0);
            let den = (1.0 + a * a) * (1.0 + b * b);
            ((re * re + im * im).sqrt() / den, im.atan2(re).to_degrees())
        };
        let text: String = (0..=220)
            .map(|i| {
                let f = 0.1 * 10f64.powf(i as f64 / 20.0);
                let (m, p) = t(f);
                let db = 20.0 * m.log10();
                format!("{f:e} {db} {f:e} {p} {f:e} {} {f:e} 180 {f:e} {db} {f:e} {p} {f:e} {db} {f:e} {p}\n", db - 70.0)
            })
            .collect();
        // the unity-gain frequency by bisection on the formula, the phase margin there
        let (mut lo, mut hi) = (1e3f64, 1e7f64);
        for _ in 0..200 {
            let mid = (lo * hi).sqrt();
            if t(mid).0 > 1.0 { lo = mid } else { hi = mid }
        }
        let pm = 180.0 + t(lo).1;
        let m = super::readout::stb_margins(&text).unwrap();
        let (pm_ref, gm_ref) = m[0];
        assert!((pm_ref.unwrap() - pm).abs() < 0.5, "{pm_ref:?} vs {pm}");
        // two poles never reach -180 deg: the gain margin is -|T| at the sweep's end (a lower bound)
        assert!((gm_ref - (-t(1e10).0.log10() * 20.0)).abs() < 0.01);
        // a loop below 0 dB everywhere: -max |T|
        assert!(m[1].0.is_none() && (m[1].1 - (70.0 - 60.0)).abs() < 0.01, "{:?}", m[1]);
    }

    #[test]
    fn reference_readouts_read_the_points() {
        use super::readout::*;
        // a 2 mV bow over -20..60 C at 0.6 V: 2e-3 / 0.6 / 80 = 41.7 ppm/C
        let log = "TCPOINT -20 0.600\nTCPOINT 20 0.602\nTCPOINT 60 0.600\nRESULT tc_ppm 41.6\n";
        assert!((tc_ppm(log).unwrap() - 41.60).abs() < 0.05);
        // vref flat to 1.0 V, 2 % low at 0.98 V
        let sweep = "1.2 0.6\n1.1 0.6\n1.0 0.597\n0.98 0.588\n0.9 0.4\n";
        assert_eq!(vdd_min(sweep), Some(1.0));
        // the ramp settles at 11 ms; a final value outside 0.57-0.63 V: the run's length
        let ramp: String = (0..=160).map(|i| { let t = i as f64 * 1e-4; format!("{t:e} {} {t:e} 1.2\n", if t < 11e-3 { 0.5 } else { 0.6 }) }).collect();
        assert!((ramp_ms(&ramp).unwrap() - 10.9).abs() < 0.11);
        assert!((ramp_ms(&ramp.replace(" 0.6 ", " 0.7 ")).unwrap() - 16.0).abs() < 1e-9);
    }


    #[test]
    fn a_gain_change_click_reads_its_step_and_the_filtered_overshoot() {
        // a 1 kHz tone of 100 mV, 400 mV after the change at 1.5 ms and 100 mV after the one at 4 ms; a DC step of
        // +1 mV at the first change. Referred to the input by 28.8 (ideal source): 1 mV / 28.8 = 34.7 uV; a 2nd-order
        // Butterworth overshoots a step by 4.3 %: the spike is 1.043 mV / 28.8 = 36.2 uV
        let w = 2.0 * std::f64::consts::PI * 1e3;
        let text: String = (0..56_000)
            .map(|i| {
                let t = i as f64 * 1e-7;
                let amp = if !(1.5e-3..4e-3).contains(&t) { 0.1 } else { 0.4 };
                format!("{t:e} {}\n", amp * (w * t).sin() + if t < 1.5e-3 { 0.0 } else { 1e-3 })
            })
            .collect();
        let (spike, step) = super::readout::gainstep(&text, 0.0, 10e3, 0.0).unwrap();
        assert!((step - 34.72).abs() < 0.3, "{step}");
        assert!((spike - 36.2).abs() < 0.5, "{spike}");
        // with the 5 kOhm source the same output is referred by 28.8 x 10k/15k: 1.5 x larger at the input
        let (_, step5) = super::readout::gainstep(&text, 0.0, 10e3, 5e3).unwrap();
        assert!((step5 / step - 1.5).abs() < 1e-9);
        // a run that stops before the second change's after window gives nothing
        assert!(super::readout::gainstep(&text, 0.5e-3, 10e3, 0.0).is_none());
    }

}

/// Second readouts of the waveform benches: the primary bench's own waveform data (wrdata) or printed points read by
/// code written apart from the primary's (crates/cli/src/sim.rs, crates/check/src/results.rs, the benches' `meas`
/// lines), where a second simulation costs more than CI's time allows. They catch a slip in the primary's reading
/// (a factor, a sign, a band, a worst case) but not one in what the bench simulates or writes out: said so in the
/// printed method. Each is a function of text, unit-tested on synthetic waveforms.
pub mod readout {
    /// Rows of whitespace-separated numbers with at least `min` columns.
    fn rows(text: &str, min: usize) -> Vec<Vec<f64>> {
        text.lines().map(|l| l.split_whitespace().filter_map(|t| t.parse::<f64>().ok()).collect::<Vec<f64>>()).filter(|v| v.len() >= min).collect()
    }

    /// Start-up settling (ms) from startup.dat (t, outp, t, outn, t, vref, then (t, enable) pairs), scanned back from
    /// the end: the last sample held by an enable (above half the supply) or with an output more than 10 mV from its
    /// final value; the run's length when that lies in the run's last tenth or the final state is wrong (outputs
    /// more than 50 mV apart or their mean more than 50 mV from vref).
    pub fn startup_ms(text: &str, vdd: f64) -> Option<f64> {
        let r = rows(text, 6);
        let last = r.last()?;
        let (tend, fp, fnn, fr) = (last[0], last[1], last[3], last[5]);
        let bad = |x: &Vec<f64>| (x[1] - fp).abs() > 0.010 || (x[3] - fnn).abs() > 0.010 || x.iter().skip(7).step_by(2).any(|e| *e > 0.5 * vdd);
        let t = r.iter().rev().find(|x| bad(x)).map_or(0.0, |x| x[0]);
        let wrong = (fp - fnn).abs() > 0.050 || (0.5 * (fp + fnn) - fr).abs() > 0.050;
        Some(1e3 * if wrong || t > 0.9 * tend { tend } else { t })
    }

    /// Power-up figures (t_pu ms, largest output excursion after the release mV) from powerup.dat (t, outp, t, outn, t,
    /// vref, t, vdd, then (t, enable) pairs) against a DC state read elsewhere (outp, outn, vref in V); `planned` the
    /// run's planned length (s). An enable holds while above half the supply of that instant (supply above 0.3 V).
    /// None for a run that stopped early; no kick while still held at the end.
    pub fn powerup(text: &str, op: (f64, f64, f64), planned: f64) -> Option<(f64, Option<f64>)> {
        let r = rows(text, 8);
        let last = r.last()?;
        if last[0] < 0.999 * planned {
            return None;
        }
        let held = |x: &Vec<f64>| x[7] > 0.3 && x.iter().skip(9).step_by(2).any(|e| *e > 0.5 * x[7]);
        let away = |x: &Vec<f64>| [(x[1], op.0), (x[3], op.1), (x[5], op.2)].iter().any(|(v, o)| (v - o).abs() > 0.010);
        let release = r.iter().rev().find(|x| held(x)).map_or(0.0, |x| x[0]);
        let settle = r.iter().rev().find(|x| held(x) || away(x)).map_or(0.0, |x| x[0]);
        let tpu = if held(last) || away(last) { planned } else { settle };
        let kick = (!held(last)).then(|| r.iter().filter(|x| x[0] > release).map(|x| (x[1] - op.0).abs().max((x[3] - op.1).abs())).fold(0.0, f64::max) * 1e3);
        Some((tpu * 1e3, kick))
    }

    /// Ring of the kick bench (dB) from kick.dat (t, vref, t, outp, t, outn): kicks at 1 us, 1 us + W, 1 us + 2 W with
    /// W = (end - 1 us)/3; per kick, the largest |slope| (central differences) in the microsecond before the watch
    /// ends against the largest in the microsecond after the kick. (ring_ref, ring_cm, ring_dm).
    pub fn kick_db(text: &str) -> Option<(f64, f64, f64)> {
        let r = rows(text, 6);
        if r.len() < 3 {
            return None;
        }
        let t: Vec<f64> = r.iter().map(|x| x[0]).collect();
        let w = (t[t.len() - 1] - 1e-6) / 3.0;
        let sig = |f: &dyn Fn(&Vec<f64>) -> f64| -> Vec<f64> { r.iter().map(f).collect() };
        let slope = |v: &[f64]| -> Vec<f64> {
            (0..v.len())
                .map(|i| {
                    let (a, b) = (i.saturating_sub(1), (i + 1).min(v.len() - 1));
                    if t[b] > t[a] { ((v[b] - v[a]) / (t[b] - t[a])).abs() } else { 0.0 }
                })
                .collect()
        };
        let peak = |s: &[f64], lo: f64, hi: f64| s.iter().zip(&t).filter(|(_, x)| **x >= lo && **x <= hi).map(|(v, _)| *v).fold(0.0, f64::max);
        let ring = |v: Vec<f64>, k: f64| {
            let s = slope(&v);
            20.0 * (peak(&s, k + w - 1e-6, k + w) / peak(&s, k, k + 1e-6)).log10()
        };
        let vref = sig(&|x| x[1]);
        let cm = sig(&|x| 0.5 * (x[3] + x[5]));
        let dm = sig(&|x| x[3] - x[5]);
        Some((ring(vref, 1e-6), ring(cm, 1e-6 + w), ring(dm, 1e-6 + 2.0 * w)))
    }

    /// Loop margins from stb.dat ((f, dB, f, phase) per loop, in the bench's order ref, bias, cm, dm; the phase as
    /// the bench unwrapped it: near 0 at DC for a loop negative there, near 180 for one positive there). Returns per
    /// loop (phase margin deg or None when |T| never reaches 0 dB, gain margin dB). Crossings are interpolated in
    /// log f. PM: 180 - |phase at the last fall through 0 dB| (a loop starting at 180: 180 - |phase - 360|). GM: -|T| dB
    /// at the first crossing of -180 or +180 deg (the smaller); a loop starting at 180: at the last fall through 180;
    /// at the sweep's end when the phase never gets there; a loop below 0 dB everywhere: -max |T|.
    pub fn stb_margins(text: &str) -> Option<Vec<(Option<f64>, f64)>> {
        let r = rows(text, 16);
        if r.len() < 2 {
            return None;
        }
        let mut out = vec![];
        for l in 0..4 {
            let db: Vec<f64> = r.iter().map(|x| x[4 * l + 1]).collect();
            let ph: Vec<f64> = r.iter().map(|x| x[4 * l + 3]).collect();
            // crossings of `y` through `lvl` between samples i and i + 1, with the log-f interpolation weight
            let cross = |y: &[f64], lvl: f64, falling_only: bool| -> Vec<(usize, f64)> {
                (0..y.len() - 1)
                    .filter(|&i| (y[i] - lvl) * (y[i + 1] - lvl) <= 0.0 && y[i] != y[i + 1] && (!falling_only || y[i] > y[i + 1]))
                    .map(|i| (i, (lvl - y[i]) / (y[i + 1] - y[i])))
                    .collect()
            };
            let at = |y: &[f64], (i, a): (usize, f64)| y[i] + a * (y[i + 1] - y[i]);
            let dmax = db.iter().cloned().fold(f64::MIN, f64::max);
            if dmax <= 0.0 {
                out.push((None, -dmax));
                continue;
            }
            let pos_dc = ph[0].abs() > 90.0;
            let u = *cross(&db, 0.0, true).last()?;
            let phu = at(&ph, u);
            let pm = if pos_dc { 180.0 - (phu - 360.0).abs() } else { 180.0 - phu.abs() };
            let end = -db[db.len() - 1];
            let gm = if pos_dc {
                cross(&ph, 180.0, true).last().map_or(end, |c| -at(&db, *c))
            } else {
                let a = cross(&ph, -180.0, false).first().map(|c| -at(&db, *c));
                let b = cross(&ph, 180.0, false).first().map(|c| -at(&db, *c));
                match (a, b) {
                    (Some(x), Some(y)) => x.min(y),
                    (Some(x), None) | (None, Some(x)) => x,
                    (None, None) => end,
                }
            };
            out.push((Some(pm), gm));
        }
        Some(out)
    }

    /// Reference ramp settling (ms) from bgr_ramp.dat (t, vref, t, vdd): the last time vref is more than 5 mV from its
    /// final value; the run's length when the final value lies outside 0.57-0.63 V.
    pub fn ramp_ms(text: &str) -> Option<f64> {
        let r = rows(text, 4);
        let last = r.last()?;
        let (tend, vfin) = (last[0], last[1]);
        if !(0.57..=0.63).contains(&vfin) {
            return Some(tend * 1e3);
        }
        Some(r.iter().rev().find(|x| (x[1] - vfin).abs() > 0.005).map_or(0.0, |x| x[0]) * 1e3)
    }

    /// Minimum supply (V) from bgr_vmin.dat (swept supply, vref; swept down from the corner's supply): the lowest supply
    /// reached with every point from the start within 1 % of the first point's vref.
    pub fn vdd_min(text: &str) -> Option<f64> {
        let r = rows(text, 2);
        let v0 = r.first()?[1];
        let mut lo = r[0][0];
        for x in &r {
            if (x[1] - v0).abs() > 0.01 * v0 {
                break;
            }
            lo = x[0];
        }
        Some(lo)
    }

    /// The gain changes of the gainstep benches (their pwl lines): time at zero shift (s) and the gain after it.
    pub const GAIN_CHANGES: [(f64, f64); 2] = [(1.5e-3, 28.8), (4.0e-3, 7.2)];

    /// Least squares of DC, drift and harmonics 1-3 of 1 kHz to `v` over [t0, t1) on a 1 us grid (Cholesky of the
    /// normal equations). Returns the 8 coefficients (DC, drift per second about `tc`, then sin/cos pairs).
    fn tone_fit(v: &dyn Fn(f64) -> f64, t0: f64, t1: f64, tc: f64) -> Option<[f64; 8]> {
        let basis = |t: f64| -> [f64; 8] {
            let w = 2.0 * std::f64::consts::PI * 1e3 * t;
            [1.0, t - tc, w.sin(), w.cos(), (2.0 * w).sin(), (2.0 * w).cos(), (3.0 * w).sin(), (3.0 * w).cos()]
        };
        let mut m = [[0.0f64; 8]; 8];
        let mut y = [0.0f64; 8];
        let n = ((t1 - t0) * 1e6).round() as usize;
        for i in 0..n {
            let t = t0 + i as f64 * 1e-6;
            let b = basis(t);
            let x = v(t);
            for r in 0..8 {
                y[r] += b[r] * x;
                for c in 0..8 {
                    m[r][c] += b[r] * b[c];
                }
            }
        }
        // Cholesky: m = L L^T
        let mut l = [[0.0f64; 8]; 8];
        for i in 0..8 {
            for j in 0..=i {
                let s: f64 = (0..j).map(|k| l[i][k] * l[j][k]).sum();
                if i == j {
                    let d = m[i][i] - s;
                    if d <= 0.0 {
                        return None;
                    }
                    l[i][i] = d.sqrt();
                } else {
                    l[i][j] = (m[i][j] - s) / l[j][j];
                }
            }
        }
        let mut z = [0.0f64; 8];
        for i in 0..8 {
            z[i] = (y[i] - (0..i).map(|k| l[i][k] * z[k]).sum::<f64>()) / l[i][i];
        }
        let mut x = [0.0f64; 8];
        for i in (0..8).rev() {
            x[i] = (z[i] - (i + 1..8).map(|k| l[k][i] * x[k]).sum::<f64>()) / l[i][i];
        }
        Some(x)
    }

    /// Click of a gain change (uV at the input: spike, step) from gainstep.dat (t, vod): per change at
    /// GAIN_CHANGES + `shift` (s), the tone, DC and drift fitted over the millisecond before and over 0.5-1.5 ms
    /// after; step = DC after - DC before; spike = the largest |deviation from the ideal change| (the tone of after
    /// with the DC and drift of before) after the change, through a 2nd-order Butterworth low-pass at 10 kHz (its
    /// differential equation integrated by RK4 at 0.1 us); both referred to the input by the gain after the change
    /// with the source (g R1/(R1 + Rs)); the worse of the two changes. None when the run is too short.
    pub fn gainstep(text: &str, shift: f64, r1: f64, rsrc: f64) -> Option<(f64, f64)> {
        let r: Vec<(f64, f64)> = rows(text, 2).into_iter().map(|x| (x[0], x[1])).collect();
        let tend = r.last()?.0;
        if tend < GAIN_CHANGES[1].0 + shift + 1.5e-3 {
            return None;
        }
        let v = |t: f64| -> f64 {
            let i = r.partition_point(|p| p.0 <= t);
            if i == 0 {
                return r[0].1;
            }
            if i >= r.len() {
                return r[r.len() - 1].1;
            }
            let ((ta, va), (tb, vb)) = (r[i - 1], r[i]);
            if tb > ta { va + (vb - va) * (t - ta) / (tb - ta) } else { vb }
        };
        let (mut spike, mut step) = (0.0f64, 0.0f64);
        for (t0, g) in GAIN_CHANGES {
            let tc = t0 + shift;
            let b = tone_fit(&v, tc - 1e-3, tc, tc)?;
            let a = tone_fit(&v, tc + 0.5e-3, tc + 1.5e-3, tc)?;
            let tone = |c: &[f64; 8], t: f64| {
                let w = 2.0 * std::f64::consts::PI * 1e3 * t;
                c[2] * w.sin() + c[3] * w.cos() + c[4] * (2.0 * w).sin() + c[5] * (2.0 * w).cos() + c[6] * (3.0 * w).sin() + c[7] * (3.0 * w).cos()
            };
            let ideal = |t: f64| if t < tc { b[0] + b[1] * (t - tc) + tone(&b, t) } else { b[0] + b[1] * (t - tc) + tone(&a, t) };
            let dev = |t: f64| v(t) - ideal(t);
            // y'' + sqrt(2) wc y' + wc^2 y = wc^2 dev(t), from rest 1 ms before the change
            let wc = 2.0 * std::f64::consts::PI * 10e3;
            let f = |t: f64, y: f64, yd: f64| (yd, wc * wc * (dev(t) - y) - std::f64::consts::SQRT_2 * wc * yd);
            let (h, mut t, mut y, mut yd, mut peak) = (1e-7, tc - 1e-3, 0.0f64, 0.0f64, 0.0f64);
            while t < tc + 1.5e-3 {
                let (k1y, k1d) = f(t, y, yd);
                let (k2y, k2d) = f(t + h / 2.0, y + h / 2.0 * k1y, yd + h / 2.0 * k1d);
                let (k3y, k3d) = f(t + h / 2.0, y + h / 2.0 * k2y, yd + h / 2.0 * k2d);
                let (k4y, k4d) = f(t + h, y + h * k3y, yd + h * k3d);
                y += h / 6.0 * (k1y + 2.0 * k2y + 2.0 * k3y + k4y);
                yd += h / 6.0 * (k1d + 2.0 * k2d + 2.0 * k3d + k4d);
                t += h;
                if t >= tc {
                    peak = peak.max(y.abs());
                }
            }
            let geff = g * r1 / (r1 + rsrc);
            spike = spike.max(peak * 1e6 / geff);
            step = step.max((a[0] - b[0]).abs() * 1e6 / geff);
        }
        Some((spike, step))
    }

    /// Temperature coefficient (ppm/C) from the bgr_dc bench's `TCPOINT temp vref` lines: box method over the
    /// points' span of temperature.
    pub fn tc_ppm(log: &str) -> Option<f64> {
        let p: Vec<(f64, f64)> = log
            .lines()
            .filter_map(|l| l.trim().strip_prefix("TCPOINT "))
            .filter_map(|l| {
                let v: Vec<f64> = l.split_whitespace().filter_map(|t| t.parse().ok()).collect();
                (v.len() == 2).then(|| (v[0], v[1]))
            })
            .collect();
        if p.len() < 2 {
            return None;
        }
        let (lo, hi) = p.iter().fold((f64::MAX, f64::MIN), |(a, b), x| (a.min(x.1), b.max(x.1)));
        let (t0, t1) = p.iter().fold((f64::MAX, f64::MIN), |(a, b), x| (a.min(x.0), b.max(x.0)));
        Some((hi - lo) / (0.5 * (hi + lo)) / (t1 - t0) * 1e6)
    }
}

/// The waveform readouts of every primary run of `recs` found under the run folder `base` (`<corner>/<bench>_g<gain>_r<rsrc>.*`),
/// as records of the primary bench with `xc_` keys. `corners`: (name, supply, temperature). A file that is missing or
/// unreadable gives no record (the pairing then fails for want of a second figure).
pub fn readouts(base: &std::path::Path, recs: &[Record], corners: &[(String, f64, f64)], rin_ohm: f64) -> Vec<Record> {
    let mut runs: Vec<(String, String, f64, f64)> = vec![];
    for r in recs {
        let b = r.bench.as_str();
        if ["startup", "kick", "stb", "bgr_ramp", "bgr_dc"].contains(&b) || b.starts_with("powerup") || b.starts_with("gainstep") {
            let k = (r.bench.clone(), r.corner.clone(), r.gain, r.rsrc);
            if !runs.contains(&k) {
                runs.push(k);
            }
        }
    }
    let mut out = vec![];
    for (bench, corner, gain, rsrc) in runs {
        let tag = format!("{bench}_g{gain}_r{rsrc}");
        let read = |suffix: &str| std::fs::read_to_string(base.join(&corner).join(format!("{tag}.{suffix}"))).ok();
        let mut put = |key: &str, v: Option<f64>| {
            if let Some(v) = v.filter(|v| v.is_finite()) {
                out.push(Record { bench: bench.clone(), corner: corner.clone(), gain, rsrc, key: key.into(), value: Some(v) });
            }
        };
        let rec = |b: &str, k: &str, g: f64, rs: f64| find(recs, b, k, &corner, g, rs);
        match bench.as_str() {
            "startup" => {
                let vdd = corners.iter().find(|c| c.0 == corner).map(|c| c.1);
                put("xc_t_settle_ms", read("startup.dat").zip(vdd).and_then(|(t, v)| readout::startup_ms(&t, v)));
            }
            b if b.starts_with("powerup") => {
                // the DC state from the cross-check's transient (xcheck_dc, same corner and gain; the source does not
                // move the DC of an AC-coupled input), not the power-up bench's own operating point
                let dc = (rec("xcheck_dc", "xc_vref_v", gain, 0.0), rec("xcheck_dc", "xc_vocm_err_mv", gain, 0.0), rec("xcheck_dc", "xc_vod_mv", gain, 0.0));
                let planned = rec(&bench, "pu_tplan_s", gain, rsrc);
                if let ((Some(vr), Some(cm), Some(od)), Some(pl), Some(t)) = (dc, planned, read("powerup.dat")) {
                    let c = vr + cm * 1e-3;
                    if let Some((tpu, kick)) = readout::powerup(&t, (c + 0.5e-3 * od, c - 0.5e-3 * od, vr), pl) {
                        put("xc_t_pu_ms", Some(tpu));
                        put("xc_pu_kick_mv", kick);
                    }
                }
            }
            b if b.starts_with("gainstep") => {
                let shift = rec(&bench, "gainstep_shift_ms", gain, rsrc);
                if let Some((sp, st)) = read("gainstep.dat").zip(shift).and_then(|(t, sh)| readout::gainstep(&t, sh * 1e-3, rin_ohm, rsrc)) {
                    put("xc_spike_uv", Some(sp));
                    put("xc_step_uv", Some(st));
                }
            }
            "kick" => {
                if let Some((a, b, c)) = read("kick.dat").and_then(|t| readout::kick_db(&t)) {
                    put("xc_ring_ref_db", Some(a));
                    put("xc_ring_cm_db", Some(b));
                    put("xc_ring_dm_db", Some(c));
                }
            }
            "stb" => {
                if let Some(m) = read("stb.dat").and_then(|t| readout::stb_margins(&t)) {
                    for (name, (pm, gm)) in ["ref", "bias", "cm", "dm"].iter().zip(m) {
                        put(&format!("xc_pm_{name}_deg"), pm);
                        put(&format!("xc_gm_{name}_db"), Some(gm));
                    }
                }
            }
            "bgr_ramp" => put("xc_vref_ramp_settle_ms", read("bgr_ramp.dat").and_then(|t| readout::ramp_ms(&t))),
            "bgr_dc" => {
                put("xc_tc_ppm", read("log").and_then(|t| readout::tc_ppm(&t)));
                put("xc_vdd_min_v", read("bgr_vmin.dat").and_then(|t| readout::vdd_min(&t)));
            }
            _ => {}
        }
    }
    out
}
