# ---------------------------------------------------------------------------
# balance.test.tcl  spacing edges and seed spread on known answers
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench lib spice.tcl]
source [file join $hp::test::root bench lib wave.tcl]
source [file join $hp::test::root bench lib measure.tcl]
source [file join $hp::test::root bench lib ring.tcl]
source [file join $hp::test::root bench lib balance.tcl]

namespace eval hp::test::balance {
    variable pi 3.14159265358979323846
    variable T  1.25e-9
}

# ---------------------------------------------------------------------------
# signal generator
# ---------------------------------------------------------------------------

# Ring nodes as sines about 0.6 V, each b node the complement of its a node,
# so that the difference of PH_k's node and its complement rises through
# zero at start_k. PH4 .. PH7 follow PH0 .. PH3 by half a period. Each lane
# input swings 0 to 1.8 V and rises through 0.9 V lag_k after its crossing.
proc hp::test::balance::wave {starts lags step length} {
    variable pi
    variable T
    set nodes [dict create]
    foreach node {a0 b1 a2 b3} start $starts {
        dict set nodes $node $start
        dict set nodes [string map {a b b a} $node] [expr {$start + $T / 2}]
    }
    set wave [dict create]
    set times {}
    for {set i 0} {$i * $step <= $length + 1e-18} {incr i} { lappend times [expr {$i * $step}] }
    dict set wave time $times
    foreach node {a0 a1 a2 a3 b0 b1 b2 b3} {
        set start [dict get $nodes $node]
        dict set wave v(xana.$node) [lmap t $times { expr {0.6 + 0.5 * sin(2 * $pi * ($t - $start) / $T)} }]
    }
    for {set k 0} {$k < 8} {incr k} {
        set start [expr {[dict get $nodes [lindex $hp::ring::phases $k]] + [lindex $lags $k]}]
        dict set wave v(ph$k) [lmap t $times { expr {0.9 + 0.8 * sin(2 * $pi * ($t - $start) / $T)} }]
    }
    return $wave
}

proc hp::test::balance::rounded {values} {
    lmap value $values { format %.2f $value }
}

# ---------------------------------------------------------------------------
# edges and spacing
# ---------------------------------------------------------------------------

# PH1 3 ps late, PH2 1 ps late, PH3 2.5 ps early against T/8 from PH0, so
# the crossing errors are +3, -2, -3.5, +2.5 twice over, the worst at PH2-3
# or PH6-7. PH1's lane lags
# 1 ps more than the rest, which moves 1 ps from PH1-2 to PH0-1.
namespace eval hp::test::balance {
    variable eighth [expr {$T / 8}]
    variable starts [list 0.1e-9 [expr {0.1e-9 + $eighth + 3e-12}] [expr {0.1e-9 + 2 * $eighth + 1e-12}] \
                         [expr {0.1e-9 + 3 * $eighth - 2.5e-12}]]
    variable lags   {40e-12 41e-12 40e-12 40e-12 40e-12 40e-12 40e-12 40e-12}
    variable known  [wave $starts $lags 2e-12 12e-9]
    variable found  [hp::balance::figures [hp::balance::edges $known 1.8 2e-9 10e-9]]
}

expect_near  balance.period { dict get $hp::test::balance::found period } 1.25e-9 1e-15
expect_equal balance.crossings {
    hp::test::balance::rounded [dict get $hp::test::balance::found crossings errors_ps]
} {3.00 -2.00 -3.50 2.50 3.00 -2.00 -3.50 2.50}
expect_equal balance.lanes {
    hp::test::balance::rounded [dict get $hp::test::balance::found lanes errors_ps]
} {4.00 -3.00 -3.50 2.50 3.00 -2.00 -3.50 2.50}
expect_near  balance.crossing_worst { dict get $hp::test::balance::found crossings worst_ps } -3.5 0.01
expect_equal balance.crossing_worst_at { expr {[dict get $hp::test::balance::found crossings worst_k] % 4} } 2
expect_near  balance.lane_worst { dict get $hp::test::balance::found lanes worst_ps } 4.0 0.01

expect_error balance.edges_missing {
    hp::balance::edges [dict remove $hp::test::balance::known v(ph5)] 1.8 2e-9 10e-9
} "*no vector 'v(ph5)'*"
expect_error balance.edges_garbled {
    hp::balance::edges [dict replace $hp::test::balance::known v(xana.b1) \
        [lreplace [dict get $hp::test::balance::known v(xana.b1)] 7 7 x]] 1.8 2e-9 10e-9
} "*not a finite number*"

# ---------------------------------------------------------------------------
# spread about the nominal part
# ---------------------------------------------------------------------------

