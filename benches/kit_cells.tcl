# Writes lumped kit cells for decks run by hand: tclsh benches/kit_cells.tcl OUTPUT CELL ...

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh benches/kit_cells.tcl OUTPUT CELL ..."
    exit 1
}
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches runner.tcl]
source [file join $root benches kit.tcl]
kit_cells [lindex $argv 0] [lrange $argv 1 end]
