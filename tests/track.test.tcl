# ---------------------------------------------------------------------------
# track.test.tcl  tracked-window figures from synthetic edges
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench lib measure.tcl]
source [file join $hp::test::root bench lib figures.tcl]
source [file join $hp::test::root bench lib track.tcl]

# ---------------------------------------------------------------------------
# cases
# ---------------------------------------------------------------------------

# PH0 at 800 MHz, reference edges every 20 ns from 10 ns, one injection
# centre a period, the undisturbed edge `late` seconds after the centre.
# Sample k carries the given EARLY, FINE and POL.
proc track_case {late early fine pol {drop ""}} {
    set period 1.25e-9
    set cross {}
    for {set k 0} {$k < 16 * 24} {incr k} { lappend cross [expr {10.3e-9 + $k * $period}] }
    if {$drop ne ""} { set cross [lreplace $cross $drop $drop] }
    set centres {}
    set samples {}
    for {set j 1} {$j <= 16} {incr j} {
        set edge [expr {10e-9 + 20e-9 * $j}]
        lappend centres [expr {$edge + 300e-12 - $late}]
        lappend samples [dict create edge $edge early_q [lindex $early $j-1] fine [lindex $fine $j-1] \
            pol_q [lindex $pol $j-1]]
    }
    list $samples $cross $centres
}

set balanced [lrepeat 8 {0 1}]
set balanced [concat {*}$balanced]
set codes    [concat [lrepeat 8 300] [lrepeat 8 301]]
set wanted   [lrepeat 16 1]

# ---------------------------------------------------------------------------
# phase error and balance
# ---------------------------------------------------------------------------

lassign [track_case 25e-12 $balanced $codes $wanted] samples cross centres
set found [hp::track::window $samples $cross $centres 16 10.0 16]
expect_near  track.spe          { dict get $found spe_ps } 15.0 1e-6
expect_near  track.early_share  { dict get $found early_share } 0.5 1e-9
expect_equal track.span         { dict get $found fine_span } 1
expect_equal track.locked       { dict get $found failures } {}

lassign [track_case -40e-12 $balanced $codes $wanted] samples cross centres
expect_near  track.spe_late     { dict get [hp::track::window $samples $cross $centres 16 -5.0 16] spe_ps } -35.0 1e-6

# ---------------------------------------------------------------------------
# failed rules
# ---------------------------------------------------------------------------

lassign [track_case 5e-12 [lrepeat 16 1] $codes $wanted] samples cross centres
expect_equal track.one_sign     { dict get [hp::track::window $samples $cross $centres 16 0.0 16] failures } early_one_sign
lassign [track_case 5e-12 $balanced [concat [lrepeat 8 300] [lrepeat 8 302]] $wanted] samples cross centres
expect_equal track.fine_up      { dict get [hp::track::window $samples $cross $centres 16 0.0 16] failures } fine_moved
lassign [track_case 5e-12 $balanced [concat [lrepeat 8 302] [lrepeat 8 300]] $wanted] samples cross centres
expect_equal track.fine_down    { dict get [hp::track::window $samples $cross $centres 16 0.0 16] failures } fine_moved
lassign [track_case 5e-12 $balanced $codes [lreplace $wanted 5 5 0]] samples cross centres
expect_equal track.pol_wrong    { dict get [hp::track::window $samples $cross $centres 16 0.0 16] pol_wrong } 1
lassign [track_case 5e-12 $balanced $codes $wanted 200] samples cross centres
expect_equal track.count_wrong  { dict get [hp::track::window $samples $cross $centres 16 0.0 16] failures } count_wrong

# ---------------------------------------------------------------------------
# bad input
# ---------------------------------------------------------------------------

lassign [track_case 5e-12 $balanced $codes $wanted] samples cross centres
expect_error track.short_window { hp::track::window [lrange $samples 1 end] $cross $centres 16 0.0 16 } "*15 samples*"
expect_error track.few_pulses   { hp::track::window $samples $cross [lrange $centres 0 9] 16 0.0 16 } "*10 injection*"
expect_error track.null_garbled { hp::track::window $samples $cross $centres 16 x 16 } "*null_ps*"
expect_error track.backwards    { hp::track::counts [lreverse $cross] $centres } "*does not increase*"
expect_equal track.counts       { lrange [hp::track::counts $cross $centres] 0 2 } {16 16 16}

# ---------------------------------------------------------------------------
# reference during the host's setup
# ---------------------------------------------------------------------------

proc rises {text} {
    set values [lmap line [split $text \n] { if {![regexp {^\+ (\S+) (\S+)$} $line -> t v]} continue; list $t $v }]
    set found {}
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        if {[lindex $a 1] eq "0" && [lindex $b 1] eq "{vdd}"} { lappend found [expr {([lindex $a 0] + [lindex $b 0]) / 2}] }
    }
    return $found
}
set edges [rises [hp::track::reference 16 1e-6]]
expect_near  track.fast_period  { expr {[lindex $edges 1] - [lindex $edges 0]} } 5e-9 1e-15
expect_equal track.fast_count   { llength [lmap a [lrange $edges 0 end-1] b [lrange $edges 1 end] { if {$b - $a > 6e-9} continue; set a }] } 39
expect_near  track.slow_start   { lindex $edges 40 } [hp::track::release 16] 1e-15
expect_near  track.slow_period  { expr {[lindex $edges 42] - [lindex $edges 41]} } 20e-9 1e-15
expect_near  track.other_n      { hp::track::release 12 } [expr {[hp::track::release 16] + 8 * 5e-9}] 1e-15
