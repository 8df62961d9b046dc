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

# beta, null and detector zero at both SEG states and the pulse width, from
# the analog top at the 800 MHz codes. A ring with no 800 MHz preset cannot
# be injected there, so its bring-up runs on the stand-in values, flagged.
foreach library {preset start figures held null drift} { source [file join $here lib $library.tcl] }
set standin 1
set injection [hp::model::injection $hp::model::standin]
set model_fit $fit

# The analog top runs slower than the ring rig, so a preset near the end of
# its band can need a FINE code past the rail there; that part has no
# 800 MHz preset either.
if {$preset_800 ne "" && [catch {hp::model::null_run $rig $preset_800} found options]} {
    if {![string match "null trim: * needs FINE *" $found]} { error $found [dict get $options -errorinfo] }
    puts "no 800 MHz preset on the analog top: $found"
    set preset_800 ""
}
if {$preset_800 ne ""} {
    foreach state {1 0} key {runs_seg runs} {
        puts "null run, SEG $state:"
        puts [hp::null::report [dict create runs [dict get $found $key]]]
    }
    set injection [hp::model::injection $found]
    set standin 0

    # The ring rig runs faster than the analog top, whose detector samplers
    # load the ring nodes, so the curve is scaled to the analog top's
    # free-running frequency at the trim's first code.
    lassign [dict get $found free] fine_free measured
    set scale [expr {$measured / [hp::model::frequency $fit [dict get $preset_800 band] $fine_free]}]
    dict set model_fit f_zero [expr {$scale * [dict get $fit f_zero]}]
    dict set model_fit f_lsb  [expr {$scale * [dict get $fit f_lsb]}]
    puts [format "trimmed FINE %d on the analog top, curve scaled by %.4f" [dict get $found fine] $scale]
} else {
    puts "no null run without an 800 MHz preset: stand-in injection figures"
}
puts [format "injection: SEG low beta %.3f, null %.1f ps, zero %.1f ps; SEG high beta %.3f, null %.1f ps, zero %.1f ps; width %.1f ps%s" \
    [dict get $injection beta] [dict get $injection null_ps] [dict get $injection zero_ps] \
    [dict get $injection beta_seg] [dict get $injection null_seg_ps] [dict get $injection zero_seg_ps] \
    [dict get $injection width_ps] [expr {$standin ? " (stand-in)" : ""}]]

# ---------------------------------------------------------------------------
# behavioural loop
# ---------------------------------------------------------------------------

# Steps of up to 50 ps, where the loop bench's settling run keeps 20 ps.
# The detectors integrate over SMP, so no ring edge is timed to a step, and
# a 1.6 GHz ring still gets six steps a half cycle for the counter. A tt
# bring-up gave the same times at 20, 50 and 100 ps.
set model_step 50e-12

proc model_deck {name settings} {
    global dir lib vdd model_fit injection model_step
    set wave [file join $dir $name.dat]
    set deck [file join $dir $name.sp]
    hp::spice::write $deck [hp::model::deck [dict merge [dict create lib $lib vdd $vdd fit $model_fit \
        injection $injection wave $wave stop_ref 0 step $model_step] $settings]]\n
    return $deck
}

proc preset_program {preset offset} {
    format "preset 16 %d %d" [dict get $preset band] [expr {[dict get $preset fine] + $offset}]
}

# Bring-up, 800 -> 400 -> 800 MHz, then the reference stops, from eight
# start phases. Each start phase is also the step the phase takes while
# the ring runs free after each rate change, so that both relocks start
# from eight phases as well.
set bringup_stop 150e-6
set starts {}
set jobs {}
for {set k 0} {$k < 8} {incr k} {
    set phase [expr {$k / 8.0}]
    lappend starts [list [expr {$phase + 0.01}] $phase]
    lappend jobs [list [model_deck bringup_$k [dict create start [expr {$phase + 0.01}] relock_phase $phase \
        stop $bringup_stop stop_ref 1]] bringup]
}
set phases {}
set k 0
foreach log [hp::model::run_all $jobs] {
    set events [hp::model::events [file join $dir bringup_$k.dat] [hp::model::end_time $log] $vdd]
    lappend phases [hp::model::bringup_figures $events $hp::model::reset_at $hp::model::stop_hold $bringup_stop]
    incr k
}
puts [hp::model::phase_table $starts $phases]
set figures [hp::model::worst_phases $phases]
if {[dict get $figures locked] < 8} {
    puts [format "no lock in %d of 8 start phases: the host gave up, so the step that found no lock is the rest of the run" \
        [expr {8 - [dict get $figures locked]}]]
}

