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
kit_cells $kit {INVx3_ASAP7_75t_R NAND2x1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R}

# INPUT CYCLES
# The clock starts at 200 ps, after the supply ramp, and is counted in cycles from there. Cycle c
# starts where the source phase is 2 pi c - pi/2, in the middle of its low time. A clock plan is a
# list of segments, each the first cycle at a new frequency and its period.
set start 200e-12
set first_fb 18   ;# cycles from the clock start to the first fb edge, 16.2 to 20.7 over the corners
set edge 5e-12    ;# 20-80% time of the clock source

proc cycle_time {segments cycle} {
    global start
    set time $start
    lassign [lindex $segments 0] from period
    foreach segment [lrange $segments 1 end] {
        lassign $segment first next
        if {$cycle < $first} {
            break
        }
        set time [expr {$time + ($first - $from) * $period}]
        set from $first
        set period $next
    }
    return [expr {$time + ($cycle - $from) * $period}]
}

# COUNT PLAN
# Each count of the plan is a word and an input frequency in GHz. The first count after power-up
# is not checked. A word is launched half a count after the fb edge that starts the count before
# it, three quarters of a cycle after a cycle start, because in lock the MASH word is launched on the
# falling reference edge and the p register loads it on the next fb edge. A count whose frequency
# differs from the one before it holds the change, two cycles before its middle and at a cycle start,
# where the source sits flat at its low level.
proc plan {counts} {
    global first_fb
    set cycle $first_fb
    set segments [list [list 0 [expr {1e-9 / [lindex $counts 0 1]}]]]
    set schedule [list [list 0 [lindex $counts 0 0]]]
    set changes {}
    set ghz [lindex $counts 0 1]
    foreach count $counts next [lrange $counts 1 end] {
        lassign $count word frequency
        set middle [expr {$cycle + $word / 2}]
        if {$frequency != $ghz} {
            lappend segments [list [expr {$middle - 2}] [expr {1e-9 / $frequency}]]
            lappend changes [cycle_time $segments [expr {$middle - 2}]]
            set ghz $frequency
        }
        if {$next ne ""} {
            set launch [cycle_time $segments [expr {$middle + 0.75}]]
            lappend schedule [list $launch [lindex $next 0]]
        }
        incr cycle $word
    }
    return [dict create segments $segments schedule $schedule changes $changes \
        stop [cycle_time $segments [expr {$cycle + 8}]]]
}

# DECK
# The register output is QN, so each source carries the inverted bit and changes in the middle of a
# count, never near an fb edge.
proc bit_source {bit schedule vdd} {
    set level [expr {(1 - (([lindex $schedule 0 1] >> $bit) & 1)) * $vdd}]
    set points [list 0 $level]
    foreach change [lrange $schedule 1 end] {
        lassign $change time word
        set level [expr {(1 - (($word >> $bit) & 1)) * $vdd}]
        lappend points [format %.6e $time] [lindex $points end] [format %.6e [expr {$time + 20e-12}]] $level
    }
    return "vbit$bit d$bit 0 pwl([join $points { }])"
}

# The clock source is a tanh of a sine, which has no corners for the time step to land on. It is
# written in time, one piece a frequency, because a source that read its phase from a PWL node stopped
# ngspice on a tiny time step at the first clock edge. The sharpness keeps the 20-80% time the same.
proc clock_source {planned} {
    global start edge
    set pi [expr {acos(-1)}]
    set segments [dict get $planned segments]
    set pieces {}
    foreach segment $segments next [lrange $segments 1 end] {
        lassign $segment cycle period
        set from [cycle_time $segments $cycle]
        set sharpness [expr {log(4.0) * $period / (2 * $pi * $edge)}]
        set piece [format "%.4f*sin(2*pi*(%d+(time-%.6e)*%.6e)-pi/2)" $sharpness $cycle $from [expr {1 / $period}]]
        if {$next ne ""} {
            set piece [format "time < %.6e ? %s :" [cycle_time $segments [lindex $next 0]] $piece]
        }
        lappend pieces "+ $piece"
    }
    return [list "bsource source 0 v = {vdd}/2*(1+tanh(" "+ time < [format %.6e $start] ? -20 :" {*}$pieces "+ ))"]
}

proc deck {path planned control} {
    global env root kit vdd
    set lines [list "mmd bench" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root blocks mmd.sp]" \
        ".include $kit" \
        "" \
        "* SUPPLIES" \
        "vkit vdd 0 pwl(0 0 100p {vdd})" \
        "vmmd vdd_mmd 0 pwl(0 0 100p {vdd})" \
        "" \
        "* INPUT CLOCK" \
        {*}[clock_source $planned] \
        "xclock 0 vdd source clk INVx3_ASAP7_75t_R" \
        "" \
        "* P REGISTER"]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines [bit_source $bit [dict get $planned schedule] $vdd]
        lappend lines "xregister$bit 0 vdd fb d$bit p$bit DFFHQNx1_ASAP7_75t_R"
    }
    lappend lines "" "* DIVIDER, DETECTOR INPUT AND CALIBRATION COUNTER" \
        "xdut clk p0 p1 p2 p3 p4 fb clk4 vdd_mmd 0 mmd" \
        "xcounter 0 vdd clk4 vdd counter DFFHQNx1_ASAP7_75t_R" \
        "xdetector 0 vdd fb vdd detector NAND2x1_ASAP7_75t_R" \
        "" \
        "* The counts are digital, so Newton stops at 1% and 0.1 mV. This takes 14% of the" \
        "* iterations off and moves the delay from clk to fb by less than 0.1 ps." \
        ".options method=trap klu reltol=1e-2 vntol=1e-4 abstol=1e-9" \
        ".control" {*}$control ".endc" ".end"
    write_file $path "[join $lines \n]\n"
}

