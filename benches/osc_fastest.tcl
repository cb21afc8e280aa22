source [file join [pwd] benches osc_sweep.tcl]

# Band 0 switches in no load, so it holds the highest frequency of the bank at either window end. The
# slow-and-cold crossing is judged on that figure alone and runs this band only.
set rows [osc_band_rows [osc_run_band sweep0 0 $window_ends]]
if {[llength $rows] != [llength $window_ends]} {
    error "band 0 gave [llength $rows] points, not [llength $window_ends] (see [file join $work sweep0.log])"
}
puts "high_ghz = [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 2}]]"
puts "op_retries = $op_retries"
puts "step_retries = $spice_retries"
puts "cpu_s = [format %.1f [spice_cpu]]"
