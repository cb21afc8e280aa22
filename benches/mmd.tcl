set root [pwd]
source [file join $root benches spice.tcl]
source [file join $root benches kit.tcl]

set work [bench_env SIGNOFF_DIR]
set vdd [bench_env SIGNOFF_VDD]
bench_env SIGNOFF_HEADER
bench_env SIGNOFF_NETLIST
set cpu_total 0.0
set retries 0

# KIT CELLS
set kit [file join $work kit_cells.sp]
kit_cells $kit {INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R INVx3_ASAP7_75t_R NAND2x1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R}

# DECK
# The p word is registered on fb by kit flip-flops, as the logic does. Each bit source
# changes in the middle of a count, so the register never samples a moving input.
proc bit_source {bit schedule vdd} {
    set points [list 0 [expr {(([lindex $schedule 0 1] >> $bit) & 1) * $vdd}]]
    foreach change [lrange $schedule 1 end] {
        lassign $change time word
        set level [expr {(($word >> $bit) & 1) * $vdd}]
        lappend points [format %.6e $time] [lindex $points end] [format %.6e [expr {$time + 20e-12}]] $level
    }
    return "vbit$bit word$bit 0 pwl([join $points { }])"
}

proc deck {path schedule period register control} {
    global env root kit vdd
    set lines [list "mmd bench" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root blocks mmd.sp]" \
        ".include $kit" \
        ".param tin=$period" \
        "" \
        "* SUPPLIES" \
        "vkit vdd 0 pwl(0 0 100p {vdd})" \
        "vmmd vdd_mmd 0 pwl(0 0 100p {vdd})" \
        "" \
        "* INPUT CLOCK" \
        "vsource source 0 pulse(0 {vdd} 200p 15p 15p {tin/2-15p} {tin})" \
        "xclock1 0 vdd source clock1 INVx1_ASAP7_75t_R" \
        "xclock2 0 vdd clock1 clock2 INVx2_ASAP7_75t_R" \
        "xclock3 0 vdd clock2 clk INVx3_ASAP7_75t_R" \
        "" \
        "* P WORD"]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines [bit_source $bit $schedule $vdd]
        lappend lines "xword$bit 0 vdd word$bit d$bit INVx1_ASAP7_75t_R"
        if {$register} {
            lappend lines "xregister$bit 0 vdd fb d$bit p$bit DFFHQNx1_ASAP7_75t_R"
        } else {
            lappend lines "xdrive$bit 0 vdd d$bit p$bit INVx1_ASAP7_75t_R"
        }
    }
    lappend lines "" "* DIVIDER AND DETECTOR INPUT LOAD" \
        "xdut clk p0 p1 p2 p3 p4 fb clk4 vdd_mmd 0 mmd" \
        "xcounter 0 vdd clk4 vdd counter DFFHQNx1_ASAP7_75t_R" \
        "xdetector 0 vdd fb vdd detector NAND2x1_ASAP7_75t_R" \
        "" ".options method=trap klu" ".control" {*}$control ".endc" ".end"
    write_file $path "[join $lines \n]\n"
}

# ASAP7 decks now and then stop on a tiny time step that a smaller maximum step avoids, so
# such a run is repeated with half the step, at most twice.
proc run {name} {
    global work cpu_total retries
    set deck [file join $work $name.sp]
    set log [file join $work $name.log]
    for {set attempt 0} {$attempt < 3} {incr attempt} {
        set status [exec bash -c "cd $work && TIMEFORMAT=%U && { time ngspice -b $name.sp > $name.log 2>&1 ; } 2> $name.cpu ; echo \$?"]
        set cpu_total [expr {$cpu_total + [string trim [read_file [file join $work $name.cpu]]]}]
        set text [read_file $log]
        if {![regexp {Timestep too small} $text]} {
            break
        }
        set body [read_file $deck]
        if {![regexp {(?n)^tran (\S+) } $body -> step]} {
            break
        }
        set half [format %.4e [expr {$step / 2}]]
        regsub {(?n)^tran \S+ } $body "tran $half " body
        write_file $deck $body
        incr retries
        puts stderr "mmd bench: $name stopped on a tiny time step, repeated with a $half s step"
    }
    foreach pattern {{(?n)^\s*(Error|Fatal)\y} {aborted} {Timestep too small} {no such vector} {Unable to open}} {
        if {$status != 0 || [regexp $pattern $text]} {
            puts stderr "mmd bench: $name failed, see $log"
            exit 1
        }
    }
    return $text
}

