# ---------------------------------------------------------------------------
# measure.test.tcl  figures from synthetic edges with known answers
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench lib wave.tcl]
source [file join $hp::test::root bench lib measure.tcl]

namespace eval hp::test::signal {
    variable pi 3.14159265358979323846
    namespace export sine injected modulated phases
}

# ---------------------------------------------------------------------------
# signal generators
# ---------------------------------------------------------------------------

# 0.9 + 0.9 sin(2 pi f t + phase) at 50 samples a cycle over 20 cycles
proc hp::test::signal::sine {frequency phase} {
    variable pi
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i / (50.0 * $frequency)}]
        lappend times $t
        lappend values [expr {0.9 + 0.9 * sin(2 * $pi * $frequency * $t + $phase)}]
    }
    list $times $values
}

# Phase-0 edges of a ring under injection, correction -beta e_j. The edge
# under the pulse at c_j takes half of the correction and the next one all of
# it. The period after it is chosen so that the next undisturbed edge lands at
# c_(j+1) + e_(j+1).
proc hp::test::signal::injected {errors N reference beta} {
    set cross {}
    set inj {}
    set count [llength $errors]
    for {set j 0} {$j < $count - 1} {incr j} {
        set centre [expr {1e-6 + $j * $reference}]
        set error [lindex $errors $j]
        set next_error [lindex $errors $j+1]
        set period [expr {($reference + $next_error - (1 - $beta) * $error) / $N}]
        set first [expr {$centre + (1 - $beta) * $error}]
        lappend cross [expr {$centre + (1 - $beta / 2) * $error}]
        for {set i 1} {$i < $N} {incr i} { lappend cross [expr {$first + $i * $period}] }
        lappend inj $centre
    }
    list $cross $inj
}

# Edges at period T with phase modulation amplitude sin(2 pi h i / N + 0.3)
# radians on edge i, after `settle` periods of a larger disturbance.
proc hp::test::signal::modulated {N T periods h amplitude {settle 0}} {
    variable pi
    set edges {}
    set total [expr {($settle + $periods) * $N}]
    for {set i 0} {$i < $total} {incr i} {
        set phase [expr {$amplitude * sin(2 * $pi * $h * $i / $N + 0.3)}]
        if {$i < $settle * $N} { set phase [expr {0.2 * sin(2 * $pi * $i / $N)}] }
        lappend edges [expr {$i * $T + $phase / (2 * $pi) * $T}]
    }
    return $edges
}

# Eight phases over 20 cycles of T, PH_k displaced by the k-th offset in ps
proc hp::test::signal::phases {T offsets_ps} {
    set phases {}
    for {set k 0} {$k < 8} {incr k} {
        set edges {}
        for {set n 0} {$n < 20} {incr n} {
            lappend edges [expr {1e-6 + $n * $T + $k * $T / 8 + [lindex $offsets_ps $k] * 1e-12}]
        }
        lappend phases $edges
    }
    return $phases
}

namespace import hp::test::signal::*

# ---------------------------------------------------------------------------
# crossings, difference and frequency
# ---------------------------------------------------------------------------

lassign [sine 437e6 0.7] sine_times sine_values
set sine_rise [hp::measure::crossings $sine_times $sine_values 0.9 rise]
set sine_fall [hp::measure::crossings $sine_times $sine_values 0.9 fall]
set sine_both [hp::measure::crossings $sine_times $sine_values 0.9 both]
set pi $hp::test::signal::pi

