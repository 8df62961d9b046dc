# ---------------------------------------------------------------------------
# drift.tcl  fine code that holds lock at the far temperature
# ---------------------------------------------------------------------------

namespace eval hp::drift {
    variable ends      {-40 125}
    variable reference 50e6
    variable top       511
    variable rail      8
    variable most_runs 4

    # FINE gain used only for the first step, before a slope is measured
    variable gain_guess 0.00045

    # Codes are measured at least spread apart, because one code moves a
    # 400 MHz ring by about 0.25 MHz and a short count can misread that by
    # a tenth or more (ss_hot at -40 C read FINE 389 0.03 MHz faster than
    # 390). A held code within resolve codes of a measured one is taken as
    # found; the rails and the loss-of-lock window are 8 and 240 codes.
    variable spread  16
    variable resolve 4
}

# ---------------------------------------------------------------------------
# judging
# ---------------------------------------------------------------------------

# A cold corner is judged hot, a hot corner cold, and one in between at both.
proc hp::drift::far_ends {temp} {
    variable ends
    lassign $ends cold hot
    hp::measure::Number drift temperature $temp
    if {$temp <= $cold} { return [list $hot] }
    if {$temp >= $hot}  { return [list $cold] }
    return $ends
}

proc hp::drift::Points {points} {
    variable top
    if {[catch {llength $points} count] || $count < 1} { error "drift: no {fine frequency} points" }
    set codes {}
    foreach point $points {
        if {[catch {llength $point} size] || $size != 2} { error "drift: point '$point' is not {fine frequency}" }
        lassign $point fine frequency
        hp::measure::Integer drift fine $fine 0
        if {$fine > $top} { error "drift: fine $fine is above $top" }
        hp::measure::Positive drift frequency $frequency
        if {$fine in $codes} { error "drift: fine $fine is measured twice" }
        lappend codes $fine
    }
    return $points
}

# The two points nearest the target, nearest first.
proc hp::drift::Nearest {points target} {
    lrange [lsort -real -index 2 [lmap point $points {
        lassign $point fine frequency
        list $fine $frequency [expr {abs($frequency - $target)}]
    }]] 0 1
}

# Code (not rounded, and possibly beyond a rail) at which the ring runs at
# the target, on the line through the two points nearest it.
proc hp::drift::held_code {points target} {
    Points $points
    hp::measure::Positive drift target $target
    if {[llength $points] < 2} { error "drift: a held code needs two measured codes, [llength $points] given" }
    lassign [Nearest $points $target] near far
    lassign $near x0 y0
    lassign $far  x1 y1
    set slope [expr {double($y1 - $y0) / ($x1 - $x0)}]
    if {$slope <= 0} {
        error "drift: the ring does not speed up with FINE between codes $x0 and $x1 ([expr {$y0 / 1e6}] and [expr {$y1 / 1e6}] MHz)"
    }
    expr {$x0 + ($target - $y0) / $slope}
}

# Next code of the secant, rounded and clamped to the rails. With one point
# the step comes from the guessed gain, and is at least spread codes
# towards the target.
proc hp::drift::next_code {points target} {
    variable top
    variable gain_guess
    variable spread
    Points $points
    hp::measure::Positive drift target $target
    if {[llength $points] == 1} {
        lassign [lindex $points 0] fine frequency
        set code [expr {$fine + ($target / $frequency - 1) / $gain_guess}]
        if {abs($code - $fine) < $spread} {
            set code [expr {$fine + ($target >= $frequency ? $spread : -$spread)}]
            if {$code > $top || $code < 0} { set code [expr {2 * $fine - $code}] }
        }
    } else {
        set code [held_code $points $target]
    }
    expr {max(0, min($top, round($code)))}
}

# Whether code lies within resolve codes of a measured code, so that the
# secant stops there.
proc hp::drift::resolved {points code} {
    variable resolve
    Points $points
    hp::measure::Number drift code $code
    expr {[llength [lmap point $points { if {abs([lindex $point 0] - $code) > $resolve} continue; set point }]] > 0}
}

