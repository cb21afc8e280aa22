set root [pwd]
set pump_codes picked
source [file join $root benches corner_blocks.tcl]
set ring_point_edges {2 5}          ;# 0.1 % is enough to run the corrector near 4.8 GHz

set sigma [bench_env SIGNOFF_SIGMA_VT_1FIN]
set seeds {1 2 3 4 5 6 7 8}
set clock_period [expr {1 / $target}]
set ring_settle 0.4e-9              ;# the ring runs at speed from its start state within a period
set nominal_codes {-15 -8 -4 0 4 8 15}
set staircase_rounds 3
set threshold_range 0.08            ;# the bisection runs from -80 to 80 mV
set threshold_rounds 9              ;# to 0.3 mV, 0.05 % of duty
set mismatch_paths {xbias=bias xvco=vco xdcc=dcc}

# SERIALIZER LOAD
# The eight DFFHQNx1 clock pins stand as one cell eight times as wide, which loads out as the eight
# cells with D low do at an eighth of their CPU time.
set serializer [file join $dir serializer_cells.sp]
kit_cells $serializer DFFHQNx1_ASAP7_75t_R
write_file $serializer "[ganged_cell [read_file $serializer] DFFHQNx8 8]\n"

# Levels for the threshold draws, which copy vco and dcc down to their leaves
set level_netlist [file join $dir levels.spice]
write_file $level_netlist "[read_file $netlist]\n[read_file [file join $root blocks vco.sp]]\n[read_file [file join $root blocks dcc.sp]]\n"

# RING AT 4.8 GHZ
# The band that the logic picks at vmid, then a secant from vmid to the lock voltage.
set code [band_search]
set band [bits_of $code]
set vmid_point [point_at $band $vmid]
set toward [expr {[dict get $vmid_point frequency] > $target ? 0.03 : -0.03}]
set second [lindex [ring_points [list [list $band [format %.4f [expr {$vmid + $toward}]]]] $target] 0]
set kvco [expr {([dict get $second frequency] - [dict get $vmid_point frequency]) / $toward}]
if {$kvco >= 0} {
    error "the oscillator's gain is not negative at band $code"
}
set vlock [format %.4f [expr {[dict get $second vctrl] + ($target - [dict get $second frequency]) / $kvco}]]
if {$vlock < 0.15 || $vlock > 0.40} {
    error "band $code needs vctrl = $vlock V for 4.8 GHz, outside the control window"
}

# DECKS
proc code_levels {code} {
    set up [expr {$code > 0 ? $code : 0}]
    set down [expr {$code < 0 ? -$code : 0}]
    return [list $up $down]
}

# WHEN EACH CODE RUNS
# The oscillator runs one code, measured over the whole periods after it has settled. A code other
# than the mid code is set 10 ps after the start, so that Newton starts from the mid code's
# operating point, which gmin stepping would otherwise have to find at twice the CPU time. A recorded
# clock of period T rises at every multiple of T, so each code of a staircase is set a quarter of
# a period before a rising edge and measured over the second period after that edge, and the first
# code over the fourth period after the start. The trim node does not reach the rails within a half
# period, so the first period after a change still carries the old code (0.3 % of duty at typical).
proc schedule {clock count} {
    global ring_settle clock_period
    if {$clock eq "ring"} {
        if {$count > 2} {
            error "the oscillator runs the mid code and one more a deck"
        }
        set stop [expr {$count ? $ring_settle + 2 * $clock_period : 1e-12}]
        set changes [expr {$count == 2 ? 10e-12 : ""}]
        return [dict create changes $changes windows [list [list [expr {0.8 * $ring_settle}] $stop]] stop $stop]
    }
    set period [lindex $clock 1]
    set changes {}
    set windows {}
    for {set index 0} {$index < $count} {incr index} {
        set start [expr {(3 + 3 * $index) * $period}]
        if {$index} {
            lappend changes [expr {$start - 1.25 * $period}]
        }
        lappend windows [list $start [expr {$start + 1.75 * $period}]]
    }
    return [dict create changes $changes windows $windows stop [lindex $windows end 1]]
}