expect_equal crossings.sine_rise_count { llength $sine_rise } 20
expect_equal crossings.sine_fall_count { llength $sine_fall } 20
expect_equal crossings.sine_both_count { llength $sine_both } 40
expect_near  crossings.sine_first_rise { lindex $sine_rise 0 } [expr {(1 - 0.7 / (2 * $pi)) / 437e6}] 0.05e-12
expect_near  crossings.sine_first_fall { lindex $sine_fall 0 } [expr {(0.5 - 0.7 / (2 * $pi)) / 437e6}] 0.05e-12
expect_near  crossings.sine_both_first { lindex $sine_both 0 } [lindex $sine_fall 0] 1e-18
expect_near  frequency.sine            { hp::measure::frequency $sine_rise } 437e6 1.0
expect_near  frequency.sine_skip       { hp::measure::frequency $sine_rise 5 } 437e6 1.0
expect_near  frequency.grid            { hp::measure::frequency {1e-9 3e-9 5e-9 7e-9} } 500e6 1e-3
expect_near  frequency.grid_skip       { hp::measure::frequency {0 1e-9 3e-9 5e-9 7e-9} 1 } 500e6 1e-3

set ramp [hp::wave::read [case_file wave_ramp.txt]]
set ramp_time [dict get $ramp time]
set ramp_diff [hp::measure::difference [dict get $ramp v(a0)] [dict get $ramp v(b0)]]
expect_equal crossings.ramp_rise_count { llength [hp::measure::crossings $ramp_time [dict get $ramp v(a0)] 0.9 rise] } 3
foreach {index rise fall} {0 0.25e-9 0.75e-9  2 2.25e-9 2.75e-9} {
    expect_near crossings.ramp_rise_$index { lindex [hp::measure::crossings $ramp_time [dict get $ramp v(a0)] 0.9 rise] $index } $rise 1e-18
    expect_near crossings.ramp_fall_$index { lindex [hp::measure::crossings $ramp_time [dict get $ramp v(a0)] 0.9 fall] $index } $fall 1e-18
    expect_near crossings.ramp_diff_rise_$index { lindex [hp::measure::crossings $ramp_time $ramp_diff 0 rise] $index } $rise 1e-18
    expect_near crossings.ramp_b0_rise_$index { lindex [hp::measure::crossings $ramp_time [dict get $ramp v(b0)] 0.9 rise] $index } $fall 1e-18
}
expect_near  crossings.ramp_diff_level { lindex [hp::measure::crossings $ramp_time $ramp_diff 1.08 rise] 0 } 0.4e-9 1e-18
expect_equal crossings.on_level        { hp::measure::crossings {0 1 2} {0 0.9 1.8} 0.9 rise } 1.0
expect_equal crossings.touch           { hp::measure::crossings {0 1 2 3} {0 0.9 0 0} 0.9 both } {}
expect_equal crossings.plateau         { hp::measure::crossings {0 1 2 3} {1.8 0.9 0.9 0} 0.9 fall } 1.0
expect_equal difference.values         { hp::measure::difference {3 5 1} {1 7 1} } {2 -2 0}

expect_error crossings.edge_name       { hp::measure::crossings {0 1} {0 1} 0.5 up } "*edge must be rise, fall or both*"
expect_error crossings.lengths         { hp::measure::crossings {0 1 2} {0 1} 0.5 rise } "*3 times but 2 values*"
expect_error crossings.short           { hp::measure::crossings {0} {0} 0.5 rise } "*times has 1 value(s), at least 2*"
expect_error crossings.garbled         { hp::measure::crossings {0 1 2} {0 x 1} 0.5 rise } "*values element 1 'x' is not a finite number*"
expect_error crossings.time_order      { hp::measure::crossings {0 2 1} {0 1 2} 0.5 rise } "*times element 2 (1) does not increase*"
expect_error crossings.level           { hp::measure::crossings {0 1} {0 1} half rise } "*level 'half' is not a finite number*"
expect_error difference.lengths        { hp::measure::difference {1 2} {1} } "*a has 2 values but b has 1*"
expect_error difference.empty          { hp::measure::difference {} {} } "*a has 0 value(s), at least 1*"
expect_error difference.nan            { hp::measure::difference {1 nan} {1 2} } "*element 1 'nan' is not a finite number*"
expect_error frequency.two_left        { hp::measure::frequency {1e-9 2e-9 3e-9 4e-9} 2 } "*2 edge(s) left after skipping 2 of 4*"
expect_error frequency.empty           { hp::measure::frequency {} } "*0 edge(s) left*"
expect_error frequency.order           { hp::measure::frequency {1e-9 3e-9 2e-9 4e-9} } "*edges element 2 * does not increase*"
expect_error frequency.skip            { hp::measure::frequency {1e-9 2e-9 3e-9} -1 } "*skip must be at least 0*"

