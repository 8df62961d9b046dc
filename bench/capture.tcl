#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# capture.tcl  hp_ctrl captures on the transistors from two start phases
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring preset start figures loop null track} {
    source [file join $here lib $library.tcl]
}

lassign [hp::ring::bench $argv] options corner dir rig
set N [dict get $options ratio]
set hp::loop::ratio $N

# ---------------------------------------------------------------------------
# preset codes on the analog top
# ---------------------------------------------------------------------------

set preset  [hp::preset::search $rig [expr {$N * $hp::loop::f_ref}]]
set trimmed [hp::null::trim $rig $preset [dict create name capture]]
dict set preset fine [dict get $trimmed fine]
lassign [dict get $trimmed free] fine_a f_a fine_b f_b
puts [format "preset: band %d FINE %d on the analog top (FINE %d runs at %.2f MHz, FINE %d at %.2f MHz)" \
    [dict get $preset band] [dict get $preset fine] $fine_a [expr {$f_a / 1e6}] $fine_b [expr {$f_b / 1e6}]]

# ---------------------------------------------------------------------------
# two captures half a ring period apart
# ---------------------------------------------------------------------------

# No null run is made here, so phase errors are read against the pulse
# centre and printed as such.
set half [expr {0.5 / ($N * $hp::loop::f_ref)}]
set wanted 0
foreach name {capture_a capture_b} shift [list 0.0 $half] {
    set release [expr {[hp::track::release $N] + $shift}]
    set begun [clock milliseconds]
    set found [hp::track::run $rig $preset $N 0.0 [file join $dir $name.dat] [dict create release $release tracked 32 start capture]]
    set ok [expr {[dict get $found pol_wrong] == 0 && [dict get $found count_wrong] == 0}]
    incr wanted $ok
    puts [format "%s: START release %.4f ns; first injection at %.0f ns, tracking %d later, %d tracked;\
        POL wrong %d, counts off %d, EARLY high %.2f, FINE span %d, FINE %d at the end,\
        PH0 minus pulse centre %.1f ps, %.1f s wall; %s" $name [expr {$release * 1e9}] \
        [dict get $found injection_ns] [dict get $found track_periods] [dict get $found tracked_periods] \
        [dict get $found pol_wrong] [dict get $found count_wrong] [dict get $found early_share] \
        [dict get $found fine_span] [dict get $found fine_end] [dict get $found spe_ps] \
        [expr {([clock milliseconds] - $begun) / 1e3}] [expr {$ok ? "wanted crossing" : "NOT the wanted crossing"}]]
}
hp::spice::figure captures_wanted $wanted %d
