source [file join [pwd] benches corner_blocks.tcl]
source [file join $root benches pump_decks.tcl]
cd $dir
set pump_codes all
set mismatch_seeds {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}

# BLOCKS AT THE CORNER
measure_presets
print_presets 0

# PUMP CURRENT OVER MISMATCH SEEDS
# The bias and the pump at the picked code, at DC, with the threshold draws of each seed
set seed_run [pump_seed_currents [file join $dir seeds] $header $netlist $kit $icp_code $mismatch_seeds]
set icp_seeds [lmap current [dict get $seed_run icp_ua] {expr {$current * 1e-6}}]

# NOISE AND THE MODEL
set noise [measure_noise]
write_measured $noise $icp_seeds
puts [run_python $root -m altone.model_parameters measured.txt params.json]
set plot [file join $dir phase_noise_$corner.png]
set figures [run_python $root -m altone.model params.json --plot $plot]
foreach line [split $figures \n] {
    if {[regexp {^\w+ = \S+} $line]} {
        puts $line
    }
}
puts "ring_points = $ring_runs"
puts "step_retries = $spice_retries"
puts "presets_cpu_s = [format %.1f [expr {[spice_cpu ring_*] + [spice_cpu calibration] + [spice_cpu pump_table]}]]"
puts "noise_cpu_s = [format %.1f [expr {[spice_cpu kicks] + [spice_cpu reset_pulse] + [spice_cpu *_noise]}]]"
# The seed run's draws run in Python, so its CPU counts every child in place of its decks.
set seed_decks_cpu [expr {[spice_cpu bias_seed*] + [spice_cpu bias_nominal]}]
puts "cpu_s = [format %.1f [expr {[spice_cpu] - $seed_decks_cpu + [dict get $seed_run cpu_s] + [log_value $figures model_cpu_s]}]]"
