# Shared frame of the benches that run the logic in Icarus and Python.
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build $bench_name]
}
file mkdir $work

proc fail {message} {
    puts stderr "$::bench_name bench: $message"
    exit 1
}

# Icarus prints notes on stderr, so only the exit status decides.
proc run {what args} {
    if {[catch {exec -ignorestderr {*}$args} output]} {
        fail "$what failed: $output"
    }
    return $output
}

# Icarus and Python run as waited-for children, so their CPU time is the process's children time.
proc print_cpu {} {
    set handle [open /proc/self/stat]
    set stat [regexp -inline -all {\S+} [lindex [split [read $handle] ")"] end]]
    close $handle
    puts "cpu_s = [format %.1f [expr {([lindex $stat 13] + [lindex $stat 14]) / double([exec getconf CLK_TCK])}]]"
}
