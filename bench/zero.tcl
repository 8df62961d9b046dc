#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# zero.tcl  detector zero against the injection null
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring preset start figures loop null} { source [file join $here lib $library.tcl] }

set options [hp::spice::options $argv]
set dir     [dict get $options dir]
set corner  [hp::spice::current [dict get $options corner]]
set vdd     [dict get $corner vdd]
lassign [hp::spice::setup $dir [dict get $corner name]] header cells
set rig [hp::ring::rig $header $cells $dir $vdd]

# ---------------------------------------------------------------------------
# null runs
# ---------------------------------------------------------------------------

# One FINE step moves the settled offset by about 20 ps at either frequency.
# When EARLY keeps one sign over the span, the span grows on the side of the
# zero, at most twice.
proc widen {result} {
    set runs [lsort -real -index 1 [lmap run [dict get $result runs] { list [dict get $run fine] [dict get $run offset] [dict get $run early] }]]
    lassign [lindex $runs 0] low_fine low_offset low_early
    lassign [lindex $runs end] high_fine high_offset high_early
    set up [expr {$high_fine > $low_fine ? 1 : -1}]
    if {$low_early < 0.5} { return [expr {$low_fine - $up - [dict get $result fine]}] }
    return [expr {$high_fine + $up - [dict get $result fine]}]
}

foreach target {400e6 800e6} {
    set mhz [expr {round($target / 1e6)}]
    set preset [hp::preset::search $rig $target]
    set offsets {-1 0 1}
    set settings [dict create name null_$mhz]
    set result [hp::null::run $rig $preset $offsets $settings]
    for {set again 0} {$again < 2 && [dict get $result zero_ps] eq ""} {incr again} {
        lappend offsets [widen $result]
        set result [hp::null::run $rig [dict replace $preset fine [dict get $result fine]] $offsets \
            [dict replace $settings known [dict get $result known] trim 0]]
    }
    puts [format "%d MHz: band %d, FINE %d on the ring rig (%.2f MHz), %d on the analog top, N = %d, SEG %d" $mhz \
        [dict get $preset band] [dict get $preset fine] [expr {[dict get $preset frequency] / 1e6}] \
        [dict get $result fine] [dict get $result ratio] [dict get $result seg]]
    puts [hp::null::report $result]
    set zero [dict get $result zero_ps]
    puts [format "null %.1f ps, beta %.3f, zero %s" [dict get $result null_ps] [dict get $result beta] \
        [expr {$zero eq "" ? "not in the span" : [format "%.1f ps" $zero]}]]
    dict set found $mhz $result
}

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

foreach mhz {400 800} {
    set result [dict get $found $mhz]
    set zero [dict get $result zero_ps]
    if {$zero eq ""} { error "$mhz MHz: EARLY keeps one sign over every FINE offset run, no detector zero" }
    hp::spice::figure zero_minus_null_${mhz}_ps [expr {$zero - [dict get $result null_ps]}]
    hp::spice::figure beta_$mhz [dict get $result beta]
    hp::spice::figure null_${mhz}_ps [dict get $result null_ps]
}
