#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# drift.tcl  ring move from the preset codes over temperature
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring preset drift} { source [file join $here lib $library.tcl] }

namespace eval hp::drift {
    # process  res and cap
    variable processes {
        tt  typical
        ss  high
        ff  low
    }
    variable vdds   {1.71 1.8 1.89}
    variable ratios {8 16}
}

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

# Largest move in per cent and largest shift in codes, each with its sign.
proc hp::drift::worst {record} {
    if {![llength $record]} { error "drift: no record to judge" }
    set move 0.0
    set shift 0.0
    foreach entry $record {
        set pct   [hp::measure::Number drift move_pct [dict get $entry move_pct]]
        set codes [hp::measure::Number drift shift [dict get $entry shift]]
        if {abs($pct) > abs($move)}    { set move $pct }
        if {abs($codes) > abs($shift)} { set shift $codes }
    }
    dict create move_pct $move shift $shift
}

# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------

proc hp::drift::point_name {process vdd temp} {
    string map {- m . p} ${process}_${vdd}_$temp
}

# Presets at each end, by the product's searches, then the same codes at the
# other end and the code that holds there. Each point has its own folder,
# because the searches name their decks alike.
proc hp::drift::point {dir cells process rc vdd} {
    variable ends
    variable ratios
    variable reference
    variable top
    set rigs [dict create]
    set presets [dict create]
    foreach temp $ends {
        set folder [file join $dir [point_name $process $vdd $temp]]
        file mkdir $folder
        set corner [dict create name [point_name $process $vdd $temp] process $process vdd $vdd temp $temp res $rc cap $rc]
        set rig [hp::ring::rig [hp::spice::write_header $corner [file join $folder header.spice]] $cells $folder $vdd]
        dict set rigs $temp $rig
        foreach n $ratios {
            set found [hp::preset::search $rig [expr {$n * $reference}]]
            dict set presets $temp $n $found
            puts [format "%s %4s V %4s C  N %2d  preset band %2d FINE %3d  %.2f MHz" $process $vdd $temp $n \
                [dict get $found band] [dict get $found fine] [expr {[dict get $found frequency] / 1e6}]]
        }
    }
    set record {}
    foreach temp $ends {
        set result [held [dict get $rigs $temp] $temp [dict get $presets $temp] $top]
        puts [join [lines $result] \n]
        foreach entry [dict get $result entries] {
            set preset [dict get $presets $temp [dict get $entry n]]
            lappend record [dict create process $process vdd $vdd temp $temp far [dict get $entry temp] \
                n [dict get $entry n] band [dict get $entry band] capture [dict get $entry capture] \
                f_preset [dict get $preset frequency] f_far [dict get $entry f_capture] \
                move_pct [expr {100.0 * ([dict get $entry f_capture] / [dict get $preset frequency] - 1)}] \
                code [dict get $entry code] shift [dict get $entry offset] rails [dict get $entry rails] \
                runs [llength [dict get $entry points]]]
        }
    }
    return $record
}

proc hp::drift::main {argv} {
    variable processes
    variable vdds
    set options [dict create dir "" process [dict keys $processes] vdd $vdds corner "" window 224]
    foreach {key value} $argv {
        switch -- $key {
            --dir     { dict set options dir $value }
            --process { dict set options process $value }
            --vdd     { dict set options vdd $value }
            --corner  { dict set options corner $value }
            --window  { dict set options window $value }
            default   { error "unknown option '$key' (known: --dir --process --vdd --corner --window)" }
        }
    }
    if {[llength $argv] % 2} { error "option '[lindex $argv end]' has no value" }
    if {[dict get $options dir] eq ""} { error "--dir is required" }
    hp::measure::Integer drift --window [dict get $options window] 1
    if {[dict get $options corner] ne ""} {
        return [at_corner [hp::spice::corner [dict get $options corner]] [dict get $options dir] [dict get $options window]]
    }
    foreach process [dict get $options process] {
        if {![dict exists $processes $process]} { error "unknown process '$process'" }
    }
    foreach vdd [dict get $options vdd] {
        if {$vdd ni $vdds} { error "unknown supply '$vdd' (known: $vdds)" }
    }
    set dir [file normalize [dict get $options dir]]
    lassign [hp::spice::setup $dir tt] header cells

    set record {}
    foreach process [dict get $options process] {
        foreach vdd [dict get $options vdd] {
            lappend record {*}[point $dir $cells $process [dict get $processes $process] $vdd]
            Write $dir $record
        }
    }
    report $record
}

# The held check at one corner, as the model bench makes it: presets by
# the product's searches at the corner, then the far ends.
proc hp::drift::at_corner {corner dir window} {
    variable ratios
    variable reference
    set dir [file normalize $dir]
    lassign [hp::spice::setup $dir [dict get $corner name]] header cells
    set rig [hp::ring::rig $header $cells $dir [dict get $corner vdd]]
    set presets [dict create]
    foreach n $ratios {
        dict set presets $n [hp::preset::search $rig [expr {$n * $reference}]]
        puts [format "N %2d preset band %2d FINE %3d  %.2f MHz" $n [dict get $presets $n band] \
            [dict get $presets $n fine] [expr {[dict get $presets $n frequency] / 1e6}]]
    }
    set before [child_seconds]
    set result [held $rig [dict get $corner temp] $presets $window]
    set spent [expr {[child_seconds] - $before}]
    puts [join [lines $result] \n]
    puts [format "held check: %d ring runs, %.1f CPU-minutes" [dict get $result runs] [expr {$spent / 60.0}]]
    hp::spice::figure drift_held [dict get $result held] %d
}

# User and system time of the finished ngspice runs, from /proc.
proc hp::drift::child_seconds {} {
    set in [open /proc/[pid]/stat]
    set text [read $in]
    close $in
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 1}] end]]]
    # cutime and cstime, fields 16 and 17, in ticks of 10 ms
    expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}
}

# ---------------------------------------------------------------------------
# record
# ---------------------------------------------------------------------------

proc hp::drift::Write {dir record} {
    set keys {process vdd temp far n band capture f_preset f_far move_pct code shift rails runs}
    set out [open [file join $dir drift.csv] w]
    puts $out [join $keys ,]
    foreach entry $record {
        puts $out [join [lmap key $keys {
            set value [dict get $entry $key]
            expr {$key in {f_preset f_far} ? [format %.3f [expr {$value / 1e6}]]
                  : $key in {move_pct code shift rails} ? [format %.2f $value] : $value}
        }] ,]
    }
    close $out
}

# Worst move and shift for each process, and the least distance to a rail.
proc hp::drift::report {record} {
    variable processes
    foreach process [dict keys $processes] {
        set own [lmap entry $record { if {[dict get $entry process] ne $process} continue; set entry }]
        if {![llength $own]} continue
        set found [worst $own]
        hp::spice::figure drift_${process}_pct   [dict get $found move_pct] %.2f
        hp::spice::figure drift_${process}_codes [dict get $found shift] %.1f
    }
    set found [worst $record]
    hp::spice::figure drift_pct       [dict get $found move_pct] %.2f
    hp::spice::figure drift_codes     [dict get $found shift] %.1f
    hp::spice::figure drift_rails_min [tcl::mathfunc::min {*}[lmap entry $record { dict get $entry rails }]] %.1f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    hp::drift::main $argv
}
