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
set sigma [bench_env SIGNOFF_SIGMA_VT_1FIN]

set seeds {1 2 3 4 5 6 7 8 9 10}
set mismatch_paths {xpfd=pfd xcp=cp xamp=cp_amp xbias=bias xring=ring}
set first_skew -15e-12              ;# fb source against ref source, first run
set near_zero 5e-12
set target 4.8e9
set reference 300e6
set period [expr {1.0 / $reference}]
set vmid [format %.5f [expr {0.275 * $vdd / 0.7}]]   ;# the bias string's middle tap follows the supply
set divide 16
set vctrl_step 0.03
set first_edge [expr {$period / 2}]   ;# first whole cycle starts at time zero
set stop [expr {$first_edge + 1.5 * $period + 0.1e-9}]

set kit [file join $dir kit_cells.sp]
kit_cells $kit {INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R INVx3_ASAP7_75t_R}
set cells_text [read_file $netlist]
foreach cell {pfd cp cp_amp lpf bias ring loadbank ringbuf} {
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $cells_text]} {
        error "$cell is not among the bench cells"
    }
}

# DECKS
# Each seed deck names its largest step as @MAXSTEP@. A smaller step cannot mend an operating point,
# so a deck that finds none stops the bench.
proc pfdcp_deck {name text} {
    global dir
    set path [file join $dir $name.sp]
    write_file $path $text
    return $path
}

# Static controls come from the logic through kit inverters and long routes.
proc pfdcp_control {name value} {
    set level [expr {$value ? 0 : "{vdd}"}]
    return "vset_$name set_$name 0 $level\nxdrive_$name aux_vss aux_vdd set_$name $name INVx1_ASAP7_75t_R\ncroute_$name $name vss 10f"
}

proc pfdcp_supplies {} {
    return "vpll vdd 0 {vdd}\nvaux aux_vdd 0 {vdd}\nvauxs aux_vss 0 0\nvss vss 0 0"
}

cd $dir

# THRESHOLD OFFSET CHECK
# One device of each type with and without delvtrand. The gate voltage at a fixed weak-inversion
# current must move by the offset given, or the draws below would not reach the devices. A positive
# delvtrand lowers the threshold magnitude of both types.
set offset [expr {2 * $sigma}]
write_file check.sp "* delvtrand of the BSIM-CMG model at $corner
.include \"$header\"
vdn0 dn0 0 {vdd}
vdn1 dn1 0 {vdd}
vgn gn 0 0.3
nn0 dn0 gn 0 0 nmos_lvt l=20n nfin=2
nn1 dn1 gn 0 0 nmos_lvt l=20n nfin=2 delvtrand=$offset
vsp0 sp0 0 {vdd}
vsp1 sp1 0 {vdd}
vgp gp 0 0.3
np0 0 gp sp0 sp0 pmos_lvt l=20n nfin=2
np1 0 gp sp1 sp1 pmos_lvt l=20n nfin=2 delvtrand=$offset
.control
dc vgn 0 $vdd 0.5m
meas dc gate_n0 find v(gn) when i(vdn0)=-1u
meas dc gate_n1 find v(gn) when i(vdn1)=-1u
let shift_n = gate_n0 - gate_n1
print shift_n
dc vgp 0 $vdd 0.5m
meas dc gate_p0 find v(gp) when i(vsp0)=-1u
meas dc gate_p1 find v(gp) when i(vsp1)=-1u
let shift_p = gate_p1 - gate_p0
print shift_p
.endc
.end
"
set text [lindex [spice_runs [list [file join $dir check.sp] none]] 0]
foreach type {n p} {
    set shift [log_value $text shift_$type]
    if {abs($shift - $offset) > 0.01 * $offset} {
        error "delvtrand=$offset moves the $type-type threshold by $shift V"
    }
}

# RING POINTS
# Ring, load bank and buffer as in the oscillator, with vctrl from a source and the ring on a
# supply of its own, so that its current can stand for it beside the filter.
set ring_nodes {outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3}
set ring_runs 0
set ring_length 2.6e-9
set ring_measured {}
set ring_reruns 0

