source [file join [pwd] benches corner_blocks.tcl]
cd $dir
set pump_codes picked

# BLOCKS AT THE CORNER
measure_presets
print_presets 1

# LOOP RUNS
set transistor_step 50e-12
set settling_step 100e-12
set transistor_cycles 10

# Largest steps of the runs, each list tried in turn where ngspice stops on a tiny time step. The
# detector's edges stop the settling run at 10 ps and above, and the 4.8 GHz nodes the whole loop at
# 3 ps (see the failure note on the loop time step).
set settling_steps {5p 3p 2p}
set pair_steps {2p 1.5p}

# Serializer load and preset codes
set code_up {0 0 0 0}
set code_dn {0 0 0 0}
set divider_word {0 0 0 0 1}
set icp [bits_of $icp_code]

# Flip-flop loads stand as their Liberty input capacitance (TT), because as cells they would double
# the CPU time of every run. On fb: the p register and the Gray counter (five DFFHQNx1 clock pins at
# 0.475 fF and a NAND2xp5 input at 0.496 fF). On clk4: the calibration counter's first clock pin.
set feedback_load "cfb_pins fb vss 2.87f"
set counter_load "cclk4_pin clk4 vss 0.475f"

# Supplies and ties shared by the loop decks, with the calibrated pump code
set common "
$supplies
[tie start 0]
[tie cal 0]
[bits kv {0 0}]
[bits icp $icp]
"

# Controls of the corrector and the divider, and the serializer load
set loop_controls "
[bits code_up $code_up]
[bits code_dn $code_dn]
[tie swap 0]
[bits p $divider_word]

* SERIALIZER LOAD
* Eight DFFHQNx1 clock pins as their Liberty capacitance beside the 10 fF of route
cserial clk_out vss 10f
cserial_pins clk_out vss 3.80f
cw_clk_out clk_out vss {cwire}

* COMPARATOR CLOCK
vcmp cmp_in 0 pulse(0 {vdd} 1n 20p 20p {4/$reference-20p} {8/$reference})
xcmp aux_vss aux_vdd cmp_in cmpclk INVx1_ASAP7_75t_R
cw_cmpclk cmpclk vss {cwire}
"

# FEEDBACK EDGES AT THE LOCK VOLTAGE
# Oscillator, divider and corrector with every load of the transistor runs and vctrl from a source.
# The oscillator has a supply of its own, so that its current and virtual supply can stand for the
# ring in the settling run.
set half [expr {$vdd / 2}]
proc lock_point_deck {vctrl_preset edges_file} {
    global common loop_controls feedback_load counter_load band half
    return "* Altone oscillator at the lock voltage
$common
$loop_controls
$feedback_load
$counter_load
[band_drivers $band]
vctrl vctrl 0 $vctrl_preset
vvco vdd_vco 0 {vdd}
xbias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss bias
[tie hr0 0]
[tie hr1 1]
xvco vctrl vbh start hr0 hr1 b0 b1 b2 b3 clk vdd_vco vss vco
xmmd clk p0 p1 p2 p3 p4 fb clk4 vdd vss mmd
xdcc clk code_up0 code_up1 code_up2 code_up3 code_dn0 code_dn1 code_dn2 code_dn3 cmpclk swap clk_out cmpp cmpn vdd vss dcc
cw_fb fb vss {cwire}
cw_clk clk vss {cwire}
vload_cp ibias_cp 0 0.35
vload_amp ibias_amp 0 0.35
[reference_lines 1n]
[ring_start xvco]
.options method=trap
.tran 1p 9n 0 @MAXSTEP@
.control
run
wrdata $edges_file v(clk) v(fb)
meas tran clk_first when v(clk)=$half rise=4
meas tran clk_last when v(clk)=$half rise=12
meas tran ref_delay trig v(ref_in) val=$half rise=1 targ v(ref) val=$half rise=1
meas tran vco_current avg i(vvco) from=clk_first to=clk_last
meas tran vv_average avg v(xvco.xring.vv) from=clk_first to=clk_last
print ref_delay vco_current vv_average
.endc
.end
"
}

