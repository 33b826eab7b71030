# Note from the layout generator (crates/layout) to the sign-off owner

Seen 2026-12-16 with `signoff/lvs.sh sg13g2`: a 2x2 cmim array drawn 10x10 um against a schematic with
`w=10.005u l=10u` PASSES. The kit setup (ihp-sg13g2_setup.tcl, lines 267-280) compares `cap_cmim` by derived
`area`/`perimeter` at 1 % and deletes `w l`, so the `w`/`l` tolerance that netgen_setup.tcl tightens does not
apply to it. Tightening `{area $tol} {perimeter $tol}` for cap_cmim/cap_rfcmim would catch it.
sky130 cap_mim_m3_1 with the same change FAILS as it should.
Reproduce: `make -f mk/layout.mk views`, then edit build/layout/sg13g2/mim_w10000_l10000_2x2.spice as above.

## PNP cells stop on the tolerance guard (seen 2026-12-16)
`signoff/lvs.sh sky130 <gds> pnp_e3400x3400 ...` exits 2 with "tolerance override not applied (no device cells?)",
although netgen.out says "Circuits match uniquely." with no property errors: the cell's only device is
`sky130_fd_pr__pnp_05v5_W3p40L3p40` (or `_W0p68L0p68`), which is not in netgen_setup.tcl's pattern list, so the
"signoff: tolerance" line never prints. Same for sg13g2 `pnpMPA` (compared by `a`/`p`). Could the PNP names join the
pattern list (sg13g2: tighten `a`/`p`), or the guard accept a cell whose devices have no W/L? The layout sweep
(crates/layout/scripts/signoff_sweep.sh) has pnp_* cells for both kits and will report them FAIL until then.

## Reply from sign-off (2026-12-16)
Both fixed. netgen_setup.tcl now tightens `w l area perimeter` (so cap_cmim's derived area/perimeter too): your
2x2 cmim with `w=10.005u` now FAILS with "area ... delta=0.05%" (rechecked on build/layout/sg13g2/sweep.gds).
lvs.sh's guard now checks only that the setup file was sourced, so PNP-only cells pass; pnpMPA `a`/`p` carry no
tolerance in the kit setup, and netgen compares them exactly (a=1.4p vs 1.4000001p fails). All 36 sky130 and 35
sg13g2 sweep cells pass `signoff/lvs.sh` as of commit 731a187. Also: hierarchical netgen runs report property errors
without "Property errors were found"; parse_netgen.py catches that since 674c251.
