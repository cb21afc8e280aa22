# Closed loop at one corner in two runs: a settling run and a pair of ten-cycle transistor runs.

set root [pwd]
source [file join $root benches spice.tcl]
source [file join $root benches kit.tcl]

set dir [bench_env SIGNOFF_DIR]
set header [bench_env SIGNOFF_HEADER]
set netlist [bench_env SIGNOFF_NETLIST]
set vdd [bench_env SIGNOFF_VDD]
set corner [bench_env SIGNOFF_CORNER]
set rscale [bench_env SIGNOFF_RSCALE]
set cscale [bench_env SIGNOFF_CSCALE]

set target 4.8e9
set reference 300e6
set period [expr {1.0 / $reference}]
set settling_step 100e-12
set transistor_step 50e-12
set transistor_cycles 10
set shortest_settling 700e-9

# Serializer load and preset codes
set code_up {0 0 0 0}
set code_dn {0 0 0 0}
set icp {1 1 0 0}
set divide {0 0 0 0 1}

set kit [file join $dir kit_cells.sp]
kit_cells $kit {INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R INVx3_ASAP7_75t_R TIEHIx1_ASAP7_75t_R TIELOx1_ASAP7_75t_R}

set levels [join [lmap level {vco mmd dcc altone} {format {.include "%s"} [file join $root blocks $level.sp]}] \n]

# Static controls come from the logic over long routes, so each carries 10 fF. Without it the
# tie cells' outputs stall ngspice's step control when the loop's edges couple into them.
proc tie {name value} {
    set cell [expr {$value ? "TIEHIx1_ASAP7_75t_R" : "TIELOx1_ASAP7_75t_R"}]
    return "xtie_$name aux_vss aux_vdd $name $cell\ncroute_$name $name vss 10f"
}

proc bits {prefix values} {
    set lines {}
    set index 0
    foreach value $values {
        lappend lines [tie $prefix$index $value]
        incr index
    }
    return [join $lines \n]
}

# The band bits carry the channels of the load bank, so they get strong drivers.
proc band_drivers {values} {
    set lines {}
    set index 0
    foreach value $values {
        lappend lines "vband$index band_in$index 0 [expr {$value ? 0 : {{vdd}}}]"
        lappend lines "xband$index aux_vss aux_vdd band_in$index b$index INVx3_ASAP7_75t_R"
        lappend lines "croute_b$index b$index vss 10f"
        incr index
    }
    return [join $lines \n]
}

# Ring start state, as a snapshot of the running ring
proc ring_start {prefix} {
    set lines {}
    foreach {node level} {outp0 0 outn0 0.4 outp1 0.4 outn1 0 outp2 0 outn2 0.4 outp3 0.4 outn3 0} {
        lappend lines "v($prefix.$node)=$level"
    }
    return ".ic [join $lines { }]"
}

# Reference through kit inverters, first edge at the detector near first
proc reference_lines {first} {
    global period
    return "vref ref_in 0 pulse(0 {vdd} $first 20p 20p [expr {$period / 2 - 20e-12}] $period)
xref1 aux_vss aux_vdd ref_in ref_mid INVx2_ASAP7_75t_R
xref2 aux_vss aux_vdd ref_mid ref INVx1_ASAP7_75t_R
cw_ref_mid ref_mid vss {cwire}
cw_ref ref vss {cwire}"
}

# Flip-flop loads stand as their Liberty input capacitance (TT), because as cells they would double
# the CPU time of every run. On fb: the p register and the Gray counter (five DFFHQNx1 clock pins at
# 0.475 fF and a NAND2xp5 input at 0.496 fF). On clk4: the calibration counter's first clock pin.
set feedback_load "cfb_pins fb vss 2.87f"
set counter_load "cclk4_pin clk4 vss 0.475f"

# Supplies, ties and loads shared by the decks
set common "
.include \"$header\"
.include \"$netlist\"
.include \"$kit\"
$levels

* A 1 Gohm shunt on every node lets the flip-flop and detector latches find an operating point at -40 C.
.options rshunt=1e9

