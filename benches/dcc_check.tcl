set root [pwd]
source [file join $root benches runner.tcl]

set period [expr {1 / 4.8e9}]
set source_duty 0.47
set source_edge 15e-12
set settle 0.55e-9
set cycles 5
set codes {}
for {set code -15} {$code <= 15} {incr code} {
    lappend codes $code
}
set clockrise 12e-9

# CORNER
# Under signoff the corner comes from its header. Run by hand, the corner named on the
# command line is read from the locked limits and a header of our own is written.
if {[info exists env(SIGNOFF_DIR)]} {
    set work [bench_env SIGNOFF_DIR]
    set header [bench_env SIGNOFF_HEADER]
    set netlist [bench_env SIGNOFF_NETLIST]
    set vdd [bench_env SIGNOFF_VDD]
} else {
    set corner [expr {$argc > 0 ? [lindex $argv 0] : "typical"}]
    set work [file join $root build dcc_check $corner]
    file mkdir $work
    set limits [read_file [file join $root signoff altone.limits.toml]]
    set found 0
    foreach block [lrange [split [string map [list {[[corner]]} \u0001] $limits] \u0001] 1 end] {
        if {[regexp {name\s*=\s*"([^"]+)"} $block -> name] && $name eq $corner} {
            regexp {process\s*=\s*"(\w+)"} $block -> process
            regexp {vdd\s*=\s*([0-9.]+)} $block -> vdd
            regexp {temp\s*=\s*(-?[0-9.]+)} $block -> temp
            regexp {params\s*=\s*\{([^\}]*)\}} $block -> params
            set found 1
        }
    }
    if {!$found} {
        error "no corner $corner in signoff/altone.limits.toml"
    }
    set lines [list ".include $env(PDK_ROOT)/asap7/models/ngspice/7nm_[string toupper $process].pm" \
        ".temp $temp" ".param vdd=$vdd"]
    foreach pair [split $params ","] {
        lassign [split $pair "="] key value
        lappend lines ".param [string trim $key]=[string trim $value]"
    }
    set header [file join $work header.sp]
    write_file $header "[join $lines "\n"]\n"
    set netlist [file join $work cells.sp]
    write_file $netlist [join [lmap cell {dcc_buf dcc_sense strongarm} {read_file [file join $root blocks $cell.sp]}] "\n"]
    write_file [file join $work .spiceinit] "set num_threads=1\nosdi $env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\n"
    set env(SPICE_USERINIT_DIR) $work
}

# KIT CELLS
source [file join $root benches kit.tcl]

set kit [file join $work kit_cells.sp]
kit_cells $kit {INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R}

# DECKS
proc dcc_code_lines {code} {
    set up [expr {$code > 0 ? $code : 0}]
    set down [expr {$code < 0 ? -$code : 0}]
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "alterparam up$bit=[expr {($up >> $bit) & 1}]" "alterparam dn$bit=[expr {($down >> $bit) & 1}]"
    }
    return $lines
}

proc code_name {code} {
    if {$code == 0} {
        return mid
    }
    return [expr {$code > 0 ? "up$code" : "dn[expr {-$code}]"}]
}