proc python {args} {
    global root
    return [run_python $root -m altone.divider {*}$args]
}

proc figure {text name} {
    if {![regexp "(?n)^$name = (.+)$" $text -> value]} {
        puts stderr "mmd bench: no $name"
        exit 1
    }
    return $value
}

proc steps {period stop} {
    return "tran [format %.4e [expr {$period / 50}]] [format %.4e $stop] uic"
}

# Edges before this time belong to the supply ramp.
set start 1e-9
set skip 1
set period [expr {1 / 4.8e9}]

# START-UP PHASE
# The same deck is run twice from the same supply ramp, first with a constant word to find
# where the counts fall, then with the sequence timed from those fb edges.
set stop [expr {200e-12 + 4 * 16 * $period}]
deck [file join $work phase.sp] [list [list 0 16]] $period 1 [list \
    "save v(clk) v(fb)" [steps $period $stop] "wrdata phase.txt v(clk) v(fb)"]
run phase
set result [python steady [file join $work phase.txt] --vdd $vdd --skip $skip --start $start --edges]
set fb_edges [figure $result edges]

# WORD SEQUENCE AT 4.8 GHZ
# Every ordered pair of counts from 15 to 18 once (a de Bruijn order), steady mission counts
# and both range ends.
# Word changes sit a quarter period after an input edge, because a source corner that falls
# within a picosecond of a clock corner has stopped the fast corner with a tiny time step.
set words {15 17 15 18 16 16 17 16 18 17 17 18 18 15 15 16 11 11 12 12 13 13 14 14 8 31 16}
set time [lindex $fb_edges $skip]
set average [list $time [expr {$time + 16 * $period}]]
set schedule [list [list 0 16]]
set previous 16
foreach word $words {
    set edge [expr {round(($time - 200e-12) / $period) + $previous / 2}]
    lappend schedule [list [expr {200e-12 + ($edge + 0.25) * $period}] $word]
    set time [expr {$time + $previous * $period}]
    set previous $word
}
set stop [expr {$time + ($previous + 4) * $period}]
set saved "v(clk) v(fb) v(xdut.out0) v(clk4) v(xdut.mod2) v(p0) v(p1) v(p2) v(p3) v(p4)"
deck [file join $work sequence.sp] $schedule $period 1 [list \
    "save $saved i(vmmd)" \
    [steps $period $stop] \
    "meas tran current avg i(vmmd) from=[format %.6e [lindex $average 0]] to=[format %.6e [lindex $average 1]]" \
    "let power_mw = -current * $vdd * 1e3" \
    "print power_mw" \
    "wrdata sequence.txt $saved"]
set text [run sequence]
set power_mw [figure $text {power_mw\s*}]
set counted [python sequence [file join $work sequence.txt] --vdd $vdd --skip $skip --start $start]
set passed [list 4.8 [expr {[figure $counted miscounts] == 0}]]

# INPUT FREQUENCY SWEEP AT N = 16
# One deck for each frequency, because a run after alterparam and reset stopped on a tiny
# time step that the same deck run alone does not hit.
foreach ghz {3.0 7.0 9.0} {
    set sweep_period [expr {1e-9 / $ghz}]
    deck [file join $work sweep$ghz.sp] [list [list 0 16]] $sweep_period 0 [list \
        "save v(clk) v(fb)" \
        [steps $sweep_period [expr {200e-12 + 5 * 16 * $sweep_period}]] \
        "wrdata sweep$ghz.txt v(clk) v(fb)"]
    run sweep$ghz
    if {[catch {python steady [file join $work sweep$ghz.txt] --vdd $vdd --skip $skip --start $start} result]} {
        puts stderr "mmd bench: no count at $ghz GHz: $result"
        set result "ok = 0"
    }
    lappend passed $ghz [figure $result ok]
}
set fmax 0
foreach {ghz ok} [lsort -stride 2 -real -index 0 $passed] {
    if {!$ok} {
        break
    }
    set fmax $ghz
}

# FIGURES
foreach line [split $counted "\n"] {
    if {[regexp {^\w+ = \S+$} $line]} {
        puts $line
    }
}
puts "power_mw = [format %.4g $power_mw]"
puts "fmax_ok_ghz = $fmax"
puts "step_retries = $retries"
puts "cpu_s = [format %.1f $cpu_total]"
