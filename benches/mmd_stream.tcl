set root [pwd]
source [file join $root benches divider_decks.tcl]

set stretch_length 16

# WORDS
# The tones' MASH stretch is played once where both tones give the same one. Each speed point at
# 3, 7 and 9 GHz is a count that holds the change and five more, which give two steady counts each
# of 15 and 16 around one change of word.
set stretches {}
foreach tone {1mhz 20mhz} {
    lappend stretches [divider_figure [divider_python stretch $tone --length $stretch_length] words]
}
set played [lindex $stretches 0]
if {[lindex $stretches 1] ne $played} {
    lappend played {*}[lindex $stretches 1]
}
puts "stretches_played = [expr {[llength $played] / $stretch_length}]"

set counts {{16 4.8} {16 4.8}}
foreach word $played {
    lappend counts [list $word 4.8]
}
set points {3.0 7.0 9.0}
foreach ghz $points words {{16 16 16 15 15 15} {15 15 15 16 16 16} {16 16 16 15 15 15}} {
    foreach word $words {
        lappend counts [list $word $ghz]
    }
}

set planned [divider_plan $counts]
lassign [divider_run stream $planned] log record
set counted [divider_sequence $record $planned $played]

# SPEED AT N = 15 AND 16
# The clock of the calibration counter is checked at 9 GHz, above the fastest band of the
# oscillator at any corner. The 4.8 GHz point is the MASH stretch, which holds both counts.
set changes [lrange [dict get $planned changes] 1 end]
set passed [list 4.8 [expr {[divider_figure $counted miscounts] == 0}]]
set switch_miscounts 0
set clock4 ""
foreach ghz $points from $changes to [lrange $changes 1 end] {
    set options [list --vdd $divider_vdd --start $from]
    if {$to ne ""} {
        lappend options --stop $to
    }
    if {$ghz == 9.0} {
        lappend options --clock4
    }
    if {[catch {divider_python speed $record {*}$options} result]} {
        puts stderr "mmd_stream bench: no count at $ghz GHz, taken as failed: $result"
        set result "ok = 0\nswitch_miscounts = 0"
    }
    foreach line [split $result "\n"] {
        if {[regexp {^(counts|words) } $line]} {
            puts stderr "mmd_stream bench: $ghz GHz $line"
        }
    }
    lappend passed $ghz [divider_figure $result ok]
    incr switch_miscounts [divider_figure $result switch_miscounts]
    if {"--clock4" in $options} {
        set clock4 $result
    }
}
set fmax [divider_figure [divider_python fmax {*}[lmap {ghz ok} $passed {string cat $ghz : $ok}]] fmax_ok_ghz]

# FIGURES
puts "fmax_ok_ghz = $fmax"
puts "speed_switch_miscounts = $switch_miscounts"
divider_report "$counted\n$clock4" $log {ok switch_miscounts transitions_missing steady_missing}
