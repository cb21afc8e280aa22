# Closed transistor loop at one corner: find the band and the lock voltage, then settle a phase step.

set root [pwd]
source [file join $root benches spice.tcl]
source [file join $root benches kit.tcl]

set dir [bench_env SIGNOFF_DIR]
set header [bench_env SIGNOFF_HEADER]
set netlist [bench_env SIGNOFF_NETLIST]
set vdd [bench_env SIGNOFF_VDD]
set corner [bench_env SIGNOFF_CORNER]

set target 4.8e9
set reference 300e6
set step 100e-12
set stop [expr {[info exists env(ALTONE_LOOP_STOP)] ? $env(ALTONE_LOOP_STOP) : 240e-9}]

# Serializer load and preset codes
set code_up {0 0 0 0}
set code_dn {0 0 0 0}
set icp {1 1 0}
set divide {0 0 0 0 1}

set kit [file join $dir kit_cells.sp]
kit_cells $kit {INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R INVx3_ASAP7_75t_R TIEHIx1_ASAP7_75t_R TIELOx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R}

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

# Start pulse and supplies shared by both decks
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

[bits code_up $code_up]
[bits code_dn $code_dn]
[tie swap 0]
[tie cal 0]
[bits icp $icp]
[bits p $divide]

* SERIALIZER LOAD
cserial clk_out vss 10f
[join [lmap index {0 1 2 3 4 5 6 7} {format {xload%d aux_vss aux_vdd clk_out data_low q%d DFFHQNx1_ASAP7_75t_R} $index $index}] \n]
[tie data_low 0]
cw_clk_out clk_out vss {cwire}

* COMPARATOR CLOCK
vcmp cmp_in 0 pulse(0 {vdd} 1n 20p 20p {4/$reference-20p} {8/$reference})
xcmp aux_vss aux_vdd cmp_in cmpclk INVx1_ASAP7_75t_R
cw_cmpclk cmpclk vss {cwire}
"

# OSCILLATOR POINT
# The oscillator, divider and corrector with their loads, vctrl from a source: frequency and feedback edges.
proc oscillator_deck {common band vctrl stop} {
    return "* Altone oscillator point
$common
[band_drivers $band]
vctrl vctrl 0 $vctrl
xbias ibias_cp ibias_amp vbh vmid start vdd vss bias
xvco vctrl vbh start b0 b1 b2 b3 clk vdd vss vco
xmmd clk p0 p1 p2 p3 p4 fb vdd vss mmd
xdcc clk code_up0 code_up1 code_up2 code_up3 code_dn0 code_dn1 code_dn2 code_dn3 cmpclk swap clk_out cmpp cmpn vdd vss dcc
cw_fb fb vss {cwire}
cw_clk clk vss {cwire}
vload_cp ibias_cp 0 0.35
vload_amp ibias_amp 0 0.35
vref ref_in 0 pulse(0 {vdd} 1n 20p 20p 1.65n 3.333n)
xref1 aux_vss aux_vdd ref_in ref_mid INVx2_ASAP7_75t_R
xref2 aux_vss aux_vdd ref_mid ref INVx1_ASAP7_75t_R
cw_ref_mid ref_mid vss {cwire}
cw_ref ref vss {cwire}
[ring_start xvco]
.options method=trap
.tran 1p $stop 0 @MAXSTEP@
.control
run
wrdata osc_edges.txt v(clk) v(fb)
meas tran clk_first when v(clk)=[expr {$::vdd / 2}] rise=4
meas tran clk_last when v(clk)=[expr {$::vdd / 2}] rise=12
let frequency_hz = 8/(clk_last-clk_first)
meas tran ref_delay trig v(ref_in) val=[expr {$::vdd / 2}] rise=1 targ v(ref) val=[expr {$::vdd / 2}] rise=1
print frequency_hz ref_delay
.endc
.end
"
}

