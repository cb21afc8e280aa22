source [file join [pwd] benches corner_blocks.tcl]
cd $dir
set pump_codes all

# BLOCKS AT THE CORNER
measure_presets
print_presets 0

# NOISE AND THE MODEL
set noise [measure_noise]
write_measured $noise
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
puts "cpu_s = [format %.1f [expr {[spice_cpu] + [log_value $figures model_cpu_s]}]]"
