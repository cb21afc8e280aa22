# Block measurements at one corner, shared by the model and loop benches.

set root [pwd]
source [file join $root benches runner.tcl]
source [file join $root benches kit.tcl]
source [file join $root benches ring_header.tcl]
source [file join $root benches gain_calibration.tcl]

set dir [bench_env SIGNOFF_DIR]
set header [bench_env SIGNOFF_HEADER]
set netlist [bench_env SIGNOFF_NETLIST]
set vdd [bench_env SIGNOFF_VDD]
set corner [bench_env SIGNOFF_CORNER]
set temp [bench_env SIGNOFF_TEMP]
set rscale [bench_env SIGNOFF_RSCALE]
set cscale [bench_env SIGNOFF_CSCALE]

set target 4.8e9
set reference 300e6
set period [expr {1.0 / $reference}]
set divide 16
# vmid follows the supply as the bias string's middle tap sets it, and the logic searches the bands there.
set vmid [format %.5f [expr {0.275 * $vdd / 0.7}]]

# Gain calibration, as the logic runs it
set cal_step 0.12
set design_icp 30e-6
set design_kvco -2.0e9
set design_r1 8.5e3

set kit [file join $dir kit_cells.sp]
kit_cells $kit {INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R INVx3_ASAP7_75t_R TIEHIx1_ASAP7_75t_R TIELOx1_ASAP7_75t_R}

set levels [join [lmap level {vco mmd dcc altone} {format {.include "%s"} [file join $root blocks $level.sp]}] \n]

set supplies "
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
"

# CONTROLS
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

