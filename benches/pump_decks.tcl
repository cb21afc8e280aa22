source [file join [file dirname [file normalize [info script]]] runner.tcl]
source [file join [file dirname [file normalize [info script]]] ring_header.tcl]

set pump_root [file dirname [file dirname [file normalize [info script]]]]

# SHARED DECK PARTS
# The decks of the bias and the pump take the older gmin stepping (gminsteps=50): at fast_cold the
# dynamic stepping fails from nothing, and where both succeed the older one costs half the CPU.
# Every control reaches the blocks through a kit cell. A driven control takes an inverter
# whose input source is set to the opposite level.
proc pump_deck_head {title header netlist kit} {
    return [list $title \
        ".include $header" \
        ".include $netlist" \
        ".include $kit" \
        "" \
        "* SUPPLIES" \
        "vdd vdd 0 {vdd}" \
        "vkit vdd_kit 0 {vdd}" \
        "vss vss 0 0" \
        "" \
        "* BIAS" \
        "xstart 0 vdd_kit start TIELOx1_ASAP7_75t_R" \
        "xbias ibias_cp ibias_amp vbh vmid start kv0 kv1 vdd 0 bias"]
}

proc pump_driver {name level} {
    return [list "v${name}_in ${name}_in 0 \{vdd*(1-$level)\}" \
        "x${name}_drive 0 vdd_kit ${name}_in $name INVx1_ASAP7_75t_R"]
}

proc pump_tie {name level} {
    set cell [expr {$level ? "TIEHIx1_ASAP7_75t_R" : "TIELOx1_ASAP7_75t_R"}]
    return "x${name}_tie 0 vdd_kit $name $cell"
}

# Runs decks whose operating point may need the other gmin stepping. A deck that fails with
# gminsteps=50 is run again with ngspice's own dynamic stepping, which converges where the older one
# fails at slow_hot and -40 C.
proc pump_run_decks {decks} {
    set again {}
    foreach deck $decks result [spice_outcomes [concat {*}[lmap deck $decks {list $deck none}]]] {
        if {![dict get $result ok]} {
            set text [read_file $deck]
            if {![regsub { gminsteps=50} $text {} text]} {
                error [dict get $result message]
            }
            spice_say "$deck failed with the older gmin stepping, run again with the dynamic one"
            write_file $deck $text
            lappend again $deck none
        }
    }
    if {[llength $again] > 0} {
        spice_runs $again
    }
}

# PUMP CURRENTS
# With UP on, the sink is steered to out and the idle source to dump. Both nodes are held at
# the same voltage and each current is read apart, so one point gives both branches.
proc pump_currents_deck {path header netlist kit vdd} {
    set lines [pump_deck_head "Altone pump currents" $header $netlist $kit]
    lappend lines "" "* CONTROLS"
    foreach name {up dn icp0 icp1 icp2 icp3} {
        lappend lines {*}[pump_driver $name [expr {$name eq "up"}]]
    }
    lappend lines "xupb_drive 0 vdd_kit up upb INVx1_ASAP7_75t_R" \
        "xdnb_drive 0 vdd_kit dn dnb INVx1_ASAP7_75t_R" \
        [pump_tie cal 0] [pump_tie kv0 0] [pump_tie kv1 0] \
        "" "* PUMP" \
        "xcp up upb dn dnb cal vmid ibias_cp icp0 icp1 icp2 icp3 out dump amp_in vdd 0 cp" \
        "vout out 0 0.275" \
        "vdump dump out 0" \
        "xamp amp_in amp_idle ibias_amp vdd 0 cp_amp \$ bias load only, dump is held" \
        "" ".options rshunt=1e9 gminsteps=50" ".control"

    # code 15 over the window, from the top, because at fast_cold the operating point at 0.15 V
    # is not found from nothing
    foreach name {icp0 icp1 icp2 icp3} {
        lappend lines "alter v${name}_in dc=0"
    }
    lappend lines "dc vout 0.40 0.15 -0.01" "let sink = i(vout) - i(vdump)" "let source = i(vdump)" \
        "wrdata match.txt sink source"

    # every code at vmid
    for {set code 0} {$code < 16} {incr code} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines "alter vicp${bit}_in dc=[expr {(($code >> $bit) & 1) ? 0 : $vdd}]"
        }
        lappend lines "op" "let sink = i(vout) - i(vdump)" "let source = i(vdump)" \
            "echo sink_$code = \$&sink" "echo source_$code = \$&source"
    }
    lappend lines ".endc" ".end"
    write_file $path "[join $lines \n]\n"
}

