#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# ring.tcl  free-running ring: bands, range, overlap, start modes
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib wave.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib ring.tcl]

set options [hp::spice::options $argv]
set dir     [dict get $options dir]
set corner  [hp::spice::current [dict get $options corner]]
lassign [hp::spice::setup $dir [dict get $corner name]] header cells
set rig [hp::ring::rig $header $cells $dir [dict get $corner vdd]]

# ---------------------------------------------------------------------------
# tuning curves
# ---------------------------------------------------------------------------

# The band ends first; 1/f is close to linear in the band code between them,
# which bounds the step and length of every other run.
set ends [hp::ring::sweep_all $rig {
    {b0_511 0 511 3e9 0.9e9} {b0_0 0 0 3e9 0.9e9} {b31_511 31 511 0.6e9 0.12e9} {b31_0 31 0 0.6e9 0.12e9}}]
set f_high [dict get $ends b0_511]
set f_low  [dict get $ends b31_0]

# Every other band, the capacitance probe and the start cases run side by side.
set jobs {}
for {set band 1} {$band < 31} {incr band} {
    foreach fine {511 0} {
        set f0  [dict get $ends b0_$fine]
        set f31 [dict get $ends b31_$fine]
        set estimate [expr {1.0 / (1.0 / $f0 + $band / 31.0 * (1.0 / $f31 - 1.0 / $f0))}]
        lappend jobs [list b${band}_$fine $band $fine [expr {1.05 * $estimate}] [expr {0.96 * $estimate}]]
    }
}

# Node capacitance from the shift that a known capacitor gives, f ~ 1 / C.
set test_cap 10e-15
lappend jobs [list probe 0 511 $f_high [expr {0.5 * $f_high}] [dict create extra_cap $test_cap]]

set starts [hp::ring::start_decks $rig $f_high]
set found [dict merge $ends [hp::ring::sweep_all $rig $jobs [lmap {name deck file} $starts {set deck}]]]
set wanted [hp::ring::start_verdict $starts $dir]

set bands {}
for {set band 0} {$band < 32} {incr band} {
    lappend bands [list $band [dict get $found b${band}_0] [dict get $found b${band}_511]]
}
set table [open [file join $dir bands.csv] w]
puts $table "band,f_fine0_hz,f_fine511_hz"
foreach entry $bands { puts $table [join $entry ,] }
close $table
set overlap [hp::measure::overlap $bands 400e6 800e6]

# ---------------------------------------------------------------------------
# pre-layout check: a quarter more node capacitance
# ---------------------------------------------------------------------------

set f_probe  [dict get $found probe]
set node_cap [expr {$test_cap * $f_probe / ($f_high - $f_probe)}]
lassign [hp::ring::sweep $rig prelayout {{0 511}} $f_high \
             [dict create extra_cap [expr {0.25 * $node_cap}]]] f_prelayout

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

hp::spice::figure f_high_mhz           [expr {$f_high / 1e6}]
hp::spice::figure f_low_mhz            [expr {$f_low / 1e6}]
hp::spice::figure overlap_min          $overlap
hp::spice::figure node_cap_ff          [expr {$node_cap * 1e15}]
hp::spice::figure f_high_prelayout_mhz [expr {$f_prelayout / 1e6}]
hp::spice::figure wanted_mode          $wanted
if {!$wanted} {
    puts stderr "ring: a start case did not reach the wanted mode (see $dir/start.txt)"
    exit 1
}