# STEP CONTROL
# With a largest step of 3 ps or more, ngspice gives up on a tiny time step at a fixed point of some
# runs (see the failure note on the loop time step). Runs start at 2 ps, and one that still stops
# is repeated once at 1.5 ps.
set step_retries 0
proc run_spice_stepped {deck log} {
    global step_retries
    set template [read_file $deck]
    foreach step {2p 1.5p} {
        write_file $deck [string map [list @MAXSTEP@ $step] $template]
        if {![catch {run_spice $deck $log} result]} {
            return $result
        }
        if {![file exists $log] || ![string match "*Timestep too small*" [read_file $log]]} {
            error $result
        }
        incr step_retries
    }
    error $result
}

set oscillator_runs 0
set oscillator_seconds 0.0
proc oscillator_frequency {band vctrl {stop 3n}} {
    global common dir oscillator_runs oscillator_seconds last_log
    incr oscillator_runs
    set deck [file join $dir osc_$oscillator_runs.sp]
    write_file $deck [oscillator_deck $common $band $vctrl $stop]
    lassign [run_spice_stepped $deck [file join $dir osc_$oscillator_runs.log]] text seconds
    set oscillator_seconds [expr {$oscillator_seconds + $seconds}]
    set last_log $text
    return [log_value $text frequency_hz]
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
# Two secant steps from vmid; Kvco is taken from the last pair.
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
set kvco [expr {($f1 - $f0) / ($v1 - $v0)}]

# FEEDBACK EDGES AT THE LOCK VOLTAGE
oscillator_frequency $band $vlock 9n
set edges [run_python $root -m altone.loopstart osc_edges.txt $vdd]
set first_fb [log_value $edges first_edge_s]
set ref_delay [log_value $last_log ref_delay]

# CLOSED LOOP
# The reference's first edge at the detector leads the first full-count feedback edge by the step.
set first_ref [expr {$first_fb - $step - $ref_delay}]
set period [expr {1.0 / $reference}]
set loop_deck "* Altone closed loop at $corner
$common
[band_drivers $band]
vref ref_in 0 pulse(0 {vdd} $first_ref 20p 20p [expr {$period / 2 - 20e-12}] $period)
xref1 aux_vss aux_vdd ref_in ref_mid INVx2_ASAP7_75t_R
xref2 aux_vss aux_vdd ref_mid ref INVx1_ASAP7_75t_R
cw_ref_mid ref_mid vss {cwire}
cw_ref ref vss {cwire}
cw_fb fb vss {cwire}
cw_vctrl vctrl vss {cwire}
xtop ref start cal b0 b1 b2 b3 icp0 icp1 icp2 p0 p1 p2 p3 p4
+ code_up0 code_up1 code_up2 code_up3 code_dn0 code_dn1 code_dn2 code_dn3 cmpclk swap
+ clk_out cmpp cmpn fb vctrl vdd vss altone

* PRESET VOLTAGES
.ic v(xtop.vcp)=$vlock v(xtop.xlpf.zero)=$vlock v(vctrl)=$vlock v(xtop.dump)=$vlock
[ring_start xtop.xvco]

.options method=trap
.save v(ref) v(fb) v(vctrl) i(vpll)
.tran 1p $stop 0 @MAXSTEP@
.control
run
wrdata loop_waves.txt v(ref) v(fb) v(vctrl) i(vpll)
.endc
.end
"
write_file loop.sp $loop_deck
lassign [run_spice_stepped [file join $dir loop.sp] [file join $dir loop.log]] text loop_seconds

set plot [file join $dir lock_$corner.png]
set figures [run_python $root -m altone.loopcheck loop_waves.txt $vdd $plot "Altone lock transient, $corner (transistors)"]
write_file loopcheck.log $figures

puts "band = $code"
puts "vctrl_lock_v = [format %.4f $vlock]"
puts "kvco_ghz_per_v = [format %.3f [expr {$kvco / 1e9}]]"
puts "oscillator_runs = $oscillator_runs"
puts "step_retries = $step_retries"
puts "oscillator_cpu_s = [format %.1f $oscillator_seconds]"
puts "loop_cpu_s = [format %.1f $loop_seconds]"
puts "loop_stop_ns = [format %.1f [expr {$stop * 1e9}]]"
foreach line [split $figures \n] {
    if {[regexp {^\w+ = \S+$} $line]} {
        puts $line
    }
}
