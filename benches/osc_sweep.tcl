set root [pwd]
source [file join $root benches runner.tcl]
source [file join $root benches kit.tcl]

set work [bench_env SIGNOFF_DIR]
set header [bench_env SIGNOFF_HEADER]
set netlist [bench_env SIGNOFF_NETLIST]
set vdd [bench_env SIGNOFF_VDD]

set bands 16
set steps {0 1 2 3}
set nominal_step 2
set end_bands {0 15}
set window_ends {0.40 0.15}
set vmid 0.275
set release 50e-12
set start_step 1.5p
set sweep_steps {2p 1.5p}

# SEGMENT TIMING
# Each band runs 0.40 V and then 0.15 V in one transient. A segment settles and then holds one period
# measured between two like crossings of the clock mid-level, so it must last the settling time plus
# 1.5 periods at the slowest frequency the band reaches at any corner. The step of the whole window
# leaves twice the residual of a half-window step, so it gets 0.5 ns where a half step had 0.4 ns.
set settle_first 0.95e-9
set settle_step 0.5e-9
set slowest_period {0.27e-9 0.48e-9} ;# band 0 and band 15 of the nominal step, with margin
set step_period {1.45 1.2 1.0 1.0} ;# steps 0 to 3 against the nominal step
#
# Band 15 at 0.40 V is the slowest point of a step. A sweep runs it first on these segments and then
# sizes the other bands of the step to its period with 25% margin, because at most cases the ring runs
# well ahead of the slowest one. The bench checks that every measured period ends inside its segment.
set period_margin 1.25
set period_scale [dict create]
proc osc_segment {band first step} {
    global settle_first settle_step slowest_period step_period bands period_scale
    lassign $slowest_period period0 period15
    set scale [expr {[dict exists $period_scale $step] ? [dict get $period_scale $step] : 1.0}]
    set period [expr {$scale * [lindex $step_period $step] * ($period0 + ($period15 - $period0) * $band / ($bands - 1.0))}]
    set settle [expr {$first ? $settle_first : $settle_step}]
    return [list $settle [expr {$settle + 1.5 * $period}]]
}

# KIT CELLS
# Band bits and start are static during a run, so they are driven by the kit's schematic
# netlists. With the extracted netlists ngspice stopped on a tiny time step at the driver.
set kit [file join $work kit_cells.sp]
kit_schematic_cells $kit {INVx1_ASAP7_75t_R INVx3_ASAP7_75t_R}

# vbh comes from the bias block so that the header current follows the corner.
if {![regexp -nocase -line {^\s*\.subckt\s+bias\s} [read_file $netlist]]} {
    error "bias is not among the bench cells"
}
set includes [list $header $netlist [file join $root blocks vco.sp] $kit]

# RUNS
proc osc_outcome {name lines steps} {
    global work
    set deck [file join $work $name.sp]
    write_file $deck "[join $lines "\n"]\n"
    return [lindex [spice_outcomes [list $deck $steps]] 0]
}

proc osc_common_lines {title} {
    global includes
    set lines [list $title]
    foreach file $includes {
        lappend lines ".include $file"
    }
    return $lines
}

# Band bits, coarse step bits and start reach the oscillator through kit inverters (ports A VDD VSS Y),
# as they will from the logic.
proc osc_control_lines {vctrl_source} {
    global release nominal_step
    set lines [list "" "* CONTROLS" "vkit vdd 0 {vdd}"]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines ".param bit$bit=0" \
            "vbit$bit bitb$bit 0 {vdd*(1-bit$bit)}" \
            "xbit$bit bitb$bit vdd 0 b$bit INVx3_ASAP7_75t_R"
    }
    for {set bit 0} {$bit < 2} {incr bit} {
        lappend lines ".param coarse$bit=[expr {($nominal_step >> $bit) & 1}]" \
            "vcoarse$bit coarseb$bit 0 {vdd*(1-coarse$bit)}" \
            "xcoarse$bit coarseb$bit vdd 0 hr$bit INVx1_ASAP7_75t_R"
    }
    lappend lines ".param nostart=0" \
        "vstart startb 0 pwl(0 {nostart*vdd} $release {nostart*vdd} [expr {$release + 20e-12}] {vdd})" \
        "xstart startb vdd 0 start INVx1_ASAP7_75t_R" \
        "" "* BIAS" {*}[osc_bias_lines] \
        "" "* CONTROL VOLTAGE" $vctrl_source
    return $lines
}

