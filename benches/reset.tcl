set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build reset]
}
file mkdir $work

proc fail {message} {
    puts stderr "reset bench: $message"
    exit 1
}

# Icarus prints notes on stderr, so only the exit status decides.
proc run {what args} {
    if {[catch {exec -ignorestderr {*}$args} output]} {
        fail "$what failed: $output"
    }
    return $output
}

# COMPILE
set image [file join $work reset_tb.vvp]
set sources [list [file join $root tb reset_tb.sv]]
foreach source [lsort [glob -directory [file join $root rtl] *.sv]] {
    lappend sources $source
}
run "iverilog" iverilog -g2012 -o $image {*}$sources

# SIMULATE
set log [run "vvp" vvp -n $image]
set handle [open [file join $work reset.log] w]
puts $handle $log
close $handle

foreach line [split $log \n] {
    if {[string match "unknown *" $line]} {
        puts "# $line"
    }
}
if {![regexp -line {^checked (\d+) outputs over (\d+) cycles$} $log -> outputs cycles]} {
    fail "the testbench did not finish its checks (see $work/reset.log)"
}
if {![regexp -line {^unknown_outputs = (\d+)$} $log -> unknown]} {
    fail "the testbench gave no count of unknown outputs"
}
puts "# $outputs outputs checked in reset and over $cycles cycles after it"
puts "unknown_outputs = $unknown"

# CPU TIME
set handle [open /proc/self/stat]
set stat [regexp -inline -all {\S+} [lindex [split [read $handle] ")"] end]]
close $handle
puts "cpu_s = [format %.1f [expr {([lindex $stat 13] + [lindex $stat 14]) / double([exec getconf CLK_TCK])}]]"