write_file lock_point.sp [lock_point_deck $vlock osc_edges.txt]
set text [lindex [spice_runs [list [file join $dir lock_point.sp] $pair_steps]] 0]
set edges [run_python $root -m altone.loopstart osc_edges.txt $vdd]
set flock [expr {16.0 / [log_value $edges feedback_period_s]}]
set ref_delay [log_value $text ref_delay]
set ring_load [expr {[log_value $text vv_average] / -[log_value $text vco_current]}]

# LOCK PRESET
# The whole oscillator at vlock still misses the target by a few hundredths of a percent, which the
# ten-cycle run would show as drift and the settling run as a frequency step. A Newton step with the
# Kvco of the ring runs gives the preset, and a whole-oscillator run there measures what it still
# misses by. The settling run's oscillator and the transistor run's model take that as a frequency
# offset. Where it leaves more than 0.25 ps a cycle, a secant through the last two points moves the
# preset once more, up to three points in all.
set vlast $vlock
set flast $flock
set vpair [expr {$vlock + ($target - $flock) / $kvco}]
set lock_points 1
while 1 {
    incr lock_points
    write_file lock_point_$lock_points.sp [lock_point_deck $vpair osc_edges_$lock_points.txt]
    spice_runs [list [file join $dir lock_point_$lock_points.sp] $pair_steps]
    set edges [run_python $root -m altone.loopstart osc_edges_$lock_points.txt $vdd]
    set fpair [expr {16.0 / [log_value $edges feedback_period_s]}]
    set first_fb_pair [log_value $edges first_edge_s]
    set preset_drift [expr {16.0 / $fpair - $period}]
    if {abs($preset_drift) <= 0.25e-12 || $lock_points == 3} {
        break
    }
    set vnext [expr {$vpair + ($target - $fpair) * ($vpair - $vlast) / ($fpair - $flast)}]
    set vlast $vpair
    set flast $fpair
    set vpair $vnext
}

# TRANSISTOR DECK
# The whole loop from the lock state, the reference edge leading the first full-count feedback edge
# by the step. The step is taken about rest, the error at which the loop rests, and the measurement
# takes that error off again. ref_delay runs from the middle of the source's edge, so the source
# starts half an edge earlier.
set half_rise 10e-12
proc transistor_deck {step rest cycles waves} {
    global common loop_controls feedback_load counter_load band first_fb_pair ref_delay vpair period half_rise
    set first_ref [expr {$first_fb_pair - $step - $rest - $ref_delay - $half_rise}]
    set stop [expr {$first_ref + ($cycles - 0.5) * $period}]
    return "* Altone transistor loop at a [expr {round($step * 1e12)}] ps step
$common
$loop_controls
$feedback_load
$counter_load
.options klu
[band_drivers $band]
[reference_lines $first_ref]
cw_fb fb vss {cwire}
cw_vctrl vctrl vss {cwire}
[tie hr0 0]
[tie hr1 1]
xtop ref start cal kv0 kv1 b0 b1 b2 b3 hr0 hr1 icp0 icp1 icp2 icp3 p0 p1 p2 p3 p4
+ code_up0 code_up1 code_up2 code_up3 code_dn0 code_dn1 code_dn2 code_dn3 cmpclk swap
+ clk_out cmpp cmpn fb clk4 vctrl vdd vss altone

* PRESET VOLTAGES
* dump is left to the operating point, where the amplifier is at its own balance.
.ic v(xtop.vcp)=$vpair v(xtop.xlpf.zero)=$vpair v(vctrl)=$vpair
[ring_start xtop.xvco]

* DETECTOR STATE
* The operating point can leave a detector flip-flop set while fb is high, which holds the pump on
* until the first reference edge. Clearing both during the operating point starts the run idle.
.ic v(xtop.xpfd.clearb)=0

.options method=trap
.save v(ref) v(fb) v(vctrl) i(vpll) v(xtop.clk)
.tran 1p $stop 0 @MAXSTEP@
.control
run
wrdata $waves v(ref) v(fb) v(vctrl) i(vpll) v(xtop.clk)
.endc
.end
"
}

