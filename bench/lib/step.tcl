# ---------------------------------------------------------------------------
# step.tcl  50 ps reference step, transistors against the model
# ---------------------------------------------------------------------------

namespace eval hp::step {
    # After a trim the injection's pull dies as (1 - beta) a period, beta
    # 0.6 to 0.65, so a 5 ps trim leaves 0.03 ps after 6 periods and under
    # 1e-3 ps after 10; the correction left is read over periods 3 to 8.
    variable size      50e-12
    variable settled   10
    variable periods   10
    variable residual  1e-12
    variable trims     2
}

# ---------------------------------------------------------------------------
# transistors
# ---------------------------------------------------------------------------

# The pulse with its period set to period and its next rising edge at edge
# (midpoint), as the ngspice alter command and the new pulse.
proc hp::step::Retime {pulse edge period} {
    lassign $pulse v1 v2 delay rise fall width
    set new [list $v1 $v2 [expr {$edge - $rise / 2.0}] $rise $fall $width $period]
    list [hp::agree::alter $new 0] $new
}

# Edge midpoint of the rising reference edge that follows `after` by more
# than a quarter period, so that a change made a quarter period before it
# falls in the reference's low half.
proc hp::step::Next {pulse after} {
    set period [lindex $pulse 6]
    hp::agree::next_edge $pulse [expr {$after + $period / 4.0 + 1e-12}]
}

# Goes on from the held window of a null run, its session stopped at `end`
# with FINE held. The reference period is trimmed by the held window's
# correction, so that the injection no longer pulls the ring, and the ring
# runs settled periods; when the correction left is under residual, the
# reference moves later by size and the run goes on for periods and one
# more. A correction still over residual is trimmed again, at most trims
# times. The waveform goes to file. Returns the step edge, the trimmed
# period, the correction before the step, the PH0 and pad edges and the
# times of each change.
proc hp::step::transistor {sessionName rig deck file vectors end correction N} {
    upvar 1 $sessionName session
    variable size
    variable settled
    variable periods
    variable residual
    variable trims
    set where hp::step::transistor
    set vdd [dict get $rig vdd]
    set in [open $deck]
    set pulse [hp::agree::pulse [read $in] $vdd]
    close $in
    set period [lindex $pulse 6]
    if {![string is double -strict $correction] || abs($correction) > 0.01 * $period} {
        error "$where: held correction '$correction' s is not a small time"
    }
    set vectors [lsort -unique [concat $vectors v(ref)]]
    set level [expr {$vdd / 2.0}]
    set gap [expr {0.5 * $period / $N}]

    # trim, settle and measure what is left
    set now $end
    set trimmed $period
    set left $correction
    set count 0
    while {1} {
        if {$count == $trims} {
            error [format "%s: %.2f ps correction left after %d trims of the reference period" $where [expr {$left * 1e12}] $trims]
        }
        set edge [Next $pulse $now]
        set change [expr {$edge - $period / 4.0}]
        hp::spice::send session "delete all"
        hp::spice::send session "stop when time > [format %.10g $change]"
        hp::spice::run_to session resume $change
        set trimmed [expr {$trimmed - $left}]
        lassign [Retime $pulse $edge $trimmed] command pulse
        hp::spice::send session $command
        set period $trimmed
        set at [hp::agree::next_edge $pulse [expr {$edge + ($settled - 0.5) * $period}]]
        set now [expr {$at - $period / 4.0}]
        hp::spice::send session "delete all"
        hp::spice::send session "stop when time > [format %.10g $now]"
        hp::spice::run_to session resume $now
        hp::spice::send session "wrdata $file [join $vectors]"
        set found [hp::null::analyse $file $vdd $N [expr {$at - 7 * $period}] hold rise [expr {$at - 2 * $period}]]
        set left [dict get $found correction]
        incr count
        if {abs($left) < $residual} break
    }

    # the step
    set pulse_step [lreplace $pulse 2 2 [expr {[lindex $pulse 2] + $size}]]
    hp::spice::send session [hp::agree::alter $pulse $size]
    set stop [expr {$at + ($periods + 1) * $period}]
    hp::spice::send session "delete all"
    hp::spice::send session "stop when time > [format %.10g $stop]"
    hp::spice::run_to session resume $stop
    hp::spice::send session "wrdata $file [join $vectors]"

    set wave  [hp::wave::read $file]
    set times [hp::wave::vector $wave time]
    if {[lindex $times end] < $stop - 1e-12} { error "$where: the run ended at [lindex $times end] s, before $stop s" }
    set edges [hp::measure::debounce [hp::measure::crossings $times [hp::wave::vector $wave v(ph0)] $level rise] $gap]
    set pad [hp::measure::crossings $times [hp::wave::vector $wave v(ref)] $level rise]
    dict create at $at change $now period $period trim [expr {$period - 1.0 / $hp::loop::f_ref}] trims $count \
        correction $left offset [dict get $found offset] edges $edges pad $pad stop $stop
}