# Every digital input reaches the corrector through a kit inverter, and the serializer's eight
# clock pins sit on a supply of their own so that the corrector's power is read alone.
proc circuit_lines {title {code 0} {swapped 0}} {
    global header netlist kit root period source_duty source_edge
    set lines [list $title ".include $header" ".include $netlist" ".include [file join $root blocks dcc.sp]" ".include $kit" ""]
    lappend lines "* SUPPLIES" "vkit vdd 0 {vdd}" "vdcc vdd_dcc 0 {vdd}" "vserial vdd_serial 0 {vdd}" ""
    lappend lines "* CLOCK FROM THE RING BUFFER SIDE" \
        "vsource source 0 pulse(0 {vdd} 20p $source_edge $source_edge [expr {$source_duty * $period - $source_edge}] $period)" \
        "xchain1 0 vdd source chain1 INVx1_ASAP7_75t_R" \
        "xchain2 0 vdd chain1 in INVx2_ASAP7_75t_R" ""
    lappend lines "* TRIM CODE"
    set up [expr {$code > 0 ? $code : 0}]
    set down [expr {$code < 0 ? -$code : 0}]
    for {set bit 0} {$bit < 4} {incr bit} {
        foreach side {up dn} value [list $up $down] {
            lappend lines ".param $side$bit=[expr {($value >> $bit) & 1}]" \
                "v$side$bit ${side}b$bit 0 {vdd*(1-$side$bit)}" \
                "x$side$bit 0 vdd ${side}b$bit code_$side$bit INVx1_ASAP7_75t_R"
        }
    }
    lappend lines "" "* COMPARATOR CONTROLS" \
        ".param swapped=$swapped clockrise=$::clockrise" \
        "vswap swapb 0 {vdd*(1-swapped)}" \
        "xswap 0 vdd swapb swap INVx1_ASAP7_75t_R" \
        "vclock clockb 0 pwl(0 {vdd} {clockrise} {vdd} {clockrise+$source_edge} 0)" \
        "xclock 0 vdd clockb cmpclk INVx1_ASAP7_75t_R" \
        "xcmpp 0 vdd cmpp cmpp_load INVx1_ASAP7_75t_R" \
        "xcmpn 0 vdd cmpn cmpn_load INVx1_ASAP7_75t_R" ""
    lappend lines "* CORRECTOR AND SERIALIZER CLOCK LOAD" \
        "xdcc in code_up0 code_up1 code_up2 code_up3 code_dn0 code_dn1 code_dn2 code_dn3 cmpclk swap out cmpp cmpn vdd_dcc 0 dcc"
    for {set flop 0} {$flop < 8} {incr flop} {
        lappend lines "xflop$flop 0 vdd_serial out 0 flop$flop DFFHQNx1_ASAP7_75t_R"
    }
    lappend lines "cserial out 0 {10f*cscale}" ""
    # A node shunt of 1 Gohm lets the flip-flops find an operating point at -40 C.
    lappend lines ".options method=trap rshunt=1e9"
    return $lines
}

proc duty_of {file signals wanted} {
    global root settle vdd
    set output [run_python $root -m altone.duty $file {*}$signals --level [expr {$vdd / 2}] --start $settle]
    return [log_value $output "[regsub -all {[()]} $wanted {\\&}]_duty_pct"]
}

# DUTY AGAINST CODE
# The codes are split over two ngspice runs that go side by side.
proc sweep_lines {part} {
    global work settle period cycles
    set stop [expr {$settle + $cycles * $period + 20e-12}]
    set lines [circuit_lines "corrector duty against code"]
    # Start the sense filter at mid-supply. It loads out through 40 k, and left at 0 V it shifts the duty by 0.4 %.
    lappend lines ".ic v(xdcc.xsense.sfirst)={vdd/2} v(xdcc.sense)={vdd/2}" ".control"
    foreach code $part {
        set name [code_name $code]
        lappend lines {*}[dcc_code_lines $code] "reset" "tran 0.5p $stop 0 1p" \
            "meas tran supply_$name avg i(vdcc) from=$settle to=[expr {$settle + $cycles * $period}]" \
            "meas tran level_$name avg v(out) from=$settle to=[expr {$settle + $cycles * $period}]" \
            "wrdata [file join $work wave_$name.txt] v(out) v(in)"
    }
    lappend lines ".endc" ".end"
    return $lines
}

set half [expr {[llength $codes] / 2}]
set runs {}
foreach part [list [lrange $codes 0 $half] [lrange $codes [expr {$half + 1}] end]] number {0 1} {
    write_file [file join $work sweep$number.sp] "[join [sweep_lines $part] "\n"]\n"
    lappend runs [file join $work sweep$number.sp] none
}
set text [join [spice_runs $runs] "\n"]