# SETTLING RUN LENGTH
# As long as the model's response to the step needs to settle within 0.5 ps, and 40 cycles more for
# the lock count.
set model [run_python $root -m altone.loop_response $icp_measured $kvco $rscale $cscale $settling_step 0.5e-12]
set settle [log_value $model settle_s]
set settling_stop [expr {1e-9 + $settle + 40 * $period}]

# WHOLE LOOP TO LOCK
# make lock-corners sets LOOP_LOCK_CYCLES and LOOP_LOCK_STEP, and the bench then runs the whole
# transistor loop from the preset in place of the settling and ten-cycle runs, whose figures CI
# prints. The run lasts as long as the settling run would, and at least the cycles asked for. Its
# step is taken about a zero error, because the loop's rest is the run's own settled error.
if {[info exists ::env(LOOP_LOCK_CYCLES)]} {
    set lock_floor $::env(LOOP_LOCK_CYCLES)
    set lock_step [expr {[info exists ::env(LOOP_LOCK_STEP)] ? $::env(LOOP_LOCK_STEP) : $settling_step}]
    if {![string is integer -strict $lock_floor] || $lock_floor < 16 || ![string is double -strict $lock_step]
            || $lock_step == 0} {
        error "LOOP_LOCK_CYCLES must be a whole number of 16 or more and LOOP_LOCK_STEP a non-zero time in s"
    }
    set lock_cycles [expr {max($lock_floor, int(ceil($settle / $period)) + 40)}]
    write_file lock_run.sp [transistor_deck $lock_step 0 $lock_cycles lock_waves.txt]
    spice_runs [list [file join $dir lock_run.sp] $pair_steps]
    set lock [run_python $root -m altone.lock_response lock_waves.txt $vdd $lock_step $preset_drift \
        $icp_measured $kvco $rscale $cscale lock_record.txt]
    write_file lock.log "$lock\n"

    puts "lock_points = $lock_points"
    puts "vctrl_pair_v = [format %.6f $vpair]"
    puts "preset_drift_ps_per_cycle = [format %.4f [expr {$preset_drift * 1e12}]]"
    puts "model_settle_ns = [format %.1f [expr {$settle * 1e9}]]"
    puts "whole_cycles = $lock_cycles"
    puts "whole_step_ps = [format %.1f [expr {$lock_step * 1e12}]]"
    foreach line [split $lock \n] {
        if {[regexp {^\w+ = \S+$} $line]} {
            puts "whole_$line"
        }
    }
    puts "step_retries = $spice_retries"
    puts "presets_cpu_s = [format %.1f [expr {[spice_cpu ring_*] + [spice_cpu calibration] + [spice_cpu pump_table]}]]"
    puts "lock_point_cpu_s = [format %.1f [spice_cpu lock_point*]]"
    puts "whole_cpu_s = [format %.1f [spice_cpu lock_run]]"
    puts "cpu_s = [format %.1f [spice_cpu]]"
    exit 0
}

# SETTLING RUN
# Transistor bias, detector, pump, amplifier and filter. The oscillator and divider are a phase
# integrator fitted at this corner (the frequency measured at the preset voltage, and Kvco),
# whose feedback edge leaves through the same kit inverters as the reference, 100 ps after the
# reference edge.
# The ring's header loads vctrl and vbh, and a resistor draws the ring's measured current from vv.
write_file settle.sp "* Altone settling run at $corner
$common
.options klu
xbias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss bias
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb cal vmid ibias_cp icp0 icp1 icp2 icp3 vcp dump amp_in vdd vss cp
xamp amp_in dump ibias_amp vdd vss cp_amp
xlpf vcp vctrl vss lpf