vpll vdd 0 {vdd}
vaux aux_vdd 0 {vdd}
vauxs aux_vss 0 0
vss vss 0 0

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
[bits p $divide]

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

# RUNS
# With a largest step of 3 ps or more, ngspice gives up on a tiny time step at a fixed point of some
# transistor runs (see the failure notes on the loop time step). Each deck names its largest step
# as @MAXSTEP@, and a deck that stops is repeated with the next step of its list.
set cpu_seconds [dict create]
set step_retries 0

proc run_decks {runs} {
    global cpu_seconds step_retries
    set templates [dict create]
    set tries [dict create]
    set decks [dict keys $runs]
    foreach {deck steps} $runs {
        dict set templates $deck [read_file $deck]
        dict set tries $deck $steps
    }
    set pending $decks
    set texts [dict create]
    while {[llength $pending]} {
        foreach deck $pending {
            set step [lindex [dict get $tries $deck] 0]
            write_file $deck [string map [list @MAXSTEP@ $step] [dict get $templates $deck]]
        }
        set failed {}
        foreach deck $pending result [run_spice $pending] {
            set name [file tail [file rootname $deck]]
            dict incr cpu_seconds $name 0
            dict set cpu_seconds $name [expr {[dict get $cpu_seconds $name] + [dict get $result cpu]}]
            if {[dict get $result ok]} {
                dict set texts $deck [dict get $result text]
                continue
            }
            dict set tries $deck [lrange [dict get $tries $deck] 1 end]
            if {![string match "*Timestep too small*" [dict get $result text]] || ![llength [dict get $tries $deck]]} {
                error [dict get $result message]
            }
            lappend failed $deck
        }
        incr step_retries [llength $failed]
        set pending $failed
    }
    return [lmap deck $decks {dict get $texts $deck}]
}

proc cpu_total {prefix} {
    global cpu_seconds
    set total 0.0
    dict for {name seconds} $cpu_seconds {
        if {[string match $prefix* $name]} {
            set total [expr {$total + $seconds}]
        }
    }
    return $total
}

# OSCILLATOR POINT
# Oscillator, divider and corrector with their loads and vctrl from a source. The oscillator has a
# supply of its own, so that its current and virtual supply can stand for the ring in the settling run.
proc oscillator_deck {band vctrl stop} {
    global common loop_controls feedback_load counter_load vdd
    set half [expr {$vdd / 2}]
    return "* Altone oscillator point
$common
$loop_controls
$feedback_load
$counter_load
[band_drivers $band]
vctrl vctrl 0 $vctrl
vvco vdd_vco 0 {vdd}
xbias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss bias
xvco vctrl vbh start b0 b1 b2 b3 clk vdd_vco vss vco
xmmd clk p0 p1 p2 p3 p4 fb clk4 vdd vss mmd
xdcc clk code_up0 code_up1 code_up2 code_up3 code_dn0 code_dn1 code_dn2 code_dn3 cmpclk swap clk_out cmpp cmpn vdd vss dcc
cw_fb fb vss {cwire}
cw_clk clk vss {cwire}
vload_cp ibias_cp 0 0.35
vload_amp ibias_amp 0 0.35
[reference_lines 1n]
[ring_start xvco]
.options method=trap
.tran 1p $stop 0 @MAXSTEP@
.control
run
wrdata osc_edges.txt v(clk) v(fb)
meas tran clk_first when v(clk)=$half rise=4
meas tran clk_last when v(clk)=$half rise=12
let frequency_hz = 8/(clk_last-clk_first)
meas tran ref_delay trig v(ref_in) val=$half rise=1 targ v(ref) val=$half rise=1
meas tran vco_current avg i(vvco) from=clk_first to=clk_last
meas tran vv_average avg v(xvco.xring.vv) from=clk_first to=clk_last
print frequency_hz ref_delay vco_current vv_average
.endc
.end
"
}

set oscillator_runs 0
proc oscillator_point {band vctrl {stop 3n}} {
    global dir oscillator_runs
    incr oscillator_runs
    set deck [file join $dir osc_$oscillator_runs.sp]
    write_file $deck [oscillator_deck $band $vctrl $stop]
    return [lindex [run_decks [list $deck {2p 1.5p}]] 0]
}