foreach code $codes {
    set name [code_name $code]
    set duty($code) [duty_of [file join $work wave_$name.txt] {v(out) v(in)} v(out)]
    set level($code) [log_value $text level_$name]
    puts [format "duty_%s_pct = %.3f" $name $duty($code)]
}
set input_duty [duty_of [file join $work wave_mid.txt] {v(out) v(in)} v(in)]
set power [expr {-[log_value $text supply_mid] * $vdd * 1e3}]

set steps {}
set monotonic 1
foreach code [lrange $codes 1 end] {
    set step [expr {$duty($code) - $duty([expr {$code - 1}])}]
    lappend steps $step
    if {$step <= 0} {
        set monotonic 0
    }
}
set largest [tcl::mathfunc::max {*}[lmap step $steps {expr {abs($step)}}]]

puts [format "input_duty_pct = %.3f" $input_duty]
puts [format "trim_up_pct = %.3f" [expr {$duty(15) - $duty(0)}]]
puts [format "trim_down_pct = %.3f" [expr {$duty(0) - $duty(-15)}]]
puts [format "step_mean_pct = %.3f" [expr {($duty(15) - $duty(-15)) / 30.0}]]
puts [format "step_max_pct = %.3f" $largest]
puts "monotonic = $monotonic"
puts [format "power_mid_mw = %.4f" $power]

# SENSE AND COMPARATOR
# The two codes whose duty lies nearest 0.5 % above and below 50 % are held while the comparator
# fires once, with swap low and with swap high. The sense filter starts from the average of out
# in the sweep, so only a small remainder settles in the run.
set above ""
set below ""
foreach code $codes {
    if {$above eq "" || abs($duty($code) - 50.5) < abs($duty($above) - 50.5)} {
        set above $code
    }
    if {$below eq "" || abs($duty($code) - 49.5) < abs($duty($below) - 49.5)} {
        set below $code
    }
}

set stop [expr {$clockrise + 1.5e-9}]
proc decision_lines {code swapped} {
    global work level vdd clockrise stop period
    set start $level($code)
    set name [code_name $code]_swap$swapped
    set lines [circuit_lines "corrector sense and comparator" $code $swapped]
    lappend lines ".ic v(xdcc.xsense.sfirst)=$start v(xdcc.sense)=$start v(xdcc.xsense.rfirst)=[expr {$vdd / 2}] v(xdcc.ref)=[expr {$vdd / 2}]" \
        ".control" "tran 0.5p $stop 0 1p" \
        "let sensed = v(xdcc.sense) - v(xdcc.ref)" \
        "let decide = v(cmpp) - v(cmpn)" \
        "meas tran difference avg sensed from=[expr {$clockrise - 10 * $period}] to=[expr {$clockrise - $period}]" \
        "meas tran drift avg sensed from=[expr {$clockrise - 30 * $period}] to=[expr {$clockrise - 21 * $period}]" \
        "meas tran ripple pp v(xdcc.sense) from=[expr {$clockrise - 10 * $period}] to=[expr {$clockrise - $period}]" \
        "meas tran decision find decide at=[expr {$stop - 0.1e-9}]" \
        "wrdata [file join $work wave_$name.txt] v(out)" \
        ".endc" ".end"
    return $lines
}

set names {}
set runs {}
foreach code [list $above $below] {
    foreach swapped {0 1} {
        set name [code_name $code]_swap$swapped
        write_file [file join $work $name.sp] "[join [decision_lines $code $swapped] "\n"]\n"
        lappend names $name
        lappend runs [file join $work $name.sp] none
    }
}
foreach name $names text [spice_runs $runs] {
    dict set results $name $text
}

