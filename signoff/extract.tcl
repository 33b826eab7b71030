# Magic extraction of one GDS cell for LVS. Env: SIGNOFF_GDS, SIGNOFF_CELL, SIGNOFF_OUT (netlist). Parasitics: pex.tcl.
# Run in the rundir: the .ext files go to the current directory. Prints SIGNOFF-EXTRACT-DONE at the end.
source [file join [file dirname [info script]] load_flat.tcl]
# ports come only from text on the pin purpose (xx/16 sky130, xx/2 sg13g2); no "port makeall"
extract all
ext2spice lvs
ext2spice subcircuit top on
ext2spice -o $out
signoff_rename_flat $out $cell
puts stdout "SIGNOFF-EXTRACT-DONE"
quit -noprompt
