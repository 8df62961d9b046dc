# ---------------------------------------------------------------------------
# figures.test.tcl  loop figures from synthetic edges
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench lib measure.tcl]
source [file join $hp::test::root bench lib figures.tcl]

# ---------------------------------------------------------------------------
# start error
# ---------------------------------------------------------------------------

# Reference edges every 20 ns from 10 ns, INJ centres 300 ps after each, PH0
# at 800 MHz placed a given share of a period after centre plus null.
proc start_case {share null_ps} {
    set period 1.25e-9
    set clock [lmap k {0 1 2 3 4 5 6 7} {expr {10e-9 + 20e-9 * $k}}]
    set centres [lmap edge $clock {expr {$edge + 300e-12}}]
    set first [expr {[lindex $centres 0] + $null_ps * 1e-12 + $share * $period}]
    set cross [lmap k [lsearch -all [lrepeat 200 x] x] {expr {$first - 16 * $period + $k * $period}}]
    list $cross $clock $centres
}

lassign [start_case 0.4 50] cross clock centres
expect_near  start.late       { hp::figures::start_error $cross $clock 300e-12 5e-9 50 1.25e-9 } 0.4 1e-6
lassign [start_case -0.3 -20] cross clock centres
expect_near  start.early      { hp::figures::start_error $cross $clock 300e-12 5e-9 -20 1.25e-9 } -0.3 1e-6
lassign [start_case 0.4 50] cross clock centres
expect_near  start.null_counts { hp::figures::start_error $cross $clock 300e-12 5e-9 0 1.25e-9 } [expr {0.4 + 0.04}] 1e-6
lassign [start_case 0.6 0] cross clock centres
expect_near  start.wrapped    { hp::figures::start_error $cross $clock 300e-12 5e-9 0 1.25e-9 } -0.4 1e-6
lassign [start_case 0.25 0] cross clock centres
expect_near  start.after_enable { hp::figures::start_error $cross $clock 300e-12 35e-9 0 1.25e-9 } 0.25 1e-6
expect_error start.delay_garbled { hp::figures::start_error $cross $clock {} 5e-9 0 1.25e-9 } "*delay '' is not a finite number*"
expect_error start.no_edges     { hp::figures::start_error [lrange $cross 0 3] $clock 300e-12 5e-9 0 1.25e-9 } "*no PH0 edges around*"

# ---------------------------------------------------------------------------
# phase error window
# ---------------------------------------------------------------------------

# Uniform edges, every 16th one met by an injection centre e seconds later
# than its undisturbed edge would be; 40 injections.
proc window_case {offsets} {
    set period 1.25e-9
    set cross {}
    for {set k 0} {$k < 16 * 41} {incr k} { lappend cross [expr {1e-9 + $k * $period}] }
    set centres {}
    set j 0
    foreach offset $offsets {
        lappend centres [expr {[lindex $cross [expr {16 * ($j + 1)}]] - $offset}]
        incr j
    }
    list $cross $centres
}

lassign [window_case [lrepeat 40 30e-12]] cross centres
expect_near window.spe        { dict get [hp::figures::spe_window $cross $centres 16 10.0 39] spe_ps } 20.0 1e-6
expect_near window.correction { dict get [hp::figures::spe_window $cross $centres 16 10.0 39] correction_ps } 0.0 1e-6
lassign [window_case [concat [lrepeat 24 -40e-12] [lrepeat 16 30e-12]]] cross centres
expect_near window.last       { dict get [hp::figures::spe_window $cross $centres 16 0.0 39] spe_ps } 30.0 1e-6
expect_near window.prior      { dict get [hp::figures::spe_window $cross $centres 16 0.0 23] spe_ps } -40.0 1e-6
expect_error window.too_few   { hp::figures::spe_window $cross [lrange $centres 0 9] 16 0.0 9 } "*at least 16*"
