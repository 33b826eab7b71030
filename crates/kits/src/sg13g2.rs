//! IHP SG13G2 simulation data: the kit's corner libraries (MOS, RES, CAP, HBT) with OSDI models.
use crate::{Corner, DevKind, Kit, KitId, LengthUnit, Model, Process, ResModel};

const fn mos(kind: DevKind, subckt: &'static str, min_w_nm: i64, min_l_nm: i64) -> Model {
    Model { kind, subckt, w: "w", l: "l", nf: Some("ng"), m: "m", mult: None, min_w_nm, min_l_nm, fixed_widths: &[] }
}

pub static KIT: Kit = Kit {
    id: KitId::Sg13g2,
    pdk_dir: "ihp-sg13g2",
    grid_nm: 5,
    length_unit: LengthUnit::MicronSuffix,
    models: &[
        // Minimum sizes: Act_b (0.15 um width), Gat_a (0.13 um length). SG13G2 has one low-voltage Vth flavour.
        mos(DevKind::Nmos, "sg13_lv_nmos", 150, 130),
        mos(DevKind::Pmos, "sg13_lv_pmos", 150, 130),
        // Thick-oxide devices: minimum lengths Gat.a3 (3.3 V NFET, 0.45 um) and Gat.a4 (3.3 V PFET, 0.40 um),
        // minimum width Act_b as for the core devices.
        mos(DevKind::NmosHv, "sg13_hv_nmos", 150, 450),
        mos(DevKind::PmosHv, "sg13_hv_pmos", 150, 400),
        Model { kind: DevKind::ResPrec, subckt: "rppd", w: "w", l: "l", nf: None, m: "m", mult: None, min_w_nm: 500, min_l_nm: 500, fixed_widths: &[] },
        Model { kind: DevKind::ResHigh, subckt: "rhigh", w: "w", l: "l", nf: None, m: "m", mult: None, min_w_nm: 500, min_l_nm: 500, fixed_widths: &[] },
        Model { kind: DevKind::Mim, subckt: "cap_cmim", w: "w", l: "l", nf: None, m: "m", mult: None, min_w_nm: 1140, min_l_nm: 1140, fixed_widths: &[] },
        // the kit's antenna diode (diodes.lib; Magic extracts *ndiode under the Recog.diode marker as dantenna w l)
        Model { kind: DevKind::Diode, subckt: "dantenna", w: "w", l: "l", nf: None, m: "m", mult: None, min_w_nm: 0, min_l_nm: 0, fixed_widths: &[] },
        Model { kind: DevKind::Pnp, subckt: "pnpMPA", w: "", l: "", nf: None, m: "m", mult: None, min_w_nm: 0, min_l_nm: 0, fixed_widths: &[] },
    ],
    corners: &[
        Corner { name: "typ", mos: "mos_tt", res: "res_typ", cap: "cap_typ", temp_c: 27.0, vdd: 1.2 },
        Corner { name: "slow", mos: "mos_ss", res: "res_wcs", cap: "cap_wcs", temp_c: -20.0, vdd: 1.1 },
        Corner { name: "fast", mos: "mos_ff", res: "res_bcs", cap: "cap_bcs", temp_c: 60.0, vdd: 1.4 },
        Corner { name: "sf", mos: "mos_sf", res: "res_typ", cap: "cap_typ", temp_c: 27.0, vdd: 1.1 },
        Corner { name: "fs", mos: "mos_fs", res: "res_typ", cap: "cap_typ", temp_c: 27.0, vdd: 1.1 },
    ],
    mc_corner: "typ",
    // The MOS corners of cornerMOSlv.lib/cornerMOShv.lib, paired with R/C as typ/slow/fast above.
    process: &[
        Process { name: "tt", mos: "mos_tt", res: "res_typ", cap: "cap_typ" },
        Process { name: "ss", mos: "mos_ss", res: "res_wcs", cap: "cap_wcs" },
        Process { name: "ff", mos: "mos_ff", res: "res_bcs", cap: "cap_bcs" },
        Process { name: "sf", mos: "mos_sf", res: "res_typ", cap: "cap_typ" },
        Process { name: "fs", mos: "mos_fs", res: "res_typ", cap: "cap_typ" },
    ],
    // libs.tech/ngspice/models/resistors_mod.lib with cornerRES.lib res_typ (r3_cmc): rppd rsh 260, width
    // w + 0.006 in the subckt and xw 0.006 in the card, one end rc = 35e-6 / w each; rhigh rsh 1360, width
    // w - 0.04 and xw -0.04, ends 80e-6 / w each
    resistors: &[
        (DevKind::ResPrec, ResModel { rsh: 260.0, dl_um: 0.0, dw_um: 0.012, heads: 2.0, rhead: 35.0, dwh_um: 0.0, crowd: 0.0, w_crowd_um: 0.0, tc1: 0.0, tnom_c: 27.0 }),
        (DevKind::ResHigh, ResModel { rsh: 1360.0, dl_um: 0.0, dw_um: -0.08, heads: 2.0, rhead: 80.0, dwh_um: 0.0, crowd: 0.0, w_crowd_um: 0.0, tc1: 0.0, tnom_c: 27.0 }),
    ],
    // cornerMOSlv.lib mos_*_mismatch: delvto 3.9 mV um (NMOS), 2.2 mV um (PMOS) per device, sqrt(2) for a pair
    // (measured: sg13_lv_nmos W 10 L 2, 100 samples, 1.25 mV)
    pair_avt_mv_um: &[(DevKind::Nmos, 5.5), (DevKind::Pmos, 3.1)],
    diode_card: crate::DiodeCard::WidthLength,
};

pub fn model_lines(pdk_root: &str, c: &Corner, mismatch: bool) -> String {
    let m = format!("{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models");
    let sfx = if mismatch { "_mismatch" } else { "" };
    let hbt = if c.res == "res_typ" { "hbt_typ" } else if c.res == "res_wcs" { "hbt_wcs" } else { "hbt_bcs" };
    format!(
        ".lib {m}/cornerMOSlv.lib {}{sfx}\n.lib {m}/cornerMOShv.lib {}{sfx}\n.lib {m}/cornerRES.lib {}{sfx}\n.lib {m}/cornerCAP.lib {}{sfx}\n.lib {m}/cornerHBT.lib {hbt}{sfx}\n.include {m}/diodes.lib\n",
        c.mos, c.mos, c.res, c.cap
    )
}

pub fn spiceinit(pdk_root: &str) -> String {
    let o = format!("{pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi");
    format!("set num_threads=1\nosdi '{o}/psp103.osdi'\nosdi '{o}/psp103_nqs.osdi'\nosdi '{o}/r3_cmc.osdi'\nosdi '{o}/mosvar.osdi'\n")
}
