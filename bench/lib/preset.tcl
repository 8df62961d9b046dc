# ---------------------------------------------------------------------------
# preset.tcl  preset codes by the product's own search order
# ---------------------------------------------------------------------------

namespace eval hp::preset {
    # cycles after the first start and after each code change, and measured
    variable first        20
    variable band_settle  2
    variable band_count   8
    variable fine_settle  20
    variable fine_count   12
}

# One free-running ring on the ring rig whose codes are changed while it
# runs, as the logic changes them; returns a handle.
proc hp::preset::Begin {rig name bound band fine} {
    set dir  [dict get $rig dir]
    set deck [hp::spice::write [file join $dir $name.sp] \
        "holdphase preset search $name\n[hp::ring::circuit $rig [dict create codes [list $band $fine]]]\n.end\n"]
    set session [hp::spice::session $deck]
    foreach command {"set num_threads=1" "set wr_singlescale" "set wr_vecnames"} {
        hp::spice::send session $command
    }
    dict create session $session file [file join $dir $name.dat] band $band fine $fine vdd [dict get $rig vdd] \
        step [expr {1.0 / (50 * $bound)}] time 0.0 started 0 release $hp::ring::release vectors {v(a0) v(b0)}
}

# Crossings of the ring in a waveform: a0 - b0 on the ring rig, PH0 at the
# lane-load input on the analog top.
proc hp::preset::Edges {wave vectors vdd} {
    if {[llength $vectors] == 2} {
        set signal [hp::measure::difference [dict get $wave [lindex $vectors 0]] [dict get $wave [lindex $vectors 1]]]
        set level 0
    } else {
        set signal [dict get $wave [lindex $vectors 0]]
        set level [expr {$vdd / 2.0}]
    }
    hp::measure::crossings [dict get $wave time] $signal $level rise
}

# Sets the codes, runs on until settle and count cycles have passed at
# whatever frequency the ring now has (guess low), and returns that
# frequency. The first call adds `first` cycles of start-up.
proc hp::preset::Measure {handleName band fine settle count guess} {
    upvar 1 $handleName handle
    variable first
    set session [dict get $handle session]
    set vdd [dict get $handle vdd]
    if {[dict get $handle started]} {
        foreach old [hp::ring::codes [dict get $handle band] [dict get $handle fine] $vdd] new [hp::ring::codes $band $fine $vdd] {
            if {$old ne $new} { hp::spice::send session $new }
        }
    } elseif {$band != [dict get $handle band] || $fine != [dict get $handle fine]} {
        error "preset search: the first window must run at the deck's own codes"
    } else {
        set settle [expr {$settle + $first}]
    }
    set start [expr {max([dict get $handle time], [dict get $handle release])}]
    set needed [expr {$settle + $count + 1}]
    set until [expr {$start + $needed / $guess}]
    for {set extend 0} {1} {incr extend} {
        hp::spice::send session "delete all"
        hp::spice::send session "stop when time > [format %.6g $until]"
        if {[dict get $handle started]} {
            hp::spice::run_to session resume $until
        } else {
            hp::spice::run_to session "tran [format %.3g [expr {[dict get $handle step] / 4}]] 10u 0 [format %.3g [dict get $handle step]]" $until
            dict set handle started 1
        }
        hp::spice::send session "wrdata [dict get $handle file] [join [dict get $handle vectors]]"
        set wave [hp::wave::read [dict get $handle file]]
        set edges [lmap t [Edges $wave [dict get $handle vectors] $vdd] {
            if {$t <= max($start, [dict get $handle release])} continue
            set t
        }]
        if {[llength $edges] >= $needed} break
        if {$extend == 3} { error "preset search: [llength $edges] ring cycles at band $band FINE $fine, $needed needed (ring dead or far too slow)" }
        set until [expr {$until + $needed / $guess}]
    }
    dict set handle session $session
    dict set handle band $band
    dict set handle fine $fine
    dict set handle time [lindex [dict get $wave time] end]
    hp::measure::frequency [lrange $edges $settle [expr {$settle + $count}]]
}

# The product's own order: binary band search at mid FINE, one more band to
# keep the nearer, then secant steps on FINE. Both searches run as one
# free-running ring each, its codes changed while it runs. The range ends
# (band 0 at full FINE, band 31 at zero FINE) are the ring bench's rows.
# Returns band, fine, frequency and every measured {band fine f}.
proc hp::preset::search {rig target} {
    variable band_settle
    variable band_count
    variable fine_settle
    variable fine_count

    # band search at FINE 256, after band 0, which the logic does not
    # measure but which anchors the model's fit to these runs
    set handle [Begin $rig preset_band [expr {2.2 * $target}] 0 256]
    set measured [dict create]
    set measure {{band} {
        upvar 1 handle handle measured measured target target band_settle band_settle band_count band_count
        if {![dict exists $measured $band]} {
            dict set measured $band [hp::preset::Measure handle $band 256 $band_settle $band_count \
                [expr {($band == 0 ? 1.25 : 0.5) * $target}]]
        }
        dict get $measured $band
    }}
    apply $measure 0
    set band 0
    foreach bit {16 8 4 2 1} {
        if {[apply $measure [expr {$band | $bit}]] >= $target} { set band [expr {$band | $bit}] }
    }
    if {$band < 31 && abs([apply $measure [expr {$band + 1}]] - $target) < abs([apply $measure $band] - $target)} {
        incr band
    }
    set f_mid [apply $measure $band]
    set session [dict get $handle session]
    hp::spice::finish session

    # secant on FINE through the two codes nearest the target
    set handle [Begin $rig preset_fine [expr {1.15 * max($target, $f_mid)}] $band 256]
    set points [list [list 256 [Measure handle $band 256 $fine_settle $fine_count [expr {0.9 * $target}]]]]
    set other [expr {[lindex $points 0 1] > $target ? 0 : 511}]
    lappend points [list $other [Measure handle $band $other $fine_settle $fine_count [expr {0.8 * $target}]]]
    for {set step 0} {$step < 3} {incr step} {
        set points [lsort -real -index 2 [lmap point $points {
            list {*}[lrange $point 0 1] [expr {abs([lindex $point 1] - $target)}]
        }]]
        lassign [lindex $points 0] x0 y0
        lassign [lindex $points 1] x1 y1
        if {$y1 == $y0} break
        set fine [expr {max(0, min(511, round($x0 + ($target - $y0) * ($x1 - $x0) / ($y1 - $y0))))}]
        if {$fine in [lmap point $points {lindex $point 0}]} break
        lappend points [list $fine [Measure handle $band $fine $fine_settle $fine_count [expr {0.9 * $target}]]]
    }
    set session [dict get $handle session]
    hp::spice::finish session
    set best [lindex [lsort -real -index 2 [lmap point $points {
        list {*}[lrange $point 0 1] [expr {abs([lindex $point 1] - $target)}]
    }]] 0]
    set measured_points [dict values [dict map {code f} $measured { list $code 256 $f }]]
    foreach point $points { lappend measured_points [list $band {*}[lrange $point 0 1]] }
    return [dict create band $band fine [lindex $best 0] frequency [lindex $best 1] points $measured_points]
}
