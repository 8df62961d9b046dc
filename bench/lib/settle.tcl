# ---------------------------------------------------------------------------
# settle.tcl  settling run of the loop on the fitted model
# ---------------------------------------------------------------------------

namespace eval hp::settle {
    variable phases    8
    variable stop      40e-6
    variable held_for  64

    # largest time step, as the model bench's bring-ups take it
    variable step      50e-12
}

# The model fitted at the corner from the preset search and the null run, then the
# preset capture from eight start phases a period apart by eighths. Each run
# must raise the lock flag and hold it for held_for reference periods up to
# its end. Returns the lock times (us, -1 for none) and the runs that failed.
proc hp::settle::run {rig preset null} {
    variable phases
    variable stop
    variable held_for
    variable step
    set dir [dict get $rig dir]
    set vdd [dict get $rig vdd]
    set lib [file join $dir model_lib]
    exec [file join $hp::spice::root model build.sh] $lib [file join $hp::spice::root rtl] >@ stdout 2>@ stderr

    # tuning fit from the preset search's own ring runs, which set every
    # band bit and two or more FINE codes at the preset band, with no
    # quadratic load term because they span only the bands near the preset
    set points [dict get $preset points]
    set fit [hp::model::fit $points 0]
    if {[dict get $fit error_pct] > 2.0} {
        error [format "settle: the tuning fit is %.2f %% off the ring at its worst point" [dict get $fit error_pct]]
    }

    # The ring rig runs faster than the analog top, whose detector samplers
    # load the ring nodes; the curve is scaled to the analog top's
    # free-running frequency at the preset, from the null run's FINE trim.
    set scale 1.0
    if {[llength [dict get $null free]] == 4} {
        lassign [dict get $null free] fine_free measured
        set scale [expr {$measured / [hp::model::frequency $fit [dict get $preset band] $fine_free]}]
        dict set fit f_zero [expr {$scale * [dict get $fit f_zero]}]
        dict set fit f_lsb  [expr {$scale * [dict get $fit f_lsb]}]
    }
    # The null run is made at the tracking SEG state only, so the capture's
    # strong pulse takes the same figures here; the model bench has both.
    set injection [hp::model::injection [dict create beta [dict get $null beta] null_ps [dict get $null null_ps] \
        zero_ps [dict get $null zero_ps]]]

    # captures from the preset codes
    set program [format "preset %d %d %d" [hp::null::ratio $preset] [dict get $preset band] [dict get $preset fine]]
    set jobs {}
    for {set k 0} {$k < $phases} {incr k} {
        set wave [file join $dir settle_$k.dat]
        set deck [file join $dir settle_$k.sp]
        hp::spice::write $deck [hp::model::deck [dict create lib $lib vdd $vdd fit $fit injection $injection \
            wave $wave stop_ref 0 start [expr {$k / double($phases) + 0.01}] stop $stop step $step \
            late [expr {($held_for + 8) / $hp::model::f_ref}]]]\n
        lappend jobs [list $deck $program]
    }
    set logs [hp::model::run_all $jobs]

    set times {}
    set failed {}
    set k 0
    foreach log $logs {
        set end [hp::model::end_time $log]
        set events [hp::model::events [file join $dir settle_$k.dat] $end $vdd]
        set lock [hp::model::capture_figure $events $hp::model::reset_at]
        lappend times $lock
        set rises [dict get $events locked_a rise]
        set falls [dict get $events locked_a fall]
        set last_rise [lindex $rises end]
        set held [expr {$lock != -1 && [dict get $events locked_a final]
            && ($last_rise eq "" || $end - $last_rise >= $held_for / $hp::model::f_ref)
            && ([llength $falls] == 0 || [lindex $falls end] < $last_rise)}]
        if {!$held} { lappend failed $k }
        incr k
    }
    dict create times $times failed $failed fit $fit scale $scale
}
