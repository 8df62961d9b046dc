# ---------------------------------------------------------------------------
# measure.tcl  figures from edge times and band tables
# ---------------------------------------------------------------------------

namespace eval hp::measure {
    variable largest 1.7976931348623157e308
    variable pi      3.14159265358979323846
}

# ---------------------------------------------------------------------------
# input checks
# ---------------------------------------------------------------------------

proc hp::measure::Number {where name value} {
    variable largest
    if {![string is double -strict $value] || [catch {expr {abs($value) <= $largest}} finite] || !$finite} {
        error "$where: $name '$value' is not a finite number"
    }
    return $value
}

proc hp::measure::Positive {where name value} {
    Number $where $name $value
    if {$value <= 0} { error "$where: $name must be positive, not $value" }
    return $value
}

proc hp::measure::Integer {where name value minimum} {
    if {![regexp {^(0|-?[1-9][0-9]*)$} $value]} { error "$where: $name '$value' is not a decimal integer" }
    if {$value < $minimum} { error "$where: $name must be at least $minimum, not $value" }
    return $value
}

# A list of finite numbers with at least `minimum` entries. The sum is the
# fast test, and the loop only runs to name the bad element.
proc hp::measure::Numbers {where name values minimum} {
    variable largest
    if {[catch {llength $values} count]} { error "$where: $name is not a Tcl list" }
    if {$count < $minimum} { error "$where: $name has $count value(s), at least $minimum are needed" }
    if {$count == 0} { return $values }
    if {![catch {::tcl::mathop::+ 0 {*}$values} sum] && $sum == $sum && abs($sum) <= $largest} {
        return $values
    }
    set index 0
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value) <= $largest}} finite] || !$finite} {
            error "$where: $name element $index '$value' is not a finite number"
        }
        incr index
    }
    return $values
}

# Crossings of a ring of N periods a reference period and marks among
# them (injection times): both finite, increasing and long enough.
proc hp::measure::Ring_marks {where N cross name marks least} {
    Integer $where N $N 4
    Numbers $where cross $cross [expr {2 * $N}]
    Numbers $where $name $marks $least
    Increasing $where cross $cross
    Increasing $where $name $marks
}

proc hp::measure::Increasing {where name values} {
    set index 0
    set previous ""
    foreach value $values {
        if {$index > 0 && $value <= $previous} {
            error "$where: $name element $index ($value) does not increase on element [expr {$index - 1}] ($previous)"
        }
        set previous $value
        incr index
    }
    return $values
}

