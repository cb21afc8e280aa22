set root [pwd]
source [file join $root benches spice.tcl]

set work [bench_env SIGNOFF_DIR]
set header [bench_env SIGNOFF_HEADER]
set netlist [bench_env SIGNOFF_NETLIST]
set vdd [bench_env SIGNOFF_VDD]
set kit_library [file join [bench_env PDK_ROOT] asap7 netlist asap7sc7p5t_28_R.cdl]
set cpu_total 0.0

set bands 16
set window {0.15 0.275 0.40}
set release 200e-12
set stop 2.6e-9

# KIT CELLS
# Band bits and start are static during a run, so they are driven by the kit's schematic
# netlists. With the extracted netlists ngspice stopped on a tiny time step at the driver.
# The schematic netlists name devices M and give W; the OSDI models need N instances sized by nfin.
proc kit_cells {source target cells} {
    set text [string map [list "\n+" " "] [read_file $source]]
    set keep 0
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set keep [expr {[lsearch -exact $cells $name] >= 0}]
        }
        if {!$keep || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^m\S*\s} $line]} {
            regsub -nocase {\s+w=\S+} "n$line" {} line
        }
        lappend lines $line
    }
    write_file $target "[join $lines "\n"]\n"
}

set kit [file join $work kit_cells.sp]
kit_cells $kit_library $kit {INVx1_ASAP7_75t_R INVx3_ASAP7_75t_R}

# vbh comes from the bias block so that the header current follows the corner.
if {![regexp -nocase -line {^\s*\.subckt\s+bias\s} [read_file $netlist]]} {
    error "bias is not among the bench cells"
}
set includes [list $header $netlist [file join $root blocks vco.sp] $kit]

# RUNS
proc run_deck {name lines} {
    global work cpu_total
    set deck [file join $work $name.sp]
    set log [file join $work $name.log]
    write_file $deck "[join $lines "\n"]\n"
    if {[catch {exec bash -c "cd '$work' && TIMEFORMAT='%U %S' && { time ngspice -b '$deck' > '$log' 2>&1 ; } 2>&1"} cpu]} {
        error "ngspice stopped with an error on $deck (see $log)"
    }
    set cpu_total [expr {$cpu_total + [lindex $cpu 0] + [lindex $cpu 1]}]
    set text [read_file $log]
    foreach pattern {
        {(?m)^\s*(Error|ERROR|Fatal)\y}
        {[Tt]imestep too small}
        {simulation\(s\) aborted}
        {doAnalyses: }
        {no such vector}
        {(?m)^Undefined parameter}
    } {
        if {[regexp -- $pattern $text line]} {
            error "ngspice reported '$line' on $deck (see $log)"
        }
    }
    return $text
}

proc common_lines {title} {
    global includes
    set lines [list $title]
    foreach file $includes {
        lappend lines ".include $file"
    }
    return $lines
}

# Band bits and start reach the oscillator through kit inverters (ports A VDD VSS Y), as they will from the logic.
proc control_lines {} {
    global release vdd
    set lines [list "" "* CONTROLS" "vkit vdd 0 {vdd}"]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines ".param bit$bit=0" \
            "vbit$bit bitb$bit 0 {vdd*(1-bit$bit)}" \
            "xbit$bit bitb$bit vdd 0 b$bit INVx3_ASAP7_75t_R"
    }
    lappend lines ".param nostart=0" \
        "vstart startb 0 pwl(0 {nostart*vdd} $release {nostart*vdd} [expr {$release + 20e-12}] {vdd})" \
        "xstart startb vdd 0 start INVx1_ASAP7_75t_R" \
        "" "* BIAS" \
        "vbias vdd_bias 0 {vdd}" \
        "xbias ibias_cp ibias_amp vbh vmid start 0 0 vdd_bias 0 bias" \
        "vcp ibias_cp 0 0.35" \
        "vamp ibias_amp 0 0.35" \
        "" "* CONTROL VOLTAGE" \
        ".param vc=0.275" \
        "vctrl vctrl 0 {vc}"
    return $lines
}

# The clock load stands for the first divider cell, the corrector input and their wire.
set clock_load "cload clk 0 {5f*cscale}"

