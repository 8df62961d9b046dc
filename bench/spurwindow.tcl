#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# spurwindow.tcl  held spur over 8 and 32 reference periods
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring preset start figures loop null held} { source [file join $here lib $library.tcl] }

namespace eval hp::spurwindow {
    variable periods 32
    variable block   8
}

# PH0 rising crossings of the held window, from its start to one reference
# period past its end, taken as the null run takes them for its own spur.
proc hp::spurwindow::crossings {file vdd N from to} {
    set t_ref [expr {1.0 / $hp::loop::f_ref}]
    set end   [expr {$to + $t_ref}]
    set wave  [hp::wave::read $file]
    set edges [hp::measure::crossings [hp::wave::vector $wave time] [hp::wave::vector $wave v(ph0)] \
                   [expr {$vdd / 2.0}] rise]
    lmap t [hp::measure::debounce $edges [expr {0.5 * $t_ref / $N}]] {
        if {$t < $from || $t > $end} continue
        set t
    }
}

# Spur at fREF over the last `periods` reference periods, over the last
# `block` of them, and over each successive block of the whole span,
# earliest first. Returns a dict of all, last and blocks, in dBc.
proc hp::spurwindow::spurs {cross N periods block} {
    set where hp::spurwindow::spurs
    hp::measure::Integer $where periods $periods 8
    hp::measure::Integer $where block $block 8
    if {$periods % $block} { error "$where: $periods periods do not split into blocks of $block" }
    set all  [dict get [hp::measure::spur $cross $N $periods] spur_dbc]
    set last [dict get [hp::measure::spur $cross $N $block] spur_dbc]
    set size [expr {$block * $N}]
    set used [lrange $cross end-[expr {$periods * $N - 1}] end]
    set blocks {}
    for {set first 0} {$first < [llength $used]} {incr first $size} {
        lappend blocks [dict get [hp::measure::spur [lrange $used $first [expr {$first + $size - 1}]] $N $block] spur_dbc]
    }
    dict create all $all last $last blocks $blocks
}

# The procedures above are also sourced by the unit tests.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign [hp::ring::bench $argv] options corner dir rig
    set vdd [dict get $corner vdd]

    # -----------------------------------------------------------------------
    # preset codes, null windows and the held window
    # -----------------------------------------------------------------------

    set target [expr {$hp::loop::ratio * $hp::loop::f_ref}]
    set preset [hp::preset::search $rig $target]
    set run    [hp::null::stepped $rig $preset {-4 4} [dict create name spur_window \
                    held_count $hp::spurwindow::periods]]
    puts [format "preset band %d, FINE %d on the analog top" [dict get $preset band] [dict get $run fine]]
    puts [hp::null::report $run]
    if {![dict exists $run held]} { error "spurwindow: EARLY keeps one sign over every null run, no detector zero to hold" }
    set held [dict get $run held]
    puts [format "null %.1f ps, zero %.1f ps, held FINE %d, offset %.1f ps, correction %.1f ps, EARLY %.2f" \
        [dict get $run null_ps] [dict get $run zero_ps] [dict get $held fine] [expr {[dict get $held offset] * 1e12}] \
        [expr {[dict get $held correction] * 1e12}] [dict get $held early]]

    # -----------------------------------------------------------------------
    # spur over the whole held window and its blocks
    # -----------------------------------------------------------------------

    lassign [dict get [lindex [dict get $run runs] end] window] from to
    set N     [dict get $run ratio]
    set cross [hp::spurwindow::crossings [dict get [lindex [dict get $run runs] end] file] $vdd $N $from $to]
    set spurs [hp::spurwindow::spurs $cross $N $hp::spurwindow::periods $hp::spurwindow::block]

    # Both readings come from the same crossings, so they must agree.
    if {abs([dict get $spurs all] - [dict get $held spur_dbc]) > 1e-6} {
        error "spurwindow: [dict get $spurs all] dBc from the file but [dict get $held spur_dbc] dBc from the null run"
    }

    set index 1
    foreach value [dict get $spurs blocks] {
        puts [format "periods %2d to %2d: spur %.2f dBc" [expr {($index - 1) * $hp::spurwindow::block + 1}] \
            [expr {$index * $hp::spurwindow::block}] $value]
        incr index
    }
    hp::spice::figure spur_32_dbc     [dict get $spurs all]
    hp::spice::figure spur_last8_dbc  [dict get $spurs last]
    hp::spice::figure spur_first8_dbc [lindex [dict get $spurs blocks] 0]
    hp::spice::figure spur_8_32_db    [expr {[dict get $spurs last] - [dict get $spurs all]}]
    hp::spice::figure held_fine       [dict get $held fine] %d
}
