#!/usr/bin/env tclsh
# Block bench while designing: tclsh benches/blocksim.tcl DECK ?CORNER? ?name=value ...?

proc corner_settings {limits name} {
    set fh [open $limits]
    set text [read $fh]
    close $fh
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\[\[spec\]\]" \x01 "\[models\]" \x01} $block] \x01] 0]
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> found] || $found ne $name} continue
        regexp -line {^process\s*=\s*"([^"]+)"} $block -> process
        regexp -line {^vdd\s*=\s*([0-9.eE+-]+)} $block -> vdd
        regexp -line {^temp\s*=\s*([0-9.eE+-]+)} $block -> temp
        regexp -line {^params\s*=\s*\{(.*)\}} $block -> params
        set values [dict create]
        foreach pair [split $params ,] {
            lassign [split $pair =] key value
            dict set values [string trim $key] [string trim $value]
        }
        return [list $process $vdd $temp $values]
    }
    error "corner $name is not in $limits"
}

set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv deck corner
if {$deck eq ""} {
    puts stderr "usage: blocksim.tcl DECK ?CORNER? ?name=value ...?"
    exit 2
}
if {$corner eq ""} {set corner tt}
lassign [corner_settings [file join $root signoff umari.limits.toml] $corner] process vdd temp params
# temp and vdd overrides make the crossed corners; each override also names the run folder
set tag ""
foreach override [lrange $argv 2 end] {
    lassign [split $override =] key value
    switch -- $key {
        temp {set temp $value}
        vdd {set vdd $value}
        default {dict set params $key $value}
    }
    append tag "_$key$value"
}

set name [file rootname [file tail $deck]]
set run [file join $root build blocksim ${name}_$corner$tag]
file mkdir $run

set models [string toupper $process]
set fh [open [file join $run header.spice] w]
puts $fh "* $corner"
puts $fh ".include $::env(PDK_ROOT)/asap7/models/ngspice/7nm_$models.pm"
puts $fh ".temp $temp"
puts $fh ".param vdd=$vdd"
dict for {key value} $params {puts $fh ".param $key=$value"}
close $fh

set fh [open [file join $run cells.spice] w]
foreach netlist [lsort [glob -nocomplain -directory [file join $root build netlist] *.spice]] {
    set in [open $netlist]
    puts $fh [read $in]
    close $in
}
close $fh

set fh [open [file join $run .spiceinit] w]
puts $fh "set num_threads=1\nset ng_nomodcheck\nosdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
close $fh
file copy -force $deck [file join $run deck.sp]

cd $run
set status [catch {exec ngspice -b deck.sp > run.log 2> run.err} message]
set fh [open run.log]
set log [read $fh]
close $fh
foreach line [split $log \n] {
    if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(-?[0-9.]+(e[-+]?[0-9]+)?)\s*$} $line -> key value]} {
        puts "$key = $value"
    }
}
if {$status || [regexp -nocase -line {^\s*error(:|\s)|aborted|timestep too small|failed} $log]} {
    puts stderr "ngspice failed in $run: see run.log"
    exit 1
}
