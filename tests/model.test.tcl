# ---------------------------------------------------------------------------
# model.test.tcl  model fit, loop figures and bring-up code
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench lib spice.tcl]
source [file join $hp::test::root bench lib wave.tcl]
source [file join $hp::test::root bench lib measure.tcl]
source [file join $hp::test::root bench lib model.tcl]

namespace eval hp::test::model {
    variable dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hp_model_test_[pid]]
    file mkdir $dir
    variable known [dict create f_zero 1.05e9 f_lsb 0.52e6 c_b0 0.16 c_b1 0.32 c_b2 0.64 c_b3 1.28 c_b4 2.60]
}

proc hp::test::model::points {fit codes} {
    lmap code $codes { list {*}$code [hp::model::frequency $fit {*}$code] }
}

# ---- tuning fit -------------------------------------------------------------

set codes {{0 0} {0 511} {1 256} {2 256} {4 256} {8 256} {12 256} {16 256} {31 256}}
set points [hp::test::model::points $hp::test::model::known $codes]
set fitted [hp::model::fit $points]
foreach key {f_zero f_lsb c_b0 c_b1 c_b2 c_b3 c_b4} {
    expect_near "fit recovers $key" {expr {[dict get $fitted $key] / [dict get $hp::test::model::known $key]}} 1.0 1e-6
}
expect_near "fit error on exact points" {dict get $fitted error_pct} 0.0 1e-6
expect_near "fit recovers a quadratic load term" {
    dict get [hp::model::fit [hp::test::model::points [dict replace $hp::test::model::known q_band 0.02] $codes]] q_band
} 0.02 1e-6
expect_near "no quadratic term from seven points" {
    dict get [hp::model::fit [concat [lrange $points 0 5] [lrange $points 7 7]]] q_band
} 0.0 0
expect_near "fitted band 31 is slower than band 0" {
    expr {[hp::model::frequency $fitted 31 256] < [hp::model::frequency $fitted 0 256]}
} 1 0
expect_near "fit reports a bad point" {
    set bent [lreplace $points 6 6 [list 12 256 [expr {1.02 * [lindex $points 6 2]}]]]
    expr {[dict get [hp::model::fit $bent] error_pct] > 0.2}
} 1 0

expect_error "fit with six points" {hp::model::fit [lrange $points 0 5]} "*at least 7*"
expect_error "fit without band bit 4" {
    hp::model::fit [hp::test::model::points $hp::test::model::known {{0 0} {0 511} {1 256} {2 256} {4 256} {8 256} {12 256}}]
} "*band bit 4*"
expect_near "fit from a band search path" {
    set path [hp::test::model::points $hp::test::model::known {{16 256} {8 256} {4 256} {2 256} {3 256} {3 0} {3 511}}]
    expr {[hp::model::frequency [hp::model::fit $path] 5 100] / [hp::model::frequency $hp::test::model::known 5 100]}
} 1.0 1e-6
expect_error "fit with one band bit always set with another" {
    hp::model::fit [hp::test::model::points $hp::test::model::known {{0 0} {0 511} {3 256} {3 100} {4 256} {8 256} {16 256} {20 256}}]
} "*do not fix*"
expect_error "fit with a text frequency" {hp::model::fit [lreplace $points 0 0 {0 0 fast}]} "*not a number*"
expect_error "fit with a nan" {hp::model::fit [lreplace $points 0 0 {0 0 nan}]} "*not a number*"
expect_error "fit with band 32" {hp::model::fit [lreplace $points 0 0 {32 0 1e9}]} "*out of range*"
expect_error "fit with a short point" {hp::model::fit [lreplace $points 0 0 {0 1e9}]} "*not {band fine f}*"
expect_error "fit with every band at one FINE code" {
    hp::model::fit [hp::test::model::points $hp::test::model::known {{0 0} {1 0} {1 0} {2 256} {4 256} {8 256} {16 256}}]
} "*two FINE codes*"

# ---- preset and residual ----------------------------------------------------

# By hand: the binary search ends at band 2 (896.3 MHz at FINE 256), band 3
# (799.4 MHz) is nearer, and FINE = (0.8e9 * 1.48 - 1.05e9) / 0.52e6 = 257.7.
set preset [hp::model::preset $hp::test::model::known 800e6]
expect_equal "preset band at 800 MHz" {dict get $preset band} 3
expect_equal "preset FINE at 800 MHz" {dict get $preset fine} 258
expect_near "preset frequency" {expr {[dict get $preset frequency] / 800e6}} 1.0 0.001
expect_error "preset out of reach" {hp::model::preset $hp::test::model::known 3e9} "*needs FINE*"