proc ring_deck {band vctrl length} {
    global header netlist kit ring_nodes vdd
    set half [expr {$vdd / 2}]
    set lines [list "* Altone ring at band $band and vctrl $vctrl" \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"$kit\"" "" [pfdcp_supplies] "vring vdd_ring 0 {vdd}" \
        "" "* CONTROLS"]
    foreach bit {0 1 2 3} {
        lappend lines "vset_b$bit set_b$bit 0 [expr {($band >> $bit) & 1 ? 0 : {{vdd}}}]" \
            "xdrive_b$bit aux_vss aux_vdd set_b$bit b$bit INVx3_ASAP7_75t_R" "croute_b$bit b$bit vss 10f"
    }
    lappend lines [pfdcp_control start 0] [pfdcp_control kv0 0] [pfdcp_control kv1 0] \
        "" "* BIAS" \
        "xbias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss bias" \
        "* pump and amplifier inputs" \
        "vload_cp ibias_cp 0 0.35" "vload_amp ibias_amp 0 0.35" \
        "cw_vbh vbh vss {cwire}" \
        "" "* OSCILLATOR" \
        "vctrl vctrl 0 $vctrl" \
        [pfdcp_control hr0 0] [pfdcp_control hr1 1] \
        "xring vctrl vbh start hr0 hr1 [join $ring_nodes] vdd_ring vss ring"
    foreach node $ring_nodes {
        lappend lines "xload_$node $node b0 b1 b2 b3 vss loadbank" "cw_$node $node vss {cwire}"
    }
    lappend lines "xbuf outp2 outn2 clk vdd vss ringbuf" \
        "* first divider cell, corrector input and their wire" \
        "cload clk vss {5f*cscale}" \
        "" ".ic v(outp0)=0 v(outn0)=0.4 v(outp1)=0.4 v(outn1)=0 v(outp2)=0 v(outn2)=0.4 v(outp3)=0.4 v(outn3)=0" \
        "* The 1 Gohm shunt gives the bias's operating point at -40 C." \
        ".options method=trap rshunt=1e9" \
        ".tran 1p [format %.4g $length] 0 @MAXSTEP@" \
        ".control" "run" \
        "meas tran clk_first when v(clk)=$half rise=3" \
        "meas tran clk_last when v(clk)=$half rise=7" \
        "let frequency_hz = 4 / (clk_last - clk_first)" \
        "meas tran ring_current avg i(vring) from=\$&clk_first to=\$&clk_last" \
        "meas tran ring_supply avg v(xring.vv) from=\$&clk_first to=\$&clk_last" \
        "print frequency_hz ring_current ring_supply" ".endc" ".end" ""
    return [join $lines \n]
}

# A point that cannot run slower than one already measured (no higher band and no higher vctrl)
# stops 15% and 50 ps after that run's last measured edge instead of at 2.6 ns. Should its own edge
# still come too late, the point is run again at full length.
proc ring_stop {band vctrl} {
    global ring_length ring_measured
    set length $ring_length
    foreach point $ring_measured {
        lassign $point other_band other_vctrl last
        if {$band <= $other_band && $vctrl <= $other_vctrl} {
            set length [expr {min($length, 1.15 * $last + 0.05e-9)}]
        }
    }
    return $length
}

proc ring_point {band vctrl} {
    global ring_runs ring_length ring_measured ring_reruns
    incr ring_runs
    set length [ring_stop $band $vctrl]
    while 1 {
        set path [pfdcp_deck ring_$ring_runs [ring_deck $band $vctrl $length]]
        if {![catch {lindex [spice_runs [list $path {2p 1.5p}]] 0} text]} {
            break
        }
        if {$length >= $ring_length} {
            error $text
        }
        set length $ring_length
        incr ring_reruns
    }
    lappend ring_measured [list $band $vctrl [log_value $text clk_last]]
    return [list $band $vctrl [log_value $text frequency_hz] [expr {-[log_value $text ring_current]}] \
        [log_value $text ring_supply]]
}

