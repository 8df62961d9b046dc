#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# polrun.tcl  POL on the free-running analog top, injection off
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring preset start figures loop null held polrun} {
    source [file join $here lib $library.tcl]
}

lassign [hp::ring::bench $argv] options corner dir rig
set vdd     [dict get $corner vdd]
set t_ref   [expr {1.0 / $hp::loop::f_ref}]
set target  800e6
set detune  -0.015
set periods 25
set settle  2

# ---------------------------------------------------------------------------
# codes
# ---------------------------------------------------------------------------

# FINE is trimmed to 800 MHz on the analog top, then moved by the codes that
# the trim's two windows give for 1.5 % of the target.
set preset  [hp::preset::search $rig $target]
set trimmed [hp::null::trim $rig $preset [dict create name polrun]]
lassign [dict get $trimmed free] f0 m0 f1 m1
set fine [expr {round([dict get $trimmed fine] + $detune * $target * ($f1 - $f0) / ($m1 - $m0))}]
if {$fine < 0 || $fine > 511} { error "polrun: 1.5 % off 800 MHz needs FINE $fine" }
puts [format "band %d, FINE %d trimmed to 800 MHz on the analog top, FINE %d for %+.1f %%" \
    [dict get $preset band] [dict get $trimmed fine] $fine [expr {$detune * 100}]]

# ---------------------------------------------------------------------------
# free-running run
# ---------------------------------------------------------------------------

set release $hp::null::release
set first   [expr {$hp::start::ref_first + ceil(($release + $settle * $t_ref - $hp::start::ref_first) / $t_ref) * $t_ref}]
set end     [expr {$first + ($periods - 0.5) * $t_ref + 1e-9}]
set step    [expr {1.0 / (50 * $target)}]
set file    [file join $dir polrun.dat]
set deck    [hp::null::deck $rig $preset $fine [dict create inj_en 0] polrun]
set session [hp::spice::session $deck]
foreach command {"set num_threads=1" "set wr_singlescale" "set wr_vecnames"} {
    hp::spice::send session $command
}
hp::spice::send session "stop when time > [format %.6g $end]"
hp::spice::run_to session "tran [format %.3g [expr {$step / 4}]] [format %.6g $end] 0 [format %.3g $step]" $end
hp::spice::send session "wrdata $file v(xana.a0) v(xana.b0) v(ckr) v(xana.smp) v(xana.inj) v(pol)"
hp::spice::finish session

# ---------------------------------------------------------------------------
# reads
# ---------------------------------------------------------------------------

set wave  [hp::wave::read $file]
set times [hp::wave::vector $wave time]
set level [expr {$vdd / 2.0}]
set ring  [hp::measure::debounce [hp::measure::crossings $times [hp::measure::difference \
    [hp::wave::vector $wave v(xana.a0)] [hp::wave::vector $wave v(xana.b0)]] 0 rise] [expr {0.5 / $target}]]
set clock [lmap t [hp::measure::crossings $times [hp::wave::vector $wave v(ckr)] $level rise] {
    if {$t < $first - 0.25 * $t_ref} continue
    set t
}]
if {[llength $clock] != $periods} { error "polrun: [llength $clock] CKR edges in the run, $periods expected" }
set smp   [hp::wave::vector $wave v(xana.smp)]
set reads [hp::polrun::reads $ring $clock [hp::measure::crossings $times $smp $level rise] \
    [hp::measure::crossings $times $smp $level fall] \
    [hp::polrun::levels $times [hp::wave::vector $wave v(pol)] $clock $vdd $t_ref]]
set summary [hp::polrun::summary $reads]
set inside [lmap t $ring { if {$t < [lindex $clock 0] || $t > [lindex $clock end]} continue; set t }]
set frequency [hp::measure::frequency $inside]
set inj_max [tcl::mathfunc::max {*}[hp::wave::vector $wave v(xana.inj)]]

puts [hp::polrun::report $reads $summary]
puts [format "ring %.2f MHz over the reads (%+.2f %% off 800 MHz), INJ at most %.1f mV" \
    [expr {$frequency / 1e6}] [expr {($frequency / $target - 1) * 100}] [expr {$inj_max * 1e3}]]

hp::spice::figure polrun.reads       [dict get $summary reads]
hp::spice::figure polrun.pol_high    [dict get $summary ones]
hp::spice::figure polrun.pol_changes [dict get $summary changes]
hp::spice::figure polrun.agree       [dict get $summary agree]
hp::spice::figure polrun.clear_agree [dict get $summary clear_agree]
hp::spice::figure polrun.slip_cycles [dict get $summary slip]
hp::spice::figure polrun.offset_pct  [expr {($frequency / $target - 1) * 100}]
hp::polrun::verdict $summary
