#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# plots.tcl  datasheet pictures from bench run folders
# ---------------------------------------------------------------------------
# usage: tclsh bench/plots.tcl bands RUN_DIR PNG TITLE
#        tclsh bench/plots.tcl lock  RUN_DIR PNG
#        tclsh bench/plots.tcl track RUN_DIR PNG NULL_PS TITLE
#        tclsh bench/plots.tcl ringil RUN_DIR PNG TITLE   (the folder of make ringil)

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring preset start figures loop null track ringil plot} { source [file join $here lib $library.tcl] }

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
    ringil {
        # the nominal part first, then the seeds in order; a sample that
        # ended before its spacing was read is named and left out
        set folders [lsort -dictionary [glob -nocomplain -directory $dir -type d seed*]]
        if {[file isdirectory [file join $dir nominal]]} { set folders [linsert $folders 0 [file join $dir nominal]] }
        if {![llength $folders]} { error "no sample folders in $dir" }
        set samples {}
        foreach folder $folders {
            set log [file join $folder run.log]
            if {![file exists $log]} { error "no run.log in $folder" }
            set found [hp::ringil::spacings [read [set in [open $log]]]]
            close $in
            if {![llength $found]} { puts "[file tail $folder]: no spacing read, left out of the plot"; continue }
            lappend samples [file tail $folder] $found
        }
        hp::plot::ringil $samples $dir $png 12 $extra
    }
    default { error "usage: tclsh bench/plots.tcl bands|lock|track|ringil RUN_DIR PNG ?TITLE | NULL_PS TITLE?" }
}
