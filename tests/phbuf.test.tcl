# ---------------------------------------------------------------------------
# phbuf.test.tcl  phase buffer measures on signals with known answers
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench lib spice.tcl]
source [file join $hp::test::root bench lib wave.tcl]
source [file join $hp::test::root bench lib measure.tcl]
source [file join $hp::test::root bench lib ring.tcl]
source [file join $hp::test::root bench lib phbuf.tcl]

namespace eval hp::test::phbuf {
    variable pi 3.14159265358979323846
}

# ---------------------------------------------------------------------------
# signal generators
# ---------------------------------------------------------------------------

# Periodic trapezoid from low to high: each period starts low, its edge
# begins at start, rises over rise, holds for hold, falls over fall. The
# middle is crossed rise/2 after the edge begins, falling at
# rise + hold + fall/2. Sampled every step up to length.
proc hp::test::phbuf::trapezoid {period start rise hold fall low high step length} {
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $length + 1e-18} {incr i} {
        set t [expr {$i * $step}]
        set phase [expr {fmod($t - $start + 100 * $period, $period)}]
        if {$phase < $rise} {
            set share [expr {$phase / $rise}]
        } elseif {$phase < $rise + $hold} {
            set share 1.0
        } elseif {$phase < $rise + $hold + $fall} {
            set share [expr {1 - ($phase - $rise - $hold) / $fall}]
        } else {
            set share 0.0
        }
        lappend times $t
        lappend values [expr {$low + ($high - $low) * $share}]
    }
    list $times $values
}

# A waveform file as ngspice's wrdata writes it with wr_singlescale and
# wr_vecnames.
proc hp::test::phbuf::write_wave {path names columns} {
    set out [open $path w]
    puts $out [join [concat time $names] "  "]
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        puts $out [join [lmap column $columns { format %.10e [lindex $column $i] }] "  "]
    }
    close $out
    return $path
}

proc hp::test::phbuf::folder {} {
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $base hp_phbuf_test_[pid]]
    file mkdir $dir
    return $dir
}

# ---------------------------------------------------------------------------
# period
# ---------------------------------------------------------------------------

# 1 ns period, 0 to 1.2 V, edge at 0.1 ns rising over 200 ps
lassign [hp::test::phbuf::trapezoid 1e-9 0.1e-9 200e-12 300e-12 100e-12 0 1.2 2e-12 12e-9] hp::test::phbuf::t hp::test::phbuf::v

expect_near  phbuf.period_length { dict get [hp::phbuf::period $hp::test::phbuf::t $hp::test::phbuf::v 8 100] period } 1e-9 1e-14
expect_near  phbuf.period_level  { dict get [hp::phbuf::period $hp::test::phbuf::t $hp::test::phbuf::v 8 100] level } 0.6 1e-12
expect_equal phbuf.period_points { llength [dict get [hp::phbuf::period $hp::test::phbuf::t $hp::test::phbuf::v 8 100] points] } 202

# Counted from the rising middle, the wave is high at 0.25 ns, halfway down
# at 0.45 ns and low at 0.6 ns.
expect_near phbuf.period_shape_high {
    lindex [dict get [hp::phbuf::period $hp::test::phbuf::t $hp::test::phbuf::v 8 100] points] 51
} 1.2 1e-9
expect_near phbuf.period_shape_fall {
    lindex [dict get [hp::phbuf::period $hp::test::phbuf::t $hp::test::phbuf::v 8 100] points] 91
} 0.6 1e-9
expect_near phbuf.period_shape_low {
    lindex [dict get [hp::phbuf::period $hp::test::phbuf::t $hp::test::phbuf::v 8 100] points] 121
} 0.0 1e-9
expect_error phbuf.period_flat  { hp::phbuf::period {0 1 2} {0.5 0.5 0.5} 1 8 } "*flat*"
expect_error phbuf.period_short { hp::phbuf::period $hp::test::phbuf::t $hp::test::phbuf::v 40 100 } "*whole periods need*"
expect_error phbuf.period_text  { hp::phbuf::period {0 1 2} {0 one 0} 1 8 } "*not a finite number*"