# Code bits from sources through kit inverters
proc code_lines {codes changes} {
    global vdd
    set lines {}
    foreach side {up dn} index {0 1} {
        for {set bit 0} {$bit < 4} {incr bit} {
            set points {}
            foreach code $codes moment [list 0 {*}$changes] {
                set level [expr {([lindex [code_levels $code] $index] >> $bit) & 1 ? 0 : $vdd}]
                if {![llength $points]} {
                    lappend points 0 $level
                } elseif {$level != [lindex $points end]} {
                    lappend points [format %.6g $moment] [lindex $points end] [format %.6g [expr {$moment + 10e-12}]] $level
                }
            }
            set source [expr {[llength $points] == 2 ? [lindex $points 1] : "pwl([join $points])"}]
            lappend lines "v$side$bit ${side}_in$bit 0 $source" \
                "x$side$bit aux_vss aux_vdd ${side}_in$bit code_$side$bit INVx1_ASAP7_75t_R"
        }
    }
    return [join $lines \n]
}

# The corrector at a sequence of codes, driven by the oscillator (clock "ring") or by a recorded
# period of its output (clock the file of that source and its period), and loaded by the
# serializer. Without codes the deck runs to its operating point at the mid code.
proc corrector_deck {name title cells names clock codes {extra ""} {control ""} {level ""}} {
    global header kit serializer band vlock vdd clock_period
    if {$level eq ""} {
        set level [expr {$vdd / 2}]
    }
    set timing [schedule $clock [llength $codes]]
    set stop [dict get $timing stop]
    if {![llength $codes]} {
        set codes 0
    }
    if {$control eq ""} {
        set control "wrdata ${name}_waves.txt v(out) v(clk) v(xdcc.sense)
meas tran dcc_current avg i(vdcc) from=[format %.5g [expr {$stop - 2 * $clock_period}]] to=[format %.5g $stop]"
    }
    if {$clock eq "ring"} {
        set clock_lines "* OSCILLATOR
[tie start 0]
[bits kv {0 0}]
[tie hr0 0]
[tie hr1 1]
[band_drivers $band]
vctrl vctrl 0 $vlock
xbias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd vss [dict get $names xbias]
vload_cp ibias_cp 0 0.35
vload_amp ibias_amp 0 0.35
xvco vctrl vbh start hr0 hr1 b0 b1 b2 b3 clk vdd vss [dict get $names xvco]
[wire_loads vbh]
[ring_start xvco]"
    } else {
        set clock_lines "* OSCILLATOR OUTPUT
* One period of this seed's ring buffer output, recorded with the corrector as its load. The code
* does not move the corrector's input stage, so the ring's output is the same at every code.
.include \"[lindex $clock 0]\""
    }
    return "* $title
.include \"$header\"
.include \"$cells\"
.include \"$kit\"
.include \"$serializer\"
.options rshunt=1e9

vpll vdd 0 {vdd}
vaux aux_vdd 0 {vdd}
vauxs aux_vss 0 0
vss vss 0 0
vdcc vdd_dcc 0 {vdd}
vserial vdd_serial 0 {vdd}

$clock_lines
* the divider's first cell
cdivider clk vss 1f
[wire_loads clk]

* CORRECTOR CONTROLS
[code_lines $codes [dict get $timing changes]]
vswap_in swap_in 0 {vdd}
xswap aux_vss aux_vdd swap_in swap INVx1_ASAP7_75t_R
vclock_in clock_in 0 {vdd}
xclock aux_vss aux_vdd clock_in cmpclk INVx1_ASAP7_75t_R

* CORRECTOR AND SERIALIZER
xdcc clk code_up0 code_up1 code_up2 code_up3 code_dn0 code_dn1 code_dn2 code_dn3 cmpclk swap out cmpp cmpn vdd_dcc vss [dict get $names xdcc]
xcmpp aux_vss aux_vdd cmpp cmpp_load INVx1_ASAP7_75t_R
xcmpn aux_vss aux_vdd cmpn cmpn_load INVx1_ASAP7_75t_R
xserializer vss vdd_serial out vss serializer_qn DFFHQNx8
cserializer out vss {10f*cscale}
[wire_loads out]

* The sense filter loads out through 40 k, so it starts near the average of out. From a rail it
* would move the duty by 0.4 %.
.ic v(xdcc.xsense.sfirst)=[format %.5f $level] v(xdcc.sense)=[format %.5f $level]
$extra

.options method=trap
.tran 1p [format %.5g $stop] 0 @MAXSTEP@
.control
run
$control
.endc
.end
"
}

