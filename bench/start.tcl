#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# start.tcl  ring start cases at band 0, mid FINE
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib wave.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib ring.tcl]

lassign [hp::ring::bench $argv] options corner dir rig

# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------

# Band 0 at full FINE sets the time step, from the same staircase deck as
# the ring bench, so that every case runs exactly as it does there.
set f_high [dict get [hp::ring::stairs $rig {{top 511 0 1.1e9 2.4e9}}] b0_511]

set starts [hp::ring::start_decks $rig $f_high]
hp::spice::run_all [lmap {name deck file} $starts {set deck}]
set verdict [hp::ring::start_verdict $starts $dir]

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

hp::spice::figure f_high_mhz [expr {$f_high / 1e6}]
dict for {name frequency} [dict get $verdict frequency] {
    hp::spice::figure f_${name}_mhz [expr {$frequency / 1e6}]
}
hp::spice::figure wanted_mode [dict get $verdict wanted]
if {![dict get $verdict wanted]} {
    puts stderr "start: a start case did not reach the wanted mode (see $dir/start.txt)"
    exit 1
}