# Steps above about 5 ps stop ngspice on a tiny time step at a kit cell, whatever the solver or
# method. The same 5.2 ps serves every input frequency.
proc steps {stop} {
    return "tran 5.2e-12 [format %.4e $stop] uic"
}

# RUN
# A deck that stops on a tiny time step is run again with 0.6 times its largest step, at most twice.
proc run_deck {name} {
    global work cpu_total retries
    set path [file join $work $name.sp]
    for {set attempt 0} {1} {incr attempt} {
        set result [lindex [run_spice [list $path]] 0]
        set cpu_total [expr {$cpu_total + [dict get $result cpu]}]
        set text [dict get $result text]
        if {[dict get $result ok]} {
            return $text
        }
        set body [read_file $path]
        if {$attempt >= 2 || ![regexp {Timestep too small} $text] || ![regexp {(?n)^tran (\S+) } $body -> step]} {
            puts stderr "mmd bench: [dict get $result message]"
            exit 1
        }
        set shorter [format %.4e [expr {$step * 0.6}]]
        regsub {(?n)^tran \S+ } $body "tran $shorter " body
        write_file $path $body
        incr retries
        puts stderr "mmd bench: $name stopped on a tiny time step, repeated with a $shorter s step"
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

# WORDS
# Both parts hold N = 16 from power-up for the unchecked count and one checked count. The sequence
# part then plays every ordered pair of 15 to 18 once, opening with 15 15 16, where a fourth cell
# left running while bypassed shows first, and two counts each of 14 down to 11. The stream part
# plays the tones' MASH stretch, once where both tones give the same one, and then the speed points
# at 3, 7 and 9 GHz. Each speed point is a count that holds the change and five more, which give two
# steady counts each of 15 and 16 around one change of word.
set counts {{16 4.8} {16 4.8}}
if {$part eq "sequence"} {
    set played {15 15 16 16 17 17 18 18 15 17 15 18 16 18 17 16 14 14 13 13 12 12 11 11}
} else {
    set stretches {}
    foreach tone {1mhz 20mhz} {
        lappend stretches [figure [python stretch $tone --length $stretch_length] words]
    }
    set played [lindex $stretches 0]
    if {[lindex $stretches 1] ne $played} {
        lappend played {*}[lindex $stretches 1]
    }
    puts "stretches_played = [expr {[llength $played] / $stretch_length}]"
}
foreach word $played {
    lappend counts [list $word 4.8]
}
if {$part eq "stream"} {
    foreach ghz {3.0 7.0 9.0} words {{16 16 16 15 15 15} {15 15 15 16 16 16} {16 16 16 15 15 15}} {
        foreach word $words {
            lappend counts [list $word $ghz]
        }
    }
}

set planned [plan $counts]
set saved "v(clk) v(fb) v(xdut.out0) v(clk4) v(xdut.mod2) v(p0) v(p1) v(p2) v(p3) v(p4) i(vmmd)"
set record [file join $work $part.txt]
deck [file join $work $part.sp] $planned [list \
    "save $saved" [steps [dict get $planned stop]] "wrdata $record $saved" "rusage all"]
set log [run_deck $part]

# COUNTS AT 4.8 GHZ
set changes [dict get $planned changes]
set window [list --start $start]
if {[llength $changes] > 0} {
    lappend window --stop [lindex $changes 0]
}
set counted [python sequence $record --vdd $vdd --skip 1 {*}$window --played [join $played ,]]
set clock4 {}

# SPEED AT N = 15 AND 16
# The clock of the calibration counter is checked at 9 GHz, above the fastest band of the
# oscillator at any corner. The 4.8 GHz point is the MASH stretch, which holds both counts.
if {$part eq "stream"} {
    set passed [list 4.8 [expr {[figure $counted miscounts] == 0}]]
    set switch_miscounts 0
    foreach ghz {3.0 7.0 9.0} from $changes to [lrange $changes 1 end] {
        set options [list --vdd $vdd --start $from]
        if {$to ne ""} {
            lappend options --stop $to
        }
        if {$ghz == 9.0} {
            lappend options --clock4
        }
        if {[catch {python speed $record {*}$options} result]} {
            puts stderr "mmd bench: no count at $ghz GHz, taken as failed: $result"
            set result "ok = 0\nswitch_miscounts = 0"
        }
        foreach line [split $result "\n"] {
            if {[regexp {^(counts|words) } $line]} {
                puts stderr "mmd bench: $ghz GHz $line"
            }
        }
        lappend passed $ghz [figure $result ok]
        incr switch_miscounts [figure $result switch_miscounts]
        if {"--clock4" in $options} {
            set clock4 $result
        }
    }
    set fmax [figure [python fmax {*}[lmap {ghz ok} $passed {string cat $ghz : $ok}]] fmax_ok_ghz]
}

# FIGURES
foreach line [split "$counted\n$clock4" "\n"] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name] && $name ni {ok switch_miscounts}} {
        puts $line
    }
}
if {$part eq "stream"} {
    puts "fmax_ok_ghz = $fmax"
    puts "speed_switch_miscounts = $switch_miscounts"
}
puts "time_points = [log_value $log {Accepted timepoints}]"
puts "newton_iterations = [log_value $log {Transient iterations}]"
puts "step_retries = $retries"
puts "cpu_s = [format %.1f $cpu_total]"
