# PVT and a Monte Carlo that tells the truth (issue 10, items 4 and 5)

Design `rf_div` as of branch point `e873393` plus the branch `mcpvt` (its only circuit-visible change is the
`mult=` field of the SKY130 cards, below). Other helpers were changing `ref_div.rs` and `preamp_rf.rs` in parallel;
these figures are of the netlist at that branch point. All benches are the short forms (`ciliafront sim --short`),
fixed seed 20261216. The per-row tables are generated: `docs/datasheet-pvt.md` (`make pvt`).

## 1. The mismatch multiplier

SKY130's models divide every mismatch sigma by the square root of the subcircuit parameter `mult`
(`libs.tech/combined/continuous/models_fet.spice`: `sw_mm_vth0_* * AGAUSS(0,1,1)/sqrt(l*w*mult)`; the poly resistors
`/sqrt(w*l*mult)`, the MIM `/sqrt(wc*lc*mult)`, the pnp `/sqrt(mult)`). `mult` changes nothing else: the device
inside is not multiplied by it. ngspice's instance `m` multiplies the whole subcircuit but draws one sample for all
its copies. Our cards gave `m=N` alone, which made the current right and the mismatch that of one copy. The kit's
xschem symbols write `mult=@mult m=@mult`. netgen's `sky130A_setup.tcl` deletes `mult` and merges on `m`.

The card writer (`crates/circuits/src/netlist.rs`, `device_card`) now writes `mult=N m=N` for every SKY130 device
with N > 1 (`Model::mult` in `crates/kits`). SG13G2 is unchanged: its subcircuits pass `m` to the device
(`mult='m'`) and divide the mismatch by it. `cornerMOSlv/hv`: `delvto = agauss(0, mm/sqrt(m*l*w*1e12))`. `rppd`/`rhigh`
pass `m=m` to the r3_cmc device. `cap_cmim` takes no `m` (its mismatch is per drawn area only), and `pnpMPA` has no
mismatch model. So on SG13G2, `m` on a MIM shares one sample among its copies. That is pessimistic for capacitor
matching and has no effect on the DC offset.

Two-device check, `tests/cases/mismatch/run.sh` (run first by `make pvt`, 31 s). Two diode-connected W=10 L=1
devices multiplied by 4, at 4x the current, against single devices; 200 samples, seed 7:

| kit | card | sigma dVgs (mV) | sigma dR/R (%) | Vgs vs single |
|---|---|---|---|---|
| sky130 | single | 1.528 | 0.895 | - |
| sky130 | `m=4` (old card) | 1.528 (= single) | 0.895 (= single) | - |
| sky130 | `mult=4 m=4` (new card) | 0.764 (= single/2) | 0.447 (= single/2) | 0.5407 vs 0.5407 V |
| sg13g2 | single | 1.677 | 0.657 | - |
| sg13g2 | `m=4` | 0.840 (= single/2) | 0.328 (= single/2) | 0.1817 vs 0.1801 V |

The script fails unless the multiplied pair shows half the single sigma (within 10 %) and the single device's Vgs.

The netlists of all three designs on both kits differ only in that field. Stripping ` mult=N` from the new netlists
gives the old ones byte for byte. sky130: 30 cards in rf_div, 20 in cfia_div, 31 in rf_bgr. sg13g2: none.
Nominal figures cannot move because the `mult` terms are multiplied by `MC_MM_SWITCH=0`. I checked this on the op
and ac benches at slow: idd, vocm, vref, vod, gain, f3db and attenuation are identical to every printed digit.

LVS (`make block-views lvs` in the worktree, 363 s, both kits): netgen reports "Circuits match uniquely", with no
property errors, for SKY130 rf_div (the reference carries `mult=4 m=4`, and so on) and for SG13G2 rf_div.

Effect on the CI Monte Carlo, SKY130, typ, 25 samples (abs(mean) + 3 sigma):

| design | m only | mult + m |
|---|---|---|
| rf_div | 11.49 | 5.28 |
| cfia_div | 8.81 | 8.81 |
| rf_bgr | 11.58 | 5.26 |

