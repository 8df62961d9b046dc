# ---------------------------------------------------------------------------
# figures.tcl  loop figures from a closed-loop waveform
# ---------------------------------------------------------------------------

namespace eval hp::figures {
    variable f_ref 50e6
}

# ---------------------------------------------------------------------------
# edges
# ---------------------------------------------------------------------------

# PH0 rising edges at the lane-load input, one in every half period.
proc hp::figures::ph0 {wave vdd period} {
    hp::measure::debounce [hp::measure::crossings [dict get $wave time] [dict get $wave v(ph0)] \
        [expr {$vdd / 2.0}] rise] [expr {$period / 2}]
}

# Rising crossings of a0 - b0, kept as a diagnostic of the ring itself.
proc hp::figures::a0b0 {wave period} {
    hp::measure::debounce [hp::measure::crossings [dict get $wave time] \
        [hp::measure::difference [dict get $wave v(xana.xclock.a0)] [dict get $wave v(xana.xclock.b0)]] 0 rise] \
        [expr {$period / 2}]
}

# INJ pulse centres, whole pulses only.
proc hp::figures::centres {wave vdd} {
    set times [dict get $wave time]
    set level [expr {$vdd / 2.0}]
    set rises [hp::measure::crossings $times [dict get $wave v(xana.xclock.inj)] $level rise]
    set falls [hp::measure::crossings $times [dict get $wave v(xana.xclock.inj)] $level fall]
    set centres {}
    foreach rise $rises {
        set index [lsearch -real -sorted -bisect $falls $rise]
        set fall [lindex $falls [expr {$index + 1}]]
        if {$fall eq ""} break
        lappend centres [expr {($rise + $fall) / 2}]
    }
    return $centres
}

# ---------------------------------------------------------------------------
# logic state
# ---------------------------------------------------------------------------

# The logic's outputs three quarters into every reference period, after the
# falling-edge retiming and the FINE update have settled: FINE and each of
# names as 0 or 1.
proc hp::figures::samples {wave vdd {names {early_q pol_q locked inj_en}}} {
    variable f_ref
    set times [dict get $wave time]
    set level [expr {$vdd / 2.0}]
    set clock [hp::measure::crossings $times [dict get $wave v(ckr)] $level rise]
    set samples {}
    foreach edge $clock {
        set at [expr {$edge + 0.75 / $f_ref}]
        if {$at >= [lindex $times end]} break
        set fine 0
        for {set bit 0} {$bit < 9} {incr bit} {
            if {[sample $times [dict get $wave v(fine$bit)] $at] > $level} { incr fine [expr {1 << $bit}] }
        }
        set state [dict create edge $edge time $at fine $fine]
        foreach name $names {
            dict set state $name [expr {[sample $times [dict get $wave v($name)] $at] > $level}]
        }
        lappend samples $state
    }
    return $samples
}

# Linear interpolation of a waveform at one time.
proc hp::figures::sample {times values at} {
    set index [lsearch -real -sorted -bisect $times $at]
    if {$index < 0 || $index >= [llength $times] - 1} { error "sample at $at s lies outside the run" }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}
}

# Time average by the trapezoid rule over [from, to], segments cut at the ends.
proc hp::figures::average {times values from to} {
    if {$to <= $from} { error "average over an empty window" }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} { error "average window lies outside the run" }
    set sum 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times $i-1]
        set t1 [lindex $times $i]
        if {$t1 <= $from || $t0 >= $to} continue
        set v0 [lindex $values $i-1]
        set slope [expr {double([lindex $values $i] - $v0) / ($t1 - $t0)}]
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set sum [expr {$sum + ($b - $a) * ($v0 + $slope * (($a + $b) / 2.0 - $t0))}]
    }
    expr {$sum / ($to - $from)}
}

# ---------------------------------------------------------------------------
# phase error
# ---------------------------------------------------------------------------

# Static phase error of the 16 injections that end at centre index last,
# against the null; returns spe_ps and correction_ps.
proc hp::figures::spe_window {cross centres ratio null_ps last} {
    set window [lrange $centres [expr {$last - 15}] $last]
    set found [hp::measure::spe $cross $window $ratio]
    dict create spe_ps [expr {[dict get $found spe_ps] - $null_ps}] correction_ps [dict get $found correction_ps]
}