# One count in 1024 is 0.0977 %, the LSB at band 3 FINE 258 is 0.0439 %, so
# ceil(2.22 + 0.5) = 3.
expect_equal "worst residual" {hp::model::residual $hp::test::model::known 3 258 16} 3
expect_error "residual with a flat FINE" {
    hp::model::residual [dict replace $hp::test::model::known f_lsb 0] 3 258 16
} "*does not speed*"

# ---- loop figures -----------------------------------------------------------

# Reset at 0.1 us; RATIO writes at 0.45, 12.05 and 23.05 us; lock flag rising
# at 10.15, 20.15 and 30.65 us; host ok at 31.05 us, no answer at 34.55 us.
set events [hp::model::events [case_file model_bringup.txt] 36e-6 1.8]
set found [hp::model::bringup_figures $events 0.1e-6 2e-6]
expect_near  "lock_us"             {dict get $found lock_us} 10.05 1e-6
expect_near  "relock_us"           {dict get $found relock_us} 8.10 1e-6
expect_near  "relock_up_us"        {dict get $found relock_up_us} 7.60 1e-6
expect_equal "ref_absent_reported" {dict get $found ref_absent_reported} 1
expect_near  "absent_us"           {dict get $found absent_us} 1.50 1e-6
expect_equal "host state at the end" {hp::model::host_state $events} 2
expect_near  "capture figure"      {hp::model::capture_figure $events 0.1e-6} 10.05 1e-6

# A run that ended at 25 us has no third lock and no report.
expect_error "run cut before the last relock" {
    hp::model::bringup_figures [hp::model::events [case_file model_bringup.txt] 25e-6 1.8] 0.1e-6 2e-6
} "*no lock flag after*"
expect_equal "no report before the end" {
    dict get [hp::model::bringup_figures [hp::model::events [case_file model_bringup.txt] 33e-6 1.8] 0.1e-6 2e-6] \
        ref_absent_reported
} 0
expect_near "no lock in a capture" {hp::model::capture_figure [hp::model::events [case_file model_bringup.txt] 10e-6 1.8] 0.1e-6} -1 0
expect_error "two RATIO writes only" {
    hp::model::bringup_figures [hp::model::events [case_file model_bringup.txt] 20e-6 1.8] 0.1e-6 2e-6
} "*2 RATIO write*"
# A host that gave up (state 3, calibration failed) without a lock flag:
# lock_us is the run's length after reset, and nothing else is given.
proc calfail_events {hs2 hs1 hs0} {
    set quiet [dict create rise {} fall {} final 0]
    dict create end 12e-6 locked_a $quiet ratio_a [dict create rise {0.45e-6} fall {0.5e-6} final 0] \
        hs2_a [dict replace $quiet final $hs2] hs1_a [dict replace $quiet final $hs1 rise [expr {$hs1 ? {11e-6} : {}}]] \
        hs0_a [dict replace $quiet final $hs0 rise [expr {$hs0 ? {11e-6} : {}}]] inj_en_a $quiet
}
set found [hp::model::bringup_figures [calfail_events 0 1 1] 0.1e-6 2e-6 150e-6]
expect_near  "no lock: lock_us is the run after reset" {dict get $found lock_us} 149.9 1e-6
expect_equal "no lock: locked 0"       {dict get $found locked} 0
expect_equal "no lock: host state"     {dict get $found host_state} 3
expect_equal "no lock: no relock"      {dict exists $found relock_us} 0
expect_equal "no lock: state 4 too"    {dict get [hp::model::bringup_figures [calfail_events 1 0 0] 0.1e-6 2e-6 150e-6] locked} 0
expect_error "no lock, host still running" {
    hp::model::bringup_figures [calfail_events 0 0 0] 0.1e-6 2e-6 150e-6
} "*never rose (host state 0)*"
expect_error "no lock, no run length given" {
    hp::model::bringup_figures [calfail_events 0 1 1] 0.1e-6 2e-6
} "*never rose*"
expect_error "no lock, garbled run length" {
    hp::model::bringup_figures [calfail_events 0 1 1] 0.1e-6 2e-6 soon
} "*not after the reset*"
# A host that gave up after the first lock (a failed relock to 400 MHz):
# relock_us is the rest of the run after that write, nothing later is given.
set gave_up [dict replace [calfail_events 0 1 1] locked_a [dict create rise {5.1e-6} fall {12.1e-6} final 0] \
    ratio_a [dict create rise {0.45e-6 12.05e-6} fall {0.5e-6 12.1e-6} final 0]]