# BAND AT VMID
# Binary search over the band code as the calibration makes it, then the nearer neighbour.
set frequencies [dict create]
set code 0
foreach weight {8 4 2 1} {
    set trial [expr {$code | $weight}]
    set point [ring_point $trial $vmid]
    dict set frequencies $trial $point
    if {[lindex $point 2] > $target} {
        set code $trial
    }
}
foreach candidate [list $code [expr {$code + 1}]] {
    if {$candidate <= 15 && ![dict exists $frequencies $candidate]} {
        dict set frequencies $candidate [ring_point $candidate $vmid]
    }
}
if {$code < 15 && abs([lindex [dict get $frequencies [expr {$code + 1}]] 2] - $target) \
        < abs([lindex [dict get $frequencies $code] 2] - $target)} {
    incr code
}
set band $code

# GAIN CALIBRATION
# The levels are held with the ring's header as the load at vmid, and the pump then runs the code
# that the logic's rule picks from the three counts at this corner.
set first [dict get $frequencies $band]
set calibration_load [format %.6g [expr {[lindex $first 4] / [lindex $first 3]}]]
set frame ".include \"$header\"
.include \"$netlist\"
.include \"$kit\"
[pfdcp_supplies]
.options rshunt=1e9"
set deck [pfdcp_deck calibration [calibration_levels_deck "Altone calibration levels at $corner" $frame pfdcp_control \
    [ring_header_load $cells_text ring vctrl vbh $calibration_load]]]
set text [lindex [spice_runs [list $deck none]] 0]
set levels [calibration_levels $text]
set counts {}
foreach level {kv10 kv00 kv01} {
    set point [ring_point $band [format %.4f [dict get $levels vctrl_$level]]]
    lappend counts [clk4_count [lindex $point 2] $reference]
}
lassign [calibration_code $root {*}$counts $divide] icp_code cal_fail
if {$cal_fail} {
    error "the gain calibration fails at band $band (counts $counts)"
}
set icp [lmap bit {0 1 2 3} {expr {($icp_code >> $bit) & 1}}]

# KVCO AND LOCK VOLTAGE
# A second point 30 mV towards the target, and a third at the estimated lock voltage when that lies
# more than half a step beyond the second. Kvco is the slope of the last two points.
set first [dict get $frequencies $band]
set toward [expr {[lindex $first 2] > $target ? $vctrl_step : -$vctrl_step}]
set second [ring_point $band [format %.4f [expr {$vmid + $toward}]]]
proc secant {a b} {
    global target
    set slope [expr {([lindex $b 2] - [lindex $a 2]) / ([lindex $b 1] - [lindex $a 1])}]
    if {$slope >= 0} {
        error "the oscillator's gain is not negative at band [lindex $a 0] ($a, $b)"
    }
    return [list $slope [expr {[lindex $b 1] + ($target - [lindex $b 2]) / $slope}]]
}
lassign [secant $first $second] kvco vlock
if {abs($vlock - [lindex $second 1]) > $vctrl_step / 2} {
    set first $second
    set second [ring_point $band [format %.4f $vlock]]
    lassign [secant $first $second] kvco vlock
}
if {$vlock < 0.15 || $vlock > 0.40} {
    error "band $band needs vctrl = [format %.3f $vlock] V for 4.8 GHz, outside the control window"
}

# Ring current and virtual supply at the lock voltage, interpolated between the two points
set share [expr {($vlock - [lindex $first 1]) / ([lindex $second 1] - [lindex $first 1])}]
set ring_current [expr {[lindex $first 3] + $share * ([lindex $second 3] - [lindex $first 3])}]
set ring_supply [expr {[lindex $first 4] + $share * ([lindex $second 4] - [lindex $first 4])}]
set ring_load [expr {$ring_supply / $ring_current}]

# DETECTOR AND PUMP DECKS
# Two runs a seed from the same preset, the second at the skew that the first run's charge points
# to. The reference and the feedback clock pass the same two kit inverters. fb carries the p
# register's and the Gray counter's clock pins (five DFFHQNx1 at 0.475 fF and a NAND2xp5 input at
# 0.496 fF, Liberty, typical).
# Blocks of a deck, each instance on the subcircuit named for it, and the ring's header. The resistor
# draws the ring's current at the lock voltage from its virtual supply.
proc pfdcp_blocks {text names} {
    global ring_load
    return "* BLOCKS
xbias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss [dict get $names xbias]
xpfd ref fb up upb dn dnb vdd vss [dict get $names xpfd]
xcp up upb dn dnb cal vmid ibias_cp icp0 icp1 icp2 icp3 vcp dump amp_in vdd vss [dict get $names xcp]
xamp amp_in dump ibias_amp vdd vss [dict get $names xamp]
vmeter vcp filter 0
xlpf filter vctrl vss lpf

[ring_header_load $text [dict get $names xring] vctrl vbh [format %.6g $ring_load]]"
}

