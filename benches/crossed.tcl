#!/usr/bin/env tclsh
# Block benches at the crossed corners: tclsh benches/crossed.tcl ?DECK ...?

set root [file dirname [file dirname [file normalize [info script]]]]
set crossings {
    {ss temp=0}
    {ff temp=105 vdd=0.665}
    {ss res_scale=0.8 cap_scale=0.85}
    {ff res_scale=1.2 cap_scale=1.15}
}
set decks $argv
if {[llength $decks] == 0} {
    set decks [lmap cell {equaliser comparator trip_bias strobe_receiver deskew} {
        file join $root benches blocks $cell.sp
    }]
}

set failed 0
foreach deck $decks {
    foreach crossing $crossings {
        puts "== [file rootname [file tail $deck]] $crossing"
        # one run at a time, each in its own folder named after its overrides
        if {[catch {exec tclsh [file join $root benches blocksim.tcl] $deck {*}$crossing} output]} {
            puts $output
            puts "FAILED"
            incr failed
        } else {
            puts $output
        }
    }
}
if {$failed} {
    puts "$failed crossed-corner runs failed"
    exit 1
}
