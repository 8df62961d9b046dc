#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# model.tcl  behavioural loop fitted at the corner, run by the bring-up code
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring loop model} { source [file join $here lib $library.tcl] }

lassign [hp::ring::bench $argv] options corner dir rig
set vdd [dict get $corner vdd]

# HP_MODEL_RTL names another folder of logic sources holding hp_ctrl.sv.
set rtl [expr {[info exists ::env(HP_MODEL_RTL)] && $::env(HP_MODEL_RTL) ne ""
               ? $::env(HP_MODEL_RTL) : [file join $hp::spice::root rtl]}]
set lib [file join $dir model_lib]
exec [file join $hp::spice::root model build.sh] $lib $rtl >@ stdout 2>@ stderr

# ---------------------------------------------------------------------------
# ring fit
# ---------------------------------------------------------------------------

set points [hp::model::ring_points $rig [dict get $corner process]]
set fit [hp::model::fit $points]
foreach point $points {
    lassign $point band fine f
    puts [format "ring band %2d FINE %3d  %8.2f MHz  fit %8.2f MHz" $band $fine [expr {$f / 1e6}] \
        [expr {[hp::model::frequency $fit $band $fine] / 1e6}]]
}
puts [format "fit: f_zero %.2f MHz, f_lsb %.1f kHz, band bit weights %s" [expr {[dict get $fit f_zero] / 1e6}] \
    [expr {[dict get $fit f_lsb] / 1e3}] [join [lmap bit {0 1 2 3 4} {format %.4f [dict get $fit c_b$bit]}]]]

# A curve this far off the ring would give lock figures of another circuit.
if {[dict get $fit error_pct] > 2.0} {
    error [format "the tuning fit is %.2f %% off the ring at its worst point, more than 2 %%" [dict get $fit error_pct]]
}

# A ring whose bands leave 800 MHz out has no preset; the bring-up still
# runs and shows what the logic makes of it.
if {[catch {hp::model::preset $fit 800e6} preset_800]} {
    puts "no preset for 800 MHz: $preset_800"
    set preset_800 ""
}

# ---------------------------------------------------------------------------
# injection
# ---------------------------------------------------------------------------

# The null run gives beta, the null and the detector zero on transistors at
# the 800 MHz codes. It takes about 20 CPU-minutes at tt, so it runs only
# when HP_MODEL_NULL is 1; otherwise the stand-in values are used and
# flagged.
set standin 1
set injection $hp::model::standin
if {[info exists ::env(HP_MODEL_NULL)] && $::env(HP_MODEL_NULL) eq "1"} {
    foreach library {preset start null} { source [file join $here lib $library.tcl] }
    if {$preset_800 eq ""} { error "null run: no preset for 800 MHz" }
    set found [hp::null::stepped $rig $preset_800 {-4 4}]
    puts [hp::null::report $found]
    if {[dict get $found zero_ps] eq ""} { error "null run: EARLY does not flip between FINE offsets -6 and 6" }
    set injection [dict create beta [dict get $found beta] null_ps [dict get $found null_ps] zero_ps [dict get $found zero_ps]]
    set standin 0
}
puts [format "injection: beta %.3f, null %.1f ps, detector zero %.1f ps%s" [dict get $injection beta] \
    [dict get $injection null_ps] [dict get $injection zero_ps] [expr {$standin ? " (stand-in)" : ""}]]

# ---------------------------------------------------------------------------
# behavioural loop
# ---------------------------------------------------------------------------

proc model_deck {name settings} {
    global dir lib vdd fit injection
    set wave [file join $dir $name.dat]
    set deck [file join $dir $name.sp]
    hp::spice::write $deck [hp::model::deck [dict merge [dict create lib $lib vdd $vdd fit $fit \
        injection $injection wave $wave stop_ref 0] $settings]]\n
    return $deck
}

proc preset_program {preset offset} {
    format "preset 16 %d %d" [dict get $preset band] [expr {[dict get $preset fine] + $offset}]
}

# bring-up, 800 -> 400 -> 800 MHz, then the reference stops. Captures from
# the preset codes over eight start phases are the loop bench's settling run.
set bringup_stop 150e-6
set logs [hp::model::run_all [list [list [model_deck bringup [dict create start 0.3 stop $bringup_stop stop_ref 1]] bringup]]]
set events [hp::model::events [file join $dir bringup.dat] [hp::model::end_time [lindex $logs 0]] $vdd]
set figures [hp::model::bringup_figures $events $hp::model::reset_at $hp::model::stop_hold $bringup_stop]
if {![dict get $figures locked]} {
    puts [format "no lock: the host gave up (state %d), so the step that found no lock is the rest of the run" \
        [dict get $figures host_state]]
}

# the fine-search residual forced to its worst, both signs, from a start
# error of 0.4 of a period
if {$preset_800 ne ""} {
    set residual [hp::model::residual $fit [dict get $preset_800 band] [dict get $preset_800 fine] 16]
    set jobs {}
    foreach sign {1 -1} name {residual_up residual_down} {
        lappend jobs [list [model_deck $name [dict create start 0.41 stop 40e-6]] \
                          [preset_program $preset_800 [expr {$sign * $residual}]]]
    }
    set residual_lock {}
    foreach log [hp::model::run_all $jobs] name {residual_up residual_down} {
        set events [hp::model::events [file join $dir $name.dat] [hp::model::end_time $log] $vdd]
        lappend residual_lock [hp::model::capture_figure $events $hp::model::reset_at]
    }
    puts "worst residual +/-$residual LSB, reset to lock (us): [join [lmap t $residual_lock {format %.2f $t}]]"
}

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

# Slowest lock among the runs that locked; none locking leaves no figure.
proc worst {values what} {
    set locked [lsearch -all -inline -real -not $values -1]
    if {![llength $locked]} { error "$what: no run reached the lock flag" }
    tcl::mathfunc::max {*}$locked
}

# After a step without lock, the later steps were never reached and are
# not printed.
foreach name {lock_us relock_us relock_up_us absent_us} {
    if {[dict exists $figures $name]} { hp::spice::figure $name [dict get $figures $name] }
}
if {[dict exists $figures ref_absent_reported]} {
    hp::spice::figure ref_absent_reported [dict get $figures ref_absent_reported] %d
}
if {$preset_800 ne ""} {
    hp::spice::figure residual_lsb        $residual %d
    hp::spice::figure residual_locked     [llength [lsearch -all -real -not $residual_lock -1]] %d
    hp::spice::figure residual_lock_us    [worst $residual_lock {worst residual}]
}
hp::spice::figure fit_error_pct       [dict get $fit error_pct]
hp::spice::figure beta                [dict get $injection beta]
hp::spice::figure null_ps             [dict get $injection null_ps]
hp::spice::figure zero_ps             [dict get $injection zero_ps]
hp::spice::figure injection_standin   $standin %d
