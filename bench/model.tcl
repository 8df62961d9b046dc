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
hp::model::check_ports $lib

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
foreach library {preset start figures held null drift bbpd} { source [file join $here lib $library.tcl] }
set standin 1
set injection [hp::model::injection $hp::model::standin]
set model_fit $fit

# The analog top runs slower than the ring rig, so a preset near the end of
# its band can need a FINE code past the rail there; that part has no
# 800 MHz preset either.
# The analog top's detectors hold the codes that the search finds on the
# detector cell at this corner, as after every start of the product.
set calibration [hp::bbpd::calibrate $rig]
set trim [list [dict get $calibration early] [dict get $calibration pol]]
puts [format "detector trims on the analog top: EARLY %d, POL %d" {*}$trim]
if {$preset_800 ne "" && [catch {hp::model::null_run $rig $preset_800 $trim} found options]} {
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
# detectors
# ---------------------------------------------------------------------------

# The part's detectors start from the three-sigma offset before calibration
# in the detector mismatch record, EARLY at plus and POL at minus that
# figure, so that the two trims are searched towards opposite ends. The
# trim step is the cell bench's at each corner (hp::bbpd::lsb, mismatch off,
# schematic). The record was run at tt and ss_hot only, so ss_cold and
# ff_cold take the tt offset in trim codes, 19.4 of them.
set trim_record {
    tt       {offset_ps 115.0 lsb_ps  5.92}
    ss_hot   {offset_ps 149.0 lsb_ps 15.04}
    ss_cold  {offset_ps 178.5 lsb_ps  9.20}
    ff_cold  {offset_ps  54.5 lsb_ps  2.81}
}
set corner_name [dict get $corner name]
if {![dict exists $trim_record $corner_name]} {
    error "no detector offset or trim step recorded at corner $corner_name (known: [join [dict keys $trim_record] {, }])"
}
set part_offset [dict get $trim_record $corner_name offset_ps]
set detectors [dict create early_ps $part_offset pol_ps [expr {-$part_offset}] \
                   lsb_ps [dict get $trim_record $corner_name lsb_ps]]
set detector_standin 0
puts [format "detectors: offsets %+.1f ps (EARLY) and %+.1f ps (POL) before calibration, trim step %.2f ps%s" \
    [dict get $detectors early_ps] [dict get $detectors pol_ps] [dict get $detectors lsb_ps] \
    [expr {$detector_standin ? " (stand-in)" : ""}]]

# ---------------------------------------------------------------------------
# behavioural loop
# ---------------------------------------------------------------------------

# Steps of up to 100 ps. The detectors integrate over SMP, so no ring edge
# is timed to a step, and a 1.9 GHz ring still gets two steps a half cycle
# for the counter. A tt bring-up gave the same times at 20, 50 and 100 ps,
# and the same times to the printed digit with the calibration in (lock
# 10.14, relock 6.72 us), in 48 CPU-s at 100 ps against 64 at 50 ps.
set model_step 100e-12

proc model_deck {name settings} {
    global dir lib vdd model_fit injection detectors model_step
    set wave [file join $dir $name.dat]
    set deck [file join $dir $name.sp]
    hp::spice::write $deck [hp::model::deck [dict merge [dict create lib $lib vdd $vdd fit $model_fit \
        injection $injection detectors $detectors wave $wave stop_ref 0 step $model_step] $settings]]\n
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
set calibrations {}
set k 0
foreach log [hp::model::run_all $jobs] {
    set wave [file join $dir bringup_$k.dat]
    set end [hp::model::end_time $log]
    set events [hp::model::events $wave $end $vdd]
    lappend phases [hp::model::bringup_figures $events $hp::model::reset_at $hp::model::stop_hold $bringup_stop]
    lappend calibrations [hp::model::calibration $wave $end $vdd]
    incr k
}
puts [hp::model::phase_table $starts $phases]

# Calibrated codes and the offsets left, each the worst over the phases.
# CAL runs once from reset, and a rate change keeps the codes.
set calibrated [dict create cal_runs 0 trim_kept 1]
set k 0
foreach calibration $calibrations {
    if {[dict get $calibration done] eq ""} {
        error "bring-up from start phase $k: CAL never fell, so the model's logic did not calibrate the detectors"
    }
    dict set calibrated cal_runs [expr {max([dict get $calibrated cal_runs], [dict get $calibration runs])}]
    if {![dict get $calibration kept]} { dict set calibrated trim_kept 0 }
    foreach side {early pol} {
        set code [dict get $calibration $side]
        set left [hp::model::trim_residual [dict get $detectors ${side}_ps] $code [dict get $detectors lsb_ps]]
        if {![dict exists $calibrated ${side}_ps] || abs($left) > abs([dict get $calibrated ${side}_ps])} {
            dict set calibrated ${side}_ps $left
            dict set calibrated $side $code
        }
    }
    puts [format "start phase %d: CAL ran %d time(s), done at %.3f us, EARLY code %d, POL code %d%s" $k \
        [dict get $calibration runs] [expr {([dict get $calibration done] - $hp::model::reset_at) * 1e6}] \
        [dict get $calibration early] [dict get $calibration pol] \
        [expr {[dict get $calibration kept] ? ", kept to the end" : ", changed later"}]]
    incr k
}
puts [format "calibration: EARLY code %d leaves %+.2f ps, POL code %d leaves %+.2f ps" \
    [dict get $calibrated early] [dict get $calibrated early_ps] [dict get $calibrated pol] [dict get $calibrated pol_ps]]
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

# The tracking dither at 800 MHz: a preset start held in lock, PH0's phase
# at every reference edge over at least 256 locked periods.
if {$model_preset ne ""} {
    set dither_deck [model_deck dither [dict create start 0.41 stop 14e-6 run_on 1]]
    hp::model::run_all [list [list $dither_deck [preset_program $model_preset 0]]]
    set phases [hp::model::locked_phases [file join $dir dither.dat] $vdd [expr {1.0 / $hp::model::f_ref}]]
    if {[llength $phases] < 256} { error "dither: [llength $phases] locked periods, 256 needed" }
    set dither [hp::measure::dither $phases $hp::model::f_ref [expr {16 * $hp::model::f_ref}]]
    puts [format "dither at 800 MHz over %d locked periods: %.2f ps rms" [dict get $dither samples] [dict get $dither dither_ps]]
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
hp::spice::figure trim_early          [dict get $calibrated early] %d
hp::spice::figure trim_pol            [dict get $calibrated pol] %d
hp::spice::figure residual_early_ps   [dict get $calibrated early_ps]
hp::spice::figure residual_pol_ps     [dict get $calibrated pol_ps]
hp::spice::figure cal_runs            [dict get $calibrated cal_runs] %d
hp::spice::figure trim_kept           [dict get $calibrated trim_kept] %d
if {$model_preset ne ""} {
    hp::spice::figure residual_lsb        $residual %d
    hp::spice::figure residual_locked     [llength [lsearch -all -real -not $residual_lock -1]] %d
    hp::spice::figure residual_lock_us    [worst $residual_lock {worst residual}]
    hp::spice::figure dither_ps           [dict get $dither dither_ps]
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
hp::spice::figure offset_early_ps     [dict get $detectors early_ps]
hp::spice::figure offset_pol_ps       [dict get $detectors pol_ps]
hp::spice::figure trim_lsb_ps         [dict get $detectors lsb_ps]
hp::spice::figure detector_standin    $detector_standin %d
if {$drift_held ne ""} { hp::spice::figure drift_held $drift_held %d }
hp::spice::figure cpu_s               [hp::spice::cpu_seconds] %.1f