# ---------------------------------------------------------------------------
# band overlap
# ---------------------------------------------------------------------------

# pairs 0-1, 1-2, 2-3 overlap by 30/110, 30/100 and 40/85 steps
set bands_first  {{0 760e6 900e6} {1 650e6 790e6} {2 560e6 680e6} {3 470e6 600e6}}
# pairs 0-1, 1-2, 2-3 overlap by 30/110, 20/100 and 30/85 steps
set bands_second {{0 760e6 900e6} {1 650e6 790e6} {2 570e6 670e6} {3 470e6 600e6}}
# pair 1-2 is a gap of 10 MHz against a 120 MHz step
set bands_gap    {{0 760e6 900e6} {1 650e6 790e6} {2 560e6 640e6} {3 470e6 600e6}}
# pair 0-1 is a gap above 800 MHz and must not count
set bands_above  {{0 980e6 1100e6} {1 880e6 960e6} {2 700e6 900e6} {3 600e6 760e6} {4 500e6 640e6}}

expect_near overlap.worst_first          { hp::measure::overlap $bands_first 400e6 800e6 } [expr {30.0 / 110}] 1e-9
expect_near overlap.worst_first_reversed { hp::measure::overlap [lreverse $bands_first] 400e6 800e6 } [expr {30.0 / 110}] 1e-9
expect_near overlap.worst_second         { hp::measure::overlap $bands_second 400e6 800e6 } [expr {20.0 / 100}] 1e-9
expect_near overlap.worst_second_shuffled { hp::measure::overlap [lmap i {2 0 3 1} {lindex $bands_second $i}] 400e6 800e6 } [expr {20.0 / 100}] 1e-9
expect_near overlap.gap                  { hp::measure::overlap $bands_gap 400e6 800e6 } [expr {-10.0 / 120}] 1e-9
expect_near overlap.above_range          { hp::measure::overlap $bands_above 400e6 800e6 } [expr {20.0 / 120}] 1e-9
expect_near overlap.range_narrowed       { hp::measure::overlap $bands_first 400e6 640e6 } [expr {30.0 / 100}] 1e-9

expect_near overlap.not_slower    { hp::measure::overlap {{0 650e6 790e6} {1 760e6 900e6}} 400e6 800e6 } [expr {-250.0 / 110}] 1e-9
expect_error overlap.same_mid     { hp::measure::overlap {{0 650e6 790e6} {1 640e6 800e6}} 400e6 800e6 } "*band 1 runs at the same mid frequency * as band 0*"
expect_error overlap.repeated     { hp::measure::overlap {{0 760e6 900e6} {1 650e6 790e6} {1 560e6 680e6}} 400e6 800e6 } "*band 1 is given twice*"
expect_error overlap.missing      { hp::measure::overlap {{0 760e6 900e6} {2 560e6 680e6}} 400e6 800e6 } "*band 1 is missing*"
expect_error overlap.low_above    { hp::measure::overlap {{0 900e6 760e6} {1 650e6 790e6}} 400e6 800e6 } "*band 0 has f_lo * above f_hi*"
expect_error overlap.no_pair      { hp::measure::overlap $bands_first 1e9 2e9 } "*no adjacent pair of bands reaches*"
expect_error overlap.one_band     { hp::measure::overlap {{0 760e6 900e6}} 400e6 800e6 } "*1 band(s) given, at least 2*"
expect_error overlap.entry        { hp::measure::overlap {{0 760e6} {1 650e6 790e6}} 400e6 800e6 } "*band entry '0 760e6' is not {k f_lo f_hi}*"
expect_error overlap.garbled      { hp::measure::overlap {{0 760e6 fast} {1 650e6 790e6}} 400e6 800e6 } "*band 0 f_hi 'fast' is not a finite number*"
expect_error overlap.index        { hp::measure::overlap {{a 760e6 900e6} {1 650e6 790e6}} 400e6 800e6 } "*band index 'a' is not a decimal integer*"
expect_error overlap.range        { hp::measure::overlap $bands_first 800e6 400e6 } "*fmin * is not below fmax*"