# Controls that a DC deck steps with alter, each from a source through a kit inverter
proc switched {name value} {
    global vdd
    return "v${name}_in ${name}_in 0 [expr {$value ? 0 : $vdd}]\nx${name} aux_vss aux_vdd ${name}_in $name INVx1_ASAP7_75t_R"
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

proc bits_of {code} {
    return [list [expr {$code & 1}] [expr {($code >> 1) & 1}] [expr {($code >> 2) & 1}] [expr {($code >> 3) & 1}]]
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
proc clock_lines {name first} {
    global period
    return "v$name ${name}_in 0 pulse(0 {vdd} $first 20p 20p [expr {$period / 2 - 20e-12}] $period)
x${name}1 aux_vss aux_vdd ${name}_in ${name}_mid INVx2_ASAP7_75t_R
x${name}2 aux_vss aux_vdd ${name}_mid $name INVx1_ASAP7_75t_R
cw_${name}_mid ${name}_mid vss {cwire}
cw_$name $name vss {cwire}"
}

proc reference_lines {first} {
    return [clock_lines ref $first]
}

# NETLIST VALUES
set netlist_text [read_file $netlist]

proc passive_value {cell device} {
    global netlist_text rscale cscale
    return [netlist_passive $netlist_text $cell $device $rscale $cscale]
}

proc header_load {vctrl_node vbh_node ring_load} {
    global netlist_text
    return [ring_header_load $netlist_text ring $vctrl_node $vbh_node [format %.6g $ring_load]]
}

# RUNS
# With a largest step of 3 ps or more, ngspice gives up on a tiny time step at a fixed point of some
# transistor runs (see the failure notes on the loop time step), so each deck comes with a list of
# steps for the runner.

# SOURCE STEPPING
# The bias and pump decks below find their operating point by source stepping alone (the runner's
# source_stepping line), which costs a fifth to a third of the dynamic gmin stepping. At slow_hot
# the two settle vbh 60 uV apart, both within ngspice's tolerance, and 60 uV on vbh moves the ring by
# 1.6e-4, so the ring points, the kick run and the calibration keep gmin stepping.

# RING POINT
# Bias and oscillator (ring, load bank, buffer) with vctrl from a source. The ring has a supply of
# its own, so that its current and virtual supply can stand for it in other decks. With vbh given,
# a source holds the header gate and the bias drives a dummy node.
proc ring_point_deck {band vctrl {vbh ""} {stop 3n}} {
    global supplies vdd ring_point_edges
    lassign $ring_point_edges first last
    set half [expr {$vdd / 2}]
    set bias_vbh [expr {$vbh eq "" ? "vbh" : "vbh_bias"}]
    set hold [expr {$vbh eq "" ? "" : "vvbh vbh 0 $vbh"}]
    return "* Altone ring point
$supplies
[tie start 0]
[bits kv {0 0}]
[band_drivers $band]
vctrl vctrl 0 $vctrl
$hold
vvco vdd_vco 0 {vdd}
xbias ibias_cp ibias_amp $bias_vbh vmid start kv0 kv1 vdd vss bias
[tie hr0 0]
[tie hr1 1]
xvco vctrl vbh start hr0 hr1 b0 b1 b2 b3 clk vdd_vco vss vco
vload_cp ibias_cp 0 0.35
vload_amp ibias_amp 0 0.35
cw_clk clk vss {cwire}

* The divider and corrector inputs load clk. As transistors they cost 3.5 times the CPU time of
* this deck and move the frequency by less than 0.001 %, so 1 fF stands in for them.
cclk_load clk vss 1f

[ring_start xvco]
.options method=trap
.tran 1p $stop 0 @MAXSTEP@
.control
run
meas tran clk_first when v(clk)=$half rise=$first
meas tran clk_last when v(clk)=$half rise=$last
let frequency_hz = [expr {$last - $first}]/(clk_last-clk_first)
meas tran vco_current avg i(vvco) from=clk_first to=clk_last
meas tran vv_average avg v(xvco.xring.vv) from=clk_first to=clk_last
print frequency_hz vco_current vv_average
.endc
.end
"
}

# Several ring points side by side, each a dict of band, vctrl, frequency, current and vv.
# The twelfth rising edge of clk comes 11.39 to 11.46 periods after the start at every corner, and
# the run up to it does not depend on where the run stops. Points expected near a known frequency
# (within 5%) therefore stop 12 periods of 95% of it after the start, and a point whose twelfth edge
# does not come by then runs again for the full 3 ns. A bench that needs less precision measures
# between earlier edges (ring_point_edges) and stops in proportion.
set ring_runs 0
set band_points {}
set ring_point_edges {4 12}
proc ring_points {points {near ""}} {
    global dir ring_runs band_points ring_point_edges
    set last [lindex $ring_point_edges 1]
    set longest [expr {3e-9 * $last / 12}]
    set full [expr {$last == 12 ? "3n" : [format %.4e $longest]}]
    set stop [expr {$near eq "" ? $full : [format %.4e [expr {min($longest, $last / (0.95 * $near))}]]}]
    set runs {}
    foreach point $points {
        incr ring_runs
        lassign $point band vctrl vbh
        set deck [file join $dir ring_$ring_runs.sp]
        write_file $deck [ring_point_deck $band $vctrl $vbh $stop]
        lappend runs $deck {2p 1.5p}
    }
    set texts {}
    set again {}
    foreach point $points {deck steps} $runs result [spice_outcomes $runs] {
        if {[dict get $result ok] && [regexp -line {^frequency_hz\s*=} [dict get $result text]]} {
            lappend texts [dict get $result text]
            continue
        }
        if {$stop eq $full} {
            error [dict get $result message]
        }
        lassign $point band vctrl vbh
        spice_say "[file tail $deck] stopped before its edge $last at $stop s, run again for $full s"
        write_file $deck [ring_point_deck $band $vctrl $vbh $full]
        lappend texts ""
        lappend again [llength $texts] $deck
    }
    foreach {index deck} $again {
        lset texts [expr {$index - 1}] [lindex [spice_runs [list $deck {2p 1.5p}]] 0]
    }
    set results {}
    foreach point $points text $texts {
        lassign $point band vctrl vbh
        set result [dict create band $band vctrl $vctrl frequency [log_value $text frequency_hz] \
            current [expr {-[log_value $text vco_current]}] vv [log_value $text vv_average]]
        if {$vbh eq ""} {
            lappend band_points $result
        }
        lappend results $result
    }
    return $results
}

proc ring_frequency {band vctrl {near ""}} {
    return [dict get [lindex [ring_points [list [list $band $vctrl]] $near] 0] frequency]
}

# BAND AT VMID
# Binary search over the band code like the logic, then the nearer neighbour.
proc band_search {} {
    global target vmid
    set code 0
    set frequencies [dict create]
    foreach weight {8 4 2 1} {
        set trial [expr {$code | $weight}]
        set frequency [ring_frequency [bits_of $trial] $vmid]
        dict set frequencies $trial $frequency
        if {$frequency > $target} {
            set code $trial
        }
    }
    if {![dict exists $frequencies $code]} {
        dict set frequencies $code [ring_frequency [bits_of $code] $vmid]
    }
    set neighbour [expr {[dict get $frequencies $code] > $target ? $code + 1 : $code - 1}]
    if {$neighbour >= 0 && $neighbour <= 15} {
        if {![dict exists $frequencies $neighbour]} {
            dict set frequencies $neighbour [ring_frequency [bits_of $neighbour] $vmid]
        }
        if {abs([dict get $frequencies $neighbour] - $target) < abs([dict get $frequencies $code] - $target)} {
            set code $neighbour
        }
    }
    return $code
}

# CALIBRATION LEVELS
proc calibration_deck {ring_load} {
    global supplies corner
    return [calibration_levels_deck "Altone calibration levels at $corner" $supplies switched \
        [header_load vctrl vbh $ring_load]]
}

# PUMP CURRENTS AT THE LOCK VOLTAGE
# The pump output is held at the lock voltage. Each code is set in turn, with UP alone and then DN alone.
# Every operating point needs gmin stepping or source stepping, so the loop bench, which needs the
# picked code alone, measures only that one with gmin stepping as before, and the model bench measures
# all 16 with source stepping.
proc pump_table_deck {vlock codes} {
    global supplies corner vdd source_stepping
    set control {}
    foreach code $codes {
        foreach bit [bits_of $code] index {0 1 2 3} {
            lappend control "alter vicp${index}_in [expr {$bit ? 0 : $vdd}]"
        }
        lappend control "alter vup_in 0" "alter vdn_in $vdd" op "let sink_$code = -i(vhold)" "print sink_$code"
        lappend control "alter vup_in $vdd" "alter vdn_in 0" op "let source_$code = i(vhold)" "print source_$code"
    }
    set stepping [expr {[llength $codes] > 1 ? "$source_stepping\n" : ""}]
    return "* Altone pump currents at $corner
$supplies
$stepping[tie start 0]
[tie cal 0]
[bits kv {0 0}]
[switched icp0 0]
[switched icp1 0]
[switched icp2 0]
[switched icp3 0]
[switched up 0]
[switched dn 0]
xupb aux_vss aux_vdd up upb INVx1_ASAP7_75t_R
xdnb aux_vss aux_vdd dn dnb INVx1_ASAP7_75t_R
xbias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss bias
xcp up upb dn dnb cal vmid ibias_cp icp0 icp1 icp2 icp3 vcp dump amp_in vdd vss cp
xamp amp_in dump ibias_amp vdd vss cp_amp
vhold vcp 0 $vlock
.control
[join $control \n]
.endc
.end
"
}

proc pump_table {vlock codes} {
    global dir
    set deck [file join $dir pump_table.sp]
    write_file $deck [pump_table_deck $vlock $codes]
    set text [lindex [spice_runs_stepped [list $deck none]] 0]
    set table {}
    for {set code 0} {$code < 16} {incr code} {
        if {$code ni $codes} {
            lappend table {}
            continue
        }
        set sink [log_value $text sink_$code]
        set source [log_value $text source_$code]
        if {$sink <= 0 || $source <= 0} {
            error "code $code: the pump does not sink on UP and source on DN (sink $sink A, source $source A)"
        }
        lappend table [list $sink $source]
    }
    return $table
}

proc point_at {band vctrl} {
    global band_points
    foreach point $band_points {
        if {[dict get $point band] eq $band && [dict get $point vctrl] == $vctrl} {
            return $point
        }
    }
    error "no ring point at band $band and vctrl $vctrl"
}

# PRESETS
# Band, gain calibration, lock voltage, Kvco and pump currents at this corner
proc measure_presets {} {
    global dir target vmid band code vlock kvco ring_load vbh_op cal icp_code cal_fail icp_table \
        sink source icp_measured band_points reference divide
    set code [band_search]
    set band [bits_of $code]
    set vmid_point [point_at $band $vmid]
    set ring_load [expr {[dict get $vmid_point vv] / [dict get $vmid_point current]}]

    # held levels of the calibration
    set deck [file join $dir calibration.sp]
    write_file $deck [calibration_deck $ring_load]
    set text [lindex [spice_runs [list $deck none]] 0]
    set cal [calibration_levels $text]
    set vbh_op [dict get $cal vbh_op]

    # counts of clk4 at the three levels, then the code
    lassign [ring_points [list [list $band [dict get $cal vctrl_kv01]] [list $band [dict get $cal vctrl_kv00]] \
        [list $band [dict get $cal vctrl_kv10]]] [dict get $vmid_point frequency]] up middle down
    dict set cal count_kv01 [clk4_count [dict get $up frequency] $reference]
    dict set cal count_kv00 [clk4_count [dict get $middle frequency] $reference]
    dict set cal count_kv10 [clk4_count [dict get $down frequency] $reference]
    dict set cal difference [expr {[dict get $cal count_kv10] - [dict get $cal count_kv01]}]
    lassign [calibration_code $::root [dict get $cal count_kv10] [dict get $cal count_kv00] [dict get $cal count_kv01] \
        $divide] icp_code cal_fail slope
    dict set cal slope $slope

    # lock voltage, two secant steps from the calibration levels
    lassign [list [dict get $up vctrl] [dict get $up frequency] [dict get $down vctrl] [dict get $down frequency]] v0 f0 v1 f1
    foreach round {1 2} {
        set slope [expr {($f1 - $f0) / ($v1 - $v0)}]
        if {$slope >= 0} {
            error "the oscillator's gain is not negative at band $code ($f0 Hz at $v0 V, $f1 Hz at $v1 V)"
        }
        set v2 [expr {$v1 + ($target - $f1) / $slope}]
        if {$v2 < 0.1 || $v2 > 0.5} {
            error "band $code needs vctrl = $v2 V for [expr {$target / 1e9}] GHz, outside the control window"
        }
        set f2 [ring_frequency $band $v2 $target]
        lassign [list $v1 $f1 $v2 $f2] v0 f0 v1 f1
    }
    set vlock $v1

    # Kvco is the slope at the lock voltage of a parabola through the band's points, which span the
    # 120 mV of the calibration.
    set curve {}
    foreach point $band_points {
        if {[dict get $point band] eq $band} {
            lappend curve [dict get $point vctrl] [dict get $point frequency]
        }
    }
    set kvco [log_value [run_python $::root -m altone.gain_fit $vlock {*}$curve] kvco_hz_per_v]

    set codes [expr {$::pump_codes eq "all" ? [lsearch -all [lrepeat 16 x] x] : [list $icp_code]}]
    set icp_table [pump_table $vlock $codes]
    lassign [lindex $icp_table $icp_code] sink source
    set icp_measured [expr {($sink + $source) / 2}]
}

# The model prints the calibration's own figures, so the model bench leaves them out here.
proc print_presets {with_calibration} {
    global code vlock kvco cal icp_code cal_fail sink source icp_measured divide reference cal_window cal_step \
        design_icp design_kvco design_r1
    puts "band = $code"
    puts "vctrl_lock_v = [format %.4f $vlock]"
    puts "kvco_ghz_per_v = [format %.3f [expr {$kvco / 1e9}]]"
    puts "cal_vctrl_kv01_v = [format %.4f [dict get $cal vctrl_kv01]]"
    puts "cal_vctrl_kv10_v = [format %.4f [dict get $cal vctrl_kv10]]"
    puts "cal_step_mv = [format %.2f [expr {1e3 * ([dict get $cal vctrl_kv01] - [dict get $cal vctrl_kv10])}]]"
    set computed "(computed from simulated ring frequencies as floor(f/4 x 512 / f_ref), not counted)"
    foreach name {kv10 kv00 kv01} {
        puts "cal_count_$name = [dict get $cal count_$name]  $computed"
    }
    puts "icp_sink_ua = [format %.2f [expr {$sink * 1e6}]]"
    puts "icp_source_ua = [format %.2f [expr {$source * 1e6}]]"
    if {!$with_calibration} {
        return
    }
    set kvco_over_n [expr {-[dict get $cal slope] * 4 * $reference / ($cal_window * $cal_step * $divide)}]
    set r1 [passive_value lpf r1]
    set gain_ratio [expr {$icp_measured * $r1 * abs($kvco) / $divide / ($design_icp * $design_r1 * abs($design_kvco) / 16)}]
    puts "cal_difference = [dict get $cal difference]  $computed"
    puts "cal_slope_counts = [dict get $cal slope]"
    puts "cal_fail = $cal_fail"
    puts "kvco_over_n_hz_per_v = [format %.4g $kvco_over_n]"
    puts "icp_code = $icp_code"
    puts "icp_ua = [format %.2f [expr {$icp_measured * 1e6}]]"
    puts "loop_gain_ratio = [format %.3f $gain_ratio]"
}

# IMPULSE SENSITIVITY
# One transient of the ring at the lock band and voltage with short charge kicks at spread phases.
# A kick on a ring node needs one cycle to settle and a kick on vv two, because vv recovers through
# its own pole, so the kicks on vv are spaced a cycle wider. A spare cycle between the two sets keeps
# the last kick on a node, late in its cycle, clear of the first on vv.
set kick_charge 2e-15
set kick_width 4e-12
set kick_plan {outp0 24 3 1 vv 20 4 2}
set kick_start 1.5e-9

proc kick_deck {band vctrl kicks} {
    global supplies kick_width
    set sources {}
    set names [dict create outp0 xvco.outp0 vv xvco.xring.vv]
    foreach node [lsort -unique [lmap kick $kicks {lindex $kick 0}]] {
        set points {0 0}
        foreach kick $kicks {
            lassign $kick kick_node time charge
            if {$kick_node eq $node} {
                lappend points [format %.6e $time] 0 [format %.6e [expr {$time + $kick_width / 2}]] \
                    [format %.6e [expr {2 * $charge / $kick_width}]] [format %.6e [expr {$time + $kick_width}]] 0
            }
        }
        lappend sources "ikick_$node 0 [dict get $names $node] pwl([join $points { }])"
    }
    set stop [expr {[lindex $kicks end 1] + 5.0 / 4.8e9}]
    set waves [join [lmap node {outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3} {format v(xvco.%s) $node}] { }]
    return "* Altone ring kicks
$supplies
[tie start 0]
[bits kv {0 0}]
[band_drivers $band]
vctrl vctrl 0 $vctrl
vvco vdd_vco 0 {vdd}
xbias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss bias
[tie hr0 0]
[tie hr1 1]
xvco vctrl vbh start hr0 hr1 b0 b1 b2 b3 clk vdd_vco vss vco
vload_cp ibias_cp 0 0.35
vload_amp ibias_amp 0 0.35
cw_clk clk vss {cwire}
cclk_load clk vss 1f

* KICKS
* Each kick is a triangle of [format %.0f [expr {$kick_width * 1e12}]] ps into the node.
[join $sources \n]

[ring_start xvco]
.options method=trap
.tran 1p [format %.4e $stop] 0 @MAXSTEP@
.control
run
wrdata kick_waves.txt v(clk) $waves v(xvco.xring.vv)
.endc
.end
"
}

proc kick_table {} {
    global kick_plan kick_start kick_charge target
    set kicks {}
    set time $kick_start
    set cycle [expr {1.0 / $target}]
    foreach {node count spacing settle} $kick_plan {
        for {set index 0} {$index < $count} {incr index} {
            lappend kicks [list $node [expr {$time + ($index + 0.37) / $count * $cycle}] $kick_charge $settle]
            set time [expr {$time + $spacing * $cycle}]
        }
        set time [expr {$time + $cycle}]
    }
    return $kicks
}

# RESET PULSE
# Reference and feedback edges arrive together, so UP and DN both rise and the detector's own reset
# clears them. The pump output is held at the lock voltage.
proc reset_pulse_deck {vlock icp} {
    global supplies vdd source_stepping
    set half [expr {$vdd / 2}]
    return "* Altone detector reset pulse
$supplies
$source_stepping
[tie start 0]
[tie cal 0]
[bits kv {0 0}]
[bits icp $icp]
[clock_lines ref 0.3n]
[clock_lines fbin 0.3n]
xbias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss bias
xpfd ref fbin up upb dn dnb vdd vss pfd
xcp up upb dn dnb cal vmid ibias_cp icp0 icp1 icp2 icp3 vcp dump amp_in vdd vss cp
xamp amp_in dump ibias_amp vdd vss cp_amp
vhold vcp 0 $vlock
cw_up up vss {cwire}
cw_dn dn vss {cwire}
.options method=trap
.tran 1p 1n 0 @MAXSTEP@
.control
run
meas tran up_width trig v(up) val=$half rise=1 targ v(up) val=$half fall=1
meas tran dn_width trig v(dn) val=$half rise=1 targ v(dn) val=$half fall=1
print up_width dn_width
.endc
.end
"
}

# PUMP NOISE
# UP and DN both on, as during the reset pulse. The current into the held output is sensed as a voltage.
proc pump_noise_deck {vlock icp} {
    global supplies source_stepping
    return "* Altone pump noise at lock
$supplies
$source_stepping
[tie start 0]
[tie cal 0]
[bits kv {0 0}]
[bits icp $icp]
[switched up 1]
[switched upb 0]
[switched dn 1]
[switched dnb 0]
xbias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss bias
xcp up upb dn dnb cal vmid ibias_cp icp0 icp1 icp2 icp3 vcp dump amp_in vdd vss cp
xamp amp_in dump ibias_amp vdd vss cp_amp
vhold vcp 0 dc $vlock ac 1
hsense sense 0 vhold 1
.control
op
let net_current = i(vhold)
print net_current
noise v(sense) vhold dec 5 1k 10g
setplot noise1
wrdata pump_noise.txt onoise_spectrum
.endc
.end
"
}

# VBH NOISE
proc vbh_noise_deck {vlock ring_load} {
    global supplies source_stepping
    return "* Altone vbh noise
$supplies
$source_stepping
[tie start 0]
[bits kv {0 0}]
xbias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss bias
vload_cp ibias_cp 0 0.35
vload_amp ibias_amp 0 0.35
vctrl vctrl 0 dc $vlock ac 1
[header_load vctrl vbh $ring_load]
.control
op
print v(vbh)
noise v(vbh) vctrl dec 5 1k 10g
setplot noise1
wrdata vbh_noise.txt onoise_spectrum
.endc
.end
"
}

# RING DEVICE NOISE
# The devices that connect a kicked node to a supply, at the terminal voltages of the cycle. Each group
# is a copy with its node and its return held by sources, and the current into the node's source is
# sensed. A pull-up group returns through vv, the header group feeds vv from vdd.
# The header segments' gate buses sit as at hr = 10, gate1 passed from vbh and gate0 pulled to vdd.
# The passes' own noise on the buses is left out.
proc ring_noise_deck {phases vctrl vbh} {
    global supplies vdd source_stepping
    set header_line [lindex $phases 0]
    set nodes [lrange $header_line 1 end]
    set circuit {}
    set groups {}
    foreach from {outp0 vv} {
        dict for {return lines} [ring_channel_groups $::netlist_text ring $from] {
            if {$return eq $from} {
                continue
            }
            set group ${from}_$return
            lappend groups $group
            set mapping [dict create $from ${group}_node vss 0 vdd vdd_hold vctrl gate_vctrl vbh gate_vbh start 0 \
                gate0 vdd_hold gate1 gate_vbh]
            foreach node $nodes {
                if {$node ne $from && ![dict exists $mapping $node]} {
                    dict set mapping $node [expr {$node eq $return ? "${group}_return" : "gate_$node"}]
                }
            }
            if {$return eq "vv"} {
                dict set mapping vv ${group}_return
            }
            lappend circuit "* $group" [copy_devices $lines $group $mapping]
            lappend circuit "vnode_$group ${group}_node 0 dc 0 ac 1" "hsense_$group sense_$group 0 vnode_$group 1"
            if {$return eq "vv"} {
                lappend circuit "vreturn_$group ${group}_return 0 0"
            }
        }
    }
    lappend circuit "vdd_hold vdd_hold 0 {vdd}" "vgate_vctrl gate_vctrl 0 $vctrl" "vgate_vbh gate_vbh 0 $vbh"
    foreach node $nodes {
        lappend circuit "vgate_$node gate_$node 0 0"
    }
    # Each noise analysis leaves its spectrum in plot noise1, noise3 and so on.
    set control {}
    set index 0
    set analyses 0
    foreach line [lrange $phases 1 end] {
        foreach node $nodes value [lrange $line 1 end] {
            lappend control "alter vgate_$node $value"
        }
        foreach group $groups {
            lassign [split $group _] from return
            set column [lsearch -exact $nodes $from]
            lappend control "alter vnode_$group [lindex $line [expr {$column + 1}]]"
            if {$return eq "vv"} {
                lappend control "alter vreturn_$group [lindex $line [expr {[lsearch -exact $nodes vv] + 1}]]"
            }
            incr analyses
            lappend control "noise v(sense_$group) vnode_$group dec 5 1k 10g" \
                "setplot noise[expr {2 * $analyses - 1}]" "wrdata ring_noise_${group}_$index.txt onoise_spectrum"
        }
        incr index
    }
    return [list "* Altone ring device noise
$supplies
$source_stepping
[join $circuit \n]
.control
[join $control \n]
.endc
.end
" $groups]
}

# NOISE AT LOCK
# Everything the model's noise part needs beyond the presets, written with them into measured.txt.
proc measure_noise {} {
    global dir root vdd band vlock vbh_op ring_load icp_code
    set icp [bits_of $icp_code]

    # kicks beside the reset pulse
    set kicks [kick_table]
    write_file kicks.txt [join [lmap kick $kicks {join $kick { }}] \n]\n
    write_file [file join $dir kicks.sp] [kick_deck $band $vlock $kicks]
    write_file [file join $dir reset_pulse.sp] [reset_pulse_deck $vlock $icp]
    lassign [spice_runs_stepped [list [file join $dir kicks.sp] {2p 1.5p} [file join $dir reset_pulse.sp] {2p 1.5p}]] kick_text pulse_text
    set isf [run_python $root -m altone.impulse_sensitivity kick_waves.txt kicks.txt $vdd ring_phases.txt ring_isf.json]

    # device noise at the cycle's bias points, the pump, vbh and its gain
    set phases [lmap line [split [string trim [read_file ring_phases.txt]] \n] {regexp -all -inline {\S+} $line}]
    lassign [ring_noise_deck $phases $vlock $vbh_op] deck groups
    write_file [file join $dir ring_noise.sp] $deck
    write_file [file join $dir pump_noise.sp] [pump_noise_deck $vlock $icp]
    write_file [file join $dir vbh_noise.sp] [vbh_noise_deck $vlock $ring_load]
    spice_runs_stepped [list [file join $dir ring_noise.sp] none [file join $dir pump_noise.sp] none [file join $dir vbh_noise.sp] none]
    set step 0.01
    lassign [ring_points [list [list $band $vlock [expr {$vbh_op - $step}]] [list $band $vlock [expr {$vbh_op + $step}]]] \
        $::target] low high
    set vbh_gain [expr {([dict get $high frequency] - [dict get $low frequency]) / (2 * $step)}]

    puts $isf
    return [dict create isf $isf groups $groups vbh_gain $vbh_gain \
        pulse [expr {([log_value $pulse_text up_width] + [log_value $pulse_text dn_width]) / 2}]]
}

# MODEL PARAMETERS
# The divider and detector floor is stated, not measured. The detector and the divider's last cell
# switch full-swing edges of about 20 ps, and this floor counts them as no quieter than the
# reference's stated -150 dBc/Hz at the detector input.
set divider_pfd_floor -150
proc write_measured {noise {icp_seeds {}}} {
    global corner vdd temp rscale cscale reference divide code vlock cal kvco icp_table band_points band
    set lock_point [lindex [lsort -real -index 1 [lmap point $band_points {
        if {[dict get $point band] ne $band} continue
        list [dict get $point frequency] [expr {abs([dict get $point vctrl] - $vlock)}]
    }]] 0]
    set ring_ports [lindex [netlist_subckt $::netlist_text ring] 0]
    set lines [list \
        "corner = $corner" "vdd = $vdd" "temp = $temp" "rscale = $rscale" "cscale = $cscale" \
        "f_ref_hz = $reference" "n = $divide" "band = $code" "vlock_v = $vlock" \
        "vmid_v = [dict get $cal vmid_kv00]" "fvco_hz = [lindex $lock_point 0]" "kvco_hz_per_v = $kvco" \
        "cal_counts = [dict get $cal count_kv10] [dict get $cal count_kv00] [dict get $cal count_kv01]" \
        "icp_table_a = [lmap pair $icp_table {expr {([lindex $pair 0] + [lindex $pair 1]) / 2}}]" \
        "pump_noise_file = pump_noise.txt" "reset_pulse_s = [dict get $noise pulse]" \
        "filter = [lmap device {r1 c1 c2 r3 c3} {passive_value lpf $device}]" \
        "vbh_noise_file = vbh_noise.txt" "vbh_gain_hz_per_v = [dict get $noise vbh_gain]" \
        "ring_isf_file = ring_isf.json" "ring_phases_file = ring_phases.txt" \
        "ring_groups = [dict get $noise groups]" \
        "ring_node_count = [llength [lsearch -all -inline -glob $ring_ports out*]]" \
        "divider_pfd_floor_dbc_hz = $::divider_pfd_floor"]
    if {[llength $icp_seeds]} {
        lappend lines "icp_seeds_a = $icp_seeds"
    }
    write_file measured.txt [join $lines \n]\n
}
