//! SKY130 (sky130A) simulation data: models from libs.tech/combined, corners composed from its pieces.
use crate::{Corner, DevKind, Kit, KitId, LengthUnit, Model, Process, ResModel};

const fn mos(kind: DevKind, subckt: &'static str, min_w_nm: i64, min_l_nm: i64) -> Model {
    Model { kind, subckt, w: "W", l: "L", nf: Some("nf"), m: "m", mult: Some("mult"), min_w_nm, min_l_nm, fixed_widths: &[] }
}

pub static KIT: Kit = Kit {
    id: KitId::Sky130,
    pdk_dir: "sky130A",
    grid_nm: 5,
    length_unit: LengthUnit::BareMicron,
    models: &[
        // Minimum sizes: difftap.2 (0.42 um device width), poly.2/poly.1a (0.15 um; lvt pfet 0.35 um per the kit's model bins).
        mos(DevKind::Nmos, "sky130_fd_pr__nfet_01v8", 420, 150),
        mos(DevKind::NmosLvt, "sky130_fd_pr__nfet_01v8_lvt", 420, 150),
        mos(DevKind::Pmos, "sky130_fd_pr__pfet_01v8", 420, 150),
        mos(DevKind::PmosLvt, "sky130_fd_pr__pfet_01v8_lvt", 420, 350),
        // Magic extracts these widths under the fixed-width names, and netgen does not equate the two forms.
        Model { kind: DevKind::ResPrec, subckt: "sky130_fd_pr__res_high_po", w: "W", l: "L", nf: None, m: "m", mult: Some("mult"), min_w_nm: 350, min_l_nm: 500, fixed_widths: &[
            (350, "sky130_fd_pr__res_high_po_0p35"), (690, "sky130_fd_pr__res_high_po_0p69"), (1410, "sky130_fd_pr__res_high_po_1p41"),
            (2850, "sky130_fd_pr__res_high_po_2p85"), (5730, "sky130_fd_pr__res_high_po_5p73")] },
        Model { kind: DevKind::ResHigh, subckt: "sky130_fd_pr__res_xhigh_po", w: "W", l: "L", nf: None, m: "m", mult: Some("mult"), min_w_nm: 350, min_l_nm: 500, fixed_widths: &[
            (350, "sky130_fd_pr__res_xhigh_po_0p35"), (690, "sky130_fd_pr__res_xhigh_po_0p69"), (1410, "sky130_fd_pr__res_xhigh_po_1p41"),
            (2850, "sky130_fd_pr__res_xhigh_po_2p85"), (5730, "sky130_fd_pr__res_xhigh_po_5p73")] },
        Model { kind: DevKind::Mim, subckt: "sky130_fd_pr__cap_mim_m3_1", w: "W", l: "L", nf: None, m: "m", mult: Some("mult"), min_w_nm: 1000, min_l_nm: 1000, fixed_widths: &[] },
        // n+ diffusion to p-well diode (continuous/models_diodes.spice; Magic: *ndiode under areaid.diode)
        Model { kind: DevKind::Diode, subckt: "sky130_fd_pr__diode_pw2nd_05v5", w: "area", l: "perim", nf: None, m: "m", mult: None, min_w_nm: 0, min_l_nm: 0, fixed_widths: &[] },
        Model { kind: DevKind::Pnp, subckt: "sky130_fd_pr__pnp_05v5_W3p40L3p40", w: "", l: "", nf: None, m: "m", mult: Some("mult"), min_w_nm: 0, min_l_nm: 0, fixed_widths: &[] },
    ],
    corners: &[
        Corner { name: "typ", mos: "tt", res: "typical", cap: "typical", temp_c: 27.0, vdd: 1.2 },
        Corner { name: "slow", mos: "ss", res: "high", cap: "high", temp_c: -20.0, vdd: 1.1 },
        Corner { name: "fast", mos: "ff", res: "low", cap: "low", temp_c: 60.0, vdd: 1.4 },
        Corner { name: "sf", mos: "sf", res: "typical", cap: "typical", temp_c: 27.0, vdd: 1.1 },
        Corner { name: "fs", mos: "fs", res: "typical", cap: "typical", temp_c: 27.0, vdd: 1.1 },
    ],
    mc_corner: "typ",
    // The FET corners of libs.tech/combined (tt ss ff sf fs), paired with R/C as typ/slow/fast above.
    process: &[
        Process { name: "tt", mos: "tt", res: "typical", cap: "typical" },
        Process { name: "ss", mos: "ss", res: "high", cap: "high" },
        Process { name: "ff", mos: "ff", res: "low", cap: "low" },
        Process { name: "sf", mos: "sf", res: "typical", cap: "typical" },
        Process { name: "fs", mos: "fs", res: "typical", cap: "typical" },
    ],
    // libs.tech/combined/continuous/models_resistors.spice at tt (sw_polycd 0, parameters_res_nom.spice):
    // res_high_po: rbody 325 (l + 0.247) / (w - 0.001), one rhead 345.8312 / (w - 0.001 + 0.1558);
    // res_xhigh_po: rbody 2000 (l - 0.0592) / (w - 0.056), two rhead 188.2 / (w - 0.056 + 1.41); both less
    // 0.0672 max(0.69 - w, 0) in their widths. The high_po body's tc1 0.514e-3 at tnom 30 acts at 27 C; the xhigh_po
    // body is an expression resistor whose model tc ngspice does not apply (tests/res_model.rs measures both)
    resistors: &[
        (DevKind::ResPrec, ResModel { rsh: 325.0, dl_um: 0.247, dw_um: -0.001, heads: 1.0, rhead: 345.8312, dwh_um: 0.1548, crowd: 0.0672, w_crowd_um: 0.69, tc1: 0.514e-3, tnom_c: 30.0 }),
        (DevKind::ResHigh, ResModel { rsh: 2000.0, dl_um: -0.0592, dw_um: -0.056, heads: 2.0, rhead: 188.2, dwh_um: 1.354, crowd: 0.0672, w_crowd_um: 0.69, tc1: 0.0, tnom_c: 27.0 }),
    ],
    // measured, tt_mm (MC_MM_SWITCH=1), two diode-connected devices W 10 L 2 at 1 uA, 100 samples:
    // nfet_01v8 1.23 mV, nfet_01v8_lvt 1.87 mV, pfet_01v8_lvt 3.37 mV (x sqrt(20) um)
    pair_avt_mv_um: &[(DevKind::Nmos, 5.5), (DevKind::NmosLvt, 8.4), (DevKind::PmosLvt, 15.1)],
    diode_card: crate::DiodeCard::AreaPerim { lvs_area: 1e12, lvs_perim: 1e6 },
};

