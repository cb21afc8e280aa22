source [file join $root benches runner.tcl]
source [file join $root benches kit.tcl]

set divider_work [bench_env SIGNOFF_DIR]
set divider_vdd [bench_env SIGNOFF_VDD]
bench_env SIGNOFF_HEADER
bench_env SIGNOFF_NETLIST

# Steps above about 5 ps stop ngspice on a tiny time step at a kit cell, whatever the solver or
# method. At fast_cold even 5.2 ps stops within the first few ns, and 3.12 ps runs through.
set divider_steps {5.2e-12 3.12e-12 1.872e-12}

# KIT CELLS
set divider_kit [file join $divider_work kit_cells.sp]
kit_cells $divider_kit {INVx1_ASAP7_75t_R INVx3_ASAP7_75t_R NAND2x1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R}

# INPUT CYCLES
# The clock starts at 200 ps, after the supply ramp, and is counted in cycles from there. Cycle c
# starts where the source phase is 2 pi c - pi/2, in the middle of its low time. A clock plan is a
# list of segments, each the first cycle at a new frequency and its period.
set divider_start 200e-12
set divider_lead 9.0      ;# GHz up to the first change, inside the unchecked first count
set divider_first_fb 21   ;# cycles of the 9 GHz start from the clock start to the first fb edge
set divider_edge 5e-12    ;# 20-80% time of the clock source