proc osc_bias_lines {} {
    return [list "vbias vdd_bias 0 {vdd}" \
        "xbias ibias_cp ibias_amp vbh vmid start 0 0 vdd_bias 0 bias" \
        "vcp ibias_cp 0 0.35" \
        "vamp ibias_amp 0 0.35"]
}

# The clock load stands for the first divider cell, the corrector input and their wire.
set clock_load "cload clk 0 {5f*cscale}"

# Each band starts from the state that start forces on stage 0, as a .nodeset with a 1 Gohm shunt on
# every node. At -40 C direct Newton and gmin stepping fail in every band, because off BSIM-CMG devices
# leave internal nodes that the shunt does not reach, and only source stepping finds the point. It
# fails in a few bands that move with the guess and the solver, so a failed operating point is tried
# again from a lower guess, then with the default sparse solver, then from a higher guess and last from
# the lower guess with the sparse solver, and the bench prints the count. At -40 C band 1 at hr = 10
# converges only from the last start.
set attempts {
    {0.35 ".options method=trap rshunt=1e9 klu"}
    {0.3 ".options method=trap rshunt=1e9 klu"}
    {0.35 ".options method=trap rshunt=1e9"}
    {0.4 ".options method=trap rshunt=1e9 klu"}
    {0.3 ".options method=trap rshunt=1e9"}
}

# At 125 C both kinds of gmin stepping fail in most bands of the upper steps and cost up to 2000
# iterations before source stepping finds the point in about 75. At -40 C source stepping alone fails
# in the transient's operating point where dynamic gmin stepping converges. So a step whose band 15
# needed source stepping runs its other bands with source stepping first, ahead of the usual starts.
set source_start {0.35 ".options method=trap rshunt=1e9 klu noopiter gminsteps=0"}
set source_steps {}
proc osc_attempts {step} {
    global attempts source_start source_steps
    if {$step in $source_steps} {
        return [linsert $attempts 0 $source_start]
    }
    return $attempts
}
set solver [lindex $attempts 0 1]

proc osc_sweep_lines {band vctrls high solver step} {
    global bands vdd clock_load
    set start_guess ".nodeset v(xvco.outp0)=0 v(xvco.outn0)=$high v(xvco.outp1)=$high v(xvco.outn1)=0 v(xvco.outp2)=0 v(xvco.outn2)=$high v(xvco.outp3)=$high v(xvco.outn3)=0"
    set lines [osc_common_lines "oscillator band $band, hr step $step, at [join $vctrls {, }] V"]
    set half [expr {$vdd / 2}]
    set starts {0.0}
    set settles {}
    foreach vctrl $vctrls {
        lassign [osc_segment $band [expr {[llength $starts] == 1}] $step] settle length
        lappend settles $settle
        lappend starts [expr {[lindex $starts end] + $length}]
    }
    set wave "0 [lindex $vctrls 0]"
    foreach vctrl [lrange $vctrls 1 end] before [lrange $vctrls 0 end-1] start [lrange $starts 1 end-1] {
        set edge [format %.4g $start]
        append wave " $edge $before [expr {$edge + 20e-12}] $vctrl"
    }
    lappend lines {*}[osc_control_lines "vctrl vctrl 0 pwl($wave)"] "" "* OSCILLATOR" \
        "vvco vdd_vco 0 {vdd}" \
        "xvco vctrl vbh start hr0 hr1 b0 b1 b2 b3 clk vdd_vco 0 vco" \
        $clock_load \
        "" $start_guess $solver ".control"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "alterparam bit$bit=[expr {($band >> $bit) & 1}]"
    }
    for {set bit 0} {$bit < 2} {incr bit} {
        lappend lines "alterparam coarse$bit=[expr {($step >> $bit) & 1}]"
    }
    lappend lines "reset" "tran @MAXSTEP@ [format %.4g [lindex $starts end]]"
    foreach vctrl $vctrls start [lrange $starts 0 end-1] end [lrange $starts 1 end] settle $settles {
        set from [format %.4g [expr {$start + $settle + ($start > 0 ? 20e-12 : 0)}]]
        lappend lines "meas tran first when v(clk)=$half cross=1 td=$from" \
            "meas tran last when v(clk)=$half cross=3 td=$from" \
            "meas tran supply avg i(vvco) from=\$&first to=\$&last" \
            "let ghz = 1 / (last - first) / 1e9" \
            "let mw = -supply * $vdd * 1e3" \
            "echo point $band $vctrl \$&ghz \$&mw \$&last [format %.4g $end]"
    }
    lappend lines ".endc" ".end"
    return $lines
}

