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
# centre a period over two windows of 16, the undisturbed edge `late`
# seconds after the centre in the last window and `late_prev` in the one
# before. Sample k of the last window carries the given EARLY, FINE and POL;
# the window before repeats them.
proc track_case {late early fine pol {drop ""} {late_prev ""}} {
    if {$late_prev eq ""} { set late_prev $late }
    set period 1.25e-9
    set cross {}
    for {set k 0} {$k < 16 * 40} {incr k} { lappend cross [expr {10.3e-9 + $k * $period}] }
    if {$drop ne ""} { set cross [lreplace $cross $drop $drop] }
    set centres {}
    set samples {}
    for {set j 1} {$j <= 32} {incr j} {
        set edge [expr {10e-9 + 20e-9 * $j}]
        set shift [expr {$j <= 16 ? $late_prev : $late}]
        set i [expr {($j - 1) % 16}]
        lappend centres [expr {$edge + 300e-12 - $shift}]
        lappend samples [dict create edge $edge early_q [lindex $early $i] fine [lindex $fine $i] \
            pol_q [lindex $pol $i]]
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
expect_near  track.spe_prev     { dict get $found spe_prev_ps } 15.0 1e-6
expect_near  track.early_share  { dict get $found early_share } 0.5 1e-9
expect_equal track.span         { dict get $found fine_span } 1
expect_equal track.locked       { dict get $found failures } {}

lassign [track_case -40e-12 $balanced $codes $wanted] samples cross centres
expect_near  track.spe_late     { dict get [hp::track::window $samples $cross $centres 16 -5.0 16] spe_ps } -35.0 1e-6

# The two windows are told apart, in both orders.
lassign [track_case 25e-12 $balanced $codes $wanted "" 21e-12] samples cross centres
set found [hp::track::window $samples $cross $centres 16 0.0 16]
expect_near  track.prev_first   { dict get $found spe_prev_ps } 21.0 1e-6
expect_near  track.last_first   { dict get $found spe_ps } 25.0 1e-6
expect_equal track.within_5ps   { dict get $found failures } {}
lassign [track_case 21e-12 $balanced $codes $wanted "" 25e-12] samples cross centres
expect_near  track.prev_second  { dict get [hp::track::window $samples $cross $centres 16 0.0 16] spe_prev_ps } 25.0 1e-6

# ---------------------------------------------------------------------------
# failed rules
# ---------------------------------------------------------------------------

lassign [track_case 5e-12 [lrepeat 16 1] $codes $wanted] samples cross centres
expect_equal track.one_sign     { dict get [hp::track::window $samples $cross $centres 16 0.0 16] failures } early_unbalanced
lassign [track_case 5e-12 [concat [lrepeat 13 1] [lrepeat 3 0]] $codes $wanted] samples cross centres
expect_equal track.mostly_high  { dict get [hp::track::window $samples $cross $centres 16 0.0 16] failures } early_unbalanced
lassign [track_case 5e-12 [concat [lrepeat 12 0] [lrepeat 4 1]] $codes $wanted] samples cross centres
expect_equal track.quarter_high { dict get [hp::track::window $samples $cross $centres 16 0.0 16] failures } {}
lassign [track_case 5e-12 $balanced $codes $wanted "" 16e-12] samples cross centres
expect_equal track.unsettled    { dict get [hp::track::window $samples $cross $centres 16 0.0 16] failures } unsettled
lassign [track_case 16e-12 $balanced $codes $wanted "" 5e-12] samples cross centres
expect_equal track.unsettled_up { dict get [hp::track::window $samples $cross $centres 16 0.0 16] failures } unsettled
lassign [track_case 5e-12 $balanced [concat [lrepeat 8 300] [lrepeat 8 302]] $wanted] samples cross centres
expect_equal track.fine_up      { dict get [hp::track::window $samples $cross $centres 16 0.0 16] failures } fine_moved
lassign [track_case 5e-12 $balanced [concat [lrepeat 8 302] [lrepeat 8 300]] $wanted] samples cross centres
expect_equal track.fine_down    { dict get [hp::track::window $samples $cross $centres 16 0.0 16] failures } fine_moved
lassign [track_case 5e-12 $balanced $codes [lreplace $wanted 5 5 0]] samples cross centres
expect_equal track.pol_wrong    { dict get [hp::track::window $samples $cross $centres 16 0.0 16] pol_wrong } 2
lassign [track_case 5e-12 $balanced $codes $wanted 500] samples cross centres
expect_equal track.count_wrong  { expr {"count_wrong" in [dict get [hp::track::window $samples $cross $centres 16 0.0 16] failures]} } 1

# ---------------------------------------------------------------------------
# bad input
# ---------------------------------------------------------------------------

lassign [track_case 5e-12 $balanced $codes $wanted] samples cross centres
expect_error track.short_window { hp::track::window [lrange $samples 1 end] $cross $centres 16 0.0 16 } "*31 samples*"
expect_error track.few_pulses   { hp::track::window $samples $cross [lrange $centres 0 25] 16 0.0 16 } "*26 injection*"
expect_error track.null_garbled { hp::track::window $samples $cross $centres 16 x 16 } "*null_ps*"
expect_error track.backwards    { hp::track::counts [lreverse $cross] $centres } "*does not increase*"
expect_equal track.counts       { lrange [hp::track::counts $cross $centres] 0 2 } {16 16 16}

# ---------------------------------------------------------------------------
# reference and START release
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
expect_near  track.first_edge   { lindex $edges 0 } 10e-9 1e-15
expect_near  track.period       { expr {[lindex $edges 1] - [lindex $edges 0]} } 20e-9 1e-15
expect_equal track.edge_count   { llength $edges } 50
expect_near  track.release      { hp::track::release 16 } 190e-9 1e-15
expect_near  track.release_any  { hp::track::release 12 } [hp::track::release 16] 1e-15

# DAC bridges: both nodes of a pair from the side that is low at the preset,
# the high one through the inverting bridge
proc bridge_lists {fine} {
    set lines [hp::track::dac_bridges $fine 1.8]
    set found {}
    foreach {head tail} $lines {
        regexp {^(\S+) \[([^\]]*)\]} $head -> name digital
        regexp {^\+ \[([^\]]*)\] (\S+)$} $tail -> analog model
        dict set found $name [list $digital $analog $model]
    }
    return $found
}
expect_equal track.bridges.models { lmap {name entry} [bridge_lists 350] { lindex $entry 2 } } {hp_logic_dac hp_logic_dac_inv}
expect_equal track.bridges.same   { set b [bridge_lists 350]; expr {[lindex [dict get $b alogic_dac] 0] eq [lindex [dict get $b alogic_dac_inv] 0]} } 1
expect_equal track.bridges.high   {
    set analog [lindex [dict get [bridge_lists 350] alogic_dac_inv] 1]
    set high [lmap {node level} [hp::ring::fine_levels 350 1.8] { expr {$level > 0 ? $node : [continue]} }]
    expr {[lsort $analog] eq [lsort $high]}
} 1
expect_equal track.bridges.zero   { llength [lindex [dict get [bridge_lists 0] alogic_dac_inv] 1] } 35
expect_error track.bridges.code   { hp::track::dac_bridges 512 1.8 } "*whole number from 0 to 511*"
