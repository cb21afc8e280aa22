set root [pwd]
source [file join $root benches pump_decks.tcl]
source [file join $root benches kit.tcl]

set dir [bench_env SIGNOFF_DIR]
set kit [file join $dir kit_cells.sp]
kit_cells $kit {INVx1_ASAP7_75t_R TIEHIx1_ASAP7_75t_R TIELOx1_ASAP7_75t_R}

set figures [pump_checks $dir [bench_env SIGNOFF_HEADER] [bench_env SIGNOFF_NETLIST] $kit]
puts "mismatch_pct = [format %.2f [dict get $figures mismatch_pct]]"
puts "offset_step_mv = [format %.3f [dict get $figures offset_step_mv]]"
puts "step_mv = [format %.2f [dict get $figures step_mv]]"
puts "settle_ns = [format %.1f [dict get $figures settle_ns]]"
set code 0
foreach current [dict get $figures icp_ua] {
    puts "icp_ua_$code = [format %.2f $current]"
    incr code
}
puts "step_retries = $spice_retries"
puts "cpu_s = [format %.1f [spice_cpu]]"