# ---------------------------------------------------------------------------
# delays
# ---------------------------------------------------------------------------

# The output is the input's shape, 0 to 1.8 V, with its rise 30 ps and its
# fall 50 ps later: edge start 30 ps later, held 20 ps longer.
lassign [hp::test::phbuf::trapezoid 1e-9 0.13e-9 200e-12 320e-12 100e-12 0 1.8 1e-12 6e-9] - hp::test::phbuf::out
lassign [hp::test::phbuf::trapezoid 1e-9 0.1e-9 200e-12 300e-12 100e-12 0 1.2 1e-12 6e-9] hp::test::phbuf::dt hp::test::phbuf::in

expect_near phbuf.delay_rise {
    dict get [hp::phbuf::delays $hp::test::phbuf::dt $hp::test::phbuf::in $hp::test::phbuf::out 0.6 0.9 1e-9 2e-9] rise
} 30e-12 1e-16
expect_near phbuf.delay_fall {
    dict get [hp::phbuf::delays $hp::test::phbuf::dt $hp::test::phbuf::in $hp::test::phbuf::out 0.6 0.9 1e-9 2e-9] fall
} 50e-12 1e-16

expect_error phbuf.delay_stuck {
    hp::phbuf::delays $hp::test::phbuf::dt $hp::test::phbuf::in [lrepeat [llength $hp::test::phbuf::dt] 0.0] 0.6 0.9 1e-9 2e-9
} "*no output rise*"
expect_error phbuf.delay_period {
    hp::phbuf::delays $hp::test::phbuf::dt $hp::test::phbuf::in $hp::test::phbuf::out 0.6 0.9 40e-12 2e-9
} "*within half a period*"

# an output 20 ps ahead of the input on both edges
lassign [hp::test::phbuf::trapezoid 1e-9 0.08e-9 200e-12 300e-12 100e-12 0 1.8 1e-12 6e-9] - hp::test::phbuf::early
expect_near phbuf.delay_early_rise {
    dict get [hp::phbuf::delays $hp::test::phbuf::dt $hp::test::phbuf::in $hp::test::phbuf::early 0.6 0.9 1e-9 2e-9] rise
} -20e-12 1e-16
expect_near phbuf.delay_early_fall {
    dict get [hp::phbuf::delays $hp::test::phbuf::dt $hp::test::phbuf::in $hp::test::phbuf::early 0.6 0.9 1e-9 2e-9] fall
} -20e-12 1e-16
expect_error phbuf.delay_length {
    hp::phbuf::delays $hp::test::phbuf::dt $hp::test::phbuf::in [lrange $hp::test::phbuf::out 1 end] 0.6 0.9 1e-9
} "*times but*values*"

# ---------------------------------------------------------------------------
# transitions and duty
# ---------------------------------------------------------------------------

# 0 to 1.8 V, rise 100 ps and fall 40 ps: 20 to 80 % in 60 and 24 ps
lassign [hp::test::phbuf::trapezoid 1e-9 0.1e-9 100e-12 400e-12 40e-12 0 1.8 1e-12 5e-9] hp::test::phbuf::et hp::test::phbuf::ev

expect_near phbuf.transition_rise {
    dict get [hp::phbuf::transitions $hp::test::phbuf::et $hp::test::phbuf::ev 0.36 1.44] rise
} 60e-12 1e-16
expect_near phbuf.transition_fall {
    dict get [hp::phbuf::transitions $hp::test::phbuf::et $hp::test::phbuf::ev 0.36 1.44] fall
} 24e-12 1e-16
expect_error phbuf.transition_order { hp::phbuf::transitions $hp::test::phbuf::et $hp::test::phbuf::ev 1.44 0.36 } "*not below*"
expect_error phbuf.transition_none  { hp::phbuf::transitions $hp::test::phbuf::et $hp::test::phbuf::ev 0.36 1.9 } "*no whole rise*"