With 200 samples (rf_div, typ), the figure falls from 14.43 mV (m only) to 6.17 mV, which is the issue's 14 -> 6.
No row of `tests/cases/known-fails.txt` changes: no SKY130 offset row was listed, and SG13G2 is unchanged.

## 2. The grid and `make pvt`

The grid is kit data (`Kit::process`, `Kit::pvt()` in `crates/kits`). Each kit's five MOS corners are used as the
kit names them: SKY130 `tt ss ff sf fs`, SG13G2 `mos_tt ... mos_fs`. Each is paired with R/C the way the classic
corners are: ss with high/wcs, ff with low/bcs, the others typical. They are crossed with -20/27/60 C and
1.1/1.2/1.4 V, which gives 45 points per kit, named like `ss_m20_1p1`.

On SKY130 a mismatch deck now composes the corner's own R/C with `MC_MM_SWITCH=1`. The kit's `*_mm` sections know
only typical R/C. At typ the deck is the same as before.

`make pvt` (`mk/pvt.mk`) runs these steps:
1. The two-device check.
2. Per kit, `sim --short --corner pvt --mc pvt`: every bench at every point, plus a 25-sample Monte Carlo screen at
   every point. The seed is the same everywhere, so the points are compared on the same random draws.
3. `ciliafront pvt --worst offset`: the point with the least offset margin in the screen.
4. `sim --bench offset --param NMC=200 --mc tt_27_1p2,<worst>`.
5. `ciliafront pvt`: the datasheet section, min/typ/max per row, plus the MC table and the failing points.

The 200-sample figure replaces the screen's record at its two points. The worst-point search therefore needs to run
before step 4, as `make pvt` orders it.

It exits non-zero if a row fails at a point, if a Monte Carlo did not run at an MC corner, or if a point did not run.
`PVT_CORNERS` runs a named subset, and the section then names the missing points.

CI is unchanged: typ/slow/fast plus the 25-sample MC at typ. The checker now fails the offset row at `typ+mc` when
that Monte Carlo did not run (`crates/check/src/mc.rs`, called from `check`).

## 3. Results

### SG13G2 rf_div, 45 points (two parts: 25 points in 2135 s and the other 20 in 1047 s; 224 s for the two 200-sample runs)

I had estimated that SG13G2 could not finish all 45 points in one go under the machine's load. `make pvt` therefore
ran a documented subset first, with `PVT_CORNERS`: the five process corners at -20 C and 60 C (each at 1.1 and
1.4 V) and at 27 C / 1.2 V. That part took 2135 s, and the Monte Carlo steps ran on it. The other 20 points then
ran with the same `sim --short --corner ... --mc ...` command and merged into the same results (1047 s). The
worst-point search over all 45 screens still names sf_60_1p1: its screen figure was 15.24 mV, and the next is
sf_27_1p1 at 14.11 mV. So no third 200-sample run was needed.

**Every row passes at every one of the 45 points** (`ciliafront pvt`: 0 failing row-points). Narrowest margins:
- gain_3p6: 3.557 at ff_60_1p1 (limit 3.528)
- gain_7p2: 7.100 at fs_60_1p1 (limit 7.056)
- THD: 0.083 % at ss_m20_1p1
- vref_mid: 0.4989 at fs_60_1p1

Offset Monte Carlo, SG13G2 (abs(mean) + 3 sigma, limit 15 mV):

| point | samples | mean | sigma | figure | verdict |
|---|---|---|---|---|---|
| tt_27_1p2 | 200 | -1.03 mV | 2.81 mV | 9.44 mV | PASS, margin 5.56 |
| sf_60_1p1 (worst) | 200 | -6.26 mV | 2.86 mV | 14.86 mV | PASS, margin **0.14** |

