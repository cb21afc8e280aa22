source [file join [file dirname [file normalize [info script]]] runner.tcl]
source [file join [file dirname [file normalize [info script]]] ring_header.tcl]

set pump_root [file dirname [file dirname [file normalize [info script]]]]

# SHARED DECK PARTS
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
        "" ".options rshunt=1e9" ".control"

    # code 15 over the window
    foreach name {icp0 icp1 icp2 icp3} {
        lappend lines "alter v${name}_in dc=0"
    }
    lappend lines "dc vout 0.15 0.40 0.01" "let sink = i(vout) - i(vdump)" "let source = i(vdump)" \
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
        "" ".options method=trap rshunt=1e9" ".control"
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

    set failed [catch {spice_runs [list $currents none $calibration none]} results]
    if {$failed} {
        error "pump checks: $results"
    }

    set output [run_python $pump_root -m altone.pump \
        [file join $dir pump_currents.log] [file join $dir match.txt] \
        [file join $dir pump_calibration.log] [file join $dir settle.txt] $step]
    set figures [dict create]
    foreach name {mismatch_pct offset_step_mv step_mv settle_ns} {
        dict set figures $name [log_value $output $name]
    }
    if {![regexp -line {^icp_ua = (.+)$} $output -> currents] || [llength $currents] != 16} {
        error "pump checks: no current for each of the 16 codes"
    }
    dict set figures icp_ua $currents
    return $figures
}
