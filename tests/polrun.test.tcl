# ---------------------------------------------------------------------------
# polrun.test.tcl  POL reads against a known ring phase
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench lib measure.tcl]
source [file join $hp::test::root bench lib figures.tcl]
source [file join $hp::test::root bench lib polrun.tcl]

namespace eval hp::test::polrun {}

# ---------------------------------------------------------------------------
# known ring
# ---------------------------------------------------------------------------

# A ring of period P with phase-0 crossings from t0, 25 CKR edges 20 ns
# apart from 70 ns, SMP 180 ps after each edge and 120 ps wide. POL is the
# sign of cos(2 pi phase) at the SMP centre, or what mode asks for.
proc hp::test::polrun::run {P {mode right}} {
    set t0 20.3e-9
    set ring {}
    for {set t $t0} {$t < 600e-9} {set t [expr {$t + $P}]} { lappend ring $t }
    set clock {}
    set rises {}
    set falls {}
    set pols {}
    for {set k 0} {$k < 25} {incr k} {
        set edge [expr {70e-9 + $k * 20e-9}]
        lappend clock $edge
        lappend rises [expr {$edge + 180e-12}]
        lappend falls [expr {$edge + 300e-12}]
        set phase [expr {($edge + 240e-12 - $t0) / $P}]
        set right [expr {cos(2 * 3.14159265358979 * $phase) > 0}]
        lappend pols [switch -- $mode { right { set right } wrong { expr {!$right} } stuck { expr 1 } }]
    }
    list $ring $clock $rises $falls $pols
}

proc hp::test::polrun::summary {P {mode right}} {
    lassign [run $P $mode] ring clock rises falls pols
    hp::polrun::summary [hp::polrun::reads $ring $clock $rises $falls $pols]
}

# Changes of the right POL sequence, counted here from the phase alone.
proc hp::test::polrun::changes {P} {
    lassign [run $P] ring clock rises falls pols
    set count 0
    for {set k 1} {$k < [llength $pols]} {incr k} {
        if {[lindex $pols $k] != [lindex $pols $k-1]} { incr count }
    }
    return $count
}

set hp::test::polrun::slow [expr {1.0 / (800e6 * 0.985)}]
set hp::test::polrun::fast [expr {1.0 / (800e6 * 1.015)}]

# ---------------------------------------------------------------------------
# phase and reads
# ---------------------------------------------------------------------------

expect_near  polrun.phase_quarter { hp::polrun::phase {0 1 2} 0.25 } 0.25 1e-12
expect_near  polrun.phase_uneven  { hp::polrun::phase {0 1 3} 2.5 } 0.75 1e-12
expect_equal polrun.phase_outside { hp::polrun::phase {0 1 2} 2.5 } ""

expect_near polrun.phase_ckr {
    lassign [hp::test::polrun::run $hp::test::polrun::slow] ring clock rises falls pols
    dict get [lindex [hp::polrun::reads $ring $clock $rises $falls $pols] 3] phase_ckr
} [expr {(130e-9 - 20.3e-9) / $hp::test::polrun::slow - floor((130e-9 - 20.3e-9) / $hp::test::polrun::slow)}] 1e-6

expect_near polrun.margin {
    dict get [lindex [hp::polrun::reads {0 1e-9 2e-9} {0.1e-9} {0.25e-9} {0.35e-9} {0}] 0] margin
} 0.05 1e-9

# ---------------------------------------------------------------------------
# summary
# ---------------------------------------------------------------------------

expect_near  polrun.slip_slow  { dict get [hp::test::polrun::summary $hp::test::polrun::slow] slip } -5.76 1e-6
expect_near  polrun.slip_fast  { dict get [hp::test::polrun::summary $hp::test::polrun::fast] slip } 5.76 1e-6
expect_equal polrun.agree      { dict get [hp::test::polrun::summary $hp::test::polrun::slow] agree } 1.0
expect_equal polrun.agree_swap { dict get [hp::test::polrun::summary $hp::test::polrun::slow wrong] agree } 0.0
expect_equal polrun.changes    { dict get [hp::test::polrun::summary $hp::test::polrun::slow] changes } \
    [hp::test::polrun::changes $hp::test::polrun::slow]
expect_equal polrun.changes_known { hp::test::polrun::changes $hp::test::polrun::slow } 12
expect_equal polrun.verdict    { hp::polrun::verdict [hp::test::polrun::summary $hp::test::polrun::slow] } 1
expect_error polrun.stuck      { hp::polrun::verdict [hp::test::polrun::summary $hp::test::polrun::slow stuck] } \
    "*POL reads 1 on all 25*"
expect_error polrun.wrong      { hp::polrun::verdict [hp::test::polrun::summary $hp::test::polrun::slow wrong] } \
    "*0.000 of the clear reads*"

# ---------------------------------------------------------------------------
# bad inputs
# ---------------------------------------------------------------------------

expect_error polrun.no_smp {
    lassign [hp::test::polrun::run $hp::test::polrun::slow] ring clock rises falls pols
    hp::polrun::reads $ring $clock [lrange $rises 0 end-1] [lrange $falls 0 end-1] $pols
} "*no SMP pulse*"
expect_error polrun.short_pols {
    lassign [hp::test::polrun::run $hp::test::polrun::slow] ring clock rises falls pols
    hp::polrun::reads $ring $clock $rises $falls [lrange $pols 1 end]
} "*25 CKR edges but 24 POL reads*"
expect_error polrun.garbled_pol {
    lassign [hp::test::polrun::run $hp::test::polrun::slow] ring clock rises falls pols
    hp::polrun::reads $ring $clock $rises $falls [lreplace $pols 2 2 x]
} "*POL read 'x'*"
expect_error polrun.outside     { hp::polrun::reads {0 1e-9 2e-9} {5e-9} {5.2e-9} {5.3e-9} {1} } "*outside the ring's crossings*"
expect_error polrun.one_read    { hp::polrun::summary [lrange [hp::polrun::reads {0 1e-9 2e-9} {0.1e-9} {0.25e-9} {0.35e-9} {0}] 0 0] } \
    "*1 read(s)*"
expect_equal polrun.levels      { hp::polrun::levels {0 1 2 3} {0 1.8 1.8 0} {0.2 1.95} 1.8 2 } {1 0}
expect_error polrun.levels_mid  { hp::polrun::levels {0 1 2 3} {0 0.9 0.9 0} {0.2} 1.8 2 } "*no logic level*"
expect_error polrun.levels_end  { hp::polrun::levels {0 1 2 3} {0 1.8 1.8 0} {2.5} 1.8 2 } "*past the run's end*"
expect_error polrun.levels_len  { hp::polrun::levels {0 1 2 3} {0 1.8 1.8} {0.2} 1.8 2 } "*4 times but 3 POL values*"
# The SMP-centre phases of the slow ring run 0.353 - 0.24 k (mod 1), worked by hand: 13 lie in
# the wanted half and 5 within 0.05 cycle of a quarter-cycle boundary.
expect_equal polrun.report_line {
    lassign [hp::test::polrun::run $hp::test::polrun::slow] ring clock rises falls pols
    set reads [hp::polrun::reads $ring $clock $rises $falls $pols]
    lindex [split [hp::polrun::report $reads [hp::polrun::summary $reads]] \n] end
} "reads 25, POL high 13, POL changes 12, agree 1.000, clear reads 20 agree 1.000, slip -5.76 cycles"
