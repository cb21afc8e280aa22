# Kit cells with each extracted net lumped into one node, for the OSDI models.
# Each net keeps its total capacitance to ground and its coupling to other nets. The resistor
# trees hold 10 microohm pieces that stall the time step, and a whole flip-flop takes a minute of
# CPU for every nanosecond.

proc farads {word} {
    if {[regexp -nocase {^([-+0-9.e]+)f$} $word -> value]} {
        return [expr {$value * 1e-15}]
    }
    return [expr {$word}]
}

proc root_of {parentVar node} {
    upvar $parentVar parent
    while {$parent($node) ne $node} {
        set node $parent($node)
    }
    return $node
}

proc lumped_cell {text} {
    set lines {}
    foreach line [split [string map [list "\n+" " "] $text] "\n"] {
        regsub {\s\$.*$} $line "" line
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines [regexp -all -inline {\S+} $line]
        }
    }

    # NET CAPACITANCE
    set net ""
    foreach words $lines {
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string match PM_* [lindex $words 1]]} {
            set net [lindex $words 1]
            set ground($net) 0.0
            array unset parent
            foreach port [lrange $words 3 end] {
                set parent($port) $port
            }
            set ports [lrange $words 3 end]
        } elseif {$first eq ".ends" && $net ne ""} {
            if {[llength [lsort -unique [lmap port $ports {root_of parent $port}]]] != 1} {
                error "kit net $net does not join into one node"
            }
            set net ""
        } elseif {$net ne "" && [string match r* $first]} {
            foreach node [lrange $words 1 2] {
                if {![info exists parent($node)]} {
                    set parent($node) $node
                }
            }
            set parent([root_of parent [lindex $words 1]]) [root_of parent [lindex $words 2]]
        } elseif {$net ne "" && [string match c* $first]} {
            set ground($net) [expr {$ground($net) + [farads [lindex $words 3]]}]
        }
    }

    # MERGED NETS
    set devices {}
    set couplings {}
    set caps {}
    foreach words $lines {
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && ![string match PM_* [lindex $words 1]]} {
            set head [join $words]
        } elseif {[string match x_pm_* $first]} {
            set nodes [lrange $words 2 end-1]
            foreach node $nodes {
                set alias($node) [lindex $nodes 0]
            }
            lappend caps "c[llength $caps] [lindex $nodes 0] VSS [format %.5g [set ground([lindex $words end])]]"
        } elseif {[string match m* $first]} {
            lappend devices $words
        } elseif {[string match cc_* $first]} {
            lappend couplings $words
        }
    }
    set out [list $head]
    foreach words $devices {
        set nodes [lmap node [lrange $words 1 4] {expr {[info exists alias($node)] ? $alias($node) : $node}}]
        set sizes [lsearch -all -inline -not -regexp [lrange $words 5 end] {^[Ww]=}]
        lappend out "n[lindex $words 0] [join $nodes] [join $sizes]"
    }
    lappend out {*}$caps
    foreach words $couplings {
        set nodes [lmap node [lrange $words 1 2] {expr {[info exists alias($node)] ? $alias($node) : $node}}]
        if {[lindex $nodes 0] ne [lindex $nodes 1]} {
            lappend out "[lindex $words 0] [join $nodes] [lindex $words 3]"
        }
    }
    lappend out ".ends"
    return [join $out "\n"]
}

proc kit_cells {target cells} {
    set text [read_file [file join $::env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_R.sp]]
    set out {}
    foreach chunk [split [string map [list "\n* Design:\t" \u0001] $text] \u0001] {
        if {[lsearch -exact $cells [string trim [lindex [split $chunk "\n"] 0]]] >= 0} {
            append out [lumped_cell $chunk] "\n\n"
        }
    }
    if {[regexp -all {(?m)^\.ends} $out] != [llength $cells]} {
        error "the kit netlist does not hold every one of $cells"
    }
    write_file $target $out
}

# Kit cells from the kit's schematic netlists. The schematic netlists name devices M and give W,
# where the OSDI models need N instances sized by nfin.
proc kit_schematic_cells {target cells} {
    set text [string map [list "\n+" " "] [read_file [file join $::env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_R.cdl]]]
    set keep 0
    set lines {}
    set found 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set keep [expr {[lsearch -exact $cells $name] >= 0}]
            incr found $keep
        }
        if {!$keep || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^m\S*\s} $line]} {
            regsub -nocase {\s+w=\S+} "n$line" {} line
        }
        lappend lines $line
    }
    if {$found != [llength $cells]} {
        error "the kit's schematic netlist does not hold every one of $cells"
    }
    write_file $target "[join $lines "\n"]\n"
}

# Several kit cells side by side with their inputs and outputs joined, as one cell of name whose
# fins and net capacitances are count times the lumped cell's. Equal cells with equal inputs switch
# alike, so this loads a net as they would at a fraction of their CPU time.
proc ganged_cell {text name count} {
    set out {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            lset words 1 $name
        } elseif {[string match n* $first]} {
            set index [lsearch -regexp $words {^nfin=}]
            if {$index < 0} {
                error "kit device [lindex $words 0] has no fin count"
            }
            lset words $index "nfin=[expr {$count * [string range [lindex $words $index] 5 end]}]"
        } elseif {[string match c* $first]} {
            lset words 3 [format %.5g [expr {$count * [farads [lindex $words 3]]}]]
        } elseif {$first ne ".ends" && $first ne ""} {
            error "kit line not read: $line"
        }
        lappend out [join $words]
    }
    return [join $out "\n"]
}
