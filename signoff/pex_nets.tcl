# netgen: compare the extracted devices with the schematic and print the net correspondence.
# Env: PEX_LAYOUT, PEX_SCHEMATIC, PEX_CELL, PEX_SETUP, PEX_REPORT. netgen prints "Net class ... matching group"
# blocks of one layout and one schematic name; pex.sh turns them into <out>.nets.
lvs "$::env(PEX_LAYOUT) $::env(PEX_CELL)" "$::env(PEX_SCHEMATIC) $::env(PEX_CELL)" $::env(PEX_SETUP) $::env(PEX_REPORT)
puts "PEX-NETS-BEGIN"
print nodes legal
puts "PEX-NETS-END"