# Least-squares line through values against their index, as {intercept slope}.
proc hp::measure::Line {values} {
    set count [llength $values]
    set mean_index [expr {($count - 1) / 2.0}]
    set mean_value [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set numerator 0.0
    set denominator 0.0
    set index 0
    foreach value $values {
        set offset [expr {$index - $mean_index}]
        set numerator [expr {$numerator + $offset * ($value - $mean_value)}]
        set denominator [expr {$denominator + $offset * $offset}]
        incr index
    }
    set slope [expr {$numerator / $denominator}]
    return [list [expr {$mean_value - $slope * $mean_index}] $slope]
}

# ---------------------------------------------------------------------------
# waveforms
# ---------------------------------------------------------------------------

# Linearly interpolated times at which values pass level. Samples exactly at
# the level belong to neither side, so a touch without a pass is no crossing.
proc hp::measure::crossings {times values level edge} {
    set where hp::measure::crossings
    if {$edge ni {rise fall both}} { error "$where: edge must be rise, fall or both, not '$edge'" }
    Number $where level $level
    Numbers $where times $times 2
    Numbers $where values $values 2
    if {[llength $times] != [llength $values]} {
        error "$where: [llength $times] times but [llength $values] values"
    }
    Increasing $where times $times

    set found {}
    set side 0
    set last 0
    set index 0
    foreach value $values {
        if {$value > $level} {
            set now 1
        } elseif {$value < $level} {
            set now -1
        } else {
            incr index
            continue
        }
        if {$side != 0 && $now != $side
                && ($edge eq "both" || ($edge eq "rise") == ($now > 0))} {
            set t0 [lindex $times $last]
            set v0 [lindex $values $last]
            set t1 [lindex $times $last+1]
            set v1 [lindex $values $last+1]
            lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
        }
        set side $now
        set last $index
        incr index
    }
    return $found
}

# Elementwise a - b, for a differential pair.
# Keeps the first edge of every burst: an edge closer than gap to the last
# one kept is dropped. The injection switch shorts a0 to b0, so their
# difference can cross zero more than once under the pulse.
proc hp::measure::debounce {edges gap} {
    set where hp::measure::debounce
    Positive $where gap $gap
    Numbers $where edges $edges 1
    Increasing $where edges $edges
    set kept {}
    foreach edge $edges {
        if {![llength $kept] || $edge - [lindex $kept end] >= $gap} { lappend kept $edge }
    }
    return $kept
}

proc hp::measure::difference {a b} {
    set where hp::measure::difference
    Numbers $where a $a 1
    Numbers $where b $b 1
    if {[llength $a] != [llength $b]} { error "$where: a has [llength $a] values but b has [llength $b]" }
    return [lmap x $a y $b { expr {$x - $y} }]
}

# Mean frequency in Hz of rising-edge times after the first `skip` edges.
proc hp::measure::frequency {edges {skip 0}} {
    set where hp::measure::frequency
    Integer $where skip $skip 0
    Numbers $where edges $edges 0
    Increasing $where edges $edges
    set kept [lrange $edges $skip end]
    if {[llength $kept] < 3} {
        error "$where: [llength $kept] edge(s) left after skipping $skip of [llength $edges], at least 3 are needed"
    }
    return [expr {([llength $kept] - 1) / double([lindex $kept end] - [lindex $kept 0])}]
}

# ---------------------------------------------------------------------------
# band overlap
# ---------------------------------------------------------------------------

# Worst overlap, in steps, of adjacent bands where either reaches into
# fmin to fmax. bands holds {k f_lo f_hi} for k = 0 .. K, band k+1 slower.
# Bands may be any run of adjacent indices, as long as neither end of the run
# reaches into the range while a band beyond it exists (up to last).
proc hp::measure::overlap {bands fmin fmax {last ""}} {
    set where hp::measure::overlap
    Positive $where fmin $fmin
    Positive $where fmax $fmax
    if {$fmin >= $fmax} { error "$where: fmin $fmin is not below fmax $fmax" }
    if {[catch {llength $bands} count]} { error "$where: bands is not a Tcl list" }
    if {$count < 2} { error "$where: $count band(s) given, at least 2 are needed" }

    set table [dict create]
    foreach entry $bands {
        if {[catch {llength $entry} fields] || $fields != 3} {
            error "$where: band entry '$entry' is not {k f_lo f_hi}"
        }
        lassign $entry k low high
        Integer $where "band index" $k 0
        Positive $where "band $k f_lo" $low
        Positive $where "band $k f_hi" $high
        if {[dict exists $table $k]} { error "$where: band $k is given twice" }
        if {$low > $high} { error "$where: band $k has f_lo $low above f_hi $high" }
        dict set table $k [list $low $high [expr {($low + $high) / 2.0}]]
    }
    set first [tcl::mathfunc::min {*}[dict keys $table]]
    set final [expr {$first + $count - 1}]
    for {set k $first} {$k <= $final} {incr k} {
        if {![dict exists $table $k]} { error "$where: band $k is missing (bands must run $first to $final)" }
    }
    if {$last eq ""} { set last $final }
    Integer $where "last band" $last $final
    foreach {k beyond} [list $first [expr {$first - 1}] $final [expr {$final + 1}]] {
        lassign [dict get $table $k] low high
        if {$beyond >= 0 && $beyond <= $last && $high >= $fmin && $low <= $fmax} {
            error "$where: band $k reaches into $fmin to $fmax Hz but band $beyond was not given"
        }
    }

    set worst ""
    for {set k $first} {$k < $final} {incr k} {
        lassign [dict get $table $k] low high mid
        lassign [dict get $table [expr {$k + 1}]] next_low next_high next_mid
        # A band faster than the one before makes the step negative, so the
        # pair reads as a negative overlap and fails, as a gap does.
        if {$next_mid == $mid} {
            error "$where: band [expr {$k + 1}] runs at the same mid frequency $mid Hz as band $k"
        }
        set reaches [expr {($high >= $fmin && $low <= $fmax) || ($next_high >= $fmin && $next_low <= $fmax)}]
        if {!$reaches} continue
        set value [expr {($next_high - $low) / ($mid - $next_mid)}]
        if {$worst eq "" || $value < $worst} { set worst $value }
    }
    if {$worst eq ""} { error "$where: no adjacent pair of bands reaches into $fmin to $fmax Hz" }
    return $worst
}

# ---------------------------------------------------------------------------
# loop figures
# ---------------------------------------------------------------------------

# Static phase error and correction over the last 16 usable injections. An
# injection is usable when its nearest crossing m has N - 1 crossings before
# it and one after. Times in seconds, results in ps.
# Index of the crossing nearest a time, in a sorted list.
proc hp::measure::Nearest {cross time} {
    set last [expr {[llength $cross] - 1}]
    set below [lsearch -sorted -real -bisect $cross $time]
    if {$below < 0} { return 0 }
    if {$below == $last} { return $last }
    expr {($time - [lindex $cross $below] <= [lindex $cross $below+1] - $time) ? $below : $below + 1}
}

proc hp::measure::spe {cross inj N} {
    set where hp::measure::spe
    set wanted 16
    Integer $where N $N 3
    Numbers $where cross $cross [expr {$N + 1}]
    Numbers $where inj $inj $wanted
    Increasing $where cross $cross
    Increasing $where inj $inj

    # nearest crossing of each injection
    set last [expr {[llength $cross] - 1}]
    set usable {}
    foreach centre $inj {
        set m [Nearest $cross $centre]
        if {$m >= $N - 1 && $m < $last} { lappend usable [list $centre $m] }
    }
    if {[llength $usable] < $wanted} {
        error "$where: [llength $usable] injection(s) have $N crossings up to their nearest and one after, $wanted are needed"
    }

    # extrapolate the undisturbed edges to m
    set error_sum 0.0
    set correction_sum 0.0
    foreach entry [lrange $usable end-[expr {$wanted - 1}] end] {
        lassign $entry centre m
        lassign [Line [lrange $cross [expr {$m - $N + 1}] [expr {$m - 1}]]] intercept period
        set predicted [expr {$intercept + $period * ($N - 1)}]
        set error_sum [expr {$error_sum + $predicted - $centre}]
        set correction_sum [expr {$correction_sum + [lindex $cross $m+1] - ($predicted + $period)}]
    }
    return [dict create spe_ps        [expr {$error_sum / $wanted * 1e12}] \
                        correction_ps [expr {$correction_sum / $wanted * 1e12}] \
                        count         $wanted]
}

# Reference spur from phase-0 edge times over the last `periods` reference
# periods, and the largest of the harmonics h fREF for h = 1 .. N/2.
proc hp::measure::spur {cross N {periods 32}} {
    variable pi
    set where hp::measure::spur
    Integer $where N $N 2
    Integer $where periods $periods 8
    set total [expr {$periods * $N}]
    Numbers $where cross $cross 0
    if {[llength $cross] < $total} {
        error "$where: [llength $cross] crossing(s), $periods periods at N = $N need $total"
    }
    Increasing $where cross $cross
    set used [lrange $cross end-[expr {$total - 1}] end]

    # timing error as phase, summed by position in the reference period
    lassign [Line $used] intercept period
    set sums [lrepeat $N 0.0]
    set index 0
    foreach time $used {
        set phase [expr {2 * $pi * ($time - $intercept - $period * $index) / $period}]
        set slot [expr {$index % $N}]
        lset sums $slot [expr {[lindex $sums $slot] + $phase}]
        incr index
    }

    # component at each harmonic
    set levels {}
    set worst ""
    for {set h 1} {2 * $h <= $N} {incr h} {
        set real 0.0
        set imaginary 0.0
        for {set r 0} {$r < $N} {incr r} {
            set angle [expr {2 * $pi * $h * $r / $N}]
            set real [expr {$real + [lindex $sums $r] * cos($angle)}]
            set imaginary [expr {$imaginary - [lindex $sums $r] * sin($angle)}]
        }
        # At h = N/2 the component is real and its whole amplitude is in one
        # bin, so the single-sided factor 2 would read 6 dB high.
        set scale [expr {2 * $h == $N ? 1.0 : 2.0}]
        set amplitude [expr {$scale / $total * hypot($real, $imaginary)}]
        if {$amplitude <= 0} { error "$where: no phase modulation at all at $h x fREF, the edges are exact" }
        set level [expr {20 * log10($amplitude / 2)}]
        lappend levels $level
        if {$worst eq "" || $level > $worst} {
            set worst $level
            set harmonic $h
        }
    }
    return [dict create spur_dbc     [lindex $levels 0] \
                        spur_max_dbc $worst \
                        harmonic     $harmonic \
                        spurs_dbc    $levels]
}

# Tracking dither: the ring's phase in cycles at successive reference
# edges, fREF apart, taken as PH0's offset from its nearest rising edge at
# ring frequency f, less its mean, rms over the DFT bins from low to high
# (both sides of the spectrum). Returns dither_ps and the samples used.
proc hp::measure::dither {phases f_ref f {low 10e3} {high 25e6}} {
    variable pi
    set where hp::measure::dither
    Positive $where f_ref $f_ref
    Positive $where f $f
    Numbers $where phases $phases 16
    if {!($low >= 0) || !($high > $low)} { error "$where: band $low to $high Hz is empty" }
    set count [llength $phases]

    # offsets about the circular mean, in seconds
    set x 0.0
    set y 0.0
    foreach phase $phases {
        set x [expr {$x + cos(2 * $pi * $phase)}]
        set y [expr {$y + sin(2 * $pi * $phase)}]
    }
    if {hypot($x, $y) < 1e-6 * $count} { error "$where: the phases spread over the whole cycle, no lock to read" }
    set centre [expr {atan2($y, $x) / (2 * $pi)}]
    set offsets [lmap phase $phases {
        set d [expr {$phase - $centre}]
        expr {($d - round($d)) / $f}
    }]
    set mean [expr {[tcl::mathop::+ {*}$offsets] / $count}]
    set offsets [lmap o $offsets { expr {$o - $mean} }]

    set power 0.0
    set bins 0
    for {set k 1} {$k < $count} {incr k} {
        set frequency [expr {min($k, $count - $k) * $f_ref / $count}]
        if {$frequency < $low || $frequency > $high} continue
        set real 0.0
        set imaginary 0.0
        set n 0
        foreach o $offsets {
            set angle [expr {2 * $pi * $k * $n / $count}]
            set real [expr {$real + $o * cos($angle)}]
            set imaginary [expr {$imaginary - $o * sin($angle)}]
            incr n
        }
        set power [expr {$power + $real * $real + $imaginary * $imaginary}]
        incr bins
    }
    if {!$bins} { error "$where: no DFT bin of $count samples lies within $low to $high Hz" }
    dict create dither_ps [expr {sqrt($power) / $count * 1e12}] samples $count bins $bins
}

# Mean adjacent spacing error of PH0 .. PH7 against T/8, in ps, and the
# worst with its sign. phases holds eight rising-edge lists, times in seconds.
proc hp::measure::spacing {phases T} {
    set where hp::measure::spacing
    Positive $where T $T
    if {[catch {llength $phases} count] || $count != 8} {
        error "$where: phases must be eight lists of edge times (PH0 .. PH7)"
    }
    set k 0
    foreach edges $phases {
        Numbers $where PH$k $edges 2
        Increasing $where PH$k $edges
        incr k
    }

    set errors {}
    set worst ""
    for {set k 0} {$k < 8} {incr k} {
        set next [expr {($k + 1) % 8}]
        set later [lindex $phases $next]
        set sum 0.0
        set pairs 0
        foreach edge [lindex $phases $k] {
            set after [expr {[lsearch -sorted -real -bisect $later $edge] + 1}]
            if {$after >= [llength $later]} continue
            set sum [expr {$sum + [lindex $later $after] - $edge}]
            incr pairs
        }
        if {$pairs == 0} { error "$where: no PH$next edge follows any PH$k edge" }
        set mean [expr {$sum / $pairs}]
        if {$mean > $T / 4} {
            error "$where: PH$k to PH$next mean spacing [format %.2f [expr {$mean * 1e12}]] ps is outside 0 to T/4, the phases are out of order"
        }
        set value [expr {($mean - $T / 8) * 1e12}]
        lappend errors $value
        if {$worst eq "" || abs($value) > abs($worst)} {
            set worst $value
            set worst_k $k
        }
    }
    return [dict create worst_ps $worst worst_k $worst_k errors_ps $errors]
}

# ---------------------------------------------------------------------------
# lock
# ---------------------------------------------------------------------------

# Rules of lock that the last 32 samples break, empty when locked.
# Lock as the loop bench judges it, over the reference periods up to the last:
# flag (last 64), early (last 32), fine and pol (last 128), and spe of the
# last two 16-period windows, earlier first. Returns the rules that failed.
proc hp::measure::lock_failures {flag early fine pol spe_windows T_ps} {
    set where hp::measure::locked
    foreach {name samples} {flag 64 early 32 fine 128 pol 128} {
        set values [set $name]
        if {[catch {llength $values} count] || $count != $samples} {
            error "$where: $name must hold exactly $samples samples"
        }
        set pattern [expr {$name eq "fine" ? {^(0|[1-9][0-9]*)$} : {^[01]$}}]
        set kind [expr {$name eq "fine" ? "a code" : "0 or 1"}]
        set index 0
        foreach value $values {
            if {![regexp $pattern $value]} { error "$where: $name sample $index '$value' is not $kind" }
            incr index
        }
    }
    Numbers $where spe_windows $spe_windows 2
    if {[llength $spe_windows] != 2} { error "$where: spe_windows must hold exactly 2 values" }
    Positive $where T_ps $T_ps
    lassign $spe_windows earlier later

    set failures {}
    if {[lsearch -exact $flag 0] >= 0} { lappend failures flag_low }
    if {[lsearch -exact $early 0] < 0 || [lsearch -exact $early 1] < 0} { lappend failures early_one_sign }
    set sorted [lsort -integer $fine]
    if {[lindex $sorted end] - [lindex $sorted 0] > 1} { lappend failures fine_moved }
    if {[lsearch -exact $pol 0] >= 0} { lappend failures pol_wrong }
    if {abs($later - $earlier) > 5.0} { lappend failures spe_unsettled }
    if {abs($later) >= $T_ps / 16.0} { lappend failures spe_large }
    return $failures
}

proc hp::measure::locked {flag early fine pol spe_windows T_ps} {
    expr {[llength [lock_failures $flag $early $fine $pol $spe_windows $T_ps]] == 0}
}
