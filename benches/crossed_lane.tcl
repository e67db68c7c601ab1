#!/usr/bin/env tclsh
# The lane at the crossed corners, trained on the model there: tclsh benches/crossed_lane.tcl ?INDEX ...?

set root [file dirname [file dirname [file normalize [info script]]]]
set crossings {
    {ss --temp 0}
    {ff --temp 105 --vdd 0.665}
    {ss --res-scale 0.8 --cap-scale 0.85}
    {ff --res-scale 1.2 --cap-scale 1.15}
}
set python [file join $root build venv bin python]
set chosen $argv
if {[llength $chosen] == 0} {
    set chosen {0 1 2 3}
}

set failed 0
foreach index $chosen {
    set crossing [lindex $crossings $index]
    if {$crossing eq ""} {
        puts "no crossed corner $index"
        exit 2
    }
    set corner [lindex $crossing 0]
    set name [string map {"--" "" " " "_" "-" ""} $crossing]
    set folder [file join $root build crossed lane_$name]
    file mkdir $folder
    puts "== lane $crossing"
    # whole lane bench: blocks, model, training, transistor lane
    set command [list $python [file join $root benches receiver.py] lane --corner $corner \
                     {*}[lrange $crossing 1 end] --run $folder]
    if {[catch {exec {*}$command > [file join $folder bench.log] 2> [file join $folder bench.err]}]} {
        puts "FAILED, see $folder"
        incr failed
    }
    set figures {errors|bits|gap_ps|tcode|deskew_code|trim_code|gate_cycle|gate_fine_code|training_us|min_half_period_ps|rclk_setup_ps|rclk_hold_ps|margin_ps}
    if {[catch {exec grep -E "^($figures) =" [file join $folder bench.log]} summary]} {
        set summary "no figures printed"
    }
    puts $summary
}
if {$failed} {
    puts "$failed crossed-corner lane runs failed"
    exit 1
}
