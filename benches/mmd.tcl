set root [pwd]
source [file join $root benches divider_decks.tcl]

# WORDS
# After the unchecked first count and one checked count, both at N = 16, the deck plays every
# ordered pair of 15 to 18 once and then two counts each of 14 down to 11.
set played {15 15 16 16 17 17 18 18 15 17 15 18 16 18 17 16 14 14 13 13 12 12 11 11}
set counts {{16 4.8} {16 4.8}}
foreach word $played {
    lappend counts [list $word 4.8]
}

set planned [divider_plan $counts]
lassign [divider_run sequence $planned] log record
divider_report [divider_sequence $record $planned $played] $log
