set root [pwd]
source [file join $root benches pump_decks.tcl]
source [file join $root benches kit.tcl]

set dir [bench_env SIGNOFF_DIR]
set header [bench_env SIGNOFF_HEADER]
set netlist [bench_env SIGNOFF_NETLIST]
set kit [file join $dir kit_cells.sp]
kit_cells $kit {INVx1_ASAP7_75t_R TIEHIx1_ASAP7_75t_R TIELOx1_ASAP7_75t_R}

# SEEDS
set seeds {}
for {set seed 1} {$seed <= 20} {incr seed} {
    lappend seeds $seed
}
set currents [pump_seed_currents $dir $header $netlist $kit 3 $seeds]
foreach name {icp header} {
    set values [dict get $currents ${name}_ua]
    set spread [run_python $root -m altone.current_spread spread {*}$values]
    puts "${name}_mean_ua = [format %.2f [log_value $spread mean]]"
    puts "${name}_sigma_pct = [format %.2f [log_value $spread sigma_pct]]"
    puts "${name}_low_ua = [format %.2f [log_value $spread low]]"
    puts "${name}_high_ua = [format %.2f [log_value $spread high]]"
    puts "${name}_lowest_seed = [lindex $seeds [log_value $spread lowest]]"
    puts "${name}_highest_seed = [lindex $seeds [log_value $spread highest]]"
}

# CODES AND CALIBRATION
set figures [pump_checks $dir $header $netlist $kit]
puts "mismatch_pct = [format %.2f [dict get $figures mismatch_pct]]"
puts "step_error_pct = [format %.2f [dict get $figures step_error_pct]]"
puts "offset_step_mv = [format %.3f [dict get $figures offset_step_mv]]"
puts "step_mv = [format %.2f [dict get $figures step_mv]]"
puts "settle_ns = [format %.1f [dict get $figures settle_ns]]"
set code 0
foreach current [dict get $figures icp_ua] {
    puts "icp_ua_$code = [format %.2f $current]"
    incr code
}

# REFERENCE AND START-UP
set reference [pump_reference $dir $header $netlist $kit [file join $dir bias_nominal.log]]
puts "icp_r1_vdd = [format %.4f [dict get $reference icp_r1_vdd]]"
puts "icp_r1_vdd_error_pct = [format %.2f [dict get $reference icp_r1_vdd_error_pct]]"
puts "not_started = [dict get $reference not_started]"
puts "bias_uw = [format %.1f [dict get $reference bias_uw]]"
puts "pump_uw = [format %.1f [dict get $reference pump_uw]]"

puts "step_retries = $spice_retries"
puts "cpu_s = [format %.1f [expr {[spice_cpu] + [dict get $currents cpu_s] - [spice_cpu bias_seed*] - [spice_cpu bias_nominal]}]]"