# high from the rising middle (50 ps) to the falling middle (100 + 400 + 20 ps)
expect_near  phbuf.duty_share { hp::phbuf::duty $hp::test::phbuf::et $hp::test::phbuf::ev 0.9 } 0.47 1e-9
expect_error phbuf.duty_stuck { hp::phbuf::duty {0 1 2 3} {0 1 1 1} 0.5 } "*fewer than two*"
expect_error phbuf.duty_text  { hp::phbuf::duty {0 1 2 3} {0 1 nan 1} 0.5 } "*not a finite number*"

# ---------------------------------------------------------------------------
# capacitance, sigma
# ---------------------------------------------------------------------------

# 4 fF charged on the rise; on the fall the source takes back twice as
# much, which must not count
proc hp::test::phbuf::charged {} {
    set times {}
    set voltage {}
    set current {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 1e-12}]
        set rising [expr {$i <= 200}]
        lappend times $t
        lappend voltage [expr {$rising ? $i * 5e-3 : (400 - $i) * 5e-3}]
        lappend current [expr {$rising ? -4e-15 * 5e9 : -2 * 4e-15 * -5e9}]
    }
    list $times $voltage $current
}
expect_near  phbuf.capacitance { hp::phbuf::capacitance {*}[hp::test::phbuf::charged] } 4e-15 1e-20
expect_error phbuf.capacitance_flat { hp::phbuf::capacitance {0 1 2} {1 1 0.5} {0 0 0} } "*never rises*"

expect_near  phbuf.sigma      { hp::phbuf::sigma {1 2 3 4} } 1.2909944487 1e-9
expect_near  phbuf.sigma_flat { hp::phbuf::sigma {2 2 2} } 0 1e-12
expect_error phbuf.sigma_one  { hp::phbuf::sigma {2} } "*at least 2*"
expect_error phbuf.sigma_text { hp::phbuf::sigma {1 x} } "*not a finite number*"

# ---------------------------------------------------------------------------
# settled
# ---------------------------------------------------------------------------

# Input edges every ns, delay 100 ps plus 32 ps halved at every edge: from
# the sixth output edge (index 5, 1 ps over) on it is within 1 ps.
proc hp::test::phbuf::settling {} {
    set inputs {}
    set outputs {}
    for {set k 0} {$k < 20} {incr k} {
        lappend inputs [expr {$k * 1e-9}]
        lappend outputs [expr {$k * 1e-9 + 100e-12 + 32e-12 / 2 ** $k}]
    }
    list $inputs $outputs
}
expect_near  phbuf.settled { hp::phbuf::settled {*}[hp::test::phbuf::settling] 1.5e-12 } [expr {5e-9 + 100e-12 + 1e-12}] 1e-18
expect_near  phbuf.settled_tight { hp::phbuf::settled {*}[hp::test::phbuf::settling] 0.3e-12 } [expr {7e-9 + 100e-12 + 0.25e-12}] 1e-18
expect_error phbuf.settled_none { hp::phbuf::settled {1e-9 2e-9} {0.5e-9 0.7e-9} 1e-12 } "*fewer than two*"

# ---------------------------------------------------------------------------
# spacing
# ---------------------------------------------------------------------------

