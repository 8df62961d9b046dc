#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# lockrange.tcl  lock range of the injected ring at 800 MHz
# ---------------------------------------------------------------------------

namespace eval hp::lockrange {
    variable stride  8
    variable periods 8
    variable limit   12
}

# ---------------------------------------------------------------------------
# measures
# ---------------------------------------------------------------------------

# Verdict on one FINE step from PH0 rising crossings and injection centres
# (s). The step held when the crossing nearest each centre is N crossings
# after the one nearest the centre before, and the settled offset of the
# last two whole injections moved by at most a quarter ring period.
proc hp::lockrange::judge {cross centres N} {
    set where hp::lockrange::judge
    hp::measure::Ring_marks $where $N $cross centres $centres 2
    if {[lindex $centres 0] < [lindex $cross 0] || [lindex $centres end] > [lindex $cross end]} {
        error "$where: the injection centres reach outside the crossings"
    }

    # crossings between injections
    set counts {}
    set previous ""
    foreach centre $centres {
        set index [hp::measure::Nearest $cross $centre]
        if {$previous ne ""} { lappend counts [expr {$index - $previous}] }
        set previous $index
    }

    # settled offsets of the last two whole injections
    set points [hp::null::points $cross $centres $N]
    if {[llength $points] < 2} {
        error "$where: [llength $points] injection(s) with N - 1 crossings on both sides, 2 are needed"
    }
    lassign [lrange $points end-1 end] before last
    set move [expr {[dict get $last offset] - [dict get $before offset]}]
    set period [dict get $last period]

    set reason ""
    foreach count $counts {
        if {$count != $N} {
            set reason "$count crossings between injections, not $N"
            break
        }
    }
    if {$reason eq "" && abs($move) > $period / 4} {
        set reason [format "offset moved %.1f ps in one period" [expr {$move * 1e12}]]
    }
    dict create held [expr {$reason eq ""}] reason $reason counts $counts move $move offset [dict get $last offset]
}

# Detune of the free-running ring at a FINE code, in percent of the target.
# free maps codes to measured frequencies (Hz).
proc hp::lockrange::detune {free code target} {
    set where hp::lockrange::detune
    hp::measure::Integer $where code $code 0
    hp::measure::Positive $where target $target
    if {[catch {dict size $free}]} { error "$where: free is not a dict of codes and frequencies" }
    if {![dict exists $free $code]} { error "$where: no free-running frequency was measured at FINE $code" }
    set frequency [hp::measure::Positive $where "frequency at FINE $code" [dict get $free $code]]
    expr {100.0 * ($frequency - $target) / $target}
}

# Last held and first slipped offsets of one side, from its {offset held}
# steps in order; the first slip is "" when every step held.
proc hp::lockrange::bracket {steps} {
    set where hp::lockrange::bracket
    if {[catch {llength $steps} count] || $count == 0} { error "$where: no steps" }
    set held ""
    set slip ""
    foreach step $steps {
        if {[catch {llength $step} fields] || $fields != 2} { error "$where: step '$step' is not {offset held}" }
        lassign $step offset verdict
        hp::measure::Integer $where offset $offset -511
        if {$verdict ni {0 1}} { error "$where: step at offset $offset has verdict '$verdict', not 0 or 1" }
        if {$slip ne ""} { error "$where: a step follows the first slip at offset $slip" }
        if {$verdict} { set held $offset } else { set slip $offset }
    }
    if {$held eq ""} { error "$where: the ring did not hold at the first step" }
    list $held $slip
}

# ---------------------------------------------------------------------------
# one side
# ---------------------------------------------------------------------------

# PH0 crossings and whole injection centres of a waveform file after `from`.
proc hp::lockrange::Edges {file vdd N from} {
    set t_ref [expr {1.0 / $hp::loop::f_ref}]
    set level [expr {$vdd / 2.0}]
    set wave  [hp::wave::read $file]
    set times [hp::wave::vector $wave time]
    set cross [hp::measure::debounce [hp::measure::crossings $times [hp::wave::vector $wave v(ph0)] $level rise] \
        [expr {0.5 * $t_ref / $N}]]
    set inj [hp::wave::vector $wave v(xana.inj)]
    set centres [lmap c [hp::null::centres [hp::measure::crossings $times $inj $level rise] \
                             [hp::measure::crossings $times $inj $level fall]] {
        if {$c < $from} continue
        set c
    }]
    list $cross $centres
}