# Each point starts from the state that start forces on stage 0 and is released at 200 ps.
proc sweep_lines {} {
    global bands window vdd stop clock_load
    set lines [common_lines "oscillator band sweep"]
    lappend lines {*}[control_lines] "" "* OSCILLATOR" \
        "vvco vdd_vco 0 {vdd}" \
        "xvco vctrl vbh start b0 b1 b2 b3 clk vdd_vco 0 vco" \
        $clock_load \
        ".ic v(xvco.outp0)=0 v(xvco.outn0)=0.4 v(xvco.outp1)=0.4 v(xvco.outn1)=0 v(xvco.outp2)=0 v(xvco.outn2)=0.4 v(xvco.outp3)=0.4 v(xvco.outn3)=0" \
        "" ".options method=trap" ".control"
    for {set band 0} {$band < $bands} {incr band} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines "alterparam bit$bit=[expr {($band >> $bit) & 1}]"
        }
        foreach vctrl $window {
            lappend lines "alterparam vc=$vctrl" "reset" "tran 1.5p $stop" \
                "meas tran first when v(clk)=[expr {$vdd / 2}] rise=3" \
                "meas tran last when v(clk)=[expr {$vdd / 2}] rise=6" \
                "meas tran supply avg i(vvco) from=\$&first to=\$&last" \
                "let ghz = 3 / (last - first) / 1e9" \
                "let mw = -supply * $vdd * 1e3" \
                "echo point $band $vctrl \$&ghz \$&mw"
        }
    }
    lappend lines ".endc" ".end"
    return $lines
}

# The leaves sit on their own supplies here so that ring and buffer power are read apart.
# Both runs start in the common-mode latch: stages 0 and 2 high on both sides, 1 and 3 low.
proc start_lines {band vctrl} {
    global vdd stop release clock_load
    set lines [common_lines "oscillator start-up and power"]
    lappend lines {*}[control_lines] "" "* OSCILLATOR" \
        "vring vdd_ring 0 {vdd}" \
        "vbuf vdd_buf 0 {vdd}" \
        "xring vctrl vbh start outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3 vdd_ring 0 ring"
    foreach node {outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3} {
        lappend lines "xload_$node $node b0 b1 b2 b3 0 loadbank" "cw_$node $node 0 {cwire}"
    }
    lappend lines "xbuf outp2 outn2 clk vdd_buf 0 ringbuf" $clock_load \
        ".ic v(outp0)=0.4 v(outn0)=0.4 v(outp1)=0 v(outn1)=0 v(outp2)=0.4 v(outn2)=0.4 v(outp3)=0 v(outn3)=0" \
        "" ".options method=trap" ".control"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "alterparam bit$bit=[expr {($band >> $bit) & 1}]"
    }
    set half [expr {$vdd / 2}]
    lappend lines "alterparam vc=$vctrl" "reset" "tran 1.5p $stop" \
        "meas tran first when v(clk)=$half rise=3" \
        "meas tran last when v(clk)=$half rise=6" \
        "meas tran fall when v(clk)=$half fall=1 td=\$&first" \
        "meas tran ring avg i(vring) from=\$&first to=\$&last" \
        "meas tran buffer avg i(vbuf) from=\$&first to=\$&last" \
        "let period = (last - first) / 3" \
        "let ghz = 1 / period / 1e9" \
        "let duty = 100 * (fall - first) / period" \
        "let ring_mw = -ring * $vdd * 1e3" \
        "let buffer_mw = -buffer * $vdd * 1e3" \
        "echo started_ghz = \$&ghz" \
        "echo clk_duty_pct = \$&duty" \
        "echo ring_power_mw = \$&ring_mw" \
        "echo ringbuf_power_mw = \$&buffer_mw" \
        "alterparam nostart=1" \
        "reset" "tran 1.5p $stop" \
        "meas tran high max v(outp2) from=[expr {$stop - 1e-9}] to=$stop" \
        "meas tran low min v(outp2) from=[expr {$stop - 1e-9}] to=$stop" \
        "let swing = high - low" \
        "echo unstarted_swing_v = \$&swing" \
        ".endc" ".end"
    return $lines
}

# SWEEP
set text [run_deck sweep [sweep_lines]]
set rows {}
foreach {line band vctrl ghz mw} [regexp -all -inline -line {^point (\d+) (\S+) (\S+) (\S+)$} $text] {
    lappend rows "$band $vctrl $ghz $mw"
}
if {[llength $rows] != $bands * [llength $window]} {
    error "the sweep gave [llength $rows] points, not [expr {$bands * [llength $window]}] (see $work/sweep.log)"
}
set points [file join $work points.txt]
write_file $points "# band vctrl_v frequency_ghz vco_supply_mw\n[join $rows "\n"]\n"
set figures [run_python $root -m altone.oscillator $points]
puts $figures

# START-UP AND POWER AT 4.8 GHZ
set band [log_value $figures band_4g8]
if {[catch {log_value $figures vctrl_4g8_v} vctrl]} {
    set vctrl 0.275
}
set text [run_deck start [start_lines $band $vctrl]]
foreach name {started_ghz clk_duty_pct ring_power_mw ringbuf_power_mw unstarted_swing_v} {
    puts "$name = [log_value $text $name]"
}
puts "ring_current_ma = [format %.4g [expr {[log_value $text ring_power_mw] / $vdd}]]"
puts "cpu_s = [format %.1f $cpu_total]"
