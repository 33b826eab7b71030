# Magic full DRC of one cell of a GDS. Env: SIGNOFF_GDS, SIGNOFF_CELL, SIGNOFF_REPORT.
# Writes "<rule>\t<count>" lines then "TOTAL\t<n>" and "DONE" to the report; a missing DONE means a crash.
set gds $::env(SIGNOFF_GDS)
set cell $::env(SIGNOFF_CELL)
set rep $::env(SIGNOFF_REPORT)
gds read $gds
# load of an unknown name would silently create an empty (clean) cell
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts stderr "SIGNOFF-ERROR: cell $cell not found in $gds"
    quit -noprompt
}
load $cell
# flat: a block's wires over its subcells make Magic's hierarchical interaction checks take many minutes
flatten -dotoplabels ${cell}__flat
load ${cell}__flat
select top cell
# error regions lie outside shape edges, so grow the box before listing
box grow c 2um
drc style drc(full)
drc euclidean on
drc check
drc catchup
set counts [dict create]
set total 0
foreach {why boxes} [drc listall why] {
    set n [llength $boxes]
    dict incr counts $why $n
    incr total $n
}
# cross-check against Magic's own counter (covers errors outside the box)
set mtotal [drc list count total]
set f [open $rep w]
dict for {why n} $counts { puts $f "$why\t$n" }
puts $f "TOTAL\t$total"
puts $f "MAGIC_COUNT\t$mtotal"
puts $f "DONE"
close $f
quit -noprompt
