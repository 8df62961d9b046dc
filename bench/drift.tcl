#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# drift.tcl  ring drift at fixed codes over temperature and supply
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib wave.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib ring.tcl]

namespace eval hp::drift {
    # process  res and cap
    variable processes {
        tt  typical
        ss  high
        ff  low
    }
    variable temps {-40 27 125}
    variable vdds  {1.71 1.8 1.89}

    # name      band  fine  high_hz  low_hz
    variable codes {
        b0_511    0    511   2.4e9    1.0e9
        b0_256    0    256   2.2e9    0.8e9
        b6_256    6    256   1.1e9    0.4e9
    }
    variable width 3
}

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

# Worst distance from the centre of the spread, in per cent of the centre.
proc hp::drift::deviation {values} {
    hp::measure::Numbers drift frequencies $values 2
    foreach value $values { hp::measure::Positive drift frequency $value }
    set high [tcl::mathfunc::max {*}$values]
    set low  [tcl::mathfunc::min {*}$values]
    expr {100.0 * ($high - $low) / ($high + $low)}
}

# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------

proc hp::drift::point_name {process temp vdd} {
    string map {- m . p} ${process}_${temp}_$vdd
}

# One deck for each process, temperature and supply, with a run for each code.
proc hp::drift::prepare {dir cells selected} {
    variable processes
    variable temps
    variable vdds
    variable codes
    set decks {}
    set files {}
    foreach {process rc} $processes {
        if {$process ni $selected} continue
        foreach temp $temps {
            foreach vdd $vdds {
                set name [point_name $process $temp $vdd]
                set corner [dict create name $name process $process vdd $vdd temp $temp res $rc cap $rc]
                set header [hp::spice::write_header $corner [file join $dir header_$name.spice]]
                set rig [hp::ring::rig $header $cells $dir $vdd]
                set runs {}
                foreach {code band fine high low} $codes {
                    lassign [hp::ring::timing $high $low] stop step
                    lappend runs [list $band $fine $stop $step]
                }
                lassign [hp::ring::prepare $rig $name $runs {} {a0 b0}] deck found
                lappend decks $deck
                foreach {code band fine high low} $codes file $found {
                    lappend files [list $process $temp $vdd $code $file]
                }
            }
        }
    }
    list $decks $files
}

proc hp::drift::main {argv} {
    variable processes
    variable codes
    variable width
    set options [dict create dir "" process [dict keys $processes]]
    foreach {key value} $argv {
        switch -- $key {
            --dir     { dict set options dir $value }
            --process { dict set options process $value }
            default   { error "unknown option '$key' (known: --dir --process)" }
        }
    }
    if {[llength $argv] % 2} { error "option '[lindex $argv end]' has no value" }
    if {[dict get $options dir] eq ""} { error "--dir is required" }
    foreach process [dict get $options process] {
        if {![dict exists $processes $process]} { error "unknown process '$process'" }
    }
    set dir [file normalize [dict get $options dir]]
    lassign [hp::spice::setup $dir tt] header cells

    lassign [prepare $dir $cells [dict get $options process]] decks files
    hp::spice::run_all $decks $width
    set found [dict create]
    foreach entry $files {
        lassign $entry process temp vdd code file
        dict set found $process $temp $vdd $code [hp::ring::frequency $file]
    }
    report $dir $found
}

# Writes drift.csv and prints the table and the figures.
proc hp::drift::report {dir found} {
    variable codes

    # table
    set names [lmap {code band fine high low} $codes { set code }]
    set table [open [file join $dir drift.csv] w]
    puts $table "process,temp_c,vdd_v,[join [lmap code $names {format f_%s_mhz $code}] ,]"
    puts [format "%-8s %6s %6s %s" process temp vdd [join [lmap code $names {format %10s $code}]]]
    foreach process [dict keys $found] {
        foreach temp [dict keys [dict get $found $process]] {
            foreach vdd [dict keys [dict get $found $process $temp]] {
                set row [lmap code $names { expr {[dict get $found $process $temp $vdd $code] / 1e6} }]
                puts $table "$process,$temp,$vdd,[join [lmap value $row {format %.2f $value}] ,]"
                puts [format "%-8s %6s %6s %s" $process $temp $vdd [join [lmap value $row {format %10.1f $value}]]]
            }
        }
    }
    close $table

    # worst deviation from the centre, by process and code
    foreach process [dict keys $found] {
        set worst 0.0
        foreach code $names {
            set values {}
            dict for {temp byvdd} [dict get $found $process] {
                dict for {vdd bycode} $byvdd { lappend values [dict get $bycode $code] }
            }
            set spread [deviation $values]
            hp::spice::figure drift_${process}_${code}_pct $spread %.2f
            set worst [expr {max($worst, $spread)}]
        }
        hp::spice::figure drift_${process}_pct $worst %.2f
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    hp::drift::main $argv
}
