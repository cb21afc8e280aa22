proc bench_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "the bench needs $name, which signoff sets"
    }
    return $::env($name)
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# FIGURES FROM A LOG
proc log_value {text name} {
    if {![regexp -line -- "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "the log holds no value for $name"
    }
    return $value
}

# PYTHON MEASUREMENTS
proc run_python {root args} {
    set python [file join $root build venv bin python]
    if {![file executable $python]} {
        error "$python is missing: run make venv"
    }
    set ::env(PYTHONPATH) [file join $root model]
    if {[catch {exec $python {*}$args 2>@1} output]} {
        error "python $args failed: $output"
    }
    return $output
}

# Route load (the corner's cwire) on each local net of a deck
proc wire_loads {nets} {
    return [join [lmap net $nets {format "cw_%s %s vss {cwire}" $net $net}] \n]
}

# CPU OF WAITED-FOR CHILDREN
# Icarus and Python run as children of the bench, so their CPU time is the process's children time.
proc children_cpu {} {
    set handle [open /proc/self/stat]
    set stat [regexp -inline -all {\S+} [lindex [split [read $handle] ")"] end]]
    close $handle
    return [expr {([lindex $stat 13] + [lindex $stat 14]) / double([exec getconf CLK_TCK])}]
}

# NGSPICE RUNNER
# Every deck of every bench runs here. A deck names its largest step as @MAXSTEP@ and comes with a
# list of steps. ngspice can stop on a too-small time step and still exit 0, so each log is read,
# and a deck that stopped so is run again with the next step of its list. Each deck runs in its own
# folder, which its wrdata lines write to, and keeps its CPU time under its name.
set spice_cpu_seconds [dict create]
set spice_retries 0

# signoff hands each command bench its share of the cores and says so in OMP_NUM_THREADS. A bench
# run by hand takes the cores of its affinity, or fewer through ALTONE_SPICE_JOBS.
proc spice_jobs {} {
    set cores [exec nproc]
    foreach name {ALTONE_SPICE_JOBS OMP_NUM_THREADS} {
        if {[info exists ::env($name)] && $::env($name) ne ""} {
            set jobs $::env($name)
            if {![string is integer -strict $jobs] || $jobs < 1} {
                error "$name must be a whole number of 1 or more, not '$jobs'"
            }
            return [expr {min($jobs, $cores)}]
        }
    }
    return $cores
}

proc spice_seconds {word} {
    set word [string trim $word "{}"]
    if {[string is double -strict $word]} {
        return $word
    }
    if {[regexp -nocase {^([-+0-9.eE]+)(f|p|n|u|m)s?$} $word -> value suffix] && [string is double -strict $value]} {
        return [expr {$value * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} [string tolower $suffix]]}]
    }
    return ""
}

# Simulated time of a deck's transient analyses, in ns, or "" for a deck without one
proc spice_span {text} {
    set total 0.0
    set found 0
    foreach {line stop} [regexp -all -inline -line -nocase {^\s*\.?tran\s+\S+\s+(\S+)} $text] {
        set seconds [spice_seconds $stop]
        if {$seconds eq ""} {
            return ""
        }
        set total [expr {$total + $seconds}]
        set found 1
    }
    return [expr {$found ? [format %.1f [expr {$total * 1e9}]] : ""}]
}

proc spice_say {text} {
    puts "# $text"
    flush stdout
}

# A result holds ok, stalled (stopped on a tiny time step), text, cpu (seconds) and message.
proc spice_result {deck failed message} {
    set base [file rootname $deck]
    set cpu 0.0
    if {[file exists $base.cpu] && [regexp {([0-9.]+)\s+([0-9.]+)} [read_file $base.cpu] -> user system]} {
        set cpu [expr {$user + $system}]
    }
    set text [expr {[file exists $base.log] ? [read_file $base.log] : ""}]
    # A smaller step cannot mend an operating point that was never found.
    set stalled [expr {[regexp {Timestep too small} $text] && ![regexp {op failed|initial timepoint} $text]}]
    if {$failed} {
        return [dict create ok 0 stalled $stalled text $text cpu $cpu message "ngspice failed on $deck: $message (see $base.log)"]
    }
    foreach pattern {
        {(?m)^\s*(Error|ERROR|Fatal)\y}
        {Timestep too small}
        {simulation\(s\) aborted}
        {doAnalyses: }
        {no such vector}
        {Unable to open}
        {(?m)^Undefined parameter}
        {(?m)^Too (few|many) parameters}
    } {
        if {[regexp -indices -- $pattern $text span]} {
            set from [expr {[string last \n $text [lindex $span 0]] + 1}]
            set to [string first \n $text [lindex $span 0]]
            set line [string trim [string range $text $from [expr {$to < 0 ? "end" : $to - 1}]]]
            return [dict create ok 0 stalled $stalled text $text cpu $cpu \
                message "ngspice reported '$line' on $deck (see $base.log)"]
        }
    }
    return [dict create ok 1 stalled 0 text $text cpu $cpu message ""]
}

