set bench_name reset
source [file join [file dirname [info script]] icarus.tcl]

# COMPILE
set image [file join $work reset_tb.vvp]
set sources [list [file join $root tb reset_tb.sv]]
foreach source [lsort [glob -directory [file join $root rtl] *.sv]] {
    lappend sources $source
}
icarus_run "iverilog" iverilog -g2012 -o $image {*}$sources

# SIMULATE
set log [icarus_run "vvp" vvp -n $image]
set handle [open [file join $work reset.log] w]
puts $handle $log
close $handle

foreach line [split $log \n] {
    if {[string match "unknown *" $line]} {
        puts "# $line"
    }
}
if {![regexp -line {^checked (\d+) outputs over (\d+) cycles$} $log -> outputs cycles]} {
    icarus_fail "the testbench did not finish its checks (see $work/reset.log)"
}
if {![regexp -line {^unknown_outputs = (\d+)$} $log -> unknown]} {
    icarus_fail "the testbench gave no count of unknown outputs"
}
puts "# $outputs outputs checked in reset and over $cycles cycles after it"
puts "unknown_outputs = $unknown"

# CPU TIME
puts "cpu_s = [format %.1f [children_cpu]]"
