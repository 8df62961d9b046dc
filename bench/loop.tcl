#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# loop.tcl  loop figures on transistors at N times the reference
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring preset start figures loop null held model settle track agree step plot bbpd} {
    source [file join $here lib $library.tcl]
}

lassign [hp::ring::bench $argv] options corner dir rig
set vdd [dict get $corner vdd]
set hp::loop::ratio [dict get $options ratio]
set N $hp::loop::ratio

set logic [file join $hp::spice::root build cosim hp_loop_logic.so]
if {![file exists $logic]} { error "the co-simulated logic $logic is not built (make cosim)" }

# ---------------------------------------------------------------------------
# preset codes and the injection null
# ---------------------------------------------------------------------------

# Both detectors are calibrated first, as at every start of the product, on
# the detector cell at this corner with the logic's search through d_cosim;
# every later run holds their codes.
set calibration [hp::bbpd::calibrate $rig]
set trim [list [dict get $calibration early] [dict get $calibration pol]]
puts [format "detector trims: EARLY %d, POL %d" {*}$trim]

set target [expr {$hp::loop::ratio * $hp::loop::f_ref}]
set preset [hp::preset::search $rig $target]
dict set preset trim_early [lindex $trim 0]
dict set preset trim_pol   [lindex $trim 1]
set null   [hp::null::stepped $rig $preset {-4 4} [dict create name null step [expr {![dict get $options full]}] detector_trim $trim]]
puts [format "preset: band %d FINE %d (%.2f MHz on the ring rig, FINE %d on the analog top)" \
    [dict get $preset band] [dict get $preset fine] [expr {[dict get $preset frequency] / 1e6}] [dict get $null fine]]
dict set preset fine [dict get $null fine]
puts [hp::null::report $null]
puts [format "null %.1f ps, beta %.3f, detector zero %s" [dict get $null null_ps] [dict get $null beta] \
    [expr {[dict get $null zero_ps] eq "" ? "outside the offsets" : [format "%.1f ps" [dict get $null zero_ps]]}]]
if {[dict get $null zero_ps] eq ""} { error "loop: EARLY keeps one sign over every null run, no detector zero to hold" }

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