# Deviations 2, -2 and six zeros, then 4, -4 and six zeros: sigma is
# sqrt((8 + 32) / 16) and the worst is 4 or -4, whichever comes first.
namespace eval hp::test::balance {
    variable nominal {1 -1 0.5 -0.5 1 -1 0.5 -0.5}
    variable first   {3 -3 0.5 -0.5 1 -1 0.5 -0.5}
    variable up      {5 -5 0.5 -0.5 1 -1 0.5 -0.5}
    variable down    {-3 3 0.5 -0.5 1 -1 0.5 -0.5}
}

expect_near  balance.scatter_sigma {
    dict get [hp::balance::scatter $hp::test::balance::nominal [list $hp::test::balance::first $hp::test::balance::up]] sigma_ps
} [expr {sqrt(40.0 / 16)}] 1e-12
expect_near  balance.scatter_worst_up {
    dict get [hp::balance::scatter $hp::test::balance::nominal [list $hp::test::balance::first $hp::test::balance::up]] worst_ps
} 4.0 1e-12
expect_near  balance.scatter_worst_down {
    dict get [hp::balance::scatter $hp::test::balance::nominal [list $hp::test::balance::down $hp::test::balance::first]] worst_ps
} -4.0 1e-12
expect_equal balance.scatter_worst_at {
    dict get [hp::balance::scatter $hp::test::balance::nominal [list $hp::test::balance::first $hp::test::balance::down]] worst_at
} {1 0}
expect_near  balance.scatter_same { dict get [hp::balance::scatter {1 2 3 4 -4 -3 -2 -1} {{1 2 3 4 -4 -3 -2 -1}}] sigma_ps } 0 1e-15

expect_error balance.scatter_short   { hp::balance::scatter {1 2 3 4 5 6 7} {{1 2 3 4 5 6 7 8}} } "*nominal has 7 value(s)*"
expect_error balance.scatter_garbled { hp::balance::scatter {1 2 3 4 5 6 7 8} {{1 2 3 four 5 6 7 8}} } "*sample 0 element 3 'four'*"
expect_error balance.scatter_none    { hp::balance::scatter {1 2 3 4 5 6 7 8} {} } "*list of error lists*"

# ---------------------------------------------------------------------------
# log filter
# ---------------------------------------------------------------------------

# Only the trim ladder's overflow during the operating point is taken out.
namespace eval hp::test::balance {
    variable overflow "Error: -1.44818e+158, 2 out of range for ^\n    in line b.xana.xearly.xrs2.x0.brbody\n"
}

expect_equal balance.quiet_ladder {
    hp::spice::check_log [hp::balance::Quiet "Circuit: x\n$hp::test::balance::overflow\nNo. of Data Rows : 10\n"] deck
} ""
expect_error balance.quiet_other {
    hp::spice::check_log [hp::balance::Quiet "Circuit: x\nError: 3, 2 out of range for ^\n    in line b.xana.xosc.xr1.x0.brbody\n"] deck
} "*out of range*"
expect_error balance.quiet_after {
    hp::spice::check_log [hp::balance::Quiet "$hp::test::balance::overflow\nError: timestep too small\n"] deck
} "*timestep too small*"

# ---------------------------------------------------------------------------
# cell netlist
# ---------------------------------------------------------------------------

namespace eval hp::test::balance {
    variable dir [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] \
                      hp_balance_test_[pid]]
    file mkdir $dir
    hp::spice::write [file join $dir core.spice] ".subckt hp_osc VR VSS\n.ends hp_osc\n"
    hp::spice::write [file join $dir ring.spice] ".subckt hp_ring VR VSS\n.ends hp_ring\n"
}

expect_equal balance.cells_leaves {
    set text [hp::balance::Read [hp::balance::cells $hp::test::balance::dir [file join $hp::test::balance::dir core.spice]]]
    list [hp::balance::Defines $text hp_phbuf] [hp::balance::Defines $text hp_ring] [hp::balance::Defines $text hp_osc]
} {1 0 1}
expect_equal balance.canonical {
    hp::balance::Canonical ".subckt hp_ring A\n+ B\nXM2 b a VSS n\n.ends\n.subckt hp_osc A B\nXC2 b n cap\nC1 a b 1f\nXM9 a b VSS n\nXM1 b a VSS\n+ n\n.ends hp_osc"
} ".subckt hp_ring A\n+ B\nXM2 b a VSS n\n.ends\n.subckt hp_osc A B\nXM9 a b VSS n\nXM1 b a VSS  n\nXC2 b n cap\nC1 a b 1f\n.ends hp_osc"
expect_error balance.canonical_open { hp::balance::Canonical ".subckt hp_osc A B\nXM1 a b VSS n\n" } "*no .ends*"
expect_error balance.cells_no_core {
    hp::balance::cells $hp::test::balance::dir [file join $hp::test::balance::dir ring.spice]
} "*defines no hp_osc*"

file delete -force $hp::test::balance::dir
