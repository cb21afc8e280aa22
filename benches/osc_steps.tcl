source [file join [pwd] benches osc_sweep.tcl]

# SWEEP
# Every band of every coarse step at both window ends, for the crossing where the step is needed.
set runs {}
foreach step $steps {
    for {set band 0} {$band < $bands} {incr band} {
        lappend runs [list step${step}_band$band $band $window_ends $step]
    }
}
puts [osc_step_figures $runs {}]
puts "op_retries = $op_retries"
puts "step_retries = $spice_retries"
puts "cpu_s = [format %.1f [spice_cpu]]"
