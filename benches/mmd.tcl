set root [pwd]
source [file join $root benches spice.tcl]
source [file join $root benches kit.tcl]

set work [bench_env SIGNOFF_DIR]
set vdd [bench_env SIGNOFF_VDD]
bench_env SIGNOFF_HEADER
bench_env SIGNOFF_NETLIST
set cpu_total 0.0
set retries 0

set part [lindex $argv 0]
if {$part ni {sequence stream}} {
    puts stderr "mmd bench: name the part to run, sequence or stream"
    exit 1
}
set stretch_length 16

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
    lappend lines "" "* DIVIDER, DETECTOR INPUT AND CALIBRATION COUNTER" \
        "xdut clk p0 p1 p2 p3 p4 fb clk4 vdd_mmd 0 mmd" \
        "xcounter 0 vdd clk4 vdd counter DFFHQNx1_ASAP7_75t_R" \
        "xdetector 0 vdd fb vdd detector NAND2x1_ASAP7_75t_R" \
        "" ".options method=trap klu" ".control" {*}$control ".endc" ".end"
    write_file $path "[join $lines \n]\n"
}

# Steps above about 5 ps stop ngspice with a tiny time step at a kit clock inverter, whatever the
# solver or method. The same 5.2 ps serves every input frequency, because the edges set the
# step everywhere else.
proc steps {stop} {
    return "tran 5.2e-12 [format %.4e $stop] uic"
}