[header_load vctrl vbh $ring_load]

* OSCILLATOR AND DIVIDER
* drift holds the oscillator's phase in cycles less that of the target frequency.
bdrift 0 drift i = 1e-9*(([format %.6g [expr {$fpair - $target}]])+([format %.6g $kvco])*(v(vctrl)-[format %.6f $vpair]))
cdrift drift 0 1e-9
bfb fb_src 0 v = {vdd/2}*(1+tanh(58*sin(2*pi*($target*(time-[expr {1e-9 + $half_rise + $settling_step}]) + v(drift))/16)))
xfb1 aux_vss aux_vdd fb_src fb_mid INVx2_ASAP7_75t_R
xfb2 aux_vss aux_vdd fb_mid fb INVx1_ASAP7_75t_R
$feedback_load
[reference_lines 1n]

* WIRES
[wire_loads {fb_mid fb vctrl header_main ibias_cp ibias_amp vbh vmid up upb dn dnb vcp dump amp_in}]

* dump is left to the operating point, where the amplifier is at its own balance.
.ic v(vcp)=$vpair v(xlpf.zero)=$vpair v(vctrl)=$vpair v(drift)=0
.ic v(xpfd.clearb)=0
.options method=trap
.save v(ref) v(fb) v(vctrl)
.tran 1p $settling_stop 0 @MAXSTEP@
.control
run
wrdata settle_waves.txt v(ref) v(fb) v(vctrl)
.endc
.end
"

spice_runs [list [file join $dir settle.sp] $settling_steps]
set plot [file join $dir lock_$corner.png]
set settling [run_python $root -m altone.loopcheck settle_waves.txt $vdd $settling_step $plot \
    "Altone settling run, $corner (transistor detector, pump and filter)"]
set static_error [expr {[log_value $settling phase_error_ps] * 1e-12}]

# TRANSISTOR RUN
write_file step_run.sp [transistor_deck $transistor_step $static_error $transistor_cycles step_waves.txt]
spice_runs [list [file join $dir step_run.sp] $pair_steps]

# FIGURES
set response [run_python $root -m altone.step_response step_waves.txt $vdd $transistor_step $static_error \
    $preset_drift $icp_measured $kvco $rscale $cscale]
write_file figures.log "$settling\n$response\n"

puts "flock_ghz = [format %.5f [expr {$flock / 1e9}]]"
puts "lock_points = $lock_points"
puts "fpair_ghz = [format %.6f [expr {$fpair / 1e9}]]"
puts "preset_drift_ps_per_cycle = [format %.4f [expr {$preset_drift * 1e12}]]"
puts "drift_ps_per_cycle = [format %.4f [expr {abs($preset_drift) * 1e12}]]"
puts "vctrl_pair_v = [format %.6f $vpair]"
puts "model_settle_ns = [format %.1f [expr {$settle * 1e9}]]"
puts "settling_stop_ns = [format %.1f [expr {$settling_stop * 1e9}]]"
puts "ring_points = $ring_runs"
puts "step_retries = $spice_retries"
foreach line [split "$settling\n$response" \n] {
    if {[regexp {^\w+ = \S+$} $line]} {
        puts $line
    }
}
puts "presets_cpu_s = [format %.1f [expr {[spice_cpu ring_*] + [spice_cpu calibration] + [spice_cpu pump_table]}]]"
puts "lock_point_cpu_s = [format %.1f [spice_cpu lock_point*]]"
puts "settling_cpu_s = [format %.1f [spice_cpu settle]]"
puts "transistor_cpu_s = [format %.1f [spice_cpu step_run]]"
puts "cpu_s = [format %.1f [spice_cpu]]"