# a run of bands from the middle of the bank, checked at both of its ends
set middle {{5 760e6 900e6} {6 650e6 790e6} {7 560e6 680e6}}
expect_near  overlap.middle_run      { hp::measure::overlap $middle 700e6 750e6 31 } [expr {30.0 / 110}] 1e-9
expect_error overlap.middle_low_end  { hp::measure::overlap $middle 500e6 700e6 31 } "*band 7 reaches into * but band 8 was not given*"
expect_error overlap.middle_high_end { hp::measure::overlap $middle 600e6 800e6 31 } "*band 5 reaches into * but band 4 was not given*"
expect_near  overlap.last_band       { hp::measure::overlap $middle 500e6 700e6 7 } [expr {30.0 / 110}] 1e-9
expect_error overlap.last_too_low    { hp::measure::overlap $middle 500e6 700e6 6 } "*last band must be at least 7*"

# ---------------------------------------------------------------------------
# static phase error
# ---------------------------------------------------------------------------

# 25 injections at N = 8, 20 ns reference, beta 0.4. The first six periods
# are 80 ps out, so only the last 16 injections give 30 ps.
set late_errors  [concat [lrepeat 6 80e-12] [lrepeat 19 30e-12]]
set early_errors [concat [lrepeat 6 -80e-12] [lrepeat 19 -30e-12]]
lassign [injected $late_errors 8 20e-9 0.4] late_cross late_inj
lassign [injected $early_errors 8 20e-9 0.4] early_cross early_inj

expect_near  spe.late             { dict get [hp::measure::spe $late_cross $late_inj 8] spe_ps } 30.0 0.01
expect_near  spe.late_correction  { dict get [hp::measure::spe $late_cross $late_inj 8] correction_ps } -12.0 0.01
expect_equal spe.late_count       { dict get [hp::measure::spe $late_cross $late_inj 8] count } 16
expect_near  spe.early            { dict get [hp::measure::spe $early_cross $early_inj 8] spe_ps } -30.0 0.01
expect_near  spe.early_correction { dict get [hp::measure::spe $early_cross $early_inj 8] correction_ps } 12.0 0.01

lassign [injected [lrepeat 17 30e-12] 8 20e-9 0.4] short_cross short_inj
expect_error spe.fifteen_usable   { hp::measure::spe $short_cross $short_inj 8 } "*15 injection(s) have 8 crossings*16 are needed*"
expect_error spe.wrong_ratio      { hp::measure::spe $late_cross $late_inj 2 } "*N must be at least 3*"
expect_error spe.garbled          { hp::measure::spe [lreplace $late_cross 3 3 x] $late_inj 8 } "*cross element 3 'x' is not a finite number*"
expect_error spe.order            { hp::measure::spe $late_cross [lreverse $late_inj] 8 } "*inj element 1 * does not increase*"
expect_error spe.empty            { hp::measure::spe {} $late_inj 8 } "*cross has 0 value(s), at least 9*"

# ---------------------------------------------------------------------------
# reference spur
# ---------------------------------------------------------------------------

set spur_one  [hp::measure::spur [modulated 16 1.25e-9 32 1 0.01 8] 16]
set spur_two  [hp::measure::spur [modulated 16 1.25e-9 32 2 0.01 8] 16]
set spur_half [hp::measure::spur [modulated 16 1.25e-9 40 8 0.01] 16 40]

