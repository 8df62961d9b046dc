#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# cell.tcl  runs one cell's own short bench at a corner
# ---------------------------------------------------------------------------
# usage: tclsh bench/cell.tcl bench/cell/DECK.sp CORNER RUNDIR

source [file join [file dirname [info script]] lib spice.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh bench/cell.tcl DECK CORNER RUNDIR"
    exit 2
}
lassign $argv deck corner dir
if {![file exists $deck]} { puts stderr "no deck $deck"; exit 2 }
set dir [file normalize $dir]
set corner_info [hp::spice::corner $corner]
lassign [hp::spice::setup $dir $corner] header cells

# deck body without its title line
set in [open $deck]
set body [read $in]
close $in
set title [lindex [split $body \n] 0]
set body [join [lrange [split $body \n] 1 end] \n]

set lane [file join $hp::spice::root bench lane_load.spice]
set out [open [file join $dir deck.sp] w]
puts $out "$title  ($corner)"
puts $out ".include $header"
puts $out ".include $cells"
if {[file exists $lane]} { puts $out ".include $lane" }
puts $out [string map [list {.include $ROOT/ip/hp_osc.spice} [hp::spice::osc_include $cells $hp::spice::root] {$ROOT} $hp::spice::root] $body]
close $out

if {[catch {hp::spice::run [file join $dir deck.sp]} text]} {
    puts stderr $text
    exit 1
}
dict for {name value} [hp::spice::values $text] { puts "$name = $value" }
