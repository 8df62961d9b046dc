# ---------------------------------------------------------------------------
# null.test.tcl  injection null, strength and detector zero on known edges
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench lib spice.tcl]
source [file join $hp::test::root bench lib wave.tcl]
source [file join $hp::test::root bench lib measure.tcl]
source [file join $hp::test::root bench lib ring.tcl]
source [file join $hp::test::root bench lib start.tcl]
source [file join $hp::test::root bench lib figures.tcl]
source [file join $hp::test::root bench lib loop.tcl]
source [file join $hp::test::root bench lib null.tcl]

namespace eval hp::test::null {
    variable dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hp_null_test_[pid]]
    file mkdir $dir
}

# ---------------------------------------------------------------------------
# signal generators
# ---------------------------------------------------------------------------

# Phase-0 edges of a ring with period P under injections at c_j = 1 us +
# j Tref. Injection j moves every later edge by -beta (e_j - null), where e_j
# is the undisturbed edge against c_j; the edge under the pulse takes half of
# that. Returns the crossings, the centres and the offsets e_j.
proc hp::test::null::injected {N P e0 beta null count {tref 20e-9}} {
    set cross {}
    set inj {}
    set offsets {}
    set error $e0
    for {set j 0} {$j < $count} {incr j} {
        set centre [expr {1e-6 + $j * $tref}]
        set shift [expr {-$beta * ($error - $null)}]
        lappend cross [expr {$centre + $error + $shift / 2}]
        for {set i 1} {$i < $N} {incr i} { lappend cross [expr {$centre + $error + $shift + $i * $P}] }
        lappend inj $centre
        lappend offsets $error
        set error [expr {$error + $shift + $N * $P - $tref}]
    }
    list $cross $inj $offsets
}

# Piecewise-linear waveform file: every signal is a list of time and value
# pairs, sampled on the union of all break points.
proc hp::test::null::pwl_file {name signals} {
    variable dir
    set grid {}
    dict for {vector points} $signals {
        foreach {t v} $points { lappend grid $t }
    }
    set grid [lsort -real -unique $grid]
    set path [file join $dir $name]
    set out [open $path w]
    puts $out "time [dict keys $signals]"
    foreach t $grid {
        set row [list [format %.9e $t]]
        dict for {vector points} $signals {
            set value [lindex $points end]
            set previous_t ""
            foreach {pt pv} $points {
                if {$pt >= $t} {
                    if {$previous_t eq "" || $pt == $t} {
                        set value $pv
                    } else {
                        set value [expr {$previous_v + ($pv - $previous_v) * ($t - $previous_t) / ($pt - $previous_t)}]
                    }
                    break
                }
                set previous_t $pt
                set previous_v $pv
            }
            lappend row [format %.6f $value]
        }
        puts $out [join $row]
    }
    close $out
    return $path
}

# Edges as 2 ps ramps from 0 to vdd (rise) or back (fall), 10 ps apart at least.
proc hp::test::null::square {rises falls vdd} {
    set events {}
    foreach t $rises { lappend events [list $t 1] }
    foreach t $falls { lappend events [list $t 0] }
    set points [list 0.0 [expr {[lindex [lsort -real -index 0 $events] 0 1] ? 0.0 : $vdd}]]
    foreach event [lsort -real -index 0 $events] {
        lassign $event t up
        lappend points [expr {$t - 1e-12}] [expr {$up ? 0.0 : $vdd}] [expr {$t + 1e-12}] [expr {$up ? $vdd : 0.0}]
    }
    return $points
}

