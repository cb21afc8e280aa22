set bench_name logic
source [file join [file dirname [info script]] icarus.tcl]

set python [file join $root build venv bin python]
if {![file executable $python]} {
    set python [auto_execok python3]
}
set env(PYTHONPATH) [file join $root model]

set tones {1mhz 20mhz}
set samples 65536

# COMPILE
set image [file join $work tone_tb.vvp]
set sources {}
foreach source {tb/tone_tb.sv rtl/tone_gen.sv rtl/mash11.sv rtl/p_register.sv rtl/synchroniser.sv} {
    lappend sources [file join $root $source]
}
icarus_run "iverilog" iverilog -g2012 -o $image {*}$sources

# SIMULATE EACH TONE
set pairs {}
foreach tone $tones {
    set dump [file join $work tone_$tone.txt]
    file delete -force $dump
    set plusargs [icarus_run "plusargs" $python -m altone.tone plusargs $tone $samples $dump]
    set log [icarus_run "vvp $tone" vvp -n $image {*}$plusargs]
    if {![string match "*PASS $samples samples*" $log]} {
        icarus_fail "testbench for $tone did not pass: $log"
    }
    lappend pairs $tone=$dump
}

# COMPARE WITH THE REFERENCE
set report [icarus_run "compare" $python -m altone.tone compare $samples {*}$pairs]
foreach line [split $report \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        set figure($name) $value
    }
}
foreach tone $tones {
    if {![info exists figure(sfdr_${tone}_db)]} {
        icarus_fail "no SFDR for $tone"
    }
    puts "# tone $tone: SFDR $figure(sfdr_${tone}_db) dB over $samples samples"
}
foreach name {tone_mismatch_bits tone_samples tone_sfdr_db} {
    if {![info exists figure($name)] || ![string is double -strict $figure($name)]} {
        icarus_fail "compare gave no $name"
    }
    puts "$name = $figure($name)"
}

# TONE WORDS AT THE BOUND
# Each boundary word is written through the register block and run in tone_gen, and the next amplitude up is
# written while it runs and must be refused.
set image [file join $work tone_word_tb.vvp]
set sources {}
foreach source {tb/tone_word_tb.sv rtl/control_registers.sv rtl/tone_gen.sv} {
    lappend sources [file join $root $source]
}
icarus_run "iverilog tone words" iverilog -g2012 -o $image {*}$sources
set script [file join $work tone_words.txt]
set dump [file join $work tone_words_dump.txt]
set log_path [file join $work tone_words.log]
file delete -force $dump
puts [icarus_run "word script" $python -m altone.tone words $script]
set log [icarus_run "vvp tone words" vvp -n $image +script=$script +dump=$dump]
set channel [open $log_path w]
puts $channel $log
close $channel
set report [icarus_run "check tone words" $python -m altone.tone check-words $script $dump $log_path]
foreach line [split $report \n] {
    if {[string match "#*" $line]} {
        puts $line
    } elseif {[regexp {^(words|word_failures) = (\d+)$} $line -> name value]} {
        set figure($name) $value
    }
}
foreach name {words word_failures} {
    if {![info exists figure($name)]} {
        icarus_fail "the tone word check gave no count of $name"
    }
}

# COCOTB CASES
# The cases close the logic's loops around the stand-ins in tb/logic. A case that cannot run is counted
# among the failures by run.py.
set report [icarus_run "cocotb cases" $python [file join $root tb logic run.py] [file join $work cases]]
foreach line [split $report \n] {
    if {[string match "#*" $line]} {
        puts $line
    } elseif {[regexp {^(cases|failures) = (\d+)$} $line -> name value]} {
        set figure($name) $value
    }
}
foreach name {failures cases} {
    if {![info exists figure($name)]} {
        icarus_fail "the cocotb cases gave no count of $name"
    }
}
# the tone word run counts as one case
puts "failures = [expr {$figure(failures) + $figure(word_failures)}]"
puts "cases = [expr {$figure(cases) + 1}]"

# CPU TIME
puts "cpu_s = [format %.1f [children_cpu]]"