# Eight phases of period 1 ns with PH2 late by 3 ps and PH3 by 8 ps, so
# errors of +3, +5 and -8 ps, or all of them reversed: the worst is the
# -8 or +8 either way.
proc hp::test::phbuf::phases {shifts} {
    set phases {}
    for {set k 0} {$k < 8} {incr k} {
        set edges {}
        for {set n 0} {$n < 10} {incr n} { lappend edges [expr {$n * 1e-9 + $k * 125e-12 + [lindex $shifts $k] * 1e-12}] }
        lappend phases $edges
    }
    return $phases
}
expect_near phbuf.spacing_negative {
    dict get [hp::phbuf::spacing [hp::test::phbuf::phases {0 0 3 8 0 0 0 0}] 1e-9] worst_ps
} -8 1e-6
expect_near phbuf.spacing_positive {
    dict get [hp::phbuf::spacing [hp::test::phbuf::phases {0 0 -3 -8 0 0 0 0}] 1e-9] worst_ps
} 8 1e-6
expect_near phbuf.spacing_sigma {
    dict get [hp::phbuf::spacing [hp::test::phbuf::phases {0 0 3 8 0 0 0 0}] 1e-9] sigma_ps
} [hp::phbuf::sigma {0 3 5 -8 0 0 0 0}] 1e-6
expect_error phbuf.spacing_seven {
    hp::phbuf::spacing [lrange [hp::test::phbuf::phases {0 0 0 0 0 0 0 0}] 0 6] 1e-9
} "*eight lists*"

# ---------------------------------------------------------------------------
# cell and ring waveform files
# ---------------------------------------------------------------------------

# A buffer run: the trapezoids of the delay test, the buffer drawing 1 mA
# and the source charging 4 fF on every rise.
proc hp::test::phbuf::cell_file {path} {
    lassign [trapezoid 1e-9 0.1e-9 200e-12 300e-12 100e-12 0 1.2 1e-12 10e-9] dt in
    lassign [trapezoid 1e-9 0.13e-9 200e-12 320e-12 100e-12 0 1.8 1e-12 10e-9] - out
    set current {}
    set previous [lindex $in 0]
    set last [lindex $dt 0]
    foreach t $dt v $in {
        lappend current [expr {$t > $last ? -4e-15 * max(0.0, $v - $previous) / ($t - $last) : 0.0}]
        set previous $v
        set last $t
    }
    write_wave $path {v(src) v(out) v(aux) i(vbuf) i(vsrc)} \
        [list $dt $in $out $out [lrepeat [llength $dt] -1e-3] $current]
}
set hp::test::phbuf::shape [dict create period 1e-9 level 0.6]
set hp::test::phbuf::cell [hp::test::phbuf::cell_file [file join [hp::test::phbuf::folder] cell.dat]]

expect_near phbuf.cell_rise  { dict get [hp::phbuf::cell_figures $hp::test::phbuf::cell $hp::test::phbuf::shape 1.8] rise_ps } 30 1e-4
expect_near phbuf.cell_fall  { dict get [hp::phbuf::cell_figures $hp::test::phbuf::cell $hp::test::phbuf::shape 1.8] fall_ps } 50 1e-4
expect_near phbuf.cell_power { dict get [hp::phbuf::cell_figures $hp::test::phbuf::cell $hp::test::phbuf::shape 1.8] power_mw } 1.8 1e-9
expect_near phbuf.cell_cin   { dict get [hp::phbuf::cell_figures $hp::test::phbuf::cell $hp::test::phbuf::shape 1.8] cin_ff } 4 0.02
expect_near phbuf.cell_lane  { dict get [hp::phbuf::cell_figures $hp::test::phbuf::cell $hp::test::phbuf::shape 1.8] lane_rise_ps } 120 1e-4
expect_near phbuf.cell_duty  { dict get [hp::phbuf::cell_figures $hp::test::phbuf::cell $hp::test::phbuf::shape 1.8] duty } 0.47 1e-9
expect_near phbuf.cell_high  { dict get [hp::phbuf::cell_figures $hp::test::phbuf::cell $hp::test::phbuf::shape 1.8] out_high } 1 1e-9
expect_error phbuf.cell_missing { hp::phbuf::cell_figures [file join [hp::test::phbuf::folder] none.dat] $hp::test::phbuf::shape 1.8 } "*no such file*"