expect_near  spur.fref             { dict get $spur_one spur_dbc } [expr {20 * log10(0.005)}] 0.1
expect_near  spur.fref_max         { dict get $spur_one spur_max_dbc } [expr {20 * log10(0.005)}] 0.1
expect_equal spur.fref_harmonic    { dict get $spur_one harmonic } 1
expect_equal spur.harmonic_count   { llength [dict get $spur_one spurs_dbc] } 8
expect_equal spur.second_low_fref  { expr {[dict get $spur_two spur_dbc] < -100} } 1
expect_near  spur.second_max       { dict get $spur_two spur_max_dbc } [expr {20 * log10(0.005)}] 0.1
expect_equal spur.second_harmonic  { dict get $spur_two harmonic } 2
expect_near  spur.half_max         { dict get $spur_half spur_max_dbc } [expr {20 * log10(0.01 * sin(0.3) / 2)}] 0.1
expect_equal spur.half_harmonic    { dict get $spur_half harmonic } 8

expect_error spur.short            { hp::measure::spur [modulated 16 1.25e-9 31 1 0.01] 16 } "*496 crossing(s), 32 periods at N = 16 need 512*"
expect_error spur.few_periods      { hp::measure::spur [modulated 16 1.25e-9 32 1 0.01] 16 7 } "*periods must be at least 8*"
expect_near  spur.eight_periods    { dict get [hp::measure::spur [modulated 16 1.25e-9 8 1 0.01 8] 16 8] spur_dbc } [expr {20 * log10(0.005)}] 0.1
expect_error spur.garbled          { hp::measure::spur [lreplace [modulated 8 1.25e-9 32 1 0.01] 7 7 --] 8 } "*cross element 7 '--' is not a finite number*"
expect_error spur.exact            { hp::measure::spur [modulated 8 1 32 1 0.0] 8 } "*no phase modulation at all*"

# ---------------------------------------------------------------------------
# phase spacing
# ---------------------------------------------------------------------------

# offsets give spacing errors of +5 ps after PH1, -7 ps after PH4, +2 ps after PH6
set spacing_offsets {0 0 5 5 5 -2 -2 0}
set spacing_minus [hp::measure::spacing [phases 1.25e-9 $spacing_offsets] 1.25e-9]
set spacing_plus  [hp::measure::spacing [phases 1.25e-9 [lmap x $spacing_offsets {expr {-$x}}]] 1.25e-9]
# larger first: +7 ps after PH1, -5 ps after PH4
set spacing_early [hp::measure::spacing [phases 1.25e-9 {0 0 7 7 7 2 2 0}] 1.25e-9]

expect_near  spacing.worst_minus     { dict get $spacing_minus worst_ps } -7.0 0.01
expect_equal spacing.worst_minus_k   { dict get $spacing_minus worst_k } 4
expect_near  spacing.each_1          { lindex [dict get $spacing_minus errors_ps] 1 } 5.0 0.01
expect_near  spacing.each_6          { lindex [dict get $spacing_minus errors_ps] 6 } 2.0 0.01
expect_near  spacing.each_7          { lindex [dict get $spacing_minus errors_ps] 7 } 0.0 0.01
expect_near  spacing.worst_plus      { dict get $spacing_plus worst_ps } 7.0 0.01
expect_near  spacing.worst_first     { dict get $spacing_early worst_ps } 7.0 0.01
expect_equal spacing.worst_first_k   { dict get $spacing_early worst_k } 1
expect_near  spacing.ideal           { dict get [hp::measure::spacing [phases 1e-9 {0 0 0 0 0 0 0 0}] 1e-9] worst_ps } 0.0 0.001

set ideal    [phases 1.25e-9 {0 0 0 0 0 0 0 0}]
set adjacent [lreplace $ideal 2 3 [lindex $ideal 3] [lindex $ideal 2]]
set swapped  [lreplace $ideal 2 2 [lindex $ideal 5]]
set swapped  [lreplace $swapped 5 5 [lindex $ideal 2]]
expect_error spacing.order_adjacent  { hp::measure::spacing $adjacent 1.25e-9 } "*mean spacing * is outside 0 to T/4, the phases are out of order*"
expect_error spacing.order           { hp::measure::spacing $swapped 1.25e-9 } "*PH1 to PH2 mean spacing 625.00 ps is outside 0 to T/4*"
expect_error spacing.short           { hp::measure::spacing [lreplace $swapped 5 5 {1e-6}] 1.25e-9 } "*PH5 has 1 value(s), at least 2*"
expect_error spacing.seven           { hp::measure::spacing [lrange $swapped 0 6] 1.25e-9 } "*eight lists*"
expect_error spacing.garbled         { hp::measure::spacing [lreplace $swapped 4 4 {1e-6 bad}] 1.25e-9 } "*PH4 element 1 'bad' is not a finite number*"
expect_error spacing.period          { hp::measure::spacing $swapped 0 } "*T must be positive*"