# The injected ring aimed and captured as the null runs do, with SEG kept
# high, then FINE stepped by stride codes in direction sign (+1 or -1), each
# step held for `periods` reference periods, until the ring slips or limit
# steps have held. INJ_EN then falls and the ring runs free at the codes of
# the bracket and the preset. Returns the steps and the free frequencies.
proc hp::lockrange::side {rig preset free sign name} {
    variable stride
    variable periods
    variable limit
    set vdd    [dict get $rig vdd]
    set dir    [dict get $rig dir]
    set N      [hp::null::ratio $preset]
    set t_ref  [expr {1.0 / $hp::loop::f_ref}]
    set target [expr {$N * $hp::loop::f_ref}]
    set base   [dict get $preset fine]
    set step   [expr {1.0 / (50 * [dict get $preset frequency])}]
    set horizon [expr {($hp::null::capture + ($limit + 1) * $periods + 80) * $t_ref}]

    # aimed capture
    set file [file join $dir $name.dat]
    set deck [hp::null::deck $rig $preset $base [dict create inj_en 0] $name]
    set session [hp::spice::session $deck]
    foreach command {"set num_threads=1" "set wr_singlescale" "set wr_vecnames"} {
        hp::spice::send session $command
    }
    set slip [expr {32.0 * ([lindex $free 3] - [lindex $free 1]) / ([lindex $free 2] - [lindex $free 0])}]
    set enable [hp::null::Aim session $rig $file $base $step $horizon $slip $hp::null::release]
    set start [expr {$enable + $hp::null::capture * $t_ref}]
    hp::spice::send session "delete all"
    hp::spice::send session "stop when time > [format %.6g $start]"
    hp::spice::run_to session resume $start

    # FINE steps; each verdict also covers the last injection of the step before
    set vectors [hp::null::Vectors {}]
    set fine $base
    set steps {}
    for {set k 0} {$k <= $limit} {incr k} {
        set code [expr {$base + $sign * $k * $stride}]
        if {$code < 0 || $code > 511} break
        lassign [hp::null::Step_to session $rig $fine $code $start 0 [expr {$periods - 1}]] from to end
        set fine $code
        hp::spice::send session "wrdata $file [join $vectors]"
        lassign [Edges $file $vdd $N [expr {$from - $t_ref}]] cross centres
        set verdict [judge $cross $centres $N]
        if {$k == 0} {
            set found [hp::null::analyse $file $vdd $N $from hold rise $to]
            if {[dict get $found pol] <= 0.5} {
                hp::spice::finish session
                error "lock range: the preset FINE $base holds the unwanted crossing (POL share [dict get $found pol]) ($file)"
            }
        }
        puts [format "%s FINE %3d (%+4d): %s, offset %.1f ps, last move %.1f ps" $name $code [expr {$code - $base}] \
            [expr {[dict get $verdict held] ? "held" : "slipped, [dict get $verdict reason]"}] \
            [expr {[dict get $verdict offset] * 1e12}] [expr {[dict get $verdict move] * 1e12}]]
        lappend steps [list [expr {$code - $base}] [dict get $verdict held]]
        set start $end
        if {![dict get $verdict held]} break
    }
    lassign [bracket $steps] held slipped

    # free-running frequencies at the bracket and the preset
    hp::spice::send session "alter vinjen = 0"
    set handle [dict create session $session file [file join $dir ${name}_free.dat] band [dict get $preset band] \
        fine $fine vdd $vdd step $step time $start started 1 release 0 vectors {v(ph0)}]
    set codes [list $fine]
    foreach offset [list $held 0] {
        if {$base + $offset ni $codes} { lappend codes [expr {$base + $offset}] }
    }
    set frequencies [dict create]
    foreach code $codes {
        dict set frequencies $code [hp::preset::Measure handle [dict get $preset band] $code $hp::preset::fine_settle \
            $hp::preset::fine_count [expr {0.9 * $target}]]
        puts [format "%s free-running at FINE %d: %.3f MHz" $name $code [expr {[dict get $frequencies $code] / 1e6}]]
    }
    set session [dict get $handle session]
    hp::spice::finish session
    dict create steps $steps held $held slipped $slipped free $frequencies
}

# ---------------------------------------------------------------------------
# bench
# ---------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set here [file dirname [file normalize [info script]]]
    foreach library {spice wave measure ring preset start figures loop null} { source [file join $here lib $library.tcl] }

    lassign [hp::ring::bench $argv] options corner dir rig
    set vdd [dict get $corner vdd]

    # preset codes, FINE set again on the analog top
    set target  [expr {$hp::loop::ratio * $hp::loop::f_ref}]
    set preset  [hp::preset::search $rig $target]
    set trimmed [hp::null::trim $rig $preset [dict create name lock]]
    puts [format "preset band %d, FINE %d on the ring rig, FINE %d on the analog top" \
        [dict get $preset band] [dict get $preset fine] [dict get $trimmed fine]]
    dict set preset fine [dict get $trimmed fine]
    set base [dict get $preset fine]

    # up, then down in a fresh session
    foreach side {up down} sign {1 -1} {
        set found [hp::lockrange::side $rig $preset [dict get $trimmed free] $sign lock_$side]
        set free  [dict get $found free]
        set held  [dict get $found held]
        set held_pct [hp::lockrange::detune $free [expr {$base + $held}] $target]
        set line [format "%s: last held FINE %d (%+d), %+.3f %%" $side [expr {$base + $held}] $held $held_pct]
        if {[dict get $found slipped] eq ""} {
            append line [format ", no slip within %d steps of %d codes (cap)" \
                [expr {[llength [dict get $found steps]] - 1}] $hp::lockrange::stride]
            set capped 1
        } else {
            set slipped [dict get $found slipped]
            set slip_pct [hp::lockrange::detune $free [expr {$base + $slipped}] $target]
            append line [format ", first slip FINE %d (%+d), %+.3f %%" [expr {$base + $slipped}] $slipped $slip_pct]
            set capped 0
        }
        append line [format ", preset free-running %+.3f %%" [hp::lockrange::detune $free $base $target]]
        puts $line
        set result($side) [list [expr {abs($held_pct)}] [expr {$capped ? "" : abs($slip_pct)}] $capped]
    }

    foreach side {up down} {
        lassign $result($side) held_pct slip_pct capped
        hp::spice::figure lock_${side}_pct $held_pct %.3f
        if {!$capped} { hp::spice::figure lock_${side}_slip_pct $slip_pct %.3f }
        hp::spice::figure lock_${side}_capped $capped %d
    }
}
