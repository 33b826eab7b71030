# PROPOSAL, not a product design (not in designs/, so `make` and CI do not run it): rf_div with the SG13G2 reference
# replaced by the `ext` reference, an external capacitor on the reference pin (docs/reports/closure-sg13g2.md,
# session 3, prototype C). SKY130 is rf_div unchanged. Run: ciliafront sim --kit sg13g2 --design <this file>.
# Kit-neutral: R1 and the gains. Per kit: the sizes of every device role (um), counts of resistor unit segments.
[design]
name = "rf_ext"
preamp = "rf"
reference = "div"

[common]
r1_ohm = 10000.0
gains = [3.6, 7.2, 14.4, 28.8]

[sky130.param]
r1_units = 5
r2_tapped = 1
rout_units = 5
bias_rs_units = 23

[sky130.dev]
"bias.p" = { kind = "pmos_lvt", w = 10, l = 4, nf = 1, m = 1 }
"bias.n" = { kind = "nmos_lvt", w = 10, l = 4, nf = 1, m = 1 }
"bias.nk" = { kind = "nmos_lvt", w = 10, l = 4, nf = 1, m = 4 }
"bias.rs" = { kind = "res_prec", w = 1.41, l = 7.5, m = 1 }
"bias.su_pull" = { kind = "nmos_lvt", w = 2, l = 1, nf = 1, m = 1 }
"bias.su_sense" = { kind = "nmos_lvt", w = 10, l = 4, nf = 1, m = 4 }
"bias.su_weak" = { kind = "pmos_lvt", w = 0.42, l = 20, nf = 1, m = 1 }
"bias.cap" = { kind = "mim", w = 30, l = 30, m = 2 }
"ref.rdiv" = { kind = "res_high", w = 0.35, l = 136, m = 1 }
"ref.pseudo" = { kind = "pmos_lvt", w = 0.42, l = 4, nf = 1, m = 1 }
"ref.por_src" = { kind = "pmos_lvt", w = 0.42, l = 20, nf = 1, m = 1 }
"ref.por_cap" = { kind = "mim", w = 30, l = 30, m = 32 }
"ref.por_invn" = { kind = "nmos_lvt", w = 1, l = 0.15, nf = 1, m = 1 }
"ref.por_invp" = { kind = "pmos_lvt", w = 1, l = 0.35, nf = 1, m = 1 }
"ref.byp_n" = { kind = "nmos_lvt", w = 0.42, l = 2, nf = 1, m = 1 }
"ref.byp_p" = { kind = "pmos_lvt", w = 0.42, l = 2, nf = 1, m = 1 }
"ref.cfilt" = { kind = "mim", w = 30, l = 30, m = 80 }
"ref.in" = { kind = "nmos_lvt", w = 20, l = 4, nf = 1, m = 40 }
"ref.load" = { kind = "pmos_lvt", w = 20, l = 4, nf = 1, m = 6 }
"ref.tail" = { kind = "nmos_lvt", w = 10, l = 4, nf = 1, m = 40 }
"ref.out" = { kind = "pmos_lvt", w = 10, l = 0.5, nf = 1, m = 4 }
"ref.sink" = { kind = "nmos_lvt", w = 10, l = 4, nf = 1, m = 12 }
"ref.cc" = { kind = "mim", w = 30, l = 30, m = 10 }
"ref.rz" = { kind = "res_high", w = 0.35, l = 5, m = 1 }
"ref.cout" = { kind = "mim", w = 30, l = 30, m = 1 }
"r1a" = { kind = "res_prec", w = 1.41, l = 7.5, m = 1 }
"r1b" = { kind = "res_prec", w = 1.41, l = 7.5, m = 1 }
"r2a" = { kind = "res_prec", w = 1.41, l = 7.5, m = 1 }
"r2b" = { kind = "res_prec", w = 1.41, l = 7.5, m = 1 }
"rout" = { kind = "res_prec", w = 1.41, l = 7.5, m = 1 }
"sw.n" = { kind = "nmos_lvt", w = 10, l = 0.15, nf = 100, m = 1 }
"sw.p" = { kind = "pmos_lvt", w = 10, l = 0.35, nf = 200, m = 1 }
"inv.n" = { kind = "nmos_lvt", w = 1, l = 0.15, nf = 1, m = 1 }
"inv.p" = { kind = "pmos_lvt", w = 2, l = 0.35, nf = 1, m = 1 }
"ota.in" = { kind = "nmos_lvt", w = 40, l = 3, nf = 1, m = 30 }
"ota.tail" = { kind = "nmos_lvt", w = 10, l = 4, nf = 1, m = 8 }
"ota.load" = { kind = "pmos_lvt", w = 10, l = 10, nf = 1, m = 2 }
"ota.cs" = { kind = "pmos_lvt", w = 10, l = 1.5, nf = 1, m = 16 }
"ota.sink" = { kind = "nmos_lvt", w = 10, l = 4, nf = 1, m = 20 }
"ota.cc" = { kind = "mim", w = 30, l = 30, m = 6 }
"cmfb.rsense" = { kind = "res_high", w = 0.35, l = 136, m = 1 }
"cmfb.csense" = { kind = "mim", w = 10, l = 10, m = 1 }
"cmfb.in" = { kind = "nmos_lvt", w = 20, l = 1.5, nf = 1, m = 15 }
"cmfb.tail" = { kind = "nmos_lvt", w = 10, l = 4, nf = 1, m = 4 }
"cmfb.load" = { kind = "pmos_lvt", w = 10, l = 10, nf = 1, m = 1 }
"top.cout" = { kind = "mim", w = 30, l = 30, m = 60 }
"pre.inn" = { kind = "nmos_lvt", w = 100, l = 0.15, nf = 50, m = 1 }
"pre.inp" = { kind = "pmos_lvt", w = 100, l = 0.35, nf = 100, m = 1 }