proc deck_circuit {title cells block_lines skew} {
    global header kit icp vlock period first_edge
    set edge 20e-12
    set width [expr {$period / 2 - $edge}]
    set icp_lines [lmap bit {0 1 2 3} {pfdcp_control icp$bit [lindex $icp $bit]}]
    set control_lines "[pfdcp_control start 0]\n[pfdcp_control cal 0]\n[pfdcp_control kv0 0]\n[pfdcp_control kv1 0]\n[join $icp_lines \n]"
    return "* $title
.include \"$header\"
.include \"$cells\"
.include \"$kit\"
.param skew=[format %.4g $skew]

[pfdcp_supplies]

* CONTROLS
$control_lines

* CLOCKS
vref_src ref_src 0 pulse(0 {vdd} $first_edge $edge $edge $width $period)
xref1 aux_vss aux_vdd ref_src ref_mid INVx2_ASAP7_75t_R
xref2 aux_vss aux_vdd ref_mid ref INVx1_ASAP7_75t_R
vfb_src fb_src 0 pulse(0 {vdd} {$first_edge+skew} $edge $edge $width $period)
xfb1 aux_vss aux_vdd fb_src fb_mid INVx2_ASAP7_75t_R
xfb2 aux_vss aux_vdd fb_mid fb INVx1_ASAP7_75t_R
cfb_pins fb vss 2.87f

$block_lines

* WIRES
[wire_loads {ref_mid ref fb_mid fb ibias_cp ibias_amp vbh vmid up upb dn dnb vcp dump amp_in vctrl}]

* PRESET
* dump is left to the operating point. Forced to vctrl, it pulls the amplifier off its own
* balance, and the amplifier then takes about 10 ns to return, which moves the charge of every
* cycle of a short run.
.ic v(vcp)=$vlock v(filter)=$vlock v(xlpf.zero)=$vlock v(vctrl)=$vlock

* At the default tolerances ngspice stops on a tiny time step at the detector's edges once the
* largest step reaches 10 ps. The tighter tolerances let it run at 40 ps and keep the net charge
* within 0.5% of a run at a 1 ps step. The 1 Gohm shunt gives the latches an operating point at -40 C.
.options method=trap klu reltol=1e-4 chgtol=1e-16 rshunt=1e9
"
}

proc seed_deck {seed cells block_lines skew name guess} {
    global stop
    set circuit [deck_circuit "Altone detector and pump at lock, mismatch seed $seed, $name run" \
        $cells $block_lines $skew]
    return "$circuit
* STARTING STATE
* Newton starts from the operating point of the deck without mismatch. From all nodes at zero
* every deck needed gmin stepping, and at -40 C seed 6 failed it and source stepping as well.
.include \"$guess\"

.save v(ref) v(fb) v(vctrl) i(vmeter)
.tran 1p $stop 0 @MAXSTEP@
.control
run
wrdata seed${seed}_$name.txt v(ref) v(fb) v(vctrl) i(vmeter)
.endc
.end
"
}

# The operating point of the deck without mismatch, with the filter preset, as an ASCII raw file
proc nominal_deck {cells block_lines} {
    global first_skew
    set circuit [deck_circuit "Altone detector and pump at lock without mismatch, operating point" \
        $cells $block_lines $first_skew]
    return "$circuit
.tran 1p 1p 0 1p
.control
run
set filetype=ascii
write nominal.raw
.endc
.end
"
}

# STARTING STATE
set nominal [file join $dir nominal.sp]
write_file $nominal [nominal_deck $netlist [pfdcp_blocks $cells_text {xbias bias xpfd pfd xcp cp xamp cp_amp xring ring}]]
set result [lindex [spice_outcomes [list $nominal none]] 0]
if {![dict get $result ok]} {
    error "no operating point without mismatch: [dict get $result message]"
}
set guess [file join $dir guess.spice]
run_python $root -m altone.nodeset [file join $dir nominal.raw] $guess