# A null-run file: N = 8 at 50 MHz, PH0 edges from injected, INJ pulses of
# 120 ps, CKPD 0.5 ns after each centre for 9 ns, EARLY and POL levels, and a
# hold difference of -2 mV per ps of offset from zero.
proc hp::test::null::run_file {name e0 beta null zero pol {skip_edge ""}} {
    set N 8
    set P [expr {20e-9 / $N + 0.4e-12}]
    lassign [injected $N $P $e0 $beta $null 24] cross inj offsets
    if {$skip_edge ne ""} { set cross [lreplace $cross $skip_edge $skip_edge] }
    set vdd 1.8
    set falls [lmap t $cross { expr {$t + $P / 2} }]
    set ph0 [square $cross $falls $vdd]
    set inj_wave [square [lmap c $inj { expr {$c - 60e-12} }] [lmap c $inj { expr {$c + 60e-12} }] $vdd]
    set ckpd [square [lmap c $inj { expr {$c + 0.5e-9} }] [lmap c $inj { expr {$c + 9.5e-9} }] $vdd]
    set early {0.0 0.0}
    set polw  {0.0 0.0}
    set hp {0.0 0.6}
    set hn {0.0 0.6}
    foreach c $inj e $offsets {
        set edge [expr {$c + 0.5e-9}]
        set level [expr {$e < $zero ? $vdd : 0.0}]
        lappend early [expr {$edge + 0.1e-9}] $level [expr {$edge + 9e-9}] $level
        lappend polw  [expr {$edge + 0.1e-9}] [expr {$pol ? $vdd : 0.0}] [expr {$edge + 9e-9}] [expr {$pol ? $vdd : 0.0}]
        set held [expr {0.6 - 2e-3 * ($e - $zero) * 1e12}]
        lappend hp [expr {$c + 0.1e-9}] $held [expr {$edge + 1e-9}] $held [expr {$edge + 1.1e-9}] 0.6
        lappend hn [expr {$c + 0.1e-9}] 0.6
    }
    set end [expr {[lindex $inj end] + 20e-9}]
    foreach var {early polw hp hn} { lappend $var $end [lindex [set $var] end] }
    lappend ph0 $end [lindex $ph0 end]
    lappend inj_wave $end 0.0
    lappend ckpd $end [lindex $ckpd end]
    set current [list 0.0 -1e-3 $end -1e-3]
    pwl_file $name [dict create v(ph0) $ph0 v(xana.inj) $inj_wave v(xana.ckpd) $ckpd v(early) $early \
        v(pol) $polw i(vdd) $current v(xana.xearly.hp) $hp v(xana.xearly.hn) $hn]
}

# ---------------------------------------------------------------------------
# line fit
# ---------------------------------------------------------------------------

expect_near  null.fit.intercept { lindex [hp::null::fit {-2 0 1 4} {4 3 2.5 1}] 0 } 3.0 1e-12
expect_near  null.fit.slope     { lindex [hp::null::fit {-2 0 1 4} {4 3 2.5 1}] 1 } -0.5 1e-12
expect_error null.fit.flat      { hp::null::fit {1 1 1} {1 2 3} } "*every x value is the same*"
expect_error null.fit.lengths   { hp::null::fit {1 2 3} {1 2} } "*3 x values but 2 y values*"
expect_error null.fit.garbled   { hp::null::fit {1 two 3} {1 2 3} } "*x element 1 'two' is not a finite number*"

# ---------------------------------------------------------------------------
# points from edges
# ---------------------------------------------------------------------------

# beta 0.4 and null +12 ps; the first offset is -30 ps, the period 0.3 ps long
lassign [hp::test::null::injected 8 [expr {2.5e-9 + 0.3e-12}] -30e-12 0.4 12e-12 10] cross inj offsets
set found [hp::null::points $cross $inj 8]
expect_equal null.points.count      { llength $found } 9
expect_near  null.points.offset     { dict get [lindex $found 0] offset } [lindex $offsets 1] 1e-16
expect_near  null.points.correction { dict get [lindex $found 0] correction } [expr {-0.4 * ([lindex $offsets 1] - 12e-12)}] 1e-16
expect_near  null.points.late       { dict get [lindex $found end] correction } [expr {-0.4 * ([lindex $offsets 9] - 12e-12)}] 1e-16
set xs [lmap p $found { dict get $p offset }]
set ys [lmap p $found { dict get $p correction }]
lassign [hp::null::fit $xs $ys] a b
expect_near  null.points.beta       { expr {-$b} } 0.4 1e-9
expect_near  null.points.null_ps    { expr {-$a / $b * 1e12} } 12.0 1e-6

