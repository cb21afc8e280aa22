# Shared procedures of the Tcl bench drivers.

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

# RUN NGSPICE
# The decks of one call run side by side, one ngspice process each, and each keeps its CPU time.
# ngspice can stop on a too-small time step and still exit 0, so every log is read as well.
proc run_spice {decks} {
    set channels {}
    foreach deck $decks {
        set base [file rootname $deck]
        set script "TIMEFORMAT='%U %S'; { time ngspice -b '$deck' > '$base.log' 2>&1 ; } 2> '$base.cpu'"
        lappend channels [open |[list bash -c $script] r]
    }
    set results {}
    foreach deck $decks channel $channels {
        set failed [catch {close $channel} message]
        lappend results [spice_result $deck $failed $message]
    }
    return $results
}

# A result holds ok, text, cpu (seconds) and message.
proc spice_result {deck failed message} {
    set base [file rootname $deck]
    set cpu 0.0
    if {[file exists $base.cpu] && [regexp {([0-9.]+)\s+([0-9.]+)} [read_file $base.cpu] -> user system]} {
        set cpu [expr {$user + $system}]
    }
    set text [expr {[file exists $base.log] ? [read_file $base.log] : ""}]
    if {$failed} {
        return [dict create ok 0 text $text cpu $cpu message "ngspice failed on $deck: $message (see $base.log)"]
    }
    foreach pattern {
        {(?m)^\s*(Error|ERROR|Fatal)\y}
        {Timestep too small}
        {simulation\(s\) aborted}
        {doAnalyses: }
        {Unable to open}
        {(?m)^Undefined parameter}
        {(?m)^Too (few|many) parameters}
    } {
        if {[regexp -- $pattern $text line]} {
            return [dict create ok 0 text $text cpu $cpu message "ngspice reported '$line' on $deck (see $base.log)"]
        }
    }
    return [dict create ok 1 text $text cpu $cpu message ""]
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

# Route load of 0.15 fF (cwire) on each local net of a deck
proc wire_loads {nets} {
    return [join [lmap net $nets {format "cw_%s %s vss {cwire}" $net $net}] \n]
}
