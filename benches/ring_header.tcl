# NETLIST SUBCIRCUITS
# Device lines of one subcircuit of a netlist's text, continuation lines joined and comments dropped.
# Returns its ports and its lines.
proc netlist_subckt {text name} {
    set lines {}
    set inside 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        regsub {\s\$.*$} $line "" line
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
            set ports [lrange $line 2 end]
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            return [list $ports $lines]
        } elseif {$inside && $line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    error "the netlist holds no subcircuit $name"
}

# An ideal R or C of a subcircuit at the corner's scales, such as {8.5k*rscale}
proc netlist_passive {text cell device rscale cscale} {
    lassign [netlist_subckt $text $cell] ports lines
    foreach line $lines {
        if {[string equal -nocase [lindex $line 0] $device]} {
            set value [string trim [lindex $line 3] "{}'"]
            set value [string map -nocase [list rscale $rscale cscale $cscale] $value]
            regsub -all -nocase {([0-9.]+)meg\y} $value {(\1e6)} value
            foreach {suffix power} {k 3 m -3 u -6 n -9 p -12 f -15} {
                regsub -all -nocase "(\[0-9.\]+)$suffix\\y" $value "(\\1e$power)" value
            }
            return [expr $value]
        }
    }
    error "$cell has no $device"
}

# RING CHANNELS
# Devices of the ring that carry channel current between from and a supply node, through inner
# nodes only. The inner nodes behind each device are followed through every branch. Returns a dict
# from the supply node reached to the device lines on the way.
proc ring_channel_groups {text cell from} {
    lassign [netlist_subckt $text $cell] ports lines
    set named [concat $ports vv]
    set devices [lsearch -all -inline -regexp $lines {^[nN]}]
    set groups [dict create]
    foreach line $devices {
        lassign $line instance drain gate source
        foreach {near far} [list $drain $source $source $drain] {
            if {$near ne $from} {
                continue
            }
            set chain [list $line]
            set reached {}
            set inner {}
            if {$far in $named} {
                lappend reached $far
            } else {
                lappend inner $far
            }
            for {set index 0} {$index < [llength $inner]} {incr index} {
                set node [lindex $inner $index]
                foreach other $devices {
                    lassign $other other_instance other_drain other_gate other_source
                    if {$other in $chain || ($other_drain ne $node && $other_source ne $node)} {
                        continue
                    }
                    lappend chain $other
                    foreach end [list $other_drain $other_source] {
                        if {$end in $named} {
                            if {$end ni $reached} {
                                lappend reached $end
                            }
                        } elseif {$end ni $inner} {
                            lappend inner $end
                        }
                    }
                }
            }
            if {![llength $reached]} {
                error "ring node $far of $instance leads nowhere"
            }
            foreach end $reached {
                if {$end in {vv vdd vss} && $end ne $from} {
                    dict lappend groups $end {*}$chain
                }
            }
        }
    }
    return $groups
}

# Copies of devices with every node renamed by a map, inner nodes given a prefix
proc copy_devices {lines prefix mapping} {
    set out {}
    foreach line $lines {
        set nodes {}
        foreach node [lrange $line 1 4] {
            lappend nodes [expr {[dict exists $mapping $node] ? [dict get $mapping $node] : "${prefix}_$node"}]
        }
        lappend out "[lindex $line 0]_$prefix [join $nodes] [join [lrange $line 5 end]]"
    }
    return [join [lsort -unique $out] \n]
}

# RING HEADER GATES
# Devices that hold the header's inner gate nodes, found outward from those nodes through every
# device whose channel touches one, until only ports drive their gates. Returns the device lines and
# the ports reached at gates.
proc ring_gate_network {text cell header_lines} {
    lassign [netlist_subckt $text $cell] ports lines
    set devices [lsearch -all -inline -regexp $lines {^[nN]}]
    set nodes {}
    foreach line $header_lines {
        set gate [lindex $line 2]
        if {$gate ni $ports && $gate ni $nodes} {
            lappend nodes $gate
        }
    }
    set network {}
    set controls {}
    for {set index 0} {$index < [llength $nodes]} {incr index} {
        set node [lindex $nodes $index]
        foreach line $devices {
            lassign $line instance drain gate source
            if {($drain ne $node && $source ne $node) || $line in $network || $line in $header_lines} {
                continue
            }
            lappend network $line
            if {$gate in $ports} {
                if {$gate ni $controls} {
                    lappend controls $gate
                }
            } elseif {$gate ni $nodes} {
                lappend nodes $gate
            }
        }
    }
    return [list $network [lsort $controls]]
}

# RING HEADER AS A LOAD
# The ring's header devices from vv to vdd at the nominal coarse step, with the devices that hold
# their gate buses, the ring's own capacitor on vv and a resistor that draws the ring's current.
# The step bits come from kit inverters (ports VSS VDD A Y) on the header's supply.
set ring_nominal_controls {hr0 0 hr1 1}
proc ring_header_load {text cell vctrl_node vbh_node ring_load} {
    global ring_nominal_controls
    set mapping [dict create vv vv vdd vdd vss vss vctrl $vctrl_node vbh $vbh_node]
    lassign [netlist_subckt $text $cell] ports lines
    set capacitor [lsearch -inline -nocase -regexp $lines {^cvv\s}]
    if {$capacitor eq ""} {
        error "$cell has no cvv on its virtual supply"
    }
    set header [dict get [ring_channel_groups $text $cell vv] vdd]
    lassign [ring_gate_network $text $cell $header] network controls
    set drivers {}
    foreach control $controls {
        if {![dict exists $ring_nominal_controls $control]} {
            error "$cell header gate is driven from port $control, which has no nominal level"
        }
        set input [expr {[dict get $ring_nominal_controls $control] ? "vss" : "vdd"}]
        lappend drivers "x${control}_header vss vdd $input header_$control INVx1_ASAP7_75t_R"
    }
    return "* RING HEADER
[copy_devices [concat $header $network] header $mapping]
[join $drivers \n]
cvv vv vss {[string trim [lindex $capacitor 3] "{}"]}
rring vv vss $ring_load
cw_vv vv vss {cwire}"
}
