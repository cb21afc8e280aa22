set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

set python [file join $root build venv bin python]
if {![file executable $python]} {
    set python [auto_execok python3]
}
set env(PYTHONPATH) [file join $root model]

set tones {1mhz 20mhz}
set samples 131072

proc fail {message} {
    puts stderr "logic bench: $message"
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
set image [file join $work tone_tb.vvp]
set sources {}
foreach source {tb/tone_tb.sv rtl/tone_gen.sv rtl/mash11.sv rtl/p_register.sv} {
    lappend sources [file join $root $source]
}
run "iverilog" iverilog -g2012 -o $image {*}$sources

# SIMULATE EACH TONE
set pairs {}
foreach tone $tones {
    set dump [file join $work tone_$tone.txt]
    file delete -force $dump
    set plusargs [run "plusargs" $python -m altone.tone plusargs $tone $samples $dump]
    set log [run "vvp $tone" vvp -n $image {*}$plusargs]
    if {![string match "*PASS $samples samples*" $log]} {
        fail "testbench for $tone did not pass: $log"
    }
    lappend pairs $tone=$dump
}

# COMPARE WITH THE REFERENCE
set report [run "compare" $python -m altone.tone compare $samples {*}$pairs]
foreach line [split $report \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        set figure($name) $value
    }
}
foreach tone $tones {
    if {![info exists figure(sfdr_${tone}_db)]} {
        fail "no SFDR for $tone"
    }
    puts "# tone $tone: SFDR $figure(sfdr_${tone}_db) dB over $samples samples"
}
foreach name {tone_mismatch_bits tone_samples tone_sfdr_db} {
    if {![info exists figure($name)] || ![string is double -strict $figure($name)]} {
        fail "compare gave no $name"
    }
    puts "$name = $figure($name)"
}

# COCOTB CASES
# The cases close the logic's loops around the stand-ins in tb/logic. A case that cannot run is counted
# among the failures by run.py.
set report [run "cocotb cases" $python [file join $root tb logic run.py] [file join $work cases]]
foreach line [split $report \n] {
    if {[string match "#*" $line]} {
        puts $line
    } elseif {[regexp {^(cases|failures) = (\d+)$} $line -> name value]} {
        set figure($name) $value
    }
}
foreach name {failures cases} {
    if {![info exists figure($name)]} {
        fail "the cocotb cases gave no count of $name"
    }
    puts "$name = $figure($name)"
}

# CPU TIME
# Icarus and Python run as waited-for children, so their CPU time is the process's children time.
set handle [open /proc/self/stat]
set stat [regexp -inline -all {\S+} [lindex [split [read $handle] ")"] end]]
close $handle
puts "cpu_s = [format %.1f [expr {([lindex $stat 13] + [lindex $stat 14]) / double([exec getconf CLK_TCK])}]]"