[sg13g2.variant]
bias = "beta_por"
ref = "ext"
preamp = "cmfb_sinks"
top = "shunt_diff"

[sg13g2.param]
r1_units = 5
r2_tapped = 0
rout_units = 10
bias_rs_units = 1
# the board part at the reference pin (nF); the benches carry it as CEXT_REF
ext_cref_nf = 2200.0

[sg13g2.dev]
"bias.p" = { kind = "pmos", w = 8, l = 2, nf = 1, m = 1 }
"bias.n" = { kind = "nmos", w = 4, l = 2, nf = 1, m = 1 }
"bias.nk" = { kind = "nmos", w = 4, l = 2, nf = 1, m = 8 }
"bias.rs" = { kind = "res_prec", w = 1, l = 170, m = 1 }
"bias.su_pull" = { kind = "nmos", w = 1, l = 1, nf = 1, m = 1 }
"bias.su_sense" = { kind = "nmos", w = 2, l = 1, nf = 1, m = 1 }
"bias.su_weak" = { kind = "pmos", w = 0.15, l = 20, nf = 1, m = 1 }
"bias.cap" = { kind = "mim", w = 20, l = 20, m = 1 }
"por.src" = { kind = "pmos", w = 0.15, l = 120, nf = 1, m = 1 }
"por.cap" = { kind = "mim", w = 50, l = 50, m = 5 }
"por.inv1p" = { kind = "pmos", w = 4, l = 0.13, nf = 1, m = 1 }
"por.inv1n" = { kind = "nmos", w = 2, l = 0.13, nf = 1, m = 1 }
"por.inv2p" = { kind = "pmos", w = 1, l = 0.13, nf = 1, m = 1 }
"por.inv2n" = { kind = "nmos", w = 0.5, l = 0.13, nf = 1, m = 1 }
"ref.rdiv" = { kind = "res_prec", w = 1, l = 233, m = 1 }
"ref.in" = { kind = "nmos", w = 20, l = 8, nf = 40, m = 1 }
"ref.rdeg" = { kind = "res_prec", w = 1, l = 78, m = 1 }
"ref.load" = { kind = "pmos", w = 25, l = 20, nf = 4, m = 1 }
"ref.tail" = { kind = "nmos", w = 4, l = 2, nf = 1, m = 4 }
"ref.pre_p" = { kind = "pmos", w = 10, l = 0.13, nf = 50, m = 1 }
"ref.pre_r" = { kind = "res_prec", w = 4, l = 7.5, m = 1 }
"ref.pre_n" = { kind = "nmos", w = 10, l = 0.13, nf = 20, m = 1 }
"ref.inv.p" = { kind = "pmos", w = 2, l = 0.13, nf = 1, m = 1 }
"ref.inv.n" = { kind = "nmos", w = 1, l = 0.13, nf = 1, m = 1 }
"r1a" = { kind = "res_prec", w = 1, l = 7.47, m = 1 }
"r1b" = { kind = "res_prec", w = 1, l = 7.47, m = 1 }
"r2a" = { kind = "res_prec", w = 1, l = 7.47, m = 1 }
"r2b" = { kind = "res_prec", w = 1, l = 7.47, m = 1 }
"rout" = { kind = "res_prec", w = 1, l = 7.47, m = 1 }
"sw.n" = { kind = "nmos", w = 16, l = 0.13, nf = 2, m = 1 }
"sw.p" = { kind = "pmos", w = 16, l = 0.13, nf = 4, m = 1 }
"inv.p" = { kind = "pmos", w = 1, l = 0.13, nf = 1, m = 1 }
"inv.n" = { kind = "nmos", w = 0.5, l = 0.13, nf = 1, m = 1 }
"ota.in" = { kind = "nmos", w = 20, l = 20, nf = 40, m = 1 }
"ota.tail" = { kind = "nmos", w = 4, l = 2, nf = 1, m = 8 }
"ota.load" = { kind = "pmos", w = 25, l = 10, nf = 8, m = 1 }
"ota.ravg" = { kind = "res_high", w = 1, l = 1500, m = 1 }
"ota.cavg" = { kind = "mim", w = 40, l = 40, m = 1 }
"ota.cs" = { kind = "pmos", w = 25, l = 10, nf = 13, m = 1 }
"ota.sink" = { kind = "nmos", w = 4, l = 8, nf = 1, m = 18 }
"ota.rz" = { kind = "res_prec", w = 1, l = 10, m = 1 }
"ota.cc" = { kind = "mim", w = 60, l = 60, m = 1 }
"cmfb.rsense" = { kind = "res_high", w = 1, l = 2000, m = 1 }
"cmfb.csense" = { kind = "mim", w = 20, l = 20, m = 1 }
"cmfb.in" = { kind = "nmos", w = 20, l = 2, nf = 1, m = 1 }
"cmfb.tail" = { kind = "nmos", w = 4, l = 2, nf = 1, m = 2 }
"cmfb.load" = { kind = "pmos", w = 8, l = 2, nf = 1, m = 1 }
"cmfb.diode" = { kind = "nmos", w = 4, l = 8, nf = 1, m = 3 }
"pre.inn" = { kind = "nmos", w = 10, l = 0.13, nf = 2, m = 1 }
"pre.inp" = { kind = "pmos", w = 10, l = 0.13, nf = 4, m = 1 }
"top.cout" = { kind = "mim", w = 60, l = 60, m = 1 }
"top.cdiff" = { kind = "mim", w = 70, l = 70, m = 6 }