# Duty and mean level of out in each code's window, and the ripple on sense
proc staircase_levels {waves codes clock} {
    global root vdd
    set arguments {}
    foreach code $codes span [dict get [schedule $clock [llength $codes]] windows] {
        lappend arguments --window c$code {*}[lmap moment $span {format %.6g $moment}]
    }
    set output [run_python $root -m altone.duty $waves v(out) v(clk) v(xdcc.sense) --level [expr {$vdd / 2}] \
        --ripple v(xdcc.sense) {*}$arguments]
    set found [dict create]
    foreach code $codes {
        dict set found $code [list [log_value $output c${code}_duty_pct] [log_value $output c${code}_mean_v] \
            [log_value $output c${code}_ripple_v]]
    }
    return $found
}

# sense less ref at each code, as CODE=VOLTS
proc sensed_words {levels} {
    global vdd
    return [lmap code [lsort -integer [dict keys $levels]] {
        format %d=%.6f $code [expr {[lindex [dict get $levels $code] 1] - $vdd / 2}]
    }]
}

# The ring's output in the last period of a run, as a repeating source
proc clock_record {waves target} {
    global root vdd
    set output [run_python $root -m altone.clock_record $waves v(out) v(clk) v(xdcc.sense) --signal v(clk) \
        --level [expr {$vdd / 2}] --source vclk clk 0 --output $target]
    return [list $target [expr {1e-12 * [log_value $output period_ps]}]]
}

cd $dir

# STARTING STATE
# Every oscillator deck starts Newton from the operating point of the deck without mismatch.
set nominal_names [dict create xbias bias xvco vco xdcc dcc]
set deck [file join $dir start.sp]
write_file $deck [corrector_deck start "Altone corrector without mismatch, operating point" $level_netlist \
    $nominal_names ring {} "" "set filetype=ascii\nwrite start.raw"]
spice_runs [list $deck {1p}]
set guess [file join $dir guess.spice]
run_python $root -m altone.nodeset [file join $dir start.raw] $guess
set start_lines ".include \"$guess\""

# NOMINAL STAIRCASE
# The oscillator drives the corrector at the mid code, and its recorded output then drives the
# corrector over codes across the whole range.
set deck [file join $dir nominal_ring.sp]
write_file $deck [corrector_deck nominal_ring "Altone corrector at 4.8 GHz without mismatch, mid code" $level_netlist \
    $nominal_names ring 0 $start_lines]
set text [lindex [spice_runs [list $deck {2p 1.5p}]] 0]
set nominal_ring [dict get [staircase_levels nominal_ring_waves.txt 0 ring] 0]
set power [expr {-[log_value $text dcc_current] * $vdd * 1e3}]
set nominal_clock [clock_record nominal_ring_waves.txt [file join $dir clock_nominal.sp]]
set clock_output [run_python $root -m altone.duty nominal_ring_waves.txt v(out) v(clk) v(xdcc.sense) --only v(clk) --level [expr {$vdd / 2}] \
    --start [expr {0.8 * $ring_settle}]]

set deck [file join $dir nominal.sp]
write_file $deck [corrector_deck nominal "Altone corrector at 4.8 GHz without mismatch, codes $nominal_codes" $level_netlist \
    $nominal_names $nominal_clock $nominal_codes]
spice_runs [list $deck {2p 1.5p}]
set nominal [staircase_levels nominal_waves.txt $nominal_codes $nominal_clock]
set nominal_words [sensed_words $nominal]
set step [expr {([lindex [dict get $nominal 15] 1] - [lindex [dict get $nominal -15] 1]) / 30}]