The worst point's margin is smaller than the statistical uncertainty of the figure. With 200 samples the sigma is
known to about 5 %, so 3 sigma = 8.6 +- 0.4 mV. Its mean is the nominal offset at that point (op bench: 6.34 mV,
vocm error 4.0 mV), which is the same low-supply CM-loop effect as on SKY130, in milder form. Screen range over the
45 points (25 samples each): 8.30 mV (ff_27_1p4) to 15.24 mV (sf_60_1p1).

### SKY130 rf_div, 45 points (935 s, plus 110 s for the two 200-sample runs)

Every row passes at every point except the following:
- **fs at 60 C, at all three supplies**:
  - gain_7p2 7.043-7.045 V/V (limit >= 7.056)
  - gain_3p6 3.52798 at 1.4 V (limit 3.528)
  - THD 0.131-0.194 % (limit <= 0.1)
  - PSRR 1 kHz 47.9-48.1 dB (limit >= 50)
  - vref noise 1.57-1.60 uVrms (limit <= 1.5)
- **the offset Monte Carlo at sf, 1.1 V.** Screen (25 samples): sf_m20_1p1 100.6 mV, sf_27_1p1 49.7 mV,
  sf_60_1p1 38.0 mV. At sf 1.2 V it is 8.1-8.4 mV, and 4.7-9.0 mV at every other point.

The classic `sf`/`fs` corners (27 C, 1.1 V) are not among CI's corners, and neither of these conditions is one of
them, so CI never saw these failures. Both are findings for the circuit owners; I changed no circuit.

Offset Monte Carlo, SKY130 (abs(mean) + 3 sigma, limit 15 mV):

| point | samples | mean | sigma | figure | verdict |
|---|---|---|---|---|---|
| tt_27_1p2 | 200 | -0.88 mV | 1.76 mV | 6.17 mV | PASS, margin 8.83 |
| sf_m20_1p1 (worst) | 200 | -18.34 mV | 36.91 mV | 129.07 mV | **FAIL** |

At sf_m20_1p1, 89 of the 200 samples exceed 15 mV. Their median |vod| is 13.5 mV and the largest is 449 mV; the
robust sigma (IQR/1.349) is 17.1 mV.

Without mismatch, the same point shows vod -12.7 mV and vocm error 8.1 mV (typ: 0.8 and 0.5 mV). Its AC figures are
normal: gain 7.17, THD 0.07 %.

A device-region dump of the nominal op shows why: the preamp's `xpre.xmc1` is in triode (Vds 13 mV < Vdsat 35 mV).
At typ it has 150 mV of margin. The DC common-mode loop has lost its gain at slow NMOS, 1.1 V and -20 C, and the
mismatch is not corrected there.

## 4. Run times (machine shared with five other helpers, load average 18-30 on 8 cores)

| step | time |
|---|---|
| `tests/cases/mismatch/run.sh` | 31 s |
| SKY130: 45 points + 45 MC screens (765 runs, `--jobs 3`) | 935 s |
| SKY130: two 200-sample MC | 110 s |
| SG13G2: 25-point subset + 25 MC screens (425 runs) | 2135 s |
| SG13G2: the other 20 points + screens (340 runs) | 1047 s |
| SG13G2: two 200-sample MC | 224 s |
| `make block-views lvs` (both kits) | 363 s |

## After the loop compensation (lead, same session)

The preamp loops were compensated after the run above (docs/reports/stability.md sec. 8: SKY130 CMFB sense
capacitor and loads, which also give `xmc1` its headroom back; SG13G2 input pair W400 L10, Cc x2, Rz 40 um). The
200-sample offset Monte Carlo (seed fixed, `--param NMC=200`) at typ and at the worst points found above, on the new
netlists:

| kit | point | mean | sigma | abs(mean) + 3 sigma (limit 15 mV) |
|---|---|---|---|---|
| SKY130 | tt_27_1p2 | -0.88 mV | 2.23 mV | 7.57 mV (margin 7.43) |
| SKY130 | sf_m20_1p1 | -0.91 mV | 2.65 mV | 8.86 mV (margin 6.14; was 129.07) |
| SG13G2 | tt_27_1p2 | 0.60 mV | 2.78 mV | 8.95 mV (margin 6.05) |
| SG13G2 | sf_60_1p1 | -4.27 mV | 2.84 mV | 12.79 mV (margin 2.21; was 14.86) |

