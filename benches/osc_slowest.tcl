source [file join [pwd] benches osc_sweep.tcl]

# Band 15 switches in every load and step 0 (hr = 00) carries the least header current, so at the
# top of the window together they hold the lowest frequency of the oscillator. The crossings judged
# on that figure alone run this point only.
set bottom_step [lindex $steps 0]
set top_of_window [lindex $window_ends 0]
set rows [osc_band_rows [osc_run_band slowest [expr {$bands - 1}] [list $top_of_window] $bottom_step]]
if {[llength $rows] != 1} {
    error "band [expr {$bands - 1}] gave [llength $rows] points, not 1 (see [file join $work slowest.log])"
}
puts "low_steps_ghz = [lindex $rows 0 2]"
puts "op_retries = $op_retries"
puts "step_retries = $spice_retries"
puts "cpu_s = [format %.1f [spice_cpu]]"