# CALIBRATION LEVELS AND SETTLING
# cal holds the filter at vmid with the pump and filter, loaded by the ring's own header devices
# and a resistor of about 1.3 mA at vv for the ring.
# Two operating points give the offset at each kv level, then kv steps from +60 mV to -60 mV,
# the larger of the calibration's two steps.
proc pump_calibration_deck {path header netlist kit step stop} {
    set lines [pump_deck_head "Altone calibration levels" $header $netlist $kit]
    lappend lines ".param kv0_first=1 kv0_then=0 kv1_first=0 kv1_then=1" \
        "" "* CONTROLS" \
        "vkv0_in kv0_in 0 pwl(0 {vdd*(1-kv0_first)} $step {vdd*(1-kv0_first)} [expr {$step + 20e-12}] {vdd*(1-kv0_then)})" \
        "xkv0_drive 0 vdd_kit kv0_in kv0 INVx1_ASAP7_75t_R" \
        "vkv1_in kv1_in 0 pwl(0 {vdd*(1-kv1_first)} $step {vdd*(1-kv1_first)} [expr {$step + 20e-12}] {vdd*(1-kv1_then)})" \
        "xkv1_drive 0 vdd_kit kv1_in kv1 INVx1_ASAP7_75t_R" \
        [pump_tie cal 1] [pump_tie up 0] [pump_tie dn 0] [pump_tie upb 1] [pump_tie dnb 1] \
        [pump_tie icp0 1] [pump_tie icp1 1] [pump_tie icp2 0] [pump_tie icp3 0] \
        "" "* PUMP AND FILTER" \
        "xcp up upb dn dnb cal vmid ibias_cp icp0 icp1 icp2 icp3 pump dump amp_in vdd 0 cp" \
        "xamp amp_in dump ibias_amp vdd 0 cp_amp" \
        "xlpf pump vctrl 0 lpf" \
        "" [ring_header_load [read_file $netlist] ring vctrl vbh "{400*rscale}"] \
        "cw_pump pump 0 {cwire}" \
        "cw_dump dump 0 {cwire}" \
        "cw_amp_in amp_in 0 {cwire}" \
        "cw_vmid vmid 0 {cwire}" \
        "" ".options method=trap rshunt=1e9 gminsteps=50" ".control"
    foreach {name first second} {kv0 1 0 kv1 0 1} {
        lappend lines "alterparam kv0_first=$first" "alterparam kv0_then=$first" \
            "alterparam kv1_first=$second" "alterparam kv1_then=$second" "reset" "op" \
            "let offset = v(vctrl) - v(vmid)" "let level = v(vctrl)" \
            "echo offset_$name = \$&offset" "echo vctrl_$name = \$&level"
    }
    lappend lines "alterparam kv0_first=1" "alterparam kv0_then=0" \
        "alterparam kv1_first=0" "alterparam kv1_then=1" "reset" \
        "tran 0.2n $stop 0 0.5n" "wrdata settle.txt v(vctrl)" ".endc" ".end"
    write_file $path "[join $lines \n]\n"
}

# CHECKS
proc pump_checks {dir header netlist kit} {
    global pump_root
    foreach path [list $header $netlist $kit] {
        if {![file readable $path]} {
            error "pump checks: $path is missing"
        }
    }
    if {![regexp -line {^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} [read_file $header] -> vdd]} {
        error "pump checks: $header sets no vdd"
    }
    file mkdir $dir
    foreach name {match.txt settle.txt pump_currents.log pump_calibration.log} {
        file delete [file join $dir $name]
    }
    set step 20e-9
    set currents [file join $dir pump_currents.sp]
    set calibration [file join $dir pump_calibration.sp]
    if {[catch {
        pump_currents_deck $currents $header $netlist $kit $vdd
        pump_calibration_deck $calibration $header $netlist $kit $step 800e-9
    } message]} {
        error "pump checks: $message"
    }

    set failed [catch {pump_run_decks [list $currents $calibration]} results]
    if {$failed} {
        error "pump checks: $results"
    }

    set output [run_python $pump_root -m altone.pump \
        [file join $dir pump_currents.log] [file join $dir match.txt] \
        [file join $dir pump_calibration.log] [file join $dir settle.txt] $step]
    set figures [dict create]
    foreach name {mismatch_pct step_error_pct offset_step_mv step_mv settle_ns} {
        dict set figures $name [log_value $output $name]
    }
    if {![regexp -line {^icp_ua = (.+)$} $output -> currents] || [llength $currents] != 16} {
        error "pump checks: no current for each of the 16 codes"
    }
    dict set figures icp_ua $currents
    return $figures
}

