source [file join [pwd] benches osc_sweep.tcl]

# Band 0 switches in no load and step 3 (hr = 11) carries the most header current, so together they
# hold the highest frequency of the oscillator at either window end. The slow-and-cold crossing is
# judged on that figure alone and runs this band only.
set top_step [lindex $steps end]
set rows [osc_band_rows [osc_run_band sweep0 0 $window_ends $top_step]]
if {[llength $rows] != [llength $window_ends]} {
    error "band 0 gave [llength $rows] points, not [llength $window_ends] (see [file join $work sweep0.log])"
}
puts "high_steps_ghz = [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 2}]]"
puts "op_retries = $op_retries"
puts "step_retries = $spice_retries"
puts "cpu_s = [format %.1f [spice_cpu]]"
