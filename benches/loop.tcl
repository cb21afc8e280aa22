# Closed transistor loop at one corner: find the band and the lock voltage, then settle a phase step.

set root [pwd]
source [file join $root benches spice.tcl]

set dir [bench_env SIGNOFF_DIR]
set header [bench_env SIGNOFF_HEADER]
set netlist [bench_env SIGNOFF_NETLIST]
set vdd [bench_env SIGNOFF_VDD]
set corner [bench_env SIGNOFF_CORNER]

set target 4.8e9
set reference 300e6
set step 100e-12
set stop [expr {[info exists env(ALTONE_LOOP_STOP)] ? $env(ALTONE_LOOP_STOP) : 400e-9}]

# Serializer load and preset codes
set code_up {0 0 0 1}
set code_dn {0 0 0 1}
set icp {1 1 0}
set divide {0 0 0 0 1}

set levels [join [lmap level {vco mmd dcc altone} {format {.include "%s"} [file join $root blocks $level.sp]}] \n]

proc tie {name value} {
    if {$value} {
        return "xtie_$name aux_vss aux_vdd $name TIEHIx1_ASAP7_75t_R"
    }
    return "xtie_$name aux_vss aux_vdd $name TIELOx1_ASAP7_75t_R"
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

# Start pulse and supplies shared by both decks
set common "
.include \"$header\"
.include \"$netlist\"
$levels

vpll vdd 0 {vdd}
vaux aux_vdd 0 {vdd}
vauxs aux_vss 0 0
vss vss 0 0

* start is high until 50 ps, then released like the sequencer does
vstart start_in 0 pwl(0 0 50p 0 65p {vdd})
xstart aux_vss aux_vdd start_in start INVx1_ASAP7_75t_R
cw_start start vss {cwire}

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
[bits b $band]
vctrl vctrl 0 $vctrl
xbias ibias_cp ibias_amp vbh vmid start vdd vss bias
xvco vctrl vbh start b0 b1 b2 b3 clk vdd vss vco
xmmd clk p0 p1 p2 p3 p4 fb vdd vss mmd
xdcc clk code_up0 code_up1 code_up2 code_up3 code_dn0 code_dn1 code_dn2 code_dn3 cmpclk swap clk_out cmpp cmpn vdd vss dcc
cw_fb fb vss {cwire}
cw_clk clk vss {cwire}
cload_cp ibias_cp vss 1f
cload_amp ibias_amp vss 1f
.options method=trap
.tran 1p $stop 0 4p
.control
run
wrdata osc_edges.txt v(clk) v(fb)
meas tran clk_first when v(clk)={vdd/2} rise=8
meas tran clk_last when v(clk)={vdd/2} rise=18
let frequency_hz = 10/(clk_last-clk_first)
print frequency_hz
.endc
.end
"
}

set oscillator_runs 0
set oscillator_seconds 0.0
proc oscillator_frequency {band vctrl {stop 4n}} {
    global common dir oscillator_runs oscillator_seconds
    incr oscillator_runs
    set deck [file join $dir osc_$oscillator_runs.sp]
    write_file $deck [oscillator_deck $common $band $vctrl $stop]
    lassign [run_spice $deck [file join $dir osc_$oscillator_runs.log]] text seconds
    set oscillator_seconds [expr {$oscillator_seconds + $seconds}]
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
oscillator_frequency $band $vlock 12n
set edges [run_python $root -m altone.loopstart osc_edges.txt $vdd]
set first_fb [log_value $edges first_edge_s]

# CLOSED LOOP
# The reference's first edge leads the first full-count feedback edge by the step.
set first_ref [expr {$first_fb - $step}]
set period [expr {1.0 / $reference}]
set loop_deck "* Altone closed loop at $corner
$common
[bits b $band]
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

.options method=trap
.save v(ref) v(fb) v(vctrl) i(vpll)
.tran 1p $stop 0 4p
.control
run
wrdata loop_waves.txt v(ref) v(fb) v(vctrl) i(vpll)
.endc
.end
"
write_file loop.sp $loop_deck
lassign [run_spice loop.sp loop.log] text loop_seconds

set plot [file join $dir lock_$corner.png]
set figures [run_python $root -m altone.loopcheck loop_waves.txt $vdd $plot "Altone lock transient, $corner (transistors)"]
write_file loopcheck.log $figures

puts "band = $code"
puts "vctrl_lock_v = [format %.4f $vlock]"
puts "kvco_ghz_per_v = [format %.3f [expr {$kvco / 1e9}]]"
puts "oscillator_runs = $oscillator_runs"
puts "oscillator_cpu_s = [format %.1f $oscillator_seconds]"
puts "loop_cpu_s = [format %.1f $loop_seconds]"
puts "loop_stop_ns = [format %.1f [expr {$stop * 1e9}]]"
foreach line [split $figures \n] {
    if {[regexp {^\w+ = \S+$} $line]} {
        puts $line
    }
}
