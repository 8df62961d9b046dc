# ---------------------------------------------------------------------------
# spurwindow.test.tcl  held spur by blocks on known edges
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench spurwindow.tcl]

namespace eval hp::test::spurwindow {
    variable pi  3.14159265358979323846
    namespace export edges wave_file
    variable dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hp_spurwindow_test_[pid]]
    file mkdir $dir
}

# ---------------------------------------------------------------------------
# signal generators
# ---------------------------------------------------------------------------

# Phase-0 edges of N a period of T, phase modulated at fREF with one
# amplitude (rad) for each block of eight reference periods, after one
# unmodulated period that the spur must leave out.
proc hp::test::spurwindow::edges {N T amplitudes} {
    variable pi
    set edges {}
    for {set i 0} {$i < $N} {incr i} { lappend edges [expr {$i * $T}] }
    set i $N
    foreach amplitude $amplitudes {
        for {set k 0} {$k < 8 * $N} {incr k} {
            set phase [expr {$amplitude * sin(2 * $pi * $i / $N + 0.3)}]
            lappend edges [expr {$i * $T + $phase / (2 * $pi) * $T}]
            incr i
        }
    }
    return $edges
}

# PH0 as 2 ps ramps between 0 and 1.8 V, rising at each edge and falling
# half a period later; a rise listed in bounces gets a second rise 1 ps on.
proc hp::test::spurwindow::wave_file {name edges T {bounces {}}} {
    variable dir
    set path [file join $dir $name]
    set out [open $path w]
    puts $out "time v(ph0)"
    puts $out [format "%.9e 0.0" [expr {[lindex $edges 0] - $T / 4}]]
    foreach edge $edges {
        puts $out [format "%.9e 0.0\n%.9e 1.8" [expr {$edge - 1e-12}] [expr {$edge + 1e-12}]]
        if {[lsearch -exact $bounces $edge] >= 0} {
            puts $out [format "%.9e 0.0\n%.9e 0.0\n%.9e 1.8" [expr {$edge + 2e-12}] [expr {$edge + 3e-12}] [expr {$edge + 5e-12}]]
        }
        puts $out [format "%.9e 1.8\n%.9e 0.0" [expr {$edge + $T / 2 - 1e-12}] [expr {$edge + $T / 2 + 1e-12}]]
    }
    close $out
    return $path
}

namespace import hp::test::spurwindow::*

# ---------------------------------------------------------------------------
# spur by blocks
# ---------------------------------------------------------------------------

# Amplitudes double block by block, so the order of the blocks shows, and
# the whole span reads their mean (0.015 rad).
set rising [edges 16 1.25e-9 {0.004 0.008 0.016 0.032}]
set spurs  [hp::spurwindow::spurs $rising 16 32 8]

expect_equal spurwindow.block_count { llength [dict get $spurs blocks] } 4
expect_near  spurwindow.block_1     { lindex [dict get $spurs blocks] 0 } [expr {20 * log10(0.002)}] 0.1
expect_near  spurwindow.block_2     { lindex [dict get $spurs blocks] 1 } [expr {20 * log10(0.004)}] 0.1
expect_near  spurwindow.block_3     { lindex [dict get $spurs blocks] 2 } [expr {20 * log10(0.008)}] 0.1
expect_near  spurwindow.block_4     { lindex [dict get $spurs blocks] 3 } [expr {20 * log10(0.016)}] 0.1
expect_near  spurwindow.last        { dict get $spurs last } [expr {20 * log10(0.016)}] 0.1
expect_near  spurwindow.all         { dict get $spurs all } [expr {20 * log10(0.0075)}] 0.1
expect_near  spurwindow.sixteen     { dict get [hp::spurwindow::spurs $rising 16 16 8] all } [expr {20 * log10(0.012)}] 0.1

expect_error spurwindow.split       { hp::spurwindow::spurs $rising 16 32 12 } "*32 periods do not split into blocks of 12*"
expect_error spurwindow.few_periods { hp::spurwindow::spurs $rising 16 4 4 } "*periods must be at least 8*"
expect_error spurwindow.short       { hp::spurwindow::spurs [lrange $rising end-510 end] 16 32 8 } "*511 crossing(s), 32 periods at N = 16 need 512*"
expect_error spurwindow.garbled     { hp::spurwindow::spurs [lreplace $rising 100 100 x] 16 32 8 } "*cross element 100 'x' is not a finite number*"
expect_error spurwindow.text_count  { hp::spurwindow::spurs $rising 16 thirty-two 8 } "*periods 'thirty-two' is not a decimal integer*"

# ---------------------------------------------------------------------------
# crossings of the held window
# ---------------------------------------------------------------------------

# N = 16 at 50 MHz: the window runs 8 periods from 1 us, and its crossings
# reach one period past its end, 144 in all. The edges start one period
# early, and the one bounce inside the window must not count.
set T      1.25e-9
set ring   [lmap t [edges 16 $T {0.01 0.01}] { expr {$t + 1e-6 - 20e-9 + 0.1e-9} }]
set window [wave_file window.txt $ring $T [list [lindex $ring 50]]]
set found  [hp::spurwindow::crossings $window 1.8 16 1e-6 [expr {1e-6 + 8 * 20e-9}]]

expect_equal spurwindow.cross_count { llength $found } 144
expect_near  spurwindow.cross_first { lindex $found 0 } [lindex $ring 16] 2e-15
expect_near  spurwindow.cross_last  { lindex $found end } [lindex $ring 159] 2e-15

set missing [file join $hp::test::spurwindow::dir missing.txt]
set out [open $missing w]
puts $out "time v(ph1)\n0 0\n1e-9 1.8"
close $out
expect_error spurwindow.no_ph0      { hp::spurwindow::crossings $missing 1.8 16 0 1e-9 } "*no vector 'v(ph0)'*"
expect_error spurwindow.no_file     { hp::spurwindow::crossings [file join $hp::test::spurwindow::dir none.txt] 1.8 16 0 1e-9 } "*no such file*"

# ---------------------------------------------------------------------------
# held window length of the null run
# ---------------------------------------------------------------------------

# The setting is checked before any simulation starts.
set rig    [dict create vdd 1.8 dir $hp::test::spurwindow::dir]
set preset [dict create frequency 800e6 band 5 fine 300]
expect_error spurwindow.held_short  { hp::null::stepped $rig $preset {-4 4} {held_count 7} } "*held_count must be at least 8, not 7*"
expect_error spurwindow.held_text   { hp::null::stepped $rig $preset {-4 4} {held_count eight} } "*held_count 'eight' is not a decimal integer*"

file delete -force $hp::test::spurwindow::dir