# A free-running ring of sines at 800 MHz, PH k's node at k/8 of a period,
# every lane input a steep copy delayed by 40 + k ps, and node b3 (PH3) late
# by 4 ps, which moves the b3 - a3 crossings by 2 ps: PH3's lane edge is
# 43 ps after its node's middle and 45 ps after its crossing, and PH7's
# crossing (a3 - b3) is 2 ps late as well.
proc hp::test::phbuf::ring_file {path} {
    variable pi
    set f 800e6
    set phase [dict create a0 0 b1 1 a2 2 b3 3 b0 4 a1 5 b2 6 a3 7]
    set late [dict create b3 4e-12]
    set names {}
    set times {}
    for {set i 0} {$i <= 8000} {incr i} { lappend times [expr {$i * 2.5e-12}] }
    set columns [list $times]
    foreach node {a0 a1 a2 a3 b0 b1 b2 b3} {
        set shift [expr {[dict get $phase $node] / (8 * $f) + ([dict exists $late $node] ? [dict get $late $node] : 0)}]
        lappend names v($node)
        lappend columns [lmap t $times { expr {0.65 + 0.6 * sin(2 * $pi * $f * ($t - $shift))} }]
    }
    for {set k 0} {$k < 8} {incr k} {
        set node [lindex $hp::ring::phases $k]
        set shift [expr {$k / (8 * $f) + 40e-12 + $k * 1e-12 + ([dict exists $late $node] ? [dict get $late $node] : 0)}]
        lappend names v(ph$k)
        lappend columns [lmap t $times { expr {0.9 + 0.9 * tanh(20 * sin(2 * $pi * $f * ($t - $shift)))} }]
    }
    write_wave $path $names $columns
}
set hp::test::phbuf::ring [hp::phbuf::ring_edges [hp::test::phbuf::ring_file [file join [hp::test::phbuf::folder] ring.dat]] 1.8 2e-9]

expect_near phbuf.ring_period { dict get $hp::test::phbuf::ring period } 1.25e-9 1e-15
expect_near phbuf.ring_delay0 { lindex [dict get $hp::test::phbuf::ring delays] 0 } 40e-12 0.05e-12
expect_near phbuf.ring_delay3 { lindex [dict get $hp::test::phbuf::ring delays] 3 } 45e-12 0.05e-12
expect_near phbuf.ring_middle3 { lindex [dict get $hp::test::phbuf::ring middle_delays] 3 } 43e-12 0.05e-12
expect_near phbuf.ring_delay7 { lindex [dict get $hp::test::phbuf::ring delays] 7 } 45e-12 0.05e-12
expect_near phbuf.ring_middle7 { lindex [dict get $hp::test::phbuf::ring middle_delays] 7 } 47e-12 0.05e-12
expect_near phbuf.ring_cross_late {
    lindex [dict get [hp::phbuf::spacing [dict get $hp::test::phbuf::ring crossings] 1.25e-9] errors_ps] 2
} 2 0.05
expect_near phbuf.ring_cross_early {
    lindex [dict get [hp::phbuf::spacing [dict get $hp::test::phbuf::ring crossings] 1.25e-9] errors_ps] 3
} -2 0.05
expect_near phbuf.ring_lane {
    lindex [dict get [hp::phbuf::spacing [dict get $hp::test::phbuf::ring lanes] 1.25e-9] errors_ps] 2
} 5 0.05
expect_near phbuf.ring_lane_worst {
    dict get [hp::phbuf::spacing [dict get $hp::test::phbuf::ring lanes] 1.25e-9] worst_ps
} -7 0.05
expect_error phbuf.ring_no_lane {
    hp::phbuf::Lag {1e-9 2e-9} {0.5e-9} "ring"
} "*no lane edge*"
expect_error phbuf.ring_garbled {
    set path [file join [hp::test::phbuf::folder] garbled.dat]
    set out [open $path w]
    puts $out "time v(a0)\n0 0.1\n1e-12 x"
    close $out
    hp::phbuf::ring_edges $path 1.8 0
} "*not a decimal number*"

file delete -force [hp::test::phbuf::folder]
