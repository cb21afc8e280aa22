source [file join [pwd] benches osc_sweep.tcl]

# SWEEP
# Every band of every coarse step at both window ends, for the crossing where the step is needed.
set runs {}
foreach step $steps {
    for {set band 0} {$band < $bands} {incr band} {
        lappend runs [list step${step}_band$band $band $window_ends $step]
    }
}
set step_rows {}
foreach run $runs text [osc_run_bands $runs] {
    set rows [osc_band_rows $text]
    if {[llength $rows] != [llength $window_ends]} {
        error "[lindex $run 0] gave [llength $rows] points, not [llength $window_ends] (see [file join $work [lindex $run 0].log])"
    }
    lappend step_rows {*}[osc_step_rows [lindex $run 3] $rows]
}
set step_points [file join $work step_points.txt]
write_file $step_points "# step band vctrl_v frequency_ghz vco_supply_mw\n[join $step_rows "\n"]\n"
puts [run_python $root -m altone.oscillator --steps $step_points]
puts "op_retries = $op_retries"
puts "step_retries = $spice_retries"
puts "cpu_s = [format %.1f [spice_cpu]]"
