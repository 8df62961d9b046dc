#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# plots.tcl  datasheet pictures from bench run folders
# ---------------------------------------------------------------------------
# usage: tclsh bench/plots.tcl bands RUN_DIR PNG TITLE
#        tclsh bench/plots.tcl lock  RUN_DIR PNG
#        tclsh bench/plots.tcl track RUN_DIR PNG NULL_PS TITLE

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring preset start figures loop null track plot} { source [file join $here lib $library.tcl] }

lassign $argv kind dir png extra title
switch -- $kind {
    bands {
        set csv [file join $dir bands.csv]
        if {![file exists $csv]} { error "no bands.csv in $dir" }
        hp::plot::bands $csv $png $extra
    }
    lock {
        set file [file join $dir loop.dat]
        set saved [file join $dir loop_settings.txt]
        foreach need [list $file $saved] { if {![file exists $need]} { error "no [file tail $need] in $dir" } }
        set settings [read [set in [open $saved]]]
        close $in
        hp::plot::lock [hp::figures::analyse $file $settings] $dir $png [dict get $settings enable_at]
    }
    track {
        set file [file join $dir track.dat]
        if {![file exists $file]} { error "no track.dat in $dir" }
        hp::measure::Number plots null_ps $extra
        hp::plot::track [hp::wave::read $file] [dict get [hp::spice::corner tt] vdd] $dir $png $extra $title
    }
    default { error "usage: tclsh bench/plots.tcl bands|lock|track RUN_DIR PNG ?TITLE | NULL_PS TITLE?" }
}