# COMPARATOR RESOLUTION
# The comparator alone sees plus and minus 300 uV about mid-supply, alternating at every decision,
# four times with swap low and four times with swap high.
set resolution 300e-6
set compare_period [expr {8 / 300e6}]
set first_edge 2e-9
proc resolution_lines {} {
    global header netlist kit resolution compare_period first_edge source_edge vdd
    set points [list 0 [expr {$vdd / 2 + $resolution}]]
    for {set decision 1} {$decision < 8} {incr decision} {
        set change [expr {$first_edge + ($decision - 0.25) * $compare_period}]
        set sign [expr {$decision % 2 ? -1 : 1}]
        lappend points [expr {$change - 20e-12}] [lindex $points end] $change [expr {$vdd / 2 + $sign * $resolution}]
    }
    set swap_change [expr {$first_edge + 3.75 * $compare_period}]
    set lines [list "comparator resolution" ".include $header" ".include $netlist" ".include $kit" "" \
        "vkit vdd 0 {vdd}" "vcompare vdd_compare 0 {vdd}" \
        "vinp inp 0 pwl($points)" "vinn inn 0 {vdd/2}" \
        "vclock clockb 0 pulse({vdd} 0 $first_edge $source_edge $source_edge [expr {$compare_period / 2 - $source_edge}] $compare_period)" \
        "xclock 0 vdd clockb clk INVx1_ASAP7_75t_R" \
        "vswap swapb 0 pwl(0 {vdd} $swap_change {vdd} [expr {$swap_change + $source_edge}] 0)" \
        "xswap 0 vdd swapb swap INVx1_ASAP7_75t_R" \
        "xcompare inp inn clk swap outp outn vdd_compare 0 strongarm" \
        "xoutp 0 vdd outp outp_load INVx1_ASAP7_75t_R" "xoutn 0 vdd outn outn_load INVx1_ASAP7_75t_R" "" \
        ".options method=trap rshunt=1e9" ".control" \
        "tran 1p [expr {$first_edge + 7.5 * $compare_period}] 0 2p" "let decide = v(outp) - v(outn)"]
    for {set decision 0} {$decision < 8} {incr decision} {
        lappend lines "meas tran decision$decision find decide at=[expr {$first_edge + ($decision + 0.25) * $compare_period}]"
    }
    lappend lines "meas tran resolve_time trig v(clk) val=[expr {$vdd / 2}] rise=2 targ v(outp) val=[expr {$vdd / 2}] fall=1" ".endc" ".end"
    return $lines
}
set output [spice_deck [file join $work resolution.sp] "[join [resolution_lines] "\n"]\n"]
set resolved 0
for {set decision 0} {$decision < 8} {incr decision} {
    set wanted [expr {$decision % 2 ? -1 : 1}]
    if {[log_value $output decision$decision] * $wanted > 0.5 * $vdd} {
        incr resolved
    }
}
puts "resolution_uv = [expr {1e6 * $resolution}]"
puts "resolution_correct = $resolved"
puts "resolution_total = 8"
puts [format "resolve_time_ps = %.1f" [expr {1e12 * [log_value $output resolve_time]}]]

set correct 0
foreach code [list $above $below] {
    foreach swapped {0 1} {
        set name [code_name $code]_swap$swapped
        set output [dict get $results $name]
        set held [duty_of [file join $work wave_$name.txt] v(out) v(out)]
        set difference [expr {1e3 * [log_value $output difference]}]
        set drift [expr {1e3 * [log_value $output drift]}]
        set ripple [expr {1e3 * [log_value $output ripple]}]
        set decision [log_value $output decision]
        set wanted [expr {$held > 50 ? 1 : -1}]
        set right [expr {$decision * $wanted > 0.5 * $vdd}]
        incr correct $right
        set sensed($code) [list $held $difference]
        puts [format "%s_duty_pct = %.3f" $name $held]
        puts [format "%s_sense_minus_ref_mv = %.3f" $name $difference]
        puts [format "%s_sense_drift_mv = %.3f" $name [expr {$difference - $drift}]]
        puts [format "%s_ripple_mv = %.3f" $name $ripple]
        puts "${name}_correct = $right"
    }
}
lassign $sensed($above) high_duty high_difference
lassign $sensed($below) low_duty low_difference
set slope [expr {($high_difference - $low_difference) / ($high_duty - $low_duty)}]
puts [format "sense_slope_mv_per_pct = %.3f" $slope]
puts [format "sense_zero_duty_pct = %.3f" [expr {$low_duty - $low_difference / $slope}]]
puts "decisions_correct = $correct"
puts "decisions_total = 4"
puts [format "cpu_s = %.1f" [spice_cpu]]
