#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# plots.tcl  datasheet pictures from bench run folders
# ---------------------------------------------------------------------------
# usage: tclsh bench/plots.tcl bands RUN_DIR PNG TITLE
#        tclsh bench/plots.tcl lock  RUN_DIR PNG VDD

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring preset loop plot} { source [file join $here lib $library.tcl] }

lassign $argv kind dir png extra
switch -- $kind {
    bands {
        set csv [file join $dir bands.csv]
        if {![file exists $csv]} { error "no bands.csv in $dir" }
        hp::plot::bands $csv $png $extra
    }
    lock {
        set file [file join $dir loop.dat]
        if {![file exists $file]} { error "no loop.dat in $dir" }
        hp::plot::lock [hp::loop::analyse $file $extra] $dir $png $hp::loop::enable_at
    }
    default { error "usage: tclsh bench/plots.tcl bands|lock RUN_DIR PNG TITLE|VDD" }
}