# the fine-search residual forced to its worst, both signs, from a start
# error of 0.4 of a period
if {[catch {hp::model::preset $model_fit 800e6} model_preset]} { set model_preset "" }
if {$model_preset ne ""} {
    set residual [hp::model::residual $model_fit [dict get $model_preset band] [dict get $model_preset fine] 16]
    set jobs {}
    foreach sign {1 -1} name {residual_up residual_down} {
        lappend jobs [list [model_deck $name [dict create start 0.41 stop 40e-6]] \
                          [preset_program $model_preset [expr {$sign * $residual}]]]
    }
    set residual_lock {}
    foreach log [hp::model::run_all $jobs] name {residual_up residual_down} {
        set events [hp::model::events [file join $dir $name.dat] [hp::model::end_time $log] $vdd]
        lappend residual_lock [hp::model::capture_figure $events $hp::model::reset_at]
    }
    puts "worst residual +/-$residual LSB, reset to lock (us): [join [lmap t $residual_lock {format %.2f $t}]]"
}

# ---------------------------------------------------------------------------
# lock held over temperature
# ---------------------------------------------------------------------------

# The logic's loss-of-lock window at reset: WINDOW 15, 16 codes a step.
set window_codes 240

# The 400 and 800 MHz presets of the ring rig's fit are held again by ring
# runs at the far end of the temperature range, as tracking would hold them.
set drift_held ""
if {[catch {list [hp::model::preset $fit 400e6] [hp::model::preset $fit 800e6]} drift_presets]} {
    puts "no drift check: $drift_presets"
} else {
    lassign $drift_presets preset_400 preset_800_ring
    set drift [hp::drift::held $rig [dict get $corner temp] [dict create 8 $preset_400 16 $preset_800_ring] $window_codes]
    foreach line [hp::drift::lines $drift] { puts $line }
    set drift_held [dict get $drift held]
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

# A step that no phase reached is not printed.
foreach name {lock_us relock_us relock_up_us absent_us} {
    if {[dict exists $figures $name]} {
        hp::spice::figure $name [dict get $figures $name]
        hp::spice::figure ${name}_phase [dict get $figures ${name}_phase] %d
    }
}
if {[dict exists $figures ref_absent_reported]} {
    hp::spice::figure ref_absent_reported [dict get $figures ref_absent_reported] %d
}
hp::spice::figure phases_locked [dict get $figures locked] %d
if {$model_preset ne ""} {
    hp::spice::figure residual_lsb        $residual %d
    hp::spice::figure residual_locked     [llength [lsearch -all -real -not $residual_lock -1]] %d
    hp::spice::figure residual_lock_us    [worst $residual_lock {worst residual}]
}
hp::spice::figure fit_error_pct       [dict get $fit error_pct]
hp::spice::figure beta                [dict get $injection beta]
hp::spice::figure null_ps             [dict get $injection null_ps]
hp::spice::figure zero_ps             [dict get $injection zero_ps]
hp::spice::figure beta_seg            [dict get $injection beta_seg]
hp::spice::figure null_seg_ps         [dict get $injection null_seg_ps]
hp::spice::figure zero_seg_ps         [dict get $injection zero_seg_ps]
hp::spice::figure width_ps            [dict get $injection width_ps]
hp::spice::figure injection_standin   $standin %d
if {$drift_held ne ""} { hp::spice::figure drift_held $drift_held %d }