# BIAS AND PUMP AT ONE CODE
# The bias, the pump and the amplifier of one netlist, whose subcircuits may be seeded copies
# (names maps xbias, xcp and xamp to them), with the ring's header devices as load. out and dump
# are held at 0.275 V with UP on, as in the code currents. The bias, the ring's main header and
# the rest of the ring's header each have a supply of their own, so that each current is read
# apart. options may hold guess (a .nodeset file), raw (an ASCII raw file for the operating point),
# and ramp, release and stop: every supply then rises from 0 V over ramp seconds, start is held
# high until release as in reset, and the currents are read at stop.
proc pump_bias_deck {path title header cells names kit netlist code {options {}}} {
    foreach name {guess raw ramp release stop} {
        set $name [expr {[dict exists $options $name] ? [dict get $options $name] : ""}]
    }
    set lines [list $title ".include $header" ".include $cells" ".include $kit"]
    if {$guess ne ""} {
        lappend lines ".include $guess"
    }
    lappend lines "" "* SUPPLIES"
    set level [expr {$ramp eq "" ? "{vdd}" : "pwl(0 0 $ramp {vdd})"}]
    foreach {source node} {vdd vdd vbias_supply vdd_bias vring_supply vdd_ring vmain_supply vdd_main vkit vdd_kit} {
        lappend lines "$source $node 0 $level"
    }
    lappend lines "vss vss 0 0" "" "* CONTROLS"
    if {$ramp eq ""} {
        lappend lines [pump_tie start 0]
    } else {
        lappend lines "vstart_in start_in 0 pwl(0 0 $release 0 [expr {$release + 20e-12}] {vdd})" \
            "xstart_drive 0 vdd_kit start_in start INVx1_ASAP7_75t_R"
    }
    lappend lines [pump_tie cal 0] [pump_tie kv0 0] [pump_tie kv1 0] [pump_tie up 1] [pump_tie upb 0] \
        [pump_tie dn 0] [pump_tie dnb 1]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines [pump_tie icp$bit [expr {($code >> $bit) & 1}]]
    }
    lappend lines "" "* BIAS AND PUMP" \
        "xbias ibias_cp_out ibias_amp_out vbh vmid start kv0 kv1 vdd_bias 0 [dict get $names xbias]" \
        "vcp_meter ibias_cp_out ibias_cp 0" \
        "vamp_meter ibias_amp_out ibias_amp 0" \
        "xcp up upb dn dnb cal vmid ibias_cp icp0 icp1 icp2 icp3 out dump amp_in vdd 0 [dict get $names xcp]" \
        "vout out 0 0.275" \
        "vdump dump out 0" \
        "xamp amp_in amp_idle ibias_amp vdd 0 [dict get $names xamp] \$ bias load only, dump is held" \
        "cw_ibias_cp_out ibias_cp_out 0 {cwire}" \
        "cw_ibias_amp_out ibias_amp_out 0 {cwire}" ""

    # The main header devices are the ones on vbh that reach vdd directly, and they take their
    # own supply.
    set load [ring_header_load [read_file $netlist] ring out vbh "{400*rscale}"]
    set moved 0
    set header_lines {}
    foreach line [split $load \n] {
        if {[regexp {^n\S*\s} $line]} {
            lassign $line name drain gate source bulk
            if {$gate eq "vbh" && $source eq "vdd" && [regexp {^nmain} $name]} {
                set line [lreplace $line 3 4 vdd_main vdd_main]
                incr moved
            } else {
                regsub -all {\yvdd\y} $line vdd_ring line
            }
        }
        lappend header_lines $line
    }
    if {$moved == 0} {
        error "pump bias deck: no main header device of the ring sits on vbh"
    }
    set steps [expr {$guess eq "" && $ramp eq "" ? " gminsteps=50" : ""}]
    lappend lines {*}$header_lines "" ".options rshunt=1e9$steps" ".control"

    set report [list "let icp = (2 * i(vdump) - i(vout)) / 2 * 1e6" \
        "let header = -i(vmain_supply) * 1e6" \
        "let cp_branch = i(vcp_meter) * 1e6" \
        "let amp_branch = i(vamp_meter) * 1e6" \
        "let bias_power = -i(vbias_supply) * v(vdd) * 1e6" \
        "let pump_power = -i(vdd) * v(vdd) * 1e6" \
        "echo icp_ua = \$&icp" "echo header_ua = \$&header" \
        "echo ibias_cp_ua = \$&cp_branch" "echo ibias_amp_ua = \$&amp_branch" \
        "echo bias_uw = \$&bias_power" "echo pump_uw = \$&pump_power"]
    if {$ramp eq ""} {
        lappend lines "op" {*}$report
        if {$raw ne ""} {
            lappend lines "set filetype=ascii" "write $raw"
        }
    } else {
        lappend lines "tran 1n $stop 0 @MAXSTEP@" \
            "let last = length(time) - 1" \
            {*}[lmap line $report {regsub -all {([iv]\([a-z_]+\))} $line {\1[last]}}]
    }
    lappend lines ".endc" ".end"
    write_file $path "[join $lines \n]\n"
}

