#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# ring.tcl  free-running ring: bands, range, overlap, kicked start
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib wave.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib ring.tcl]

lassign [hp::ring::bench $argv] options corner dir rig

# ---------------------------------------------------------------------------
# tuning curves
# ---------------------------------------------------------------------------

# The band ends first: band 0 at full FINE and band 31 at zero FINE, each
# guessed 15 % below and bounded 15 % above the expected curve.
set process [dict get $corner process]
set ends [hp::ring::stairs $rig [list \
    [list top 511 0 [expr {0.85 * [hp::ring::expected $process 0 511]}] [expr {1.15 * [hp::ring::expected $process 0 511]}]] \
    [list bottom 0 31 [expr {0.85 * [hp::ring::expected $process 31 0]}] [expr {1.15 * [hp::ring::expected $process 31 0]}]]]]
set f_high [dict get $ends b0_511]
set f_low  [dict get $ends b31_0]

# 1/f is close to linear in the band code, and FINE 511 runs about a
# quarter faster than FINE 0 in every band. Only the bands that reach 400
# to 800 MHz and one beyond each end are run, picked from that estimate
# with a tenth of margin, and widened until the outer bands fall outside
# the range as measured.
set fine_ratio 1.24
proc estimate {band fine} {
    global f_high f_low fine_ratio
    set f0  [expr {$fine == 511 ? $f_high : $f_high / $fine_ratio}]
    set f31 [expr {$fine == 0 ? $f_low : $f_low * $fine_ratio}]
    expr {1.0 / (1.0 / $f0 + $band / 31.0 * (1.0 / $f31 - 1.0 / $f0))}
}

# Staircases of the bands not yet run, both FINE codes; tag names the decks.
proc stair_jobs {bands tag} {
    global ends
    set jobs {}
    foreach fine {511 0} {
        set left [lmap band $bands { if {[dict exists $ends b${band}_$fine]} continue; set band }]
        lappend jobs {*}[hp::ring::tiers stair_$tag $fine $left [lmap band $left {estimate $band $fine}]]
    }
    return $jobs
}

set chosen {}
for {set band 1} {$band < 31} {incr band} {
    if {[estimate $band 511] >= 0.9 * 400e6 && [estimate $band 0] <= 1.1 * 800e6} { lappend chosen $band }
}
if {![llength $chosen]} { error "ring: no band is estimated to reach 400 to 800 MHz" }
set low_band  [expr {max(0, [lindex $chosen 0] - 1)}]
set high_band [expr {min(31, [lindex $chosen end] + 1)}]
set bands {}
for {set band $low_band} {$band <= $high_band} {incr band} { lappend bands $band }

# Node capacitance from the shift that a known capacitor gives, f ~ 1 / C.
set test_cap 10e-15
set jobs [concat [stair_jobs $bands main] \
    [list [list probe 511 0 [expr {0.8 * $f_high}] [expr {1.05 * $f_high}] [dict create extra_cap $test_cap]]]]

# Only the product's own start runs here. The six start cases together cost
# 10 to 16 CPU-minutes a corner, so the other five run by bench/start.tcl
# (make start).
set starts [hp::ring::start_decks $rig $f_high kicked]
set found [dict merge $ends [hp::ring::stairs $rig $jobs [lmap {name deck file} $starts {set deck}]]]
set wanted [dict get [hp::ring::start_verdict $starts $dir] wanted]

set f_probe  [dict get $found probe]
set node_cap [expr {$test_cap * $f_probe / ($f_high - $f_probe)}]

# widen while an outer band still reaches the range
set reaches {{found band} {
    expr {[dict get $found b${band}_511] >= 400e6 && [dict get $found b${band}_0] <= 800e6}
}}
for {set round 0} {$round < 31} {incr round} {
    set more {}
    if {$low_band > 0 && [apply $reaches $found $low_band]} { incr low_band -1; lappend more $low_band }
    if {$high_band < 31 && [apply $reaches $found $high_band]} { incr high_band; lappend more $high_band }
    if {![llength $more]} break
    set found [dict merge $found [hp::ring::stairs $rig [stair_jobs $more wide$round]]]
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
# figures
# ---------------------------------------------------------------------------

hp::spice::figure f_high_mhz           [expr {$f_high / 1e6}]
hp::spice::figure f_low_mhz            [expr {$f_low / 1e6}]
hp::spice::figure overlap_min          $overlap
hp::spice::figure node_cap_ff          [expr {$node_cap * 1e15}]
hp::spice::figure wanted_mode          $wanted
hp::spice::figure cpu_s                [hp::spice::cpu_seconds] %.1f
if {!$wanted} {
    puts stderr "ring: the kicked start did not reach the wanted mode (see $dir/start.txt)"
    exit 1
}