# Phase error of the stepped edges against the settled periodic state, one
# value a period after the step: the edges of the period before the step,
# repeated at the trimmed period, stand for the unstepped run.
proc hp::step::errors {found} {
    variable periods
    set where hp::step::errors
    set at     [dict get $found at]
    set period [dict get $found period]
    set edges  [dict get $found edges]
    set base [lmap t $edges { if {$t < $at - $period || $t >= $at} continue; set t }]
    if {![llength $base]} { error "$where: no PH0 edge in the period before the step" }
    set flat {}
    for {set k 0} {$k <= $periods + 1} {incr k} {
        foreach t $base { lappend flat [expr {$t + $k * $period}] }
    }
    hp::agree::errors $flat $edges $at $period $periods $at
}

# Move of the reference at the pad over the step, from its rising crossings.
proc hp::step::pad_step {found} {
    set at     [dict get $found at]
    set period [dict get $found period]
    set pad    [dict get $found pad]
    set index  [hp::measure::Nearest $pad $at]
    if {$index < 1} { error "hp::step::pad_step: no pad edge before the step" }
    expr {[lindex $pad $index] - [lindex $pad [expr {$index - 1}]] - $period}
}

# ---------------------------------------------------------------------------
# model
# ---------------------------------------------------------------------------

# The fitted model with the transistor beta, null and detector zero at the
# transistors' static codes and trimmed reference period, injecting from the
# first reference edge, twins stepped after the null run's capture periods
# and settled periods. The time step is cut to 5 ps, because at 20 ps the
# bridges between the model's analog and event parts moved one INJ edge of
# one twin by 2.7 ps, and the ring with it. Returns the twins' edges and CPU
# (hp::agree::Model_twins).
proc hp::step::model {rig preset null code lib period} {
    variable settled
    set vdd [dict get $rig vdd]
    set fit [hp::agree::Settle_fit $preset $null]
    set band [dict get $preset band]
    set injection [hp::model::injection [dict create beta [dict get $null beta] null_ps [dict get $null null_ps] \
        zero_ps [dict get $null zero_ps]]]
    set program [format "preset %d %d %d" [hp::null::ratio $preset] $band $code]
    set base [dict create lib $lib vdd $vdd fit $fit injection $injection stop_ref 0 start 0.01 stop 40e-6 period $period step 5e-12]
    set pulse [hp::agree::pulse [hp::model::deck [dict merge $base [dict create wave {}]]] $vdd]
    if {abs([lindex $pulse 6] - $period) > 1e-15} { error "hp::step::model: the model's reference period is not the trimmed one" }

    # first PH0 edge at the null of the first pulse
    set first [hp::agree::next_edge $pulse 0]
    set centre [expr {$first + [dict get $hp::model::delays inject] + [dict get $hp::model::delays width] / 2}]
    set cycles [expr {-[hp::model::frequency $fit $band $code] * ($centre + [dict get $null null_ps] * 1e-12)}]
    set start [expr {$cycles - floor($cycles)}]
    set text [hp::agree::Static_deck [hp::model::deck [dict merge $base [dict create wave {} start $start]]] $band $code $vdd]
    set at [hp::agree::next_edge $pulse [expr {$first + ($hp::null::capture + $settled) * $period}]]
    set found [hp::agree::Model_twins $rig step_model $text $pulse $at [expr {$at - $settled * $period}] $program]
    dict set found period $period
    return $found
}

# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------

# Both responses, one line a period, and the figures.
proc hp::step::compare {transistor model} {
    variable size
    variable periods
    set e_transistor [errors $transistor]
    set e_model [hp::agree::errors [dict get $model flat] [dict get $model step] [dict get $model at] \
        [dict get $model period] $periods [dict get $model change]]
    set pad [pad_step $transistor]
    if {abs($pad - $size) > 1e-12} {
        error [format "hp::step::compare: the reference at the pad moved by %.2f ps, not %.0f ps" [expr {$pad * 1e12}] [expr {$size * 1e12}]]
    }
    set lines [list [format "%3s  %14s  %14s" k e_transistor e_model]]
    for {set k 0} {$k < $periods} {incr k} {
        lappend lines [format "%3d  %11.2f ps  %11.2f ps" [expr {$k + 1}] [expr {[lindex $e_transistor $k] * 1e12}] \
            [expr {[lindex $e_model $k] * 1e12}]]
    }
    dict create step_err_pct [hp::agree::step_err_pct $e_model $e_transistor $size] pad_ps [expr {$pad * 1e12}] \
        e_transistor $e_transistor e_model $e_model table [join $lines \n]
}
