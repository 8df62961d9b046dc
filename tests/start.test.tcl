# ---------------------------------------------------------------------------
# start.test.tcl  ring start cases: decks and verdict
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench lib spice.tcl]
source [file join $hp::test::root bench lib wave.tcl]
source [file join $hp::test::root bench lib measure.tcl]
source [file join $hp::test::root bench lib ring.tcl]

namespace eval hp::test::start {
    variable dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hp_start_test_[pid]]
    variable map {a0 b1 a2 b3 b0 a1 b2 a3}
    file mkdir $dir
}

# Ring nodes as sines at f over 48 cycles, the k-th node of order k/8 of a
# period late.
proc hp::test::start::ring_file {name f order} {
    variable dir
    set pi 3.14159265358979
    set path [file join $dir $name]
    set out [open $path w]
    puts $out "time [join [lmap node {a0 a1 a2 a3 b0 b1 b2 b3} {format v(%s) $node}]]"
    for {set i 0} {$i <= 2400} {incr i} {
        set t [expr {1e-9 + $i / (50.0 * $f)}]
        set row [list [format %.6e $t]]
        foreach node {a0 a1 a2 a3 b0 b1 b2 b3} {
            set k [lsearch $order $node]
            lappend row [format %.6f [expr {0.65 + 0.65 * sin(2 * $pi * ($f * $t - $k / 8.0))}]]
        }
        puts $out [join $row]
    }
    close $out
    return $path
}

# Start decks as start_decks gives them: name, deck (unused) and file.
proc hp::test::start::cases {args} {
    set decks {}
    foreach {name file} $args { lappend decks $name $name.sp $file }
    return $decks
}

proc hp::test::start::report {} {
    variable dir
    set in [open [file join $dir start.txt]]
    set text [read $in]
    close $in
    return $text
}

set dir  $hp::test::start::dir
set map  $hp::test::start::map
set good [hp::test::start::ring_file good_800.txt 800e6 $map]
set swap [hp::test::start::ring_file swapped_800.txt 800e6 {a0 a1 a2 b3 b0 b1 b2 a3}]
set near [hp::test::start::ring_file good_804.txt 804e6 $map]
set off  [hp::test::start::ring_file good_810.txt 810e6 $map]
set half [hp::test::start::ring_file good_400.txt 400e6 $map]
set slow [hp::test::start::ring_file good_700.txt 700e6 $map]
set slow_near [hp::test::start::ring_file good_703.txt 703e6 $map]

# ---- decks ------------------------------------------------------------------------
set rig [hp::ring::rig header.spice cells.spice $dir 1.8]
expect_equal start.decks.all { lmap {name deck file} [hp::ring::start_decks $rig 1e9] {set name} } {kicked latch equal ramp_kick ramp cycle}
expect_equal start.decks.kicked { lmap {name deck file} [hp::ring::start_decks $rig 1e9 kicked] {set name} } {kicked}
expect_equal start.decks.order { lmap {name deck file} [hp::ring::start_decks $rig 1e9 {ramp ramp_kick}] {set name} } {ramp_kick ramp}
expect_error start.decks.unknown { hp::ring::start_decks $rig 1e9 {kicked latched} } "*unknown start case 'latched'*"
expect_equal start.decks.step {
    set deck [lindex [hp::ring::start_decks $rig 1e9 kicked] 1]
    regexp -inline {tran \S+ \S+ 0 \S+} [read [set in [open $deck]]][close $in]
} {{tran 5e-12 7.5e-08 0 2e-11}}
expect_equal start.decks.fine {
    set deck [lindex [hp::ring::start_decks $rig 1e9 kicked] 1]
    regexp -all {alter vfu15 = 1.8|alter vfub15 = 0|alter vbd[0-4] = 0} [read [set in [open $deck]]][close $in]
} 7

# ---- kicked alone -----------------------------------------------------------------
expect_equal start.kicked.wanted { dict get [hp::ring::start_verdict [hp::test::start::cases kicked $good] $dir] wanted } 1
expect_near  start.kicked.frequency {
    dict get [hp::ring::start_verdict [hp::test::start::cases kicked $good] $dir] frequency kicked
} 800e6 8e3
expect_equal start.kicked.report { string match "kicked *800.00 MHz*wanted*" [hp::test::start::report] } 1
expect_equal start.kicked.swapped { dict get [hp::ring::start_verdict [hp::test::start::cases kicked $swap] $dir] wanted } 0
expect_equal start.kicked.swapped.report { string match "*NOT WANTED*" [hp::test::start::report] } 1

# ---- against the reference ------------------------------------------------------------
expect_equal start.latch.near { dict get [hp::ring::start_verdict [hp::test::start::cases kicked $good latch $near] $dir] wanted } 1
expect_equal start.latch.off  { dict get [hp::ring::start_verdict [hp::test::start::cases kicked $good latch $off] $dir] wanted } 0
expect_equal start.latch.half { dict get [hp::ring::start_verdict [hp::test::start::cases kicked $good latch $half] $dir] wanted } 0
expect_equal start.ramp.own {
    dict get [hp::ring::start_verdict [hp::test::start::cases kicked $good ramp_kick $slow ramp $slow_near] $dir] wanted
} 1
expect_equal start.ramp.kicked {
    dict get [hp::ring::start_verdict [hp::test::start::cases kicked $good ramp_kick $good ramp $slow] $dir] wanted
} 0
expect_error start.ramp.first { hp::ring::start_verdict [hp::test::start::cases ramp $slow] $dir } "*ramp comes before its reference ramp_kick*"

# ---- missing and garbled waves ------------------------------------------------------
expect_error start.missing { hp::ring::start_verdict [hp::test::start::cases kicked [file join $dir none.txt]] $dir } "start case kicked:*"
expect_error start.garbled {
    hp::ring::start_verdict [hp::test::start::cases kicked [case_file wave_header_only.txt]] $dir
} "start case kicked:*"
expect_error start.short {
    hp::ring::start_verdict [hp::test::start::cases kicked [case_file wave_ramp.txt]] $dir
} "start case kicked:*"

file delete -force $dir