# Every point of the chosen band is kept for the fit of Kvco.
set band_points {}
proc oscillator_frequency {band vctrl} {
    global band_points
    set frequency [log_value [oscillator_point $band $vctrl] frequency_hz]
    lappend band_points [list $band $vctrl $frequency]
    return $frequency
}

proc band_bits {code} {
    return [list [expr {$code & 1}] [expr {($code >> 1) & 1}] [expr {($code >> 2) & 1}] [expr {($code >> 3) & 1}]]
}

cd $dir

# BAND AT VMID
# Binary search over the band code like the calibration, then the nearer neighbour.
set vmid 0.275
set code 0
set frequencies [dict create]
foreach weight {8 4 2 1} {
    set trial [expr {$code | $weight}]
    set frequency [oscillator_frequency [band_bits $trial] $vmid]
    dict set frequencies $trial $frequency
    if {$frequency > $target} {
        set code $trial
    }
}
if {![dict exists $frequencies $code]} {
    dict set frequencies $code [oscillator_frequency [band_bits $code] $vmid]
}
set neighbour [expr {[dict get $frequencies $code] > $target ? $code + 1 : $code - 1}]
if {$neighbour >= 0 && $neighbour <= 15} {
    if {![dict exists $frequencies $neighbour]} {
        dict set frequencies $neighbour [oscillator_frequency [band_bits $neighbour] $vmid]
    }
    if {abs([dict get $frequencies $neighbour] - $target) < abs([dict get $frequencies $code] - $target)} {
        set code $neighbour
    }
}
set band [band_bits $code]

# LOCK VOLTAGE
# Two secant steps from vmid.
set v0 $vmid
set f0 [dict get $frequencies $code]
set v1 [expr {$f0 > $target ? $vmid + 0.03 : $vmid - 0.03}]
set f1 [oscillator_frequency $band $v1]
foreach round {1 2} {
    set slope [expr {($f1 - $f0) / ($v1 - $v0)}]
    if {$slope >= 0} {
        error "the oscillator's gain is not negative at band $code ($f0 Hz at $v0 V, $f1 Hz at $v1 V)"
    }
    set v2 [expr {$v1 + ($target - $f1) / $slope}]
    if {$v2 < 0.1 || $v2 > 0.5} {
        error "band $code needs vctrl = $v2 V for [expr {$target / 1e9}] GHz, outside the control window"
    }
    set f2 [oscillator_frequency $band $v2]
    lassign [list $v1 $f1 $v2 $f2] v0 f0 v1 f1
}
set vlock $v1

# Kvco is the least-squares slope over the band's points, which span at least 30 mV.
set sums {0 0 0 0 0}
foreach point $band_points {
    lassign $point point_band vctrl frequency
    if {$point_band eq $band} {
        lassign $sums count sum_v sum_f sum_vv sum_vf
        set sums [list [incr count] [expr {$sum_v + $vctrl}] [expr {$sum_f + $frequency}] \
            [expr {$sum_vv + $vctrl * $vctrl}] [expr {$sum_vf + $vctrl * $frequency}]]
    }
}
lassign $sums count sum_v sum_f sum_vv sum_vf
set kvco [expr {($count * $sum_vf - $sum_v * $sum_f) / ($count * $sum_vv - $sum_v * $sum_v)}]

# FEEDBACK EDGES AT THE LOCK VOLTAGE
set text [oscillator_point $band $vlock 9n]
set edges [run_python $root -m altone.loopstart osc_edges.txt $vdd]
set first_fb [log_value $edges first_edge_s]
set flock [expr {16.0 / [log_value $edges feedback_period_s]}]
set ref_delay [log_value $text ref_delay]
set ring_load [expr {[log_value $text vv_average] / -[log_value $text vco_current]}]