# Offset of PH0 from the injection target at the first reference edge after
# enable, in ring periods, wrapped to half a period either way. The target is
# the CKR edge plus the CKR-to-INJ-centre delay plus the null.
proc hp::figures::start_error {cross clock delay enable_at null_ps period} {
    hp::measure::Number "start error" delay $delay
    foreach edge $clock {
        if {$edge <= $enable_at} continue
        set target [expr {$edge + $delay + $null_ps * 1e-12}]
        set index [lsearch -real -sorted -bisect $cross $target]
        if {$index < 0 || $index + 1 >= [llength $cross]} break
        set before [expr {[lindex $cross $index] - $target}]
        set after  [expr {[lindex $cross $index+1] - $target}]
        set offset [expr {(abs($before) < abs($after) ? $before : $after) / $period}]
        return [expr {$offset - round($offset)}]
    }
    error "start error: no PH0 edges around the first reference edge after enable"
}

# PH0 offset from the injection target at every reference edge, in periods,
# as {time offset} pairs, for the lock picture.
proc hp::figures::offsets {cross clock delay null_ps period} {
    set pairs {}
    foreach edge $clock {
        set target [expr {$edge + $delay + $null_ps * 1e-12}]
        set index [lsearch -real -sorted -bisect $cross $target]
        if {$index < 0 || $index + 1 >= [llength $cross]} continue
        set before [expr {[lindex $cross $index] - $target}]
        set after  [expr {[lindex $cross $index+1] - $target}]
        set offset [expr {(abs($before) < abs($after) ? $before : $after) / $period}]
        lappend pairs [list $edge [expr {$offset - round($offset)}]]
    }
    return $pairs
}

# ---------------------------------------------------------------------------
# all figures
# ---------------------------------------------------------------------------

# Settings: vdd, ratio, null_ps, inj_delay, enable_at. The lock rule needs 128 reference
# periods after enable; a shorter run reads unlocked with reason short_run.
proc hp::figures::analyse {file settings} {
    variable f_ref
    dict with settings {}
    set wave   [hp::wave::read $file]
    set times  [dict get $wave time]
    set period [expr {1.0 / ($ratio * $f_ref)}]
    set level  [expr {$vdd / 2.0}]

    set cross   [ph0 $wave $vdd $period]
    set ring    [a0b0 $wave $period]
    set centres [centres $wave $vdd]
    set clock   [hp::measure::crossings $times [dict get $wave v(ckr)] $level rise]
    set samples [samples $wave $vdd]
    set after   [lmap s $samples { if {[dict get $s time] <= $enable_at} continue; set s }]

    set start [start_error $cross $clock $inj_delay $enable_at $null_ps $period]

    set result [dict create start_error $start samples $samples cross $cross centres $centres \
        offsets [offsets $cross $clock $inj_delay $null_ps $period]]
    set failures {}
    if {[llength $centres] >= 32 && [llength $after] >= 128} {
        set last  [spe_window $cross $centres $ratio $null_ps [expr {[llength $centres] - 1}]]
        set prior [spe_window $cross $centres $ratio $null_ps [expr {[llength $centres] - 17}]]
        set ring_spe [hp::measure::spe $ring [lrange $centres end-15 end] $ratio]
        set pick {{name count} { upvar 1 after after; lmap s [lrange $after end-[expr {$count - 1}] end] {dict get $s $name} }}
        set failures [hp::measure::lock_failures [apply $pick locked 64] [apply $pick early_q 32] \
            [apply $pick fine 128] [apply $pick pol_q 128] \
            [list [dict get $prior spe_ps] [dict get $last spe_ps]] [expr {$period * 1e12}]]
        dict set result spe_ps        [dict get $last spe_ps]
        dict set result spe_prior_ps  [dict get $prior spe_ps]
        dict set result correction_ps [dict get $last correction_ps]
        dict set result spe_a0b0_ps   [expr {[dict get $ring_spe spe_ps] - $null_ps}]
        dict set result spur_dbc      [dict get [hp::measure::spur $cross $ratio 32] spur_dbc]
        dict set result spur_a0b0_dbc [dict get [hp::measure::spur $ring $ratio 32] spur_dbc]
        dict set result fine_end      [dict get [lindex $after end] fine]
    } else {
        lappend failures short_run
    }
    dict set result failures $failures
    dict set result locked [expr {[llength $failures] == 0}]

    # power over the last 32 reference periods
    set to   [lindex $times end]
    set from [expr {$to - 32 / $f_ref}]
    dict set result power_mw [expr {-$vdd * [average $times [dict get $wave i(vdd)] $from $to] * 1e3}]

    set lock_at ""
    foreach s $after { if {[dict get $s locked]} { set lock_at [dict get $s time]; break } }
    dict set result lock_us [expr {$lock_at eq "" ? -1 : ($lock_at - $enable_at) * 1e6}]
    return $result
}