set found [hp::model::bringup_figures $gave_up 0.1e-6 2e-6 150e-6]
expect_near  "relock failed: lock_us measured"     {dict get $found lock_us} 5.0 1e-6
expect_near  "relock failed: relock_us is the rest" {dict get $found relock_us} 137.95 1e-6
expect_equal "relock failed: no relock_up"          {dict exists $found relock_up_us} 0
expect_equal "relock failed: locked 0"              {dict get $found locked} 0
set found [hp::model::bringup_figures [dict replace $gave_up ratio_a [dict create rise {0.45e-6} fall {0.5e-6} final 0]] 0.1e-6 2e-6 150e-6]
expect_equal "gave up before the rate change"       {list [dict exists $found relock_us] [dict get $found locked]} {0 0}
expect_error "relock not reached, host running" {
    hp::model::bringup_figures [dict replace $gave_up hs1_a [dict create rise {} fall {} final 0] hs0_a [dict create rise {} fall {} final 0]] 0.1e-6 2e-6 150e-6
} "*2 RATIO write*"

expect_equal "a locked run says so" {dict get [hp::model::bringup_figures $events 0.1e-6 2e-6 150e-6] locked} 1

expect_error "missing monitor column" {hp::model::events [case_file wave_small.txt] 1 1.8} "*has no v(*"
expect_error "missing waveform" {hp::model::events [file join $hp::test::model::dir none.dat] 1 1.8} "*no such file*"
expect_near  "end time from a log" {hp::model::end_time "x\nt_end = 3.811e-05\n"} 3.811e-05 1e-12
expect_error "log without an end time" {hp::model::end_time "tran simulation interrupted\n"} "*no t_end*"

# ---- deck -------------------------------------------------------------------

set settings [dict create lib /nowhere vdd 1.8 fit $hp::test::model::known injection $hp::model::standin \
    start 0.25 stop 40e-6 wave /nowhere/run.dat stop_ref 1]
set text [hp::model::deck $settings]
expect_equal "deck prints its end time" {regexp -line {^let t_end = time\[length\(time\) - 1\]$} $text} 1
expect_equal "deck carries the fit" {regexp {f_zero=1.05e\+09 f_lsb=520000 c_b0=0.16 c_b1=0.32 c_b2=0.64 c_b3=1.28 c_b4=2.6} $text} 1
expect_equal "deck carries the start phase" {regexp {start0=0.25} $text} 1
expect_equal "deck starts the phase there" {regexp -line {^\.ic v\(phi\)=0.25$} $text} 1
expect_equal "reference stop armed" {regexp -line {^stop when v\(hs0_late_a\)} $text} 0
expect_equal "preset run stops on success" {
    regexp -line {^stop when v\(hs0_late_a\)} [hp::model::deck [dict replace $settings stop_ref 0]]
} 1
expect_error "detector clock before CKR" {
    hp::model::deck [dict replace $settings injection {beta 0.5 null_ps 0 zero_ps -400}]
} "*before CKR*"
expect_error "deck without a fit" {hp::model::deck [dict remove $settings fit]} "*not known in dictionary*"

# ---- bring-up code ----------------------------------------------------------

proc hp::test::model::compile {name sources} {
    variable dir
    set binary [file join $dir $name]
    exec gcc -std=c99 -O2 -Wall -Wextra -pedantic -Werror {*}[lmap source $sources {
        file join $hp::test::root sw $source
    }] -o $binary
    return $binary
}

if {[auto_execok gcc] ne ""} {
    set binary [hp::test::model::compile test_bringup {test_bringup.c hp_bringup.c}]
    expect_equal "bring-up code against a software port" {
        lindex [split [string trim [exec $binary]] \n] end
    } "29 passed, 0 failed"

    # The host glue through its DPI-C tick: the port answers, is silent from
    # the start, or falls silent at tick 3000 after the bring-up.
    set binary [hp::test::model::compile test_host {test_host.c hp_host.c hp_bringup.c}]
    proc hp::test::model::host {binary args} {
        set text [exec env -u HP_HOST $binary {*}$args]
        regexp {writes (\d+) state0 \S+ state1 (\S+) state2 (\S+) state3 (\S+) state4 (\S+)} $text -> writes ok absent cal lock
        list $writes $ok $absent $cal $lock
    }
    lassign [hp::test::model::host $binary] writes ok absent cal lock
    expect_equal "host writes in a bring-up" {set writes} 4
    expect_equal "host reports success" {expr {$ok > 0 && $absent == -1 && $cal == -1 && $lock == -1}} 1
    lassign [hp::test::model::host $binary 0] writes ok absent
    expect_equal "silent port never succeeds" {list $writes $ok} {0 -1}
    expect_equal "silent port reported within the bound" {expr {$absent > 100 && $absent <= 110}} 1
    lassign [hp::test::model::host $binary 3000] writes ok absent
    expect_equal "port falling silent is reported" {expr {$ok < 3000 && $absent > 3000 && $absent <= 3000 + 34 + 100 + 5}} 1
} else {
    hp::test::Fail "bring-up code" "gcc is not on PATH"
}

file delete -force $hp::test::model::dir