# PUMP CURRENT AT THE LOCK VOLTAGE
# The pump output is held at the lock voltage, and UP alone and then DN alone are set through kit inverters.
write_file pump.sp "* Altone pump current at $corner
$common
vup_in up_in 0 {vdd}
vdn_in dn_in 0 {vdd}
xup aux_vss aux_vdd up_in up INVx1_ASAP7_75t_R
xupb aux_vss aux_vdd up upb INVx1_ASAP7_75t_R
xdn aux_vss aux_vdd dn_in dn INVx1_ASAP7_75t_R
xdnb aux_vss aux_vdd dn dnb INVx1_ASAP7_75t_R
xbias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss bias
xcp up upb dn dnb cal vmid ibias_cp icp0 icp1 icp2 icp3 vcp dump amp_in vdd vss cp
xamp amp_in dump ibias_amp vdd vss cp_amp
vhold vcp 0 $vlock
.control
alter vup_in 0
op
let sink = -i(vhold)
print sink
alter vup_in $vdd
alter vdn_in 0
op
let source = i(vhold)
print source
.endc
.end
"
set text [lindex [run_decks [list [file join $dir pump.sp] {none}]] 0]
set sink [log_value $text sink]
set source [log_value $text source]
if {$sink <= 0 || $source <= 0} {
    error "the pump does not sink on UP and source on DN (sink $sink A, source $source A)"
}
set icp_measured [expr {($sink + $source) / 2}]

# SETTLING RUN LENGTH
# As long as the model's response to the step needs to settle within 0.25 ps, and 40 cycles more for
# the count. Settling within 1 ps left too few locked cycles at slow_hot, whose tail decays with
# R1 C1 (184 ns) and stood at 2.4 times the model's (see the failure note on the settling run).
set model [run_python $root -m altone.loop_response $icp_measured $kvco $rscale $cscale $settling_step 0.25e-12]
set settle [log_value $model settle_s]
set settling_stop [expr {1e-9 + max($shortest_settling, $settle + 40 * $period)}]

# SETTLING RUN
# Transistor bias, detector, pump, amplifier and filter. The oscillator and divider are a phase
# integrator fitted at this corner (frequency at the lock voltage and Kvco), whose feedback edge
# leaves through the same kit inverters as the reference, 100 ps after the reference edge.
# The ring's header loads vctrl and vbh, and a resistor draws the ring's measured current from vv.
set half_rise 10e-12
write_file settle.sp "* Altone settling run at $corner
$common
.options klu
xbias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss bias
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb cal vmid ibias_cp icp0 icp1 icp2 icp3 vcp dump amp_in vdd vss cp
xamp amp_in dump ibias_amp vdd vss cp_amp
xlpf vcp vctrl vss lpf

* RING HEADER
nmain_a main vbh vdd vdd pmos_lvt l=20n nfin=600
nmain_b vv vbh main vdd pmos_lvt l=20n nfin=600
nfine vv vctrl vdd vdd pmos_slvt l=20n nfin=20
cvv vv vss {1p*cscale}
rring vv vss [format %.6g $ring_load]

* OSCILLATOR AND DIVIDER
* drift holds the oscillator's phase in cycles less that of the target frequency.
bdrift 0 drift i = 1e-9*([format %.9g [expr {$flock - $target}]] + [format %.6g $kvco]*(v(vctrl)-[format %.6f $vlock]))
cdrift drift 0 1e-9
bfb fb_src 0 v = {vdd/2}*(1+tanh(58*sin(2*pi*($target*(time-[expr {1e-9 + $half_rise + $settling_step}]) + v(drift))/16)))
xfb1 aux_vss aux_vdd fb_src fb_mid INVx2_ASAP7_75t_R
xfb2 aux_vss aux_vdd fb_mid fb INVx1_ASAP7_75t_R
$feedback_load
[reference_lines 1n]

* WIRES
cw_fb_mid fb_mid vss {cwire}
cw_fb fb vss {cwire}
cw_vctrl vctrl vss {cwire}
cw_vv vv vss {cwire}
cw_main main vss {cwire}
cw_ibias_cp ibias_cp vss {cwire}
cw_ibias_amp ibias_amp vss {cwire}
cw_vbh vbh vss {cwire}
cw_vmid vmid vss {cwire}
cw_up up vss {cwire}
cw_upb upb vss {cwire}
cw_dn dn vss {cwire}
cw_dnb dnb vss {cwire}
cw_vcp vcp vss {cwire}
cw_dump dump vss {cwire}
cw_amp_in amp_in vss {cwire}

