# Magic antenna check (the sky130 kit's antenna tool) of one cell of a GDS. Env: SIGNOFF_GDS, SIGNOFF_CELL,
# SIGNOFF_OUT (report). The rules are the sky130A.tech extract section's `antenna` lines (sidewall ratios per metal,
# with the connected diffusion's area raising the limit); neither drc(full) nor the KLayout deck holds them.
# Writes one "ANT<tab><n><tab><box um>" line per marker antennacheck adds (Magic prints each one's text, "Antenna error
# at plane metalN", to the log), then "TOTAL<tab><n>" and "DONE"; no DONE = a crash. Feedback that extraction left
# before antennacheck ran (e.g. "Could not determine device boundary") is not an antenna marker and is not counted.
source [file join [file dirname [info script]] .. load_flat.tcl]
# connectivity and areas are all antennacheck reads: no parasitic capacitance (the slow part of a flat extraction)
extract no all
extract all
set n0 [feedback count]
antennacheck
set n1 [feedback count]
set f [open $out w]
units microns
for {set i [expr {$n0 + 1}]} {$i <= $n1} {incr i} {
    feedback find $i
    puts $f "ANT\t$i\t[box values]"
}
puts $f "TOTAL\t[expr {$n1 - $n0}]"
puts $f "DONE"
close $f
quit -noprompt
