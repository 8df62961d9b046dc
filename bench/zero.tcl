#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# zero.tcl  detector zero against the injection null
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring preset start figures loop null held} { source [file join $here lib $library.tcl] }

lassign [hp::ring::bench $argv] options corner dir rig
set vdd [dict get $corner vdd]

# ---------------------------------------------------------------------------
# null runs
# ---------------------------------------------------------------------------

foreach target {400e6 800e6} {
    set mhz [expr {round($target / 1e6)}]
    set preset [hp::preset::search $rig $target]
    set result [hp::null::stepped $rig $preset {-4 4} [dict create name null_$mhz]]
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