.ic v(vcp)=$vlock v(xlpf.zero)=$vlock v(vctrl)=$vlock v(dump)=$vlock v(drift)=0
.options method=trap
.save v(ref) v(fb) v(vctrl)
.tran 1p $settling_stop 0 @MAXSTEP@
.control
run
wrdata settle_waves.txt v(ref) v(fb) v(vctrl)
.endc
.end
"

# TRANSISTOR RUNS
# The whole loop from the same lock state twice, the reference edge leading and then trailing the
# first full-count feedback edge by the step.
proc transistor_deck {step} {
    global common loop_controls feedback_load counter_load band first_fb ref_delay vlock period transistor_cycles
    set first_ref [expr {$first_fb - $step - $ref_delay}]
    set stop [expr {$first_ref + ($transistor_cycles - 0.5) * $period}]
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
xtop ref start cal kv0 kv1 b0 b1 b2 b3 icp0 icp1 icp2 icp3 p0 p1 p2 p3 p4
+ code_up0 code_up1 code_up2 code_up3 code_dn0 code_dn1 code_dn2 code_dn3 cmpclk swap
+ clk_out cmpp cmpn fb clk4 vctrl vdd vss altone

* PRESET VOLTAGES
.ic v(xtop.vcp)=$vlock v(xtop.xlpf.zero)=$vlock v(vctrl)=$vlock v(xtop.dump)=$vlock
[ring_start xtop.xvco]

.options method=trap
.save v(ref) v(fb) v(vctrl) i(vpll) v(xtop.clk)
.tran 1p $stop 0 @MAXSTEP@
.control
run
wrdata [expr {$step > 0 ? "lead" : "trail"}]_waves.txt v(ref) v(fb) v(vctrl) i(vpll) v(xtop.clk)
.endc
.end
"
}
write_file lead.sp [transistor_deck $transistor_step]
write_file trail.sp [transistor_deck [expr {-$transistor_step}]]

# The three runs go side by side. The settling run starts at a 5 ps step, because every detector
# edge stops it at 10 ps and above.
run_decks [list [file join $dir settle.sp] {5p 3p 2p} [file join $dir lead.sp] {2p 1.5p} [file join $dir trail.sp] {2p 1.5p}]

# FIGURES
set plot [file join $dir lock_$corner.png]
set settling [run_python $root -m altone.loopcheck settle_waves.txt $vdd $settling_step $plot \
    "Altone settling run, $corner (transistor detector, pump and filter)"]
set pair [run_python $root -m altone.steppair lead_waves.txt trail_waves.txt $vdd $transistor_step \
    $icp_measured $kvco $rscale $cscale]
write_file figures.log "$settling\n$pair\n"

puts "band = $code"
puts "vctrl_lock_v = [format %.4f $vlock]"
puts "kvco_ghz_per_v = [format %.3f [expr {$kvco / 1e9}]]"
puts "flock_ghz = [format %.5f [expr {$flock / 1e9}]]"
puts "icp_sink_ua = [format %.2f [expr {$sink * 1e6}]]"
puts "icp_source_ua = [format %.2f [expr {$source * 1e6}]]"
puts "model_settle_ns = [format %.1f [expr {$settle * 1e9}]]"
puts "settling_stop_ns = [format %.1f [expr {$settling_stop * 1e9}]]"
puts "oscillator_runs = $oscillator_runs"
puts "step_retries = $step_retries"
foreach line [split "$settling\n$pair" \n] {
    if {[regexp {^\w+ = \S+$} $line]} {
        puts $line
    }
}
puts "presets_cpu_s = [format %.1f [expr {[cpu_total osc_] + [cpu_total pump]}]]"
puts "settling_cpu_s = [format %.1f [cpu_total settle]]"
puts "transistor_cpu_s = [format %.1f [expr {[cpu_total lead] + [cpu_total trail]}]]"
puts "cpu_s = [format %.1f [cpu_total {}]]"
