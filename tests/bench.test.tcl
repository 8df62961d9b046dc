# ---------------------------------------------------------------------------
# bench.test.tcl  ring and loop bench helpers on synthetic waves
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench lib spice.tcl]
source [file join $hp::test::root bench lib wave.tcl]
source [file join $hp::test::root bench lib measure.tcl]
source [file join $hp::test::root bench lib ring.tcl]
source [file join $hp::test::root bench lib start.tcl]
source [file join $hp::test::root bench lib figures.tcl]
source [file join $hp::test::root bench lib loop.tcl]

namespace eval hp::test::bench {
    variable dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hp_bench_test_[pid]]
    file mkdir $dir
}

# Ring nodes as sines at f, node k of the phase map delayed by k/8 of a
# period; order lists the nodes in the order their phases are assigned.
proc hp::test::bench::ring_file {name f order {cycles 48}} {
    variable dir
    set pi 3.14159265358979
    set path [file join $dir $name]
    set out [open $path w]
    puts $out "time [join [lmap node {a0 a1 a2 a3 b0 b1 b2 b3} {format v(%s) $node}]]"
    set steps [expr {$cycles * 50}]
    for {set i 0} {$i <= $steps} {incr i} {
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

set map {a0 b1 a2 b3 b0 a1 b2 a3}

# ---- frequency of a0 - b0 ---------------------------------------------------
set file [hp::test::bench::ring_file ring_800.txt 800e6 $map]
expect_near  bench.ring.frequency { hp::ring::frequency $file } 800e6 8e3
set file [hp::test::bench::ring_file ring_400.txt 400e6 $map]
expect_near  bench.ring.frequency.half { hp::ring::frequency $file } 400e6 4e3
set file [hp::test::bench::ring_file ring_short.txt 800e6 $map 30]
expect_error bench.ring.frequency.short { hp::ring::frequency $file } "*rising crossings after release*"

# ---- phase map ----------------------------------------------------------------
set file [hp::test::bench::ring_file ring_map.txt 800e6 $map]
expect_near  bench.ring.mode.ph1 { lindex [dict get [hp::ring::mode $file] phases] 1 } 0.125 0.002
expect_near  bench.ring.mode.ph7 { lindex [dict get [hp::ring::mode $file] phases] 7 } 0.875 0.002
set file [hp::test::bench::ring_file ring_swapped.txt 800e6 {a0 a1 a2 b3 b0 b1 b2 a3}]
expect_near  bench.ring.mode.swapped { lindex [dict get [hp::ring::mode $file] phases] 1 } 0.625 0.002

# ---- start phase ----------------------------------------------------------------
# PH0 rises 0.4 T (or -0.3 T) after the injection target of a CKR edge at
# 110.5 ns, whose pulse centre follows it by 300 ps
proc hp::test::bench::start_file {name share} {
    variable dir
    set pi 3.14159265358979
    set f 800e6
    set path [file join $dir $name]
    set out [open $path w]
    puts $out "time v(ph0) v(ckr)"
    for {set i 0} {$i <= 12000} {incr i} {
        set t [expr {100e-9 + $i * 1e-12}]
        set phase [expr {2 * $pi * $f * ($t - 110.8e-9 - $share / $f)}]
        set ckr [expr {$t < 110.5e-9 ? 0.0 : 1.8}]
        puts $out [format "%.6e %.6f %.1f" $t [expr {0.9 + 0.85 * sin($phase)}] $ckr]
    }
    close $out
    return $path
}
set start_settings [dict create vdd 1.8 ratio 16 null_ps 0.0 inj_delay 300e-12 enable_at 105e-9]
set file [hp::test::bench::start_file start_late.txt 0.4]
expect_near  bench.loop.start.late  { hp::loop::start_error $file $start_settings } 0.4 0.002
expect_near  bench.loop.start.null  { hp::loop::start_error $file [dict replace $start_settings null_ps 125.0] } 0.3 0.002
set file [hp::test::bench::start_file start_early.txt -0.3]
expect_near  bench.loop.start.early { hp::loop::start_error $file $start_settings } -0.3 0.002
expect_error bench.loop.start.after { hp::loop::start_error $file [dict replace $start_settings enable_at 111e-9] } "*no PH0 edges around*"
expect_near  bench.start.shift      { hp::start::shift 200e-9 -0.3 0.4 1.25e-9 } [expr {200e-9 + 0.7 * 1.25e-9}] 1e-15
expect_near  bench.start.shift.wrap { hp::start::shift 200e-9 0.45 0.4 1.25e-9 } [expr {200e-9 + 0.95 * 1.25e-9}] 1e-15

# ---- sampling and averages ------------------------------------------------------
expect_near  bench.loop.sample      { hp::figures::sample {0 1 2} {0 10 30} 1.5 } 20.0 1e-12
expect_error bench.loop.sample.out  { hp::figures::sample {0 1 2} {0 10 30} 2.5 } "*outside the run*"
expect_near  bench.loop.average     { hp::figures::average {0 1 2 3 4} {0 1 2 3 4} 0 4 } 2.0 1e-12
expect_near  bench.loop.average.sub { hp::figures::average {0 1 2 3 4} {0 -1 -1 -1 0} 1 3 } -1.0 1e-12
expect_near  bench.loop.average.cut { hp::figures::average {0 2 4} {0 2 4} 1 3 } 2.0 1e-12
expect_near  bench.loop.average.part { hp::figures::average {0 4} {0 4} 0 1 } 0.5 1e-12
expect_error bench.loop.average.empty { hp::figures::average {0 1 2} {0 1 2} 2 2 } "*empty window*"
expect_error bench.loop.average.outside { hp::figures::average {0 1 2} {0 1 2} 1 3 } "*outside the run*"

# ---- code sources -----------------------------------------------------------------
expect_equal bench.ring.codes.band {
    lrange [hp::ring::codes 5 0 1.8] 0 4
} {{alter vbd0 = 1.8} {alter vbd1 = 0} {alter vbd2 = 1.8} {alter vbd3 = 0} {alter vbd4 = 0}}
expect_equal bench.ring.codes.fine { lrange [hp::ring::codes 0 256 1.8] 20 21 } {{alter vfu15 = 1.8} {alter vfu16 = 0}}

# ---- job decks ------------------------------------------------------------------
set rig [hp::ring::rig header.spice cells.spice $hp::test::bench::dir 1.8]
lassign [hp::ring::job_decks $rig {{fast 0 511 1e9 0.8e9} {slow 31 0 0.25e9 0.2e9}} _x] decks files
expect_equal bench.ring.jobs.names { dict keys $files } {fast slow}
expect_equal bench.ring.jobs.decks { lmap deck $decks {file tail $deck} } {fast_x.sp slow_x.sp}
expect_equal bench.ring.jobs.step {
    regexp -inline {tran \S+ \S+ 0 \S+} [read [set in [open [lindex $decks 0]]]][close $in]
} {{tran 5e-12 5.725e-08 0 2e-11}}
expect_equal bench.ring.jobs.codes {
    regexp -all {alter vbd[0-4] = 1.8} [read [set in [open [lindex $decks 1]]]][close $in]
} 5

file delete -force $hp::test::bench::dir