puts "band = $code"
puts "vctrl_v = $vlock"
puts [format "frequency_ghz = %.4f" [expr {1e3 / [log_value $clock_output {v\(clk\)_period_ps}]}]]
puts [format "input_duty_pct = %.3f" [log_value $clock_output {v\(clk\)_duty_pct}]]
puts [format "nominal_mid_pct = %.3f" [lindex $nominal_ring 0]]
foreach code $nominal_codes {
    puts [format "nominal_%s_pct = %.3f" [string map {- m} $code] [lindex [dict get $nominal $code] 0]]
}
puts [format "trim_down_pct = %.3f" [expr {[lindex [dict get $nominal 0] 0] - [lindex [dict get $nominal -15] 0]}]]
puts [format "trim_up_pct = %.3f" [expr {[lindex [dict get $nominal 15] 0] - [lindex [dict get $nominal 0] 0]}]]
puts [format "power_mid_mw = %.4f" $power]

# SEEDS
set names_of [dict create]
foreach seed $seeds {
    set cells [file join $dir cells_seed$seed.spice]
    set drawn [run_python $root -m altone.threshold_draws $level_netlist $cells $seed $sigma {*}$mismatch_paths]
    set names [dict create]
    foreach instance {xbias xvco xdcc} {
        if {![regexp -line "^$instance = (\\S+)$" $drawn -> name]} {
            error "the threshold draws name no subcircuit for $instance"
        }
        dict set names $instance $name
    }
    set copies [read_file $cells]
    foreach cell {strongarm dcc_sense} instance {xcompare xsense} {
        set copy ${cell}_xdcc_$instance
        if {![regexp -nocase -line "^\\.subckt\\s+$copy\\s" $copies]} {
            error "seed $seed: no copy $copy of $cell in the threshold draws"
        }
        dict set names $instance $copy
    }
    dict set names_of $seed $names
}

# COMPARATOR THRESHOLDS
# The comparator of each seed behind copies of its input networks, sense fed from a DC source. A
# bisection over sense less ref finds where the decision turns high, with swap low and then high.
proc bisection_lines {swapped} {
    global threshold_range threshold_rounds vdd
    return "alter vswap_in dc = [expr {$swapped ? 0 : $vdd}]
let low = -$threshold_range
let high = $threshold_range
let round = 0
while round < $threshold_rounds
  let middle = (low + high) / 2
  alter vdifference dc = middle
  tran 1p 220p 0 2p
  meas tran decision find v(cmpp) at=210p
  meas tran other find v(cmpn) at=210p
  if decision > other
    let high = middle
  else
    let low = middle
  end
  destroy all
  let round = round + 1
end
let low$swapped = low
let high$swapped = high
print low$swapped high$swapped"
}

proc threshold_deck {seed} {
    global dir header kit names_of
    set names [dict get $names_of $seed]
    set path [file join $dir threshold_seed$seed.sp]
    write_file $path "* Altone comparator thresholds, mismatch seed $seed
.include \"$header\"
.include \"[file join $dir cells_seed$seed.spice]\"
.include \"$kit\"
.options rshunt=1e9

vaux aux_vdd 0 {vdd}
vauxs aux_vss 0 0
vss vss 0 0
vdcc vdd_dcc 0 {vdd}
vhalf half 0 {vdd/2}
vdifference in half dc 0

* CONTROLS
vswap_in swap_in 0 {vdd}
xswap aux_vss aux_vdd swap_in swap INVx1_ASAP7_75t_R
vclock_in clock_in 0 pwl(0 {vdd} 40p {vdd} 55p 0)
xclock aux_vss aux_vdd clock_in cmpclk INVx1_ASAP7_75t_R

* COMPARATOR
xsense in sense ref vss vdd_dcc [dict get $names xsense]
xcompare sense ref cmpclk swap cmpp cmpn vdd_dcc vss [dict get $names xcompare]
xcmpp aux_vss aux_vdd cmpp cmpp_load INVx1_ASAP7_75t_R
xcmpn aux_vss aux_vdd cmpn cmpn_load INVx1_ASAP7_75t_R
[wire_loads {sense ref}]

.options method=trap
.control
[bisection_lines 0]
[bisection_lines 1]
.endc
.end
"
    return $path
}

