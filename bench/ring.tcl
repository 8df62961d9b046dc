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
# which bounds the step and length of every other run and picks the bands.
set ends [hp::ring::sweep_all $rig {
    {b0_511 0 511 3e9 0.9e9} {b0_0 0 0 3e9 0.9e9} {b31_511 31 511 0.6e9 0.12e9} {b31_0 31 0 0.6e9 0.12e9}}]
set f_high [dict get $ends b0_511]
set f_low  [dict get $ends b31_0]

# Only the bands that reach 400 to 800 MHz and one beyond each end are run,
# picked from that estimate with a tenth of margin, and widened until the
# outer bands fall outside the range as measured.
proc estimate {ends band fine} {
    set f0  [dict get $ends b0_$fine]
    set f31 [dict get $ends b31_$fine]
    expr {1.0 / (1.0 / $f0 + $band / 31.0 * (1.0 / $f31 - 1.0 / $f0))}
}
proc band_job {ends band fine} {
    set f [estimate $ends $band $fine]
    list b${band}_$fine $band $fine [expr {1.05 * $f}] [expr {0.96 * $f}]
}
set chosen {}
for {set band 1} {$band < 31} {incr band} {
    if {[estimate $ends $band 511] >= 0.9 * 400e6 && [estimate $ends $band 0] <= 1.1 * 800e6} { lappend chosen $band }
}
if {![llength $chosen]} { error "ring: no band is estimated to reach 400 to 800 MHz" }
set low_band  [expr {max(0, [lindex $chosen 0] - 1)}]
set high_band [expr {min(31, [lindex $chosen end] + 1)}]

set jobs {}
for {set band $low_band} {$band <= $high_band} {incr band} {
    if {$band == 0 || $band == 31} continue
    foreach fine {511 0} { lappend jobs [band_job $ends $band $fine] }
}

# Node capacitance from the shift that a known capacitor gives, f ~ 1 / C.
set test_cap 10e-15
lappend jobs [list probe 0 511 $f_high [expr {0.5 * $f_high}] [dict create extra_cap $test_cap]]

set starts [hp::ring::start_decks $rig $f_high]
set found [dict merge $ends [hp::ring::sweep_all $rig $jobs [lmap {name deck file} $starts {set deck}]]]
set wanted [hp::ring::start_verdict $starts $dir]

# widen while an outer band still reaches the range
set reaches {{found band} {
    expr {[dict get $found b${band}_511] >= 400e6 && [dict get $found b${band}_0] <= 800e6}
}}
for {set round 0} {$round < 31} {incr round} {
    set more {}
    if {$low_band > 0 && [apply $reaches $found $low_band]} { incr low_band -1; lappend more $low_band }
    if {$high_band < 31 && [apply $reaches $found $high_band]} { incr high_band; lappend more $high_band }
    set more [lmap band $more { if {$band == 0 || $band == 31} continue; set band }]
    if {![llength $more]} break
    set extra {}
    foreach band $more { foreach fine {511 0} { lappend extra [band_job $ends $band $fine] } }
    set found [dict merge $found [hp::ring::sweep_all $rig $extra]]
}

set bands {}
for {set band $low_band} {$band <= $high_band} {incr band} {
    lappend bands [list $band [dict get $found b${band}_0] [dict get $found b${band}_511]]
}
set table [open [file join $dir bands.csv] w]
puts $table "band,f_fine0_hz,f_fine511_hz"
foreach entry $bands { puts $table [join $entry ,] }
close $table
set overlap [hp::measure::overlap $bands 400e6 800e6 31]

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
