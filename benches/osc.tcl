source [file join [pwd] benches osc_sweep.tcl]

# SWEEP
set runs {}
for {set band 0} {$band < $bands} {incr band} {
    lappend runs [list sweep$band $band $window_ends]
}
set rows {}
foreach text [osc_run_sized $runs] {
    lappend rows {*}[osc_band_rows $text]
}
if {[llength $rows] != $bands * [llength $window_ends]} {
    error "the sweep gave [llength $rows] points, not [expr {$bands * [llength $window_ends]}] (see the sweep logs in $work)"
}
set points [file join $work points.txt]
write_file $points "# band vctrl_v frequency_ghz vco_supply_mw\n[join $rows "\n"]\n"
set candidates [run_python $root -m altone.oscillator --candidates $points]
if {![regexp -line {^candidate_bands = ([\d ]+)$} $candidates -> candidate_bands]} {
    error "no candidate bands for vmid: $candidates"
}
set runs [lmap band $candidate_bands {list middle$band $band [list $vmid]}]
foreach band $candidate_bands text [osc_run_bands $runs] {
    set mid_rows [osc_band_rows $text]
    if {[llength $mid_rows] != 1} {
        error "band $band gave no point at $vmid V (see [file join $work middle$band.log])"
    }
    lappend rows {*}$mid_rows
}
write_file $points "# band vctrl_v frequency_ghz vco_supply_mw\n[join $rows "\n"]\n"
set figures [run_python $root -m altone.oscillator $points]
puts $figures

# COARSE STEPS
# The other three steps run their end bands only, which hold the range of the step.
set step_rows [osc_step_rows $nominal_step [lsearch -all -inline -not -regexp $rows {^\S+ 0\.275 }]]
set runs {}
foreach step $steps {
    if {$step != $nominal_step} {
        foreach band $end_bands {
            lappend runs [list step${step}_band$band $band $window_ends $step]
        }
    }
}
puts [osc_step_figures $runs $step_rows]
puts "op_retries = $op_retries"

# START-UP AND POWER AT 4.8 GHZ
set band [log_value $figures band_4g8]
if {[catch {log_value $figures vctrl_4g8_v} vctrl]} {
    set vctrl 0.275
}
set result [osc_outcome start [osc_start_lines $band $vctrl] none]
if {![dict get $result ok]} {
    error [dict get $result message]
}
foreach name {started_ghz clk_duty_pct ring_power_mw ringbuf_power_mw unstarted_swing_v} {
    puts "$name = [log_value [dict get $result text] $name]"
}
puts "ring_current_ma = [format %.4g [expr {[log_value [dict get $result text] ring_power_mw] / $vdd}]]"
puts "step_retries = $spice_retries"
puts "cpu_s = [format %.1f [spice_cpu]]"
