# Shared frame of the benches that run the logic in Icarus and Python.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches runner.tcl]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build $bench_name]
}
file mkdir $work

proc icarus_fail {message} {
    puts stderr "$::bench_name bench: $message"
    exit 1
}

# Icarus prints notes on stderr, so only the exit status decides.
proc icarus_run {what args} {
    if {[catch {exec -ignorestderr {*}$args} output]} {
        icarus_fail "$what failed: $output"
    }
    return $output
}
