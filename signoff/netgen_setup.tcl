# netgen setup used by signoff/lvs.sh: the kit's own setup file, then a tighter W/L tolerance.
# Env: SIGNOFF_KIT_SETUP (kit setup path), SIGNOFF_KIT (sky130|sg13g2), SIGNOFF_TOL (relative, default 1e-5).
# Why tighter: layout and schematic come from one generator and must agree exactly; the kit's 1 % lets a
# device one 5 nm grid step narrower than W = 1 um (0.5 %) match silently.
source $::env(SIGNOFF_KIT_SETUP)
set tol 1e-5
if {[info exists ::env(SIGNOFF_TOL)]} { set tol $::env(SIGNOFF_TOL) }
# device families whose W/L (resistor W/L, MIM W/L, diode W/L or area/perim) set the value; kit-wide metal resistors keep the kit's tolerance
if {$::env(SIGNOFF_KIT) eq "sky130"} {
    set pats {sky130_fd_pr__nfet_* sky130_fd_pr__pfet_* sky130_fd_pr__special_* sky130_fd_pr__res_high_po*
              sky130_fd_pr__res_xhigh_po* sky130_fd_pr__cap_mim_* sky130_fd_pr__diode_*}
} else {
    set pats {sg13_lv_* sg13_hv_* rppd rhigh rsil cap_cmim dantenna dpantenna}
}
foreach side {1 2} {
    foreach dev [cells list -all -circuit$side] {
        foreach p $pats {
            if {[string match $p $dev]} {
                # sg13g2 cap_cmim is compared on derived area/perimeter (w, l deleted), so tighten those too
                property "-circuit$side $dev" tolerance [list w $tol] [list l $tol] [list area $tol] [list perimeter $tol] [list perim $tol]
                puts stdout "signoff: tolerance w,l,area,perimeter,perim = $tol on circuit$side $dev"
                break
            }
        }
    }
}
# lvs.sh checks for this line: proves this file (and so the kit setup) was sourced
puts stdout "signoff: setup sourced"
