# Shared by the extraction scripts: read SIGNOFF_GDS, load SIGNOFF_CELL and make a flat copy `<cell>__flat` of it,
# selected. Flat: a block's wires lie over its subcells, and Magic's hierarchical extraction of that overlap takes many
# minutes, invents ports on the subcells and gives small negative top-level capacitances; the comparison is flat
# anyway (netgen flattens the schematic's own subcircuits). Sets `gds`, `cell` and `out` (SIGNOFF_OUT).
set gds $::env(SIGNOFF_GDS)
set cell $::env(SIGNOFF_CELL)
set out $::env(SIGNOFF_OUT)
gds read $gds
# load of an unknown name would silently create an empty cell
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts stderr "SIGNOFF-ERROR: cell $cell not found in $gds"
    quit -noprompt
}
load $cell -dereference
flatten -dotoplabels ${cell}__flat
load ${cell}__flat
select top cell

# The flat copy's name back to the cell's in a written netlist.
proc signoff_rename_flat {path cell} {
    set f [open $path r]; set text [read $f]; close $f
    set f [open $path w]; puts -nonewline $f [string map [list "${cell}__flat" $cell] $text]; close $f
}