# Whether a held code keeps its margin from both rails and stays inside the
# loss-of-lock window around the capture code.
proc hp::drift::judge {code capture window} {
    variable top
    variable rail
    hp::measure::Number drift "held code" $code
    hp::measure::Integer drift capture $capture 0
    if {$capture > $top} { error "drift: capture code $capture is above $top" }
    hp::measure::Integer drift window $window 1
    set rails  [expr {min($code, $top - $code)}]
    set offset [expr {$code - $capture}]
    set inside_rails  [expr {$rails >= $rail}]
    set inside_window [expr {abs($offset) <= $window}]
    dict create rails $rails offset $offset inside_rails $inside_rails inside_window $inside_window \
        ok [expr {$inside_rails && $inside_window}]
}

# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------

# The rig with its header copied at another temperature.
proc hp::drift::far_rig {rig temp} {
    set in [open [dict get $rig header]]
    set text [read $in]
    close $in
    set count [regexp -all -line -nocase {^\s*\.temp\s} $text]
    if {$count != 1} { error "drift: header [dict get $rig header] has $count .temp lines, 1 expected" }
    regsub -line -nocase {^\s*\.temp\s.*$} $text ".temp $temp" text
    set name [string map {- m} "header_far_$temp.spice"]
    set header [hp::spice::write [file join [dict get $rig dir] $name] $text]
    dict replace $rig header $header
}

# Secant on FINE at the far end, one free-running ring whose code changes
# as tracking would change it. It stops once the held code lies within a
# code of a measured one. Returns every {fine frequency} measured.
proc hp::drift::track {rig name band capture target} {
    variable most_runs
    if {[info commands ::hp::preset::Measure] eq ""} { error "drift: bench/lib/preset.tcl is not loaded" }
    set settle $hp::preset::fine_settle
    set count  $hp::preset::fine_count
    set handle [hp::preset::Begin $rig $name [expr {1.15 * $target}] $band $capture]
    set points [list [list $capture [hp::preset::Measure handle $band $capture $settle $count [expr {0.85 * $target}]]]]
    while {[llength $points] < $most_runs} {
        set code [next_code $points $target]
        if {[llength $points] >= 2 && [resolved $points $code]} break
        lappend points [list $code [hp::preset::Measure handle $band $code $settle $count [expr {0.85 * $target}]]]
    }
    set session [dict get $handle session]
    hp::spice::finish session
    return $points
}

# presets maps N to a preset ({band B fine F ...}); window is the logic's
# loss-of-lock window in codes either side of the capture code. Returns
# held (1 when every preset holds at every far end), runs, and one entry a
# preset and end.
proc hp::drift::held {rig temp presets window} {
    variable reference
    variable top
    hp::measure::Integer drift window $window 1
    if {[catch {dict size $presets} size] || $size == 0} { error "drift: no presets given" }
    dict for {n preset} $presets {
        hp::measure::Integer drift N $n 1
        foreach key {band fine} {
            if {[catch {dict get $preset $key} value]} { error "drift: the preset of N = $n has no $key" }
            hp::measure::Integer drift "$key of N = $n" $value 0
        }
        if {[dict get $preset band] > 31 || [dict get $preset fine] > $top} {
            error "drift: the preset of N = $n is outside the codes ($preset)"
        }
    }

    set entries {}
    set runs 0
    set held 1
    foreach end [far_ends $temp] {
        set far [far_rig $rig $end]
        dict for {n preset} $presets {
            set target  [expr {$n * $reference}]
            set band    [dict get $preset band]
            set capture [dict get $preset fine]
            set name    [string map {- m} "held_${n}_$end"]
            set points  [track $far $name $band $capture $target]
            set code    [held_code $points $target]
            set verdict [judge $code $capture $window]
            set moved   [lindex $points 0 1]
            lappend entries [dict merge [dict create n $n temp $end band $band capture $capture \
                f_capture $moved move_pct [expr {100.0 * ($moved / $target - 1)}] code $code points $points] $verdict]
            incr runs [llength $points]
            set held [expr {$held && [dict get $verdict ok]}]
        }
    }
    dict create held $held runs $runs entries $entries
}

# One line an entry, for the bench log.
proc hp::drift::lines {result} {
    lmap entry [dict get $result entries] {
        dict with entry {
            format "N %2d at %4s C: band %2d FINE %3d runs %7.2f MHz (%+.2f %%), holds at FINE %6.1f, %5.1f from a rail, %+6.1f from capture, %s" \
                $n $temp $band $capture [expr {$f_capture / 1e6}] $move_pct $code $rails $offset \
                [expr {$ok ? "held" : [expr {$inside_rails ? "outside the window" : "too near a rail"}]}]
        }
    }
}