set runs {}
foreach seed $seeds {
    lappend runs [threshold_deck $seed] none
}
set thresholds [dict create]
foreach seed $seeds text [spice_runs $runs] {
    foreach swapped {0 1} {
        set low [log_value $text low$swapped]
        set high [log_value $text high$swapped]
        if {$low <= -0.99 * $threshold_range || $high >= 0.99 * $threshold_range} {
            error "seed $seed: the comparator threshold with swap $swapped lies beyond [expr {1e3 * $threshold_range}] mV"
        }
        dict set thresholds $seed $swapped [expr {($low + $high) / 2}]
    }
}

# UNTRIMMED RUNS
# Each seed's oscillator drives its corrector at the mid code. The last period of the ring's
# output is recorded to drive the staircases.
set runs {}
foreach seed $seeds {
    set name untrimmed_seed$seed
    set deck [file join $dir $name.sp]
    write_file $deck [corrector_deck $name "Altone corrector at 4.8 GHz, mismatch seed $seed, mid code" \
        [file join $dir cells_seed$seed.spice] [dict get $names_of $seed] ring 0 $start_lines]
    lappend runs $deck {2p 1.5p}
}
spice_runs $runs
set levels_of [dict create]
set untrimmed [dict create]
set clocks [dict create]
set wanted [dict create]
foreach seed $seeds {
    dict set untrimmed $seed [dict get [staircase_levels untrimmed_seed${seed}_waves.txt 0 ring] 0]
    dict set clocks $seed [clock_record untrimmed_seed${seed}_waves.txt [file join $dir clock_seed$seed.sp]]
    dict set levels_of $seed [dict create]
    set shift [expr {[lindex [dict get $untrimmed $seed] 1] - [lindex $nominal_ring 1]}]
    set output [run_python $root -m altone.trim_decisions first --threshold [dict get $thresholds $seed 0] \
        --threshold [dict get $thresholds $seed 1] --shift $shift --margin 0 -- {*}$nominal_words]
    regexp -line {^codes =(.*)$} $output -> codes
    dict set wanted $seed [string trim $codes]
}

# STAIRCASES
# Each seed's staircase covers, for each search, the codes about where its threshold crosses the
# nominal staircase moved to the seed's own mid code. Codes that still leave a decision of either
# search open run in a further staircase.
for {set round 1} {$round <= $staircase_rounds} {incr round} {
    set runs {}
    foreach seed $seeds {
        set codes [dict get $wanted $seed]
        if {![llength $codes]} {
            continue
        }
        set name staircase_seed${seed}_$round
        set deck [file join $dir $name.sp]
        write_file $deck [corrector_deck $name "Altone corrector at 4.8 GHz, mismatch seed $seed, codes $codes" \
            [file join $dir cells_seed$seed.spice] [dict get $names_of $seed] [dict get $clocks $seed] $codes]
        lappend runs $deck {2p 1.5p}
    }
    if {![llength $runs]} {
        break
    }
    spice_runs $runs
    foreach {deck steps} $runs {
        regexp {seed(\d+)_} [file tail $deck] -> seed
        set measured [staircase_levels [file rootname $deck]_waves.txt [dict get $wanted $seed] [dict get $clocks $seed]]
        dict set levels_of $seed [dict merge [dict get $levels_of $seed] $measured]
        set output [run_python $root -m altone.trim_decisions wanted --threshold [dict get $thresholds $seed 0] \
            --threshold [dict get $thresholds $seed 1] --step $step -- {*}[sensed_words [dict get $levels_of $seed]]]
        regexp -line {^codes =(.*)$} $output -> codes
        dict set wanted $seed [string trim $codes]
    }
}
foreach seed $seeds {
    if {[llength [dict get $wanted $seed]]} {
        error "seed $seed: after $staircase_rounds staircases the codes [dict get $wanted $seed] still leave a decision open"
    }
}