# The leaves sit on their own supplies here so that ring and buffer power are read apart.
# Both runs start in the common-mode latch: stages 0 and 2 high on both sides, 1 and 3 low.
proc osc_start_lines {band vctrl} {
    global vdd start_step release clock_load solver
    set stop 1.4e-9
    set lines [osc_common_lines "oscillator start-up and power"]
    lappend lines {*}[osc_control_lines "vctrl vctrl 0 $vctrl"] "" "* OSCILLATOR" \
        "vring vdd_ring 0 {vdd}" \
        "vbuf vdd_buf 0 {vdd}" \
        "xring vctrl vbh start hr0 hr1 outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3 vdd_ring 0 ring"
    foreach node {outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3} {
        lappend lines "xload_$node $node b0 b1 b2 b3 0 loadbank" "cw_$node $node 0 {cwire}"
    }
    lappend lines "xbuf outp2 outn2 clk vdd_buf 0 ringbuf" $clock_load \
        ".ic v(outp0)=0.4 v(outn0)=0.4 v(outp1)=0 v(outn1)=0 v(outp2)=0.4 v(outn2)=0.4 v(outp3)=0 v(outn3)=0" \
        "" $solver ".control"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "alterparam bit$bit=[expr {($band >> $bit) & 1}]"
    }
    set half [expr {$vdd / 2}]
    lappend lines "reset" "tran $start_step $stop" \
        "meas tran first when v(clk)=$half rise=3" \
        "meas tran last when v(clk)=$half rise=5" \
        "meas tran fall when v(clk)=$half fall=1 td=\$&first" \
        "meas tran ring avg i(vring) from=\$&first to=\$&last" \
        "meas tran buffer avg i(vbuf) from=\$&first to=\$&last" \
        "let period = (last - first) / 2" \
        "let ghz = 1 / period / 1e9" \
        "let duty = 100 * (fall - first) / period" \
        "let ring_mw = -ring * $vdd * 1e3" \
        "let buffer_mw = -buffer * $vdd * 1e3" \
        "echo started_ghz = \$&ghz" \
        "echo clk_duty_pct = \$&duty" \
        "echo ring_power_mw = \$&ring_mw" \
        "echo ringbuf_power_mw = \$&buffer_mw" \
        "alterparam nostart=1" \
        "reset" "tran $start_step $stop" \
        "meas tran high max v(outp2) from=[expr {$stop - 0.5e-9}] to=$stop" \
        "meas tran low min v(outp2) from=[expr {$stop - 0.5e-9}] to=$stop" \
        "let swing = high - low" \
        "echo unstarted_swing_v = \$&swing" \
        ".endc" ".end"
    return $lines
}

# SWEEP
# Steps are numbered by their code, 0 to 3 for hr = 00 to 11, slowest first.
# One deck a band, so that every operating point starts from the same guess rather than from the
# previous band's solution, which stopped one band at -40 C. The window ends run in every band and
# vmid only in the two bands whose ends average nearest 4.8 GHz, where the gain and lock figures lie.
# A deck runs at a 2 ps step and again at 1.5 ps if it stops on a tiny time step, which some bands at
# fast_cold do on b0 (see the failure note on the bench time step). The decks of a list run side by
# side, and those whose operating point failed run again together from the next start.
set op_retries 0
proc osc_run_bands {runs} {
    global sweep_steps work op_retries nominal_step
    set texts [dict create]
    set waiting [lmap run $runs {list $run 0}]
    while {[llength $waiting]} {
        set decks {}
        foreach entry $waiting {
            lassign $entry run attempt
            lassign $run name band vctrls step
            if {$step eq ""} {
                set step $nominal_step
            }
            lassign [lindex [osc_attempts $step] $attempt] high solver
            set deck [file join $work [expr {$attempt ? "${name}_retry$attempt" : $name}].sp]
            write_file $deck "[join [osc_sweep_lines $band $vctrls $high $solver $step] "\n"]\n"
            lappend decks $deck $sweep_steps
        }
        set again {}
        foreach entry $waiting result [spice_outcomes $decks] {
            lassign $entry run attempt
            lassign $run name band vctrls step
            if {$step eq ""} {
                set step $nominal_step
            }
            if {[dict get $result ok]} {
                dict set texts $name [dict get $result text]
            } elseif {![string match "*op failed*" [dict get $result text]]} {
                error [dict get $result message]
            } elseif {$attempt + 1 < [llength [osc_attempts $step]]} {
                lappend again [list $run [expr {$attempt + 1}]]
                incr op_retries
            } else {
                error "band $band at step $step: the operating point failed from every start ([file join $work $name]*.log)"
            }
        }
        set waiting $again
    }
    return [lmap run $runs {dict get $texts [lindex $run 0]}]
}