expect_error null.points.short      { hp::null::points [lrange $cross 0 10] $inj 8 } "*cross has 11 value(s), at least 16*"
expect_error null.points.order      { hp::null::points [lreverse $cross] $inj 8 } "*does not increase*"
expect_error null.points.garbled    { hp::null::points $cross [lreplace $inj 2 2 soon] 8 } "*inj element 2 'soon' is not a finite number*"
expect_error null.points.ratio      { hp::null::points $cross $inj 2 } "*N must be at least 4*"

# ---------------------------------------------------------------------------
# null, strength and zero from runs
# ---------------------------------------------------------------------------

# Three runs on the line c = -0.5 (e - 10 ps); EARLY high below e = 4 ps,
# margin 1 per ps below it.
proc hp::test::null::run_dict {offsets {zero 4e-12}} {
    set points [lmap e $offsets {
        dict create offset $e correction [expr {-0.5 * ($e - 10e-12)}] early [expr {$e < $zero}] margin [expr {($zero - $e) * 1e12}]
    }]
    set mean [expr {[::tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
    dict create points $points offset $mean
}
set runs [list [hp::test::null::run_dict {-21e-12 -20e-12 -19e-12}] \
               [hp::test::null::run_dict {19e-12 20e-12 21e-12}] \
               [hp::test::null::run_dict {-1e-12 0 1e-12}]]
set fitted [hp::null::fit_runs $runs]
expect_near  null.runs.null_ps   { expr {[dict get $fitted null] * 1e12} } 10.0 1e-6
expect_near  null.runs.beta      { dict get $fitted beta } 0.5 1e-9
expect_near  null.runs.zero_ps   { expr {[dict get $fitted zero] * 1e12} } 4.0 1e-6

# the zero may lie inside one run, as it drifts
set inside [list [hp::test::null::run_dict {-21e-12 -20e-12}] [hp::test::null::run_dict {-2e-12 3e-12 5e-12 8e-12}]]
expect_near  null.runs.inside_ps { expr {[dict get [hp::null::fit_runs $inside] zero] * 1e12} } 4.0 1e-6

# no flip in the span, and a margin line that crosses outside it
set one_sign [list [hp::test::null::run_dict {-21e-12 -20e-12}] [hp::test::null::run_dict {0 1e-12}]]
expect_equal null.runs.no_flip   { dict get [hp::null::fit_runs $one_sign] zero } ""
set outside [list [hp::test::null::run_dict {-21e-12 -20e-12}] [hp::test::null::run_dict {0 1e-12}]]
lset outside 1 [dict replace [lindex $outside 1] points [lmap p [dict get [lindex $outside 1] points] { dict replace $p early 0 }]]
expect_equal null.runs.outside   { dict get [hp::null::fit_runs $outside] zero } ""

# a rising correction has no null
set rising [list [dict create points {{offset 0 correction 0} {offset 1e-12 correction 1e-12}} offset 0] \
                 [dict create points {{offset 2e-12 correction 2e-12}} offset 2e-12]]
expect_error null.runs.rising    { hp::null::fit_runs $rising } "*does not fall with offset*"
expect_error null.runs.one       { hp::null::fit_runs [lrange $runs 0 0] } "*1 run(s), at least 2*"
set garbled [lindex $runs 0]
dict set garbled points [lreplace [dict get $garbled points] 0 0 [dict replace [lindex [dict get $garbled points] 0] early high]]
expect_error null.runs.garbled   { hp::null::fit_runs [list $garbled [lindex $runs 1]] } "*early element 0 'high' is not a finite number*"

# ---------------------------------------------------------------------------
# whole run files
# ---------------------------------------------------------------------------

# settles where the injection undoes 3.2 ps of drift: offset 14.4 ps, zero at 20 ps
set file [hp::test::null::run_file null_early.txt -40e-12 0.5 8e-12 20e-12 1]
set from [expr {1e-6 + 6 * 20e-9 - 1e-9}]
set found [hp::null::analyse $file 1.8 8 $from]
expect_near  null.file.early     { dict get $found early } 1.0 1e-9
expect_near  null.file.pol       { dict get $found pol } 1.0 1e-9
expect_near  null.file.offset_ps { expr {[dict get $found offset] * 1e12} } 14.4 0.2
expect_near  null.file.correction { expr {[dict get $found correction] * 1e12} } -3.2 0.1
set first [lindex [dict get $found points] 0]
expect_near  null.file.point     { expr {([dict get $first correction] + 0.5 * ([dict get $first offset] - 8e-12)) * 1e12} } 0.0 0.05
expect_near  null.file.margin    { dict get $first margin } [expr {-2e-3 * ([dict get $first offset] - 20e-12) * 1e12}] 0.02
expect_equal null.file.paired    { dict get $first early } 1

set file [hp::test::null::run_file null_wrong_half.txt -40e-12 0.5 8e-12 5e-12 0]
expect_near  null.file.pol_low   { dict get [hp::null::analyse $file 1.8 8 $from] pol } 0.0 1e-9
set file [hp::test::null::run_file null_slip.txt -40e-12 0.5 8e-12 5e-12 1 100]
expect_error null.file.slip      { hp::null::analyse $file 1.8 8 $from } "*7 crossings between injections, not 8 (not locked)*"
expect_error null.file.missing   { hp::null::analyse [file join $hp::test::null::dir absent.txt] 1.8 8 $from } "*no such file*"
expect_error null.file.garbled   { hp::null::analyse [case_file wave_text_field.txt] 1.8 8 $from } "*is not a decimal number*"
expect_error null.file.vectors   { hp::null::analyse [case_file wave_ramp.txt] 1.8 8 0 } "*no vector 'v(ph0)'*"

# ---------------------------------------------------------------------------
# lock range: slip verdict, detune and bracket
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench lockrange.tcl]

# A free ring with a 2.5 ns period and one injection every eight cycles,
# each centre 250 ps before the nearest crossing; shifts moves chosen centres.
proc hp::test::null::lock_edges {{shifts {}}} {
    set P 2.5e-9
    set cross {}
    for {set i 0} {$i < 120} {incr i} { lappend cross [expr {1e-6 + $i * $P}] }
    set centres {}
    for {set j 1} {$j <= 12} {incr j} {
        set shift [expr {[dict exists $shifts $j] ? [dict get $shifts $j] : 0.0}]
        lappend centres [expr {1e-6 + 8 * $j * $P - 0.1 * $P + $shift}]
    }
    list $cross $centres
}

lassign [hp::test::null::lock_edges] cross centres
set verdict [hp::lockrange::judge $cross $centres 8]
expect_equal lock.judge.held       { dict get $verdict held } 1
expect_equal lock.judge.counts     { lsort -unique [dict get $verdict counts] } 8
expect_near  lock.judge.offset_ps  { expr {[dict get $verdict offset] * 1e12} } 250.0 1e-3

# the last centre 750 ps early: offset up by 0.3 of a period, a slip
lassign [hp::test::null::lock_edges {12 -0.75e-9}] cross centres
set verdict [hp::lockrange::judge $cross $centres 8]
expect_equal lock.judge.drift      { dict get $verdict held } 0
expect_near  lock.judge.move_ps    { expr {[dict get $verdict move] * 1e12} } 750.0 1e-3
expect_error lock.judge.reason     { error [dict get $verdict reason] } "offset moved 750.0 ps*"

# 500 ps is 0.2 of a period, inside the quarter
lassign [hp::test::null::lock_edges {12 -0.5e-9}] cross centres
expect_equal lock.judge.small_move { dict get [hp::lockrange::judge $cross $centres 8] held } 1

# every centre from the sixth on a cycle later: nine crossings in one gap
lassign [hp::test::null::lock_edges {6 2.5e-9 7 2.5e-9 8 2.5e-9 9 2.5e-9 10 2.5e-9 11 2.5e-9 12 2.5e-9}] cross centres
set verdict [hp::lockrange::judge $cross $centres 8]
expect_equal lock.judge.count      { dict get $verdict held } 0
expect_equal lock.judge.count_why  { dict get $verdict reason } "9 crossings between injections, not 8"

lassign [hp::test::null::lock_edges] cross centres
expect_error lock.judge.garbled    { hp::lockrange::judge $cross [lreplace $centres 1 1 late] 8 } "*centres element 1 'late' is not a finite number*"
expect_error lock.judge.missing    { hp::lockrange::judge $cross {} 8 } "*centres has 0 value(s), at least 2*"
expect_error lock.judge.outside    { hp::lockrange::judge [lrange $cross 0 20] $centres 8 } "*reach outside the crossings*"
expect_error lock.judge.whole      { hp::lockrange::judge [lrange $cross 0 98] [lrange $centres end-1 end] 8 } "*1 injection(s) with N - 1 crossings*"

# whole run files: the locked one holds, the one missing a crossing slips
set file [hp::test::null::run_file lock_early.txt -40e-12 0.5 8e-12 20e-12 1]
lassign [hp::lockrange::Edges $file 1.8 8 $from] cross centres
expect_equal lock.file.held        { dict get [hp::lockrange::judge $cross $centres 8] held } 1
set file [hp::test::null::run_file lock_slip.txt -40e-12 0.5 8e-12 5e-12 1 100]
lassign [hp::lockrange::Edges $file 1.8 8 $from] cross centres
expect_equal lock.file.slip        { dict get [hp::lockrange::judge $cross $centres 8] reason } "7 crossings between injections, not 8"

set free [dict create 364 800e6 372 804e6 356 796e6 380 0]
expect_near  lock.detune.up        { hp::lockrange::detune $free 372 800e6 } 0.5 1e-9
expect_near  lock.detune.down      { hp::lockrange::detune $free 356 800e6 } -0.5 1e-9
expect_near  lock.detune.target    { hp::lockrange::detune $free 364 400e6 } 100.0 1e-9
expect_error lock.detune.absent    { hp::lockrange::detune $free 388 800e6 } "*no free-running frequency was measured at FINE 388*"
expect_error lock.detune.zero      { hp::lockrange::detune $free 380 800e6 } "*frequency at FINE 380 must be positive*"
expect_error lock.detune.garbled   { hp::lockrange::detune [dict create 364 fast] 364 800e6 } "*'fast' is not a finite number*"
expect_error lock.detune.code      { hp::lockrange::detune $free 36x 800e6 } "*code '36x' is not a decimal integer*"

expect_equal lock.bracket.up       { hp::lockrange::bracket {{0 1} {8 1} {16 1} {24 0}} } {16 24}
expect_equal lock.bracket.down     { hp::lockrange::bracket {{0 1} {-8 1} {-16 0}} } {-8 -16}
expect_equal lock.bracket.capped   { hp::lockrange::bracket {{0 1} {8 1}} } {8 {}}
expect_error lock.bracket.first    { hp::lockrange::bracket {{0 0}} } "*did not hold at the first step*"
expect_error lock.bracket.after    { hp::lockrange::bracket {{0 1} {8 0} {16 1}} } "*follows the first slip at offset 8*"
expect_error lock.bracket.garbled  { hp::lockrange::bracket {{0 1} {8 yes}} } "*verdict 'yes', not 0 or 1*"
expect_error lock.bracket.empty    { hp::lockrange::bracket {} } "*no steps*"

file delete -force $hp::test::null::dir