# TRIM LOGIC
# The logic's own trim module runs in Icarus against each seed's decisions.
set image [file join $dir dcc_trim_tb.vvp]
if {[catch {exec iverilog -g2012 -o $image [file join $root tb dcc_trim_tb.sv] [file join $root rtl dcc_trim.sv] \
        [file join $root rtl synchroniser.sv]} message]} {
    error "iverilog failed: $message"
}
set trims [dict create]
foreach seed $seeds {
    set output [run_python $root -m altone.trim_decisions bits --threshold [dict get $thresholds $seed 0] \
        --threshold [dict get $thresholds $seed 1] -- {*}[sensed_words [dict get $levels_of $seed]]]
    if {[catch {exec vvp -n $image +direct=[log_value $output decisions0] +swapped=[log_value $output decisions1]} text]} {
        error "seed $seed: the trim logic failed in Icarus: $text"
    }
    foreach name {direct swapped applied fail} {
        dict set trims $seed $name [log_value $text $name]
    }
}

# TRIMMED RUNS
# Each seed's oscillator drives its corrector at the applied code, the sense filter started at the
# level that the staircase gives there.
set runs {}
foreach seed $seeds {
    set applied [dict get $trims $seed applied]
    set levels [dict get $levels_of $seed]
    set known [lsort -integer [dict keys $levels]]
    set below [lindex $known 0]
    set above [lindex $known end]
    foreach code $known {
        if {$code <= $applied} {
            set below $code
        }
    }
    foreach code [lreverse $known] {
        if {$code >= $applied} {
            set above $code
        }
    }
    set low [lindex [dict get $levels $below] 1]
    set high [lindex [dict get $levels $above] 1]
    set level [expr {$above == $below ? $low : $low + ($high - $low) * ($applied - $below) / double($above - $below)}]
    set name trimmed_seed$seed
    set deck [file join $dir $name.sp]
    write_file $deck [corrector_deck $name "Altone corrector at 4.8 GHz, mismatch seed $seed, trimmed to code $applied" \
        [file join $dir cells_seed$seed.spice] [dict get $names_of $seed] ring [list 0 $applied] $start_lines "" $level]
    lappend runs $deck {2p 1.5p}
}
spice_runs $runs

# FIGURES
set untrimmed_duties {}
set trimmed {}
set ripples {}
set failed 0
foreach seed $seeds {
    set applied [dict get $trims $seed applied]
    set measured [dict get [staircase_levels trimmed_seed${seed}_waves.txt [list $applied] ring] $applied]
    lappend untrimmed_duties [lindex [dict get $untrimmed $seed] 0]
    lappend trimmed [lindex $measured 0]
    lappend ripples [expr {1e3 * [lindex $measured 2]}]
    incr failed [dict get $trims $seed fail]
    puts [format "seed%d_threshold_direct_mv = %.3f" $seed [expr {1e3 * [dict get $thresholds $seed 0]}]]
    puts [format "seed%d_threshold_swapped_mv = %.3f" $seed [expr {1e3 * [dict get $thresholds $seed 1]}]]
    puts "# seed $seed: staircase codes [lsort -integer [dict keys [dict get $levels_of $seed]]]"
    puts "seed${seed}_search_direct = [dict get $trims $seed direct]"
    puts "seed${seed}_search_swapped = [dict get $trims $seed swapped]"
    puts [format "seed%d_untrimmed_pct = %.3f" $seed [lindex $untrimmed_duties end]]
    puts "seed${seed}_trim_code = $applied"
    puts [format "seed%d_trimmed_pct = %.3f" $seed [lindex $trimmed end]]
    puts [format "seed%d_ripple_mv = %.3f" $seed [lindex $ripples end]]
}
set worst [run_python $root -m altone.duty_error {*}$untrimmed_duties]
puts "duty_untrimmed_pct = [log_value $worst duty_pct]"
puts "untrimmed_worst_seed = [lindex $seeds [log_value $worst index]]"
set worst [run_python $root -m altone.duty_error {*}$trimmed]
set index [log_value $worst index]
puts "duty_trimmed_pct = [log_value $worst duty_pct]"
puts "trimmed_worst_seed = [lindex $seeds $index]"
puts "trim_code = [dict get $trims [lindex $seeds $index] applied]"
puts [format "ripple_mv = %.3f" [tcl::mathfunc::max {*}$ripples]]
puts "trim_fail_seeds = $failed"
puts "step_retries = $spice_retries"
puts [format "spice_cpu_s = %.1f" [spice_cpu]]
puts [format "cpu_s = %.1f" [children_cpu]]