# SEED RUN
# One operating point a seed, the thresholds of the bias, the pump and the amplifier drawn for
# their instance paths. Returns icp_ua (the mean of sink and source at the code) and header_ua
# (the ring's main header current), one value a seed, and cpu_s.
proc pump_seed_currents {dir header netlist kit code seeds} {
    global pump_root
    foreach path [list $header $netlist $kit] {
        if {![file readable $path]} {
            error "pump seed currents: $path is missing"
        }
    }
    if {![regexp -line {^\.param\s+sigma_vt_1fin\s*=\s*([0-9.eE+-]+)\s*$} [read_file $header] -> sigma]} {
        error "pump seed currents: $header sets no sigma_vt_1fin"
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 15 || [llength $seeds] < 2} {
        error "pump seed currents: code $code and seeds '$seeds' must be a code of 0 to 15 and two seeds or more"
    }
    file mkdir $dir
    set start_cpu [children_cpu]

    # The operating point without mismatch is every seed's starting guess, which spares the
    # seeds the gmin stepping that the deck needs from nothing.
    set nominal [file join $dir bias_nominal.sp]
    set guess [file join $dir bias_guess.spice]
    file delete [file join $dir bias_nominal.raw] $guess
    pump_bias_deck $nominal "Altone bias and pump at code $code without mismatch" $header $netlist \
        {xbias bias xcp cp xamp cp_amp} $kit $netlist $code [dict create raw bias_nominal.raw]
    pump_run_decks [list $nominal]
    run_python $pump_root -m altone.nodeset [file join $dir bias_nominal.raw] $guess

    set runs {}
    foreach seed $seeds {
        set cells [file join $dir bias_seed$seed.spice]
        set drawn [run_python $pump_root -m altone.threshold_draws $netlist $cells $seed $sigma \
            xbias=bias xcp=cp xamp=cp_amp]
        set names [dict create]
        foreach instance {xbias xcp xamp} {
            if {![regexp -line "^$instance = (\\S+)$" $drawn -> name]} {
                error "pump seed currents: the threshold draws name no subcircuit for $instance"
            }
            dict set names $instance $name
        }
        set deck [file join $dir bias_seed$seed.sp]
        file delete [file rootname $deck].log
        pump_bias_deck $deck "Altone bias and pump at code $code, mismatch seed $seed" \
            $header $cells $names $kit $netlist $code [dict create guess $guess]
        lappend runs $deck none
    }
    spice_runs $runs

    # The draws and the statistics run in Python, so the CPU is that of every child.
    set output [run_python $pump_root -m altone.current_spread values {*}[lmap {deck steps} $runs {
        string cat [file rootname $deck] .log
    }]]
    set cpu [expr {[children_cpu] - $start_cpu}]
    puts "pump_seeds_cpu_s = [format %.1f $cpu]"

    set result [dict create cpu_s $cpu]
    foreach name {icp_ua header_ua} {
        if {![regexp -line "^$name = (.+)$" $output -> values] || [llength $values] != [llength $seeds]} {
            error "pump seed currents: no $name for each seed"
        }
        dict set result $name $values
    }
    return $result
}

# REFERENCE AND START-UP
# Icp R1 / vdd of the part without mismatch at code 3, and a run from a 0 V supply whose branch
# currents must end within 2% of the operating point's, 300 ns after start falls. nominal_log is that operating point, as the
# seed run leaves it.
proc pump_reference {dir header netlist kit nominal_log} {
    global pump_root
    set header_text [read_file $header]
    foreach name {vdd rscale cscale} {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\[0-9.eE+-\]+)\\s*$" $header_text -> $name]} {
            error "pump reference: $header sets no $name"
        }
    }
    set r1 [netlist_passive [read_file $netlist] lpf r1 $rscale $cscale]
    set deck [file join $dir bias_start.sp]
    file delete [file rootname $deck].log
    pump_bias_deck $deck "Altone bias and pump from a 0 V supply" $header $netlist \
        {xbias bias xcp cp xamp cp_amp} $kit $netlist 3 {ramp 200e-9 release 500e-9 stop 800e-9}

    # The kit cells stall near 0.25 V and 0.65 V of supply at fast_cold at 5 ns and 1 ns steps,
    # and pass at 0.2 ns.
    spice_runs [list $deck {5n 1n 0.2n}]
    set output [run_python $pump_root -m altone.pump reference $nominal_log [file rootname $deck].log $r1 $vdd]
    set figures [dict create]
    foreach name {icp_r1_vdd icp_r1_vdd_error_pct not_started bias_uw pump_uw} {
        dict set figures $name [log_value $output $name]
    }
    return $figures
}
