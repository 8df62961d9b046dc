#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# track.tcl  the tracked window alone, as the loop bench runs it beside its
#            held window and reference step
# ---------------------------------------------------------------------------
#
#   tclsh bench/track.tcl RIG START N WAVE RESULT
#
# RIG and START are the loop bench's rig and start codes as Tcl dicts, N the
# ratio, WAVE the waveform file and RESULT the file that gets the figures of
# hp::track::run as a Tcl dict. spe_ps is left against 0 ps: the loop bench
# takes it against the null once its null run has ended. A run that fails
# exits 1 with the error on stderr and writes no RESULT.

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring preset start figures loop null held track} {
    source [file join $here lib $library.tcl]
}

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh bench/track.tcl RIG START N WAVE RESULT"
    exit 2
}
lassign $argv rig start N wave result
foreach {name value} [list RIG $rig START $start] {
    if {[catch {dict size $value}]} {
        puts stderr "track.tcl: $name is not a Tcl dict: $value"
        exit 2
    }
}
if {![string is integer -strict $N] || $N < 8 || $N > 16} {
    puts stderr "track.tcl: N must be an integer from 8 to 16, not '$N'"
    exit 2
}
set hp::loop::ratio $N

if {[catch {hp::track::run $rig $start $N 0.0 $wave} found options]} {
    puts stderr [dict get $options -errorinfo]
    exit 1
}
set out [open $result.part w]
puts $out $found
close $out
file rename -force $result.part $result
exit 0