# ---------------------------------------------------------------------------
# lock
# ---------------------------------------------------------------------------

set flag  [lrepeat 64 1]
set early [lrepeat 16 0 1]
set fine  [lrepeat 64 100 101]
set pol   [lrepeat 128 1]
set settled {21.0 18.0}

expect_equal locked.all_met         { hp::measure::locked $flag $early $fine $pol $settled 1250.0 } 1
expect_equal locked.edge_values     { hp::measure::locked $flag $early $fine $pol {-73.0 -78.0} 1250.0 } 1
expect_equal locked.early_stuck     { hp::measure::locked $flag [lrepeat 32 1] $fine $pol $settled 1250.0 } 0
expect_equal locked.early_reason    { hp::measure::lock_failures $flag [lrepeat 32 0] $fine $pol $settled 1250.0 } early_one_sign
expect_equal locked.fine_two_codes  { hp::measure::lock_failures $flag $early [lreplace $fine 9 9 102] $pol $settled 1250.0 } fine_moved
expect_equal locked.pol_wrong       { hp::measure::lock_failures $flag $early $fine [lreplace $pol 0 0 0] $settled 1250.0 } pol_wrong
expect_equal locked.flag_dropped    { hp::measure::lock_failures [lreplace $flag 0 0 0] $early $fine $pol $settled 1250.0 } flag_low
expect_equal locked.spe_late        { hp::measure::lock_failures $flag $early $fine $pol {76.0 79.0} 1250.0 } spe_large
expect_equal locked.spe_early       { hp::measure::lock_failures $flag $early $fine $pol {-76.0 -79.0} 1250.0 } spe_large
expect_equal locked.spe_large_value { hp::measure::locked $flag $early $fine $pol {-76.0 -79.0} 1250.0 } 0

# A slow FINE ramp with a single EARLY flip passes a two-code window and a
# one-flip sign test, and must still read unlocked.
set ramp  [lmap k [lsort -integer [lrepeat 32 0 1 2 3]] {expr {200 + $k}}]
set flip  [concat [lrepeat 31 1] 0]
expect_equal locked.ramp_one_flip   { hp::measure::lock_failures $flag $flip $ramp $pol $settled 1250.0 } fine_moved
expect_equal locked.ramp_value      { hp::measure::locked $flag $flip $ramp $pol $settled 1250.0 } 0

# A phase error still drifting by 6 ps between windows reads unlocked.
expect_equal locked.spe_drifting    { hp::measure::lock_failures $flag $early $fine $pol {12.0 18.0} 1250.0 } spe_unsettled
expect_equal locked.spe_drift_back  { hp::measure::lock_failures $flag $early $fine $pol {18.0 12.0} 1250.0 } spe_unsettled