# RUNS
# Decks run two at a time. A deck that stops on a tiny time step is run again with 0.6 times
# its largest step, at most twice.
proc run_decks {names} {
    global work cpu_total retries
    foreach {first second} $names {
        set batch [lsearch -all -inline -not [list $first $second] {}]
        for {set attempt 0} {[llength $batch] > 0} {incr attempt} {
            set again {}
            foreach name $batch result [run_spice [lmap name $batch {file join $work $name.sp}]] {
                set cpu_total [expr {$cpu_total + [dict get $result cpu]}]
                set text [dict get $result text]
                if {[dict get $result ok]} {
                    continue
                }
                set body [read_file [file join $work $name.sp]]
                if {$attempt >= 2 || ![regexp {Timestep too small} $text] || ![regexp {(?n)^tran (\S+) } $body -> step]} {
                    puts stderr "mmd bench: [dict get $result message]"
                    exit 1
                }
                set shorter [format %.4e [expr {$step * 0.6}]]
                regsub {(?n)^tran \S+ } $body "tran $shorter " body
                write_file [file join $work $name.sp] $body
                incr retries
                puts stderr "mmd bench: $name stopped on a tiny time step, repeated with a $shorter s step"
                lappend again $name
            }
            set batch $again
        }
    }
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

# Edges before the input clock starts belong to the supply ramp. The first fb period after
# that starts from the power-up state and is not checked.
set start 200e-12
set skip 1
set period [expr {1 / 4.8e9}]

# START-UP PHASE
# A constant word finds where the counts fall, and the word streams then repeat exactly that
# start. The first count after the ramp has been about 20 input periods long.
set stop [expr {200e-12 + 42 * $period}]
deck [file join $work phase.sp] [list [list 0 16]] $period 1 [list \
    "save v(clk) v(fb)" [steps $stop] "wrdata [file join $work phase.txt] v(clk) v(fb)"]
run_decks phase
set fb_edges [figure [python edges [file join $work phase.txt] --vdd $vdd --start $start] edges]
if {[llength $fb_edges] <= $skip} {
    puts stderr "mmd bench: the start-up run holds [llength $fb_edges] fb edges"
    exit 1
}

# WORD SEQUENCES AT 4.8 GHZ
# The sequence part plays every ordered pair of 15 to 18 once (15 15 16 first, where a fourth cell
# left running would show), two counts each of 11 to 14 and both range ends. The stream part plays
# a stretch of each tone's MASH stream, chosen by the divider model, and the speed points. Where
# both tones give the same stretch, as the present tone settings do, it is played once.
if {$part eq "sequence"} {
    set played [list {15 15 16 16 17 17 18 18 15 17 15 18 16 18 17 16 15 16 11 11 12 12 13 13 14 14 8 31 16}]
    set names sequence
} else {
    set stretches {}
    foreach tone {1mhz 20mhz} {
        lappend stretches [figure [python stretch $tone --length $stretch_length] words]
    }
    if {[lindex $stretches 0] eq [lindex $stretches 1]} {
        set played [lrange $stretches 0 0]
        set names stream
    } else {
        set played $stretches
        set names {stream1mhz stream20mhz}
    }
    puts "stream_runs = [llength $names]"
}

# A word is launched half a count after the fb edge that starts its previous count, where the
# falling reference edge sits in lock, and a quarter period after an input edge, because a source
# corner within a picosecond of a clock corner has stopped the fast corner on a tiny time step.
set saved "v(clk) v(fb) v(xdut.out0) v(clk4) v(xdut.mod2) v(p0) v(p1) v(p2) v(p3) v(p4) i(vmmd)"
foreach name $names words $played {
    set time [lindex $fb_edges $skip]
    set schedule [list [list 0 16]]
    set previous 16
    foreach word $words {
        set edge [expr {round(($time - 200e-12) / $period) + $previous / 2}]
        lappend schedule [list [expr {200e-12 + ($edge + 0.25) * $period}] $word]
        set time [expr {$time + $previous * $period}]
        set previous $word
    }
    set stop [expr {$time + ($previous + 4) * $period}]
    deck [file join $work $name.sp] $schedule $period 1 [list \
        "save $saved" [steps $stop] "wrdata [file join $work $name.txt] $saved"]
}
run_decks $names
set arguments [lmap name $names {file join $work $name.txt}]
foreach words $played {
    lappend arguments --played [join $words ,]
}
set counted [python sequence {*}$arguments --vdd $vdd --skip $skip --start $start]
set clock4 {}

if {$part eq "stream"} {
    # SPEED AT N = 15 AND 16
    # p is held by kit inverters. One deck for each point, because a run after alterparam and reset
    # stopped on a tiny time step that the same deck run alone does not hit. Every run must reach a
    # fourth fb edge after a first count of up to 24 input periods.
    set points {}
    foreach ghz {3.0 7.0 9.0} {
        foreach count {16 15} {
            set sweep_period [expr {1e-9 / $ghz}]
            set name speed${ghz}_$count
            deck [file join $work $name.sp] [list [list 0 $count]] $sweep_period 0 [list \
                "save v(clk) v(fb) v(clk4)" \
                [steps [expr {200e-12 + (3 * $count + 25) * $sweep_period}]] \
                "wrdata [file join $work $name.txt] v(clk) v(fb) v(clk4)"]
            lappend points $name $ghz $count
        }
    }
    run_decks [lmap {name ghz count} $points {set name}]

    # The clock of the calibration counter is checked at 9 GHz, above the fastest band of the
    # oscillator at any corner. The 4.8 GHz point is the stream runs, which hold both counts.
    set passed [list 4.8 [expr {[figure $counted miscounts] == 0}]]
    foreach {name ghz count} $points {
        set options [list --vdd $vdd --skip $skip --start $start --count $count]
        if {$ghz == 9.0 && $count == 16} {
            lappend options --clock4
        }
        if {[catch {python speed [file join $work $name.txt] {*}$options} result]} {
            puts stderr "mmd bench: no count at $ghz GHz and N = $count, taken as failed: $result"
            set result "ok = 0"
        }
        lappend passed $ghz [figure $result ok]
        if {"--clock4" in $options} {
            set clock4 $result
        }
    }
    set fmax 0
    foreach {ghz ok} [lsort -stride 2 -real -index 0 $passed] {
        if {!$ok} {
            break
        }
        set fmax $ghz
    }
}

# FIGURES
foreach line [split "$counted\n$clock4" "\n"] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name] && $name ne "ok"} {
        puts $line
    }
}
if {$part eq "stream"} {
    puts "fmax_ok_ghz = $fmax"
}
puts "step_retries = $retries"
puts "cpu_s = [format %.1f $cpu_total]"
