#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# ringil.tcl  injection-locked ring under mismatch
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring loop start figures null held track bbpd ringil} {
    source [file join $here lib $library.tcl]
}

# ---------------------------------------------------------------------------
# options
# ---------------------------------------------------------------------------

# --dir DIR --seed N --nominal 0|1 --null 1|0 --netlist schematic|default,
# or --seeds LIST --jobs J for several samples side by side (LIST as 1-20
# or 1,4,7, with --nominal 1 the nominal part as one more row); under
# signoff the seed and mismatch come from its header and the folder from
# SIGNOFF_DIR.
set settings [dict create dir "" seed 1 seeds "" jobs 1 netlist default nominal 0 null 1]
foreach {key value} $argv {
    switch -- $key {
        --dir     { dict set settings dir $value }
        --seed    { dict set settings seed $value }
        --seeds   { dict set settings seeds $value }
        --jobs    { dict set settings jobs $value }
        --netlist { dict set settings netlist $value }
        --nominal { dict set settings nominal $value }
        --null    { dict set settings null $value }
        default   { error "unknown option '$key' (known: --dir --seed --seeds --jobs --netlist --nominal --null)" }
    }
}
if {[llength $argv] % 2} { error "option '[lindex $argv end]' has no value" }
if {[dict get $settings netlist] ni {schematic default}} { error "option --netlist takes schematic or default" }
foreach key {nominal null} {
    if {[dict get $settings $key] ni {0 1}} { error "option --$key takes 0 or 1, not '[dict get $settings $key]'" }
}
foreach key {seed jobs} {
    if {![regexp {^[1-9][0-9]*$} [dict get $settings $key]]} {
        error "option --$key takes a whole number from 1, not '[dict get $settings $key]'"
    }
}

# ---------------------------------------------------------------------------
# several samples
# ---------------------------------------------------------------------------

if {[dict get $settings seeds] ne ""} {
    set dir [file normalize [expr {[dict get $settings dir] eq "" ? [file join build ringil] : [dict get $settings dir]}]]
    set labels [hp::ringil::seeds [dict get $settings seeds]]
    if {[dict get $settings nominal]} { set labels [linsert $labels 0 nominal] }
    set runs {}
    foreach label $labels {
        set folder [file join $dir [expr {$label eq "nominal" ? "nominal" : "seed$label"}]]
        file mkdir $folder
        set sample [expr {$label eq "nominal" ? [list --nominal 1] : [list --seed $label]}]
        lappend runs $label [list /usr/bin/time -f "%U %S" -o [file join $folder cpu.txt] \
            [info nameofexecutable] [info script] {*}$sample --dir $folder --netlist [dict get $settings netlist] \
            --null [dict get $settings null]]
    }
    set results [hp::ringil::pool $runs [dict get $settings jobs]]
    set table [hp::ringil::table $results]
    puts $table
    hp::spice::write [file join $dir table.txt] $table\n
    exit [expr {[llength [lsearch -all -exact [lmap {label result} $results { dict get $result status }] 0]] != [llength $labels]}]
}

# ---------------------------------------------------------------------------
# one sample
# ---------------------------------------------------------------------------

set signoff [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""}]
if {$signoff} {
    set dir $::env(SIGNOFF_DIR)
    set label $::env(SIGNOFF_SEED)
    if {[dict get $settings netlist] ne "default"} { error "under signoff the netlist is signoff's" }
    lassign [hp::spice::setup $dir] header cells
} else {
    set nominal [dict get $settings nominal]
    set label [expr {$nominal ? "nominal" : [dict get $settings seed]}]
    set dir [dict get $settings dir]
    if {$dir eq ""} { set dir [file join build ringil [expr {$nominal ? "nominal" : "seed$label"}]] }
    lassign [hp::spice::setup $dir tt [expr {!$nominal}] [dict get $settings seed]] header cells
    if {[dict get $settings netlist] eq "schematic"} { hp::ringil::schematic_cells $cells }
}
set dir [file normalize $dir]
set corner [hp::spice::current tt]
if {[dict get $corner name] ne "tt"} { error "ringil: the bench runs at tt, not [dict get $corner name]" }
set rig [hp::ring::rig $header $cells $dir [dict get $corner vdd]]

# ---------------------------------------------------------------------------
# sample
# ---------------------------------------------------------------------------

set found {}
set status [catch {hp::ringil::sample $rig 16 $dir found [dict create null [dict get $settings null]]} message]
puts [hp::ringil::report $label $found]
puts [hp::ringil::figures $found]
flush stdout
if {$status} {
    puts stderr "ringil: sample $label: $message"
    exit 1
}
if {[llength [dict get $found failures]]} {
    puts stderr "ringil: sample $label is not settled: [join [dict get $found failures] {, }]"
    exit 1
}
exit 0