if {![dict get $options full]} {
    # The held window: the injected ring at the code of the detector zero,
    # on transistors alone, kept as a diagnostic of the held difference.
    set held  [dict get $null held]
    set code  [dict get $held fine]
    set wrong [hp::held::wrong_signs $null]
    puts [format "held at FINE %d: offset %.1f ps, correction %.1f ps, EARLY %.2f, spur %.2f dBc, %.3f mW" $code \
        [expr {[dict get $held offset] * 1e12}] [expr {[dict get $held correction] * 1e12}] [dict get $held early] \
        [dict get $held spur_dbc] [dict get $held power_mw]]
    if {[llength $wrong]} { puts "EARLY reads the wrong side of the zero at FINE [join $wrong {, }]" }

    # The tracked window: hp_ctrl through d_cosim starts in lock at the
    # preset band, the detectors' calibrated codes and the code just above
    # the detector zero, and tracks on the transistors; the figures come from
    # its last periods, with the tracking dither in them.
    set start [dict replace $preset fine [hp::held::above $null]]
    set track [hp::track::run $rig $start $N [dict get $null null_ps] [file join $dir track.dat]]
    puts [format "tracked: started in lock at %.0f ns, tracking %d periods later, %d tracked periods, FINE %d at the end" \
        [dict get $track injection_ns] [dict get $track track_periods] [dict get $track tracked_periods] \
        [dict get $track fine_end]]
    puts [format "tracked windows: spe %.1f then %.1f ps, EARLY high %.2f then %.2f" \
        [dict get $track spe_prev_ps] [dict get $track spe_ps] [dict get $track early_share_prev] \
        [dict get $track early_share]]
    puts [format "last window: correction %.1f ps, FINE span %d, POL wrong %d, counts off %d, failed rules: %s" \
        [dict get $track correction_ps] [dict get $track fine_span] [dict get $track pol_wrong] [dict get $track count_wrong] \
        [expr {[llength [dict get $track failures]] ? [join [dict get $track failures] ", "] : "none"}]]

    # Settling from the preset codes and a phase error on the model fitted
    # here, from eight start phases; the tracked window shows the count, the
    # detector's balance, FINE and POL on the transistors.
    set settle [hp::settle::run $rig $preset $null]
    puts [format "model curve scaled by %.4f to the analog top" [dict get $settle scale]]
    puts [format "model settling from eight start phases, lock flag after reset (us): %s%s" \
        [join [lmap t [dict get $settle times] {format %.2f $t}]] \
        [expr {[llength [dict get $settle failed]] ? "; not held from phase [join [dict get $settle failed] {, }]" : ""}]]
    # The 50 ps reference step: the transistors go on from the held window
    # with the reference period trimmed until the injection no longer pulls,
    # and the model's twins are run at the same codes and period.
    set stepped [dict get $null step]
    puts [format "step: reference period trimmed by %.2f ps in %d trim(s), correction %.2f ps before the step, offset %.1f ps" \
        [expr {[dict get $stepped trim] * 1e12}] [dict get $stepped trims] [expr {[dict get $stepped correction] * 1e12}] \
        [expr {[dict get $stepped offset] * 1e12}]]
    set model [hp::step::model $rig $preset $null $code [file join $dir model_lib] [dict get $stepped period]]
    set step [hp::step::compare $stepped $model]
    puts [format "reference step at the pad %.2f ps" [dict get $step pad_ps]]
    puts [dict get $step table]

    set locked [expr {![llength [dict get $settle failed]] && ![llength [dict get $track failures]]}]
    hp::spice::figure locked          $locked %d
    hp::spice::figure spe_ps          [dict get $track spe_ps]
    hp::spice::figure spe_prev_ps     [dict get $track spe_prev_ps]
    hp::spice::figure spur_dbc        [dict get $track spur_dbc]
    hp::spice::figure power_mw        [dict get $track power_mw]
    hp::spice::figure correction_ps   [dict get $track correction_ps]
    hp::spice::figure early_share     [dict get $track early_share]
    hp::spice::figure early_share_prev [dict get $track early_share_prev]
    hp::spice::figure fine_span       [dict get $track fine_span] %d
    hp::spice::figure trim_early      [lindex $trim 0] %d
    hp::spice::figure trim_pol        [lindex $trim 1] %d
    hp::spice::figure beta            [dict get $null beta]
    hp::spice::figure null_ps         [dict get $null null_ps]
    hp::spice::figure zero_ps         [dict get $null zero_ps]
    hp::spice::figure held_spe_ps     [expr {[dict get $null zero_ps] - [dict get $null null_ps]}]
    hp::spice::figure held_spur_dbc   [dict get $held spur_dbc]
    hp::spice::figure wrong_signs     [llength $wrong] %d
    hp::spice::figure settle_lock_us  [tcl::mathfunc::max {*}[dict get $settle times]]
    hp::spice::figure step_err_pct    [dict get $step step_err_pct]
    hp::spice::figure step_correction_ps [expr {[dict get $stepped correction] * 1e12}]
    hp::spice::figure cpu_s           [hp::spice::cpu_seconds] %.1f
    exit 0
}

# ---------------------------------------------------------------------------
# closed loop from a 0.4 T start error (make loop-full)
# ---------------------------------------------------------------------------

set inj_delay [hp::start::inj_delay $rig]
set file  [file join $dir loop.dat]
set found [hp::loop::run $rig $preset [dict get $null null_ps] $inj_delay $file]

puts [format "start error %.3f T; %d periods after enable; lock flag %.2f us after enable; FINE %s at the end; failed rules: %s" \
    [dict get $found start_error] [dict get $found periods] [dict get $found lock_us] \
    [expr {[dict exists $found fine_end] ? [dict get $found fine_end] : "-"}] \
    [expr {[llength [dict get $found failures]] ? [join [dict get $found failures] ", "] : "none"}]]
if {[dict get $options plot] ne ""} {
    hp::plot::lock $found $dir [dict get $options plot] $hp::loop::enable_at
}

foreach name {spe_ps spur_dbc correction_ps} {
    if {![dict exists $found $name]} { error "loop: the run ended before $name could be measured" }
}
hp::spice::figure locked        [dict get $found locked] %d
hp::spice::figure spe_ps        [dict get $found spe_ps]
hp::spice::figure spur_dbc      [dict get $found spur_dbc]
hp::spice::figure power_mw      [dict get $found power_mw]
hp::spice::figure correction_ps [dict get $found correction_ps]
hp::spice::figure beta          [dict get $null beta]
hp::spice::figure null_ps       [dict get $null null_ps]
hp::spice::figure zero_ps       [dict get $null zero_ps]
hp::spice::figure start_error_t [dict get $found start_error]
hp::spice::figure spe_a0b0_ps   [dict get $found spe_a0b0_ps]
hp::spice::figure spur_a0b0_dbc [dict get $found spur_a0b0_dbc]
hp::spice::figure periods       [dict get $found periods] %d
hp::spice::figure cpu_s         [hp::spice::cpu_seconds] %.1f