Run times on six otherwise idle cores: SKY130 42 s for both, SG13G2 218 s.

## 2026-12-17: the whole grid again, and the points CI holds (issue 28)

Issue 28: SKY130 rf_div fails THD (0.1764 % at fs_60_1p1) and PSRR at 1 kHz (47.91 dB at fs_60_1p4), both inside
the stated battery and temperature ranges, while CI ran typ, slow (ss/-20 C/1.1 V) and fast (ff/60 C/1.4 V) only
and the README said every row passes. The cause is CI's corner set: the classic extremes are not where every row
is worst (fast NMOS with slow PMOS at 60 C is not among them). The circuit is unchanged; what changed is what CI
holds.

`make pvt` ran on both kits at e62e35b's circuit (cores 0-3, `PVT_JOBS=4`, other jobs on the other cores):
SKY130 45 points + MC screen 717 s and the two 200-sample runs 50 s; SG13G2 3817 s and 235 s. The SG13G2 section of
`docs/datasheet-pvt.md` replaces the one measured before the loop compensation. Rows that pass at the nominal point
(tt_27_1p2) and fail somewhere on the grid:

| kit | row | failing points | worst |
|---|---|---|---|
| SKY130 | thd | fs_60_1p1, fs_60_1p2, fs_60_1p4 | 0.1764 % at fs_60_1p1 |
| SKY130 | psrr_1k | fs_60 at all three supplies | 47.91 dB at fs_60_1p4 |
| SKY130 | vref_noise | fs_60 at all three supplies | 1.600 uVrms at fs_60_1p1 |
| SKY130 | thd_src_g28 | fs_60_1p1 | 0.3759 % |
| SKY130 | powerup_rs5k_100u | four tt/ss points (see the known-fails list) | unsettled in 260 ms |
| SG13G2 | thd_src_10k | 12 points, all at -20 C or 1.1 V | 0.1637 % at ss_m20_1p1 (listed at slow already) |
| SG13G2 | thd_src_100, thd_src_1k | ss_m20_1p1 | 0.1064 %, 0.108 % |

Offset Monte Carlo, 200 samples (abs(mean) + 3 sigma, limit 15 mV): SKY130 7.57 mV at tt_27_1p2, 9.07 mV at its
worst screened point fs_60_1p1; SG13G2 8.95 mV at tt_27_1p2, 12.79 mV at sf_60_1p1.

### What CI holds now

`ciliafront pvt --pvt-points` (run by `make pvt`) writes `tests/cases/pvt-points.txt` from the whole grid
(`crates/check/src/ci_points.rs`): every row that passes at the nominal point is held at its worst point of the
grid and at every point where it fails; the offset Monte Carlo at its worst screened point (25 samples). A row
failing at the nominal point is held failing at typ already. Each point runs its rows' benches plus the start-up
(the operating-point guess) and op. `make sim-pvt-short` (in `make test`) runs them; `check-short` holds, at a
listed point, every row of the benches run there, and the supply and temperature rows on the points at their range
ends; a listed point that did not run fails as not measured. The failing rows stand in the known-fails list under
the point's name. SKY130: 19 points (148 runs, 143 s on two jobs with the machine loaded); SG13G2: 20 points (117
runs, 324 s).

Not held by CI, said here plainly: the grid's other points (a design change can move a row's worst point; the list
is as current as the last `make pvt`); the post-layout view at any PVT point; cfia_div and rf_bgr at any PVT point.

The SG13G2 grid's power-up runs did not finish at three points (fs_m20_1p2, tt_27_1p1, tt_m20_1p4, both ramps), on
the benches of before and again on issue 29's (run alone, 240 s each): the deck hangs in the DC operating point's
dynamic gmin stepping, before any transient form. Those rows fail at every other point and at the nominal one, so
they are not among CI's points; the PVT datasheet shows them unmeasured there.