expect_error locked.short           { hp::measure::locked $flag [lrange $early 1 end] $fine $pol $settled 1250.0 } "*early must hold exactly 32 samples*"
expect_error locked.long            { hp::measure::locked $flag $early [concat $fine 100] $pol $settled 1250.0 } "*fine must hold exactly 128 samples*"
expect_error locked.flag_short      { hp::measure::locked [lrange $flag 1 end] $early $fine $pol $settled 1250.0 } "*flag must hold exactly 64 samples*"
expect_error locked.early_value     { hp::measure::locked $flag [lreplace $early 3 3 2] $fine $pol $settled 1250.0 } "*early sample 3 '2' is not 0 or 1*"
expect_error locked.fine_value      { hp::measure::locked $flag $early [lreplace $fine 0 0 1.5] $pol $settled 1250.0 } "*fine sample 0 '1.5' is not a code*"
expect_error locked.pol_value       { hp::measure::locked $flag $early $fine [lreplace $pol 0 0 x] $settled 1250.0 } "*pol sample 0 'x' is not 0 or 1*"
expect_error locked.flag_value      { hp::measure::locked [lreplace $flag 5 5 yes] $early $fine $pol $settled 1250.0 } "*flag sample 5 'yes' is not 0 or 1*"
expect_error locked.spe_value       { hp::measure::locked $flag $early $fine $pol {1.0 {}} 1250.0 } "*spe_windows element 1 '' is not a finite number*"
expect_error locked.spe_one         { hp::measure::locked $flag $early $fine $pol {1.0} 1250.0 } "*spe_windows has 1 value(s), at least 2*"
expect_error locked.spe_three       { hp::measure::locked $flag $early $fine $pol {1.0 2.0 3.0} 1250.0 } "*spe_windows must hold exactly 2*"
expect_error locked.period          { hp::measure::locked $flag $early $fine $pol $settled 0 } "*T_ps must be positive*"

# ---------------------------------------------------------------------------
# debounce
# ---------------------------------------------------------------------------

expect_equal measure.debounce.bursts { hp::measure::debounce {1 1.1 2 3 3.05 3.2 4} 0.5 } {1 2 3 4}
expect_equal measure.debounce.clean  { hp::measure::debounce {1 2 3} 0.5 } {1 2 3}
expect_equal measure.debounce.gap    { hp::measure::debounce {1 1.4 1.6 2.2} 0.5 } {1 1.6 2.2}
expect_error measure.debounce.order  { hp::measure::debounce {1 3 2} 0.5 } "*debounce*does not increase*"
expect_error measure.debounce.text   { hp::measure::debounce {1 x 2} 0.5 } "*debounce*not a finite number*"
expect_error measure.debounce.empty  { hp::measure::debounce {} 0.5 } "*debounce*at least 1*"
expect_error measure.debounce.zero   { hp::measure::debounce {1 2} 0 } "*debounce*gap must be positive*"

# ---- tracking dither --------------------------------------------------------------
# Two tones on a phase near the wrap: 5 ps at bin 8 (1.5625 MHz) and 2 ps at
# bin 100 (19.53 MHz), 256 reference edges at 50 MHz, ring at 800 MHz.
set phases {}
for {set k 0} {$k < 256} {incr k} {
    set seconds [expr {5e-12 * sin(2 * 3.14159265358979 * 8 * $k / 256) + 2e-12 * cos(2 * 3.14159265358979 * 100 * $k / 256)}]
    lappend phases [expr {1000 * $k + 0.995 + $seconds * 800e6}]
}
expect_near  measure.dither.both   { dict get [hp::measure::dither $phases 50e6 800e6] dither_ps } 3.808 0.002
expect_near  measure.dither.band   { dict get [hp::measure::dither $phases 50e6 800e6 2e6 25e6] dither_ps } 1.414 0.002
expect_equal measure.dither.count  { dict get [hp::measure::dither $phases 50e6 800e6] samples } 256
expect_near  measure.dither.still  { dict get [hp::measure::dither [lrepeat 64 0.25] 50e6 800e6] dither_ps } 0.0 1e-9
set spread {}
for {set k 0} {$k < 64} {incr k} { lappend spread [expr {$k / 64.0}] }
expect_error measure.dither.spread { hp::measure::dither $spread 50e6 800e6 } "*whole cycle*"
expect_error measure.dither.short  { hp::measure::dither [lrepeat 8 0.25] 50e6 800e6 } "*at least 16*"
expect_error measure.dither.text   { hp::measure::dither [concat [lrepeat 20 0.25] x] 50e6 800e6 } "*not a finite number*"
expect_error measure.dither.empty  { hp::measure::dither $phases 50e6 800e6 30e6 40e6 } "*no DFT bin*"
