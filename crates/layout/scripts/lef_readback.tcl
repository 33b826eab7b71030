# Magic LEF read-back. Env LEFLIST: file with "<lef> <cell> <expected pins>" per line.
# Prints LEFREAD-OK/LEFREAD-FAIL per cell; any "LEF read, Line" message from Magic is a failure (the caller greps it).
set f [open $::env(LEFLIST)]
set lines [split [read $f] "\n"]
close $f
foreach line $lines {
    if {[llength $line] != 3} continue
    lassign $line lef cell want
    lef read $lef
    if {[lsearch -exact [cellname list allcells] $cell] < 0} { puts "LEFREAD-FAIL magic $cell: not defined"; continue }
    load $cell
    select top cell
    set n 0
    set p [port first]
    while {$p >= 0 && $n < 1000} { incr n; set p [port $p next] }
    if {$n == $want} { puts "LEFREAD-OK magic $cell ports=$n" } else { puts "LEFREAD-FAIL magic $cell ports=$n want $want" }
}
quit -noprompt
