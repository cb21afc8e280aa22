set root [pwd]
source [file join $root benches divider_decks.tcl]

# WORDS
# The unchecked first count holds N = 16 from power-up, so the fourth cell starts from its own
# start-of-count state. Two counts of 15 then leave it parked, and the 16 after them is the first
# count that a fourth cell left running while bypassed would get wrong.
set played {15 15 16}
set counts [list {16 4.8}]
foreach word $played {
    lappend counts [list $word 4.8]
}

set planned [divider_plan $counts]
lassign [divider_run steady $planned] log record
divider_report [divider_sequence $record $planned $played] $log {transitions_missing steady_missing}