# Segment scale of a step from the points of its band 15 (band vctrl_v frequency_ghz vco_supply_mw)
proc osc_step_scale {step rows} {
    global period_margin slowest_period step_period
    set frequencies [lmap row $rows {lindex $row 2}]
    if {![llength $frequencies] || [lsearch -not -regexp $frequencies {^[0-9.]+([eE][-+]?[0-9]+)?$}] >= 0} {
        error "no frequency to size the segments of step $step: $rows"
    }
    set period [expr {1e-9 / [tcl::mathfunc::min {*}$frequencies]}]
    set table [expr {[lindex $step_period $step] * [lindex $slowest_period 1]}]
    return [expr {min(1.0, $period_margin * $period / $table)}]
}

# Runs band 15 of each step first, sets the step's segment scale from its slowest point and its first
# start from the way its operating point was found, and then runs the other bands
proc osc_run_sized {runs} {
    global bands nominal_step period_scale source_steps
    set first {}
    set rest {}
    foreach run $runs {
        if {[lindex $run 1] == $bands - 1} {
            lappend first $run
        } else {
            lappend rest $run
        }
    }
    set texts [dict create]
    foreach run $first text [osc_run_bands $first] {
        dict set texts [lindex $run 0] $text
        set step [expr {[lindex $run 3] eq "" ? $nominal_step : [lindex $run 3]}]
        dict set period_scale $step [osc_step_scale $step [osc_band_rows $text]]
        set start "usual starts"
        if {[regexp {Starting source stepping} $text]} {
            lappend source_steps $step
            set start "source stepping first"
        }
        spice_say "step $step: segments at [format %.3f [dict get $period_scale $step]] of the table, $start"
    }
    foreach run $rest text [osc_run_bands $rest] {
        dict set texts [lindex $run 0] $text
    }
    return [lmap run $runs {dict get $texts [lindex $run 0]}]
}

proc osc_run_band {name band vctrls {step ""}} {
    return [lindex [osc_run_bands [list [list $name $band $vctrls $step]]] 0]
}

# A point whose second crossing falls after its segment's end was measured across the next step of
# vctrl, so the bench stops there rather than print it.
proc osc_band_rows {text} {
    set rows {}
    foreach {line band vctrl ghz mw last end} [regexp -all -inline -line {^point (\d+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $text] {
        if {$last > $end} {
            error "band $band at $vctrl V: the period ends at [format %.4g $last] s, after its segment ($end s), so the ring ran slower than the segment allows"
        }
        lappend rows "$band $vctrl $ghz $mw"
    }
    return $rows
}


# Rows of a coarse step table, the step ahead of each sweep row
proc osc_step_rows {step rows} {
    return [lmap row $rows {concat $step $row}]
}

# STEP FIGURES
# Runs the band decks of runs, adds their points to rows (each tagged with its coarse step) and
# gives the oscillator model's step figures.
proc osc_step_figures {runs rows} {
    global work window_ends root
    foreach run $runs text [osc_run_sized $runs] {
        set band_rows [osc_band_rows $text]
        if {[llength $band_rows] != [llength $window_ends]} {
            error "[lindex $run 0] gave [llength $band_rows] points, not [llength $window_ends] (see [file join $work [lindex $run 0].log])"
        }
        lappend rows {*}[osc_step_rows [lindex $run 3] $band_rows]
    }
    set path [file join $work step_points.txt]
    write_file $path "# step band vctrl_v frequency_ghz vco_supply_mw\n[join $rows "\n"]\n"
    return [run_python $root -m altone.oscillator --steps $path]
}