proc divider_cycle_time {segments cycle} {
    global divider_start
    set time $divider_start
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
# where the source sits flat at its low level. The clock runs at the 9 GHz start frequency up to the change
# in the first count, because the count from power-up is not checked.
proc divider_plan {counts} {
    global divider_first_fb divider_lead
    set cycle $divider_first_fb
    set ghz $divider_lead
    set segments [list [list 0 [expr {1e-9 / $ghz}]]]
    set schedule [list [list 0 [lindex $counts 0 0]]]
    set changes {}
    foreach count $counts next [lrange $counts 1 end] {
        lassign $count word frequency
        set middle [expr {$cycle + $word / 2}]
        if {$frequency != $ghz} {
            lappend segments [list [expr {$middle - 2}] [expr {1e-9 / $frequency}]]
            lappend changes [divider_cycle_time $segments [expr {$middle - 2}]]
            set ghz $frequency
        }
        if {$next ne ""} {
            set launch [divider_cycle_time $segments [expr {$middle + 0.75}]]
            lappend schedule [list $launch [lindex $next 0]]
        }
        incr cycle $word
    }
    return [dict create segments $segments schedule $schedule changes $changes \
        stop [divider_cycle_time $segments [expr {$cycle + 4}]]]
}

# P REGISTER
# One kit DFFHQNx1 clocked by fb stands for the five bits of the p register. Its D pin toggles with
# every word launched, and each p pin follows its output from the last even to the last odd word or
# back, so the bits change together with the kit cell's own clock to output delay. Each pin is
# driven by a kit INVx1, as the register's own output stage would drive it. The other four clock
# pins load fb through the clock buffer of the same cell. A full register cost half the CPU of the
# bench.
# The INVx1 inputs follow the flip-flop output in proportion and keep its edge. A tanh of it, five
# times as steep at mid-swing, switched all five inputs inside one 5.2 ps step at the change from
# 15 to 16 and stopped the typical run on a tiny time step.
proc divider_level {word bit vdd} {
    return [expr {(($word >> $bit) & 1) * $vdd}]
}

proc divider_pwl {name node levels} {
    set points [list 0 [lindex $levels 0 1]]
    foreach change [lrange $levels 1 end] {
        lassign $change time level
        lappend points [format %.6e $time] [lindex $points end] [format %.6e [expr {$time + 20e-12}]] $level
    }
    return "$name $node 0 pwl([join $points { }])"
}

proc divider_register {schedule vdd} {
    set first [lindex $schedule 0 1]
    set parity [list [list 0 $vdd]]
    set index 0
    foreach change $schedule {
        lassign $change time word
        if {$index > 0} {
            lappend parity [list $time [expr {($index % 2) ? 0 : $vdd}]]
        }
        incr index
    }
    set lines [list [divider_pwl vparity parity_d $parity] \
        "xregister 0 vdd fb parity_d parity DFFHQNx1_ASAP7_75t_R"]
    for {set bit 0} {$bit < 5} {incr bit} {
        set even [list [list 0 [divider_level $first $bit $vdd]]]
        set odd $even
        set index 0
        foreach change $schedule {
            lassign $change time word
            if {$index > 0} {
                lappend [expr {($index % 2) ? "odd" : "even"}] [list $time [divider_level $word $bit $vdd]]
            }
            incr index
        }
        lappend lines [divider_pwl veven$bit even$bit $even] [divider_pwl vodd$bit odd$bit $odd] \
            "bp$bit p${bit}_b 0 v = {vdd} - v(even$bit) - (v(odd$bit) - v(even$bit)) * v(parity) / {vdd}" \
            "xp$bit 0 vdd p${bit}_b p$bit INVx1_ASAP7_75t_R"
    }
    return $lines
}

# Clock buffer of DFFHQNx1 with its lumped net capacitances, as a load for fb and clk4
proc divider_clock_pin {} {
    return [list ".subckt divider_clock_pin clock vdd vss" \
        "nbuffer_n1 vss clock clock_b vss nmos_rvt l=20n nfin=2" \
        "nbuffer_p1 vdd clock clock_b vdd pmos_rvt l=20n nfin=2" \
        "nbuffer_n2 vss clock_b clock_d vss nmos_rvt l=20n nfin=2" \
        "nbuffer_p2 vdd clock_b clock_d vdd pmos_rvt l=20n nfin=2" \
        "cclock clock vss 0.0878f" \
        "cclock_b clock_b vss 0.2254f" \
        "cclock_d clock_d vss 0.1746f" \
        ".ends"]
}

# DECK
# The clock source is a tanh of a sine, which has no corners for the time step to land on. It is
# written in time, one piece a frequency, because a source that read its phase from a PWL node stopped
# ngspice on a tiny time step at the first clock edge. The sharpness keeps the 20-80% time the same.
proc divider_clock_source {planned} {
    global divider_start divider_edge
    set pi [expr {acos(-1)}]
    set segments [dict get $planned segments]
    set pieces {}
    foreach segment $segments next [lrange $segments 1 end] {
        lassign $segment cycle period
        set from [divider_cycle_time $segments $cycle]
        set sharpness [expr {log(4.0) * $period / (2 * $pi * $divider_edge)}]
        set piece [format "%.4f*sin(2*pi*(%d+(time-%.6e)*%.6e)-pi/2)" $sharpness $cycle $from [expr {1 / $period}]]
        if {$next ne ""} {
            set piece [format "time < %.6e ? %s :" [divider_cycle_time $segments [lindex $next 0]] $piece]
        }
        lappend pieces "+ $piece"
    }
    return [list "bsource source 0 v = {vdd}/2*(1+tanh(" "+ time < [format %.6e $divider_start] ? -20 :" {*}$pieces "+ ))"]
}

set divider_saved "v(clk) v(fb) v(xdut.out0) v(clk4) v(xdut.mod2) v(p0) v(p1) v(p2) v(p3) v(p4) i(vmmd)"

proc divider_deck {name planned} {
    global env root divider_work divider_kit divider_vdd divider_saved
    set record [file join $divider_work $name.txt]
    set lines [list "Altone divider bench, $name" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root blocks mmd.sp]" \
        ".include $divider_kit" \
        "" \
        "* SUPPLIES" \
        "vkit vdd 0 pwl(0 0 100p {vdd})" \
        "vmmd vdd_mmd 0 pwl(0 0 100p {vdd})" \
        "" \
        "* INPUT CLOCK" \
        {*}[divider_clock_source $planned] \
        "xclock 0 vdd source clk INVx3_ASAP7_75t_R" \
        "" \
        "* P REGISTER" \
        {*}[divider_register [dict get $planned schedule] $divider_vdd] \
        {*}[divider_clock_pin]]
    for {set bit 1} {$bit < 5} {incr bit} {
        lappend lines "xregister_clock$bit fb vdd 0 divider_clock_pin"
    }
    lappend lines "" "* DIVIDER, DETECTOR INPUT AND CALIBRATION COUNTER" \
        "xdut clk p0 p1 p2 p3 p4 fb clk4 vdd_mmd 0 mmd" \
        "xcounter clk4 vdd 0 divider_clock_pin" \
        "xdetector 0 vdd fb vdd detector NAND2x1_ASAP7_75t_R" \
        "" \
        "* The counts are digital, so Newton stops at 1% and 0.1 mV. This takes 14% of the" \
        "* iterations off and moves the delay from clk to fb by less than 0.1 ps." \
        ".options method=trap klu reltol=1e-2 vntol=1e-4 abstol=1e-9" \
        ".control" \
        "save $divider_saved" \
        "tran @MAXSTEP@ [format %.4e [dict get $planned stop]] uic" \
        "wrdata $record $divider_saved" \
        "rusage all" \
        ".endc" ".end"
    set path [file join $divider_work $name.sp]
    write_file $path "[join $lines \n]\n"
    return [list $path $record]
}

# RUN
proc divider_run {name planned} {
    global divider_steps
    lassign [divider_deck $name $planned] path record
    return [list [lindex [spice_runs [list $path $divider_steps]] 0] $record]
}

proc divider_python {args} {
    global root
    return [run_python $root -m altone.divider {*}$args]
}

proc divider_figure {text name} {
    if {![regexp "(?n)^$name = (.+)$" $text -> value]} {
        error "divider bench: no $name"
    }
    return $value
}

# COUNTS AT 4.8 GHZ
# The first change falls inside the unchecked count, so the window opens there and every count
# after it is checked.
proc divider_sequence {record planned played} {
    global divider_start divider_vdd
    set changes [dict get $planned changes]
    set options [list --vdd $divider_vdd --played [join $played ,] \
        --start [lindex $changes 0] --skip 0 --origin $divider_start]
    if {[llength $changes] > 1} {
        lappend options --stop [lindex $changes 1]
    }
    return [divider_python sequence $record {*}$options]
}

# FIGURES
proc divider_report {text log {hidden {}}} {
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name] && $name ni $hidden} {
            puts $line
        }
    }
    puts "time_points = [log_value $log {Accepted timepoints}]"
    puts "newton_iterations = [log_value $log {Transient iterations}]"
    puts "step_retries = $::spice_retries"
    puts "cpu_s = [format %.1f [spice_cpu]]"
}
