#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# pushing.tcl  supply pushing of the drawn core on the ring rig
# ---------------------------------------------------------------------------
# usage: tclsh bench/pushing.tcl --corner tt --dir DIR

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring} { source [file join $here lib $library.tcl] }

set options [hp::spice::options $argv]
set corner  [hp::spice::current [dict get $options corner]]
set dir     [dict get $options dir]
set process [dict get $corner process]
lassign [hp::spice::setup $dir [dict get $corner name]] header cells

# Band 0 and band 31 at mid FINE, each at the supply's two ends and its
# middle. The whole rig moves with VDD: bias, DAC, header and buffers.
set codes {{0 256} {31 256}}
set supplies {1.71 1.80 1.89}

set jobs {}
set rigs [dict create]
foreach vdd $supplies {
    set folder [file join $dir [string map {. p} v$vdd]]
    file mkdir $folder
    set text [hp::spice::write_header [dict replace $corner vdd $vdd] [file join $folder header.spice]]
    set rig [hp::ring::rig $text $cells $folder $vdd]
    dict set rigs $vdd $rig
}

set found [dict create]
foreach vdd $supplies {
    set rig [dict get $rigs $vdd]
    set jobs [lmap code $codes {
        lassign $code band fine
        set f [hp::ring::expected $process $band $fine]
        list b${band}_$fine $band $fine [expr {1.2 * $f}] [expr {0.8 * $f}]
    }]
    dict set found $vdd [hp::ring::sweep_all $rig $jobs]
}

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

puts [format "%-8s %12s %12s %12s %10s" code "1.71 V, MHz" "1.80 V, MHz" "1.89 V, MHz" "% per V"]
foreach code $codes {
    lassign $code band fine
    set key b${band}_$fine
    lassign [lmap vdd $supplies { dict get $found $vdd $key }] low mid high
    set pushing [expr {100.0 * ($high - $low) / $mid / ([lindex $supplies end] - [lindex $supplies 0])}]
    puts [format "%-8s %12.2f %12.2f %12.2f %10.2f" "$band/$fine" [expr {$low / 1e6}] [expr {$mid / 1e6}] \
        [expr {$high / 1e6}] $pushing]
    hp::spice::figure pushing_band${band}_pct_per_v $pushing
}
hp::spice::figure cpu_s [hp::spice::cpu_seconds] %.1f
