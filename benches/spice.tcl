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
# ngspice can stop on a too-small time step and still exit 0, so the log is read as well.
proc run_spice {deck log} {
    set started [clock milliseconds]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set text [read_file $log]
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
            error "ngspice reported '$line' on $deck (see $log)"
        }
    }
    return [list $text [expr {([clock milliseconds] - $started) / 1000.0}]]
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