/// The combined library's sections only pair a FET corner with typical R/C; we compose the same pieces it includes
/// so that a FET corner can meet a resistor/capacitor corner (the kit's own files, read where they lie).
pub fn model_lines(pdk_root: &str, c: &Corner, mismatch: bool) -> String {
    let base = format!("{pdk_root}/sky130A/libs.tech/combined");
    fn p(s: &str) -> &str {
        if s == "typical" { "nom" } else { s }
    }
    // Mismatch: what the kit's *_mm sections do (the same files with MC_MM_SWITCH=1), but with the corner's own R/C
    // where those sections only know typical R/C.
    let mut s = String::new();
    s += &format!(".param MC_MM_SWITCH={}\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n", u8::from(mismatch));
    s += &format!(".include {base}/continuous/parameters_fet_{}.spice\n", c.mos);
    s += &format!(".include {base}/continuous/parameters_res_{}.spice\n", p(c.res));
    s += &format!(".include {base}/continuous/parameters_cap_{}.spice\n", p(c.cap));
    for m in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"] {
        s += &format!(".include {base}/continuous/models_{m}.spice\n");
    }
    s += &format!(".include {base}/corners/{}.spice\n", c.mos);
    s += &format!(".include {base}/corners/{}/specialized_cells.spice\n", c.mos);
    s += &format!(".include {base}/rescap/res_{}__cap_{}.spice\n", c.res, c.cap);
    s += &format!(".include {base}/rescap/res_{}__cap_{}__lin.spice\n", c.res, c.cap);
    s
}

pub fn spiceinit() -> String {
    "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n".to_string()
}