# The latches can hold a pulse at DC as well, and the first cycle is measured, so the detector
# must start cleared.
set guess_text [read_file $guess]
foreach output {up dn} {
    if {![regexp "v\\($output\\)=(\\S+)" $guess_text -> level] || $level > $vdd / 2} {
        error "the operating point without mismatch does not start the detector cleared ($output)"
    }
}

# FIRST RUNS
set block_lines [dict create]
set skews [dict create]
set runs {}
foreach seed $seeds {
    set cells [file join $dir cells_seed$seed.spice]
    set drawn [run_python $root -m altone.threshold_draws $netlist $cells $seed $sigma {*}$mismatch_paths]
    set names [dict create]
    foreach instance {xpfd xcp xamp xbias xring} {
        if {![regexp -line "^$instance = (\\S+)$" $drawn -> name]} {
            error "the threshold draws name no subcircuit for $instance"
        }
        dict set names $instance $name
    }
    dict set block_lines $seed [pfdcp_blocks [read_file $cells] $names]
    dict set skews $seed $first_skew
    lappend runs [pfdcp_deck seed${seed}_first [seed_deck $seed $cells [dict get $block_lines $seed] $first_skew first $guess]] \
        {40p 20p 5p}
}
spice_runs $runs

# The detector's input delays do not depend on the skew, so the skew at the sources moves by the
# step asked for at the detector.
proc next_runs {name previous} {
    global seeds dir root vdd block_lines skews pairs near_zero guess
    set runs {}
    set count 0
    foreach seed $seeds {
        if {![dict exists $pairs $seed]} {
            set files [lmap run $previous {format seed%s_%s.txt $seed $run}]
            set step [run_python $root -m altone.pump_lock step $vdd {*}$files]
            set last [log_value $step skew_s]
            set wanted [log_value $step next_skew_s]
            if {$name eq "third" && abs($wanted - $last) <= $near_zero} {
                dict set pairs $seed $files
                continue
            }
            set skew [expr {[lindex [dict get $skews $seed] end] + $wanted - $last}]
            dict lappend skews $seed $skew
            set cells [file join $dir cells_seed$seed.spice]
            lappend runs [pfdcp_deck seed${seed}_$name [seed_deck $seed $cells [dict get $block_lines $seed] $skew $name $guess]] \
                {40p 20p 5p}
            incr count
        }
    }
    spice_runs $runs
    return $count
}
set pairs [dict create]
next_runs second first

# A third run is made where the second one landed more than 5 ps from the zero-charge estimate,
# because the charge gain bends at zero skew.
set third_runs [next_runs third {first second}]
foreach seed $seeds {
    if {![dict exists $pairs $seed]} {
        dict set pairs $seed [list seed${seed}_second.txt seed${seed}_third.txt]
    }
}

# FIGURES
set arguments [list seeds $vdd $kvco]
foreach seed $seeds {
    lappend arguments $seed {*}[dict get $pairs $seed]
}
set figures [run_python $root -m altone.pump_lock {*}$arguments]
write_file figures.log "$figures\n"

puts "band = $band"
puts "vctrl_lock_v = [format %.4f $vlock]"
puts "kvco_ghz_per_v = [format %.3f [expr {$kvco / 1e9}]]"
puts "ring_current_ma = [format %.4f [expr {$ring_current * 1e3}]]"
puts "ring_points = $ring_runs"
puts "ring_reruns = $ring_reruns"
puts "icp_code = $icp_code"
puts "note: the pump runs the code that the gain calibration rule picks from the counts at [join $counts {, }] (computed from simulated ring frequencies, not counted)"
puts "note: spur_dbc is estimated from the first harmonic of the vctrl ripple through Kvco (narrow-band FM)"
puts "delvtrand_check_mv = [format %.2f [expr {$offset * 1e3}]]"
puts "step_retries = $spice_retries"
puts "third_runs = $third_runs"
puts $figures
puts "ring_cpu_s = [format %.1f [spice_cpu ring_*]]"
puts "calibration_cpu_s = [format %.1f [spice_cpu calibration]]"
puts "seeds_cpu_s = [format %.1f [spice_cpu seed*]]"
puts "cpu_s = [format %.1f [spice_cpu]]"