# ngspice's notes on stderr would split the printed values, so they go to the end of the log.
proc spice_start {deck} {
    set base [file rootname $deck]
    set script "cd '[file dirname $deck]' && TIMEFORMAT='%U %S' && { time ngspice -b '$deck' > '$base.log' 2> '$base.err' ; } 2> '$base.cpu'; status=\$?; cat '$base.err' >> '$base.log'; exit \$status"
    set channel [open |[list bash -c $script] r]
    fconfigure $channel -blocking 0
    return $channel
}

# Runs decks side by side and returns a result for each, in order, after any step retries. runs is a
# list of deck and steps; steps is a list of largest steps, or none for a deck without @MAXSTEP@.
proc spice_outcomes {runs} {
    global spice_cpu_seconds spice_retries
    set jobs [spice_jobs]
    set queue {}
    foreach {deck steps} $runs {
        set template($deck) [read_file $deck]
        set tries($deck) $steps
        lappend queue $deck
    }
    set running [dict create]
    set results [dict create]
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set deck [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set step [lindex $tries($deck) 0]
            set text [string map [list @MAXSTEP@ $step] $template($deck)]
            write_file $deck $text
            set span [spice_span $text]
            set name [file tail [file rootname $deck]]
            spice_say "deck $name started: [expr {$span eq "" ? "no transient" : "$span ns"}][expr {$step eq "none" ? "" : ", largest step $step"}]"
            dict set running $deck [spice_start $deck]
        }
        after 100
        dict for {deck channel} $running {
            read $channel
            if {![eof $channel]} {
                continue
            }
            fconfigure $channel -blocking 1
            set failed [catch {close $channel} message]
            dict unset running $deck
            set result [spice_result $deck $failed $message]
            set name [file tail [file rootname $deck]]
            set cpu [dict get $result cpu]
            if {![dict exists $spice_cpu_seconds $name]} {
                dict set spice_cpu_seconds $name 0.0
            }
            dict set spice_cpu_seconds $name [expr {[dict get $spice_cpu_seconds $name] + $cpu}]
            set span [spice_span [read_file $deck]]
            set shown [format %.1f $cpu]
            if {[dict get $result ok]} {
                spice_say "deck $name ended: [expr {$span eq "" ? "no transient" : "$span ns"}] in $shown CPU-s"
                dict set results $deck $result
                continue
            }
            set tries($deck) [lrange $tries($deck) 1 end]
            set reached ""
            regexp {Timestep too small; time = ([-+0-9.eE]+)} [dict get $result text] -> reached
            if {[dict get $result stalled] && [llength $tries($deck)]} {
                incr spice_retries
                spice_say "deck $name stopped on a tiny time step at $reached s after $shown CPU-s, again with [lindex $tries($deck) 0]"
                lappend queue $deck
                continue
            }
            spice_say "deck $name failed after $shown CPU-s"
            dict set results $deck $result
        }
    }
    return [lmap {deck steps} $runs {dict get $results $deck}]
}

# As spice_outcomes, but a deck that fails stops the bench, and each log's text is returned.
proc spice_runs {runs} {
    set texts {}
    foreach result [spice_outcomes $runs] {
        if {![dict get $result ok]} {
            error [dict get $result message]
        }
        lappend texts [dict get $result text]
    }
    return $texts
}

# OPERATING POINT BY SOURCE STEPPING
# A deck that carries the line below skips gmin stepping and finds its operating point by source
# stepping. One that fails so runs again with the line taken out, and its second log is returned.
set source_stepping ".options gminsteps=0"

proc spice_runs_stepped {runs} {
    global source_stepping
    foreach {deck steps} $runs {
        set template($deck) [read_file $deck]
    }
    set again {}
    set outcomes [spice_outcomes $runs]
    foreach {deck steps} $runs result $outcomes {
        if {[dict get $result ok]} {
            continue
        }
        set text $template($deck)
        if {[string first $source_stepping $text] < 0} {
            error [dict get $result message]
        }
        spice_say "[file tail $deck] failed with source stepping, run again with gmin stepping"
        write_file $deck [string map [list $source_stepping "* gmin stepping after a failed source stepping"] $text]
        lappend again $deck $steps
    }
    set retried [dict create]
    if {[llength $again]} {
        foreach {deck steps} $again text [spice_runs $again] {
            dict set retried $deck $text
        }
    }
    return [lmap {deck steps} $runs result $outcomes {
        expr {[dict exists $retried $deck] ? [dict get $retried $deck] : [dict get $result text]}
    }]
}

# A deck written from text and run alone, its log's text returned
proc spice_deck {path text {steps none}} {
    write_file $path $text
    return [lindex [spice_runs [list $path $steps]] 0]
}

# CPU seconds of the decks whose names match a glob pattern
proc spice_cpu {{pattern *}} {
    global spice_cpu_seconds
    set total 0.0
    dict for {name seconds} $spice_cpu_seconds {
        if {[string match $pattern $name]} {
            set total [expr {$total + $seconds}]
        }
    }
    return $total
}
