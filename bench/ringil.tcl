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

# --dir DIR --seed N --netlist schematic|default --band B --fine F, or
# --seeds LIST --jobs J for several samples side by side (LIST as 1-20 or
# 1,4,7); under signoff the seed and mismatch come from its header and the
# folder from SIGNOFF_DIR.
set settings [dict create dir "" seed 1 seeds "" jobs 1 netlist default band 2 fine 384]
foreach {key value} $argv {
    switch -- $key {
        --dir     { dict set settings dir $value }
        --seed    { dict set settings seed $value }
        --seeds   { dict set settings seeds $value }
        --jobs    { dict set settings jobs $value }
        --netlist { dict set settings netlist $value }
        --band    { dict set settings band $value }
        --fine    { dict set settings fine $value }
        default   { error "unknown option '$key' (known: --dir --seed --seeds --jobs --netlist --band --fine)" }
    }
}
if {[llength $argv] % 2} { error "option '[lindex $argv end]' has no value" }
if {[dict get $settings netlist] ni {schematic default}} { error "option --netlist takes schematic or default" }
foreach key {seed jobs band fine} {
    if {![string is integer -strict [dict get $settings $key]] || [dict get $settings $key] < ($key eq "jobs" || $key eq "seed")} {
        error "option --$key takes a whole number, not '[dict get $settings $key]'"
    }
}

# ---------------------------------------------------------------------------
# several samples
# ---------------------------------------------------------------------------

if {[dict get $settings seeds] ne ""} {
    set dir [file normalize [expr {[dict get $settings dir] eq "" ? [file join build ringil] : [dict get $settings dir]}]]
    set seeds [hp::ringil::seeds [dict get $settings seeds]]
    set runs {}
    foreach seed $seeds {
        set folder [file join $dir seed$seed]
        file mkdir $folder
        lappend runs $seed [list /usr/bin/time -f "%U %S" -o [file join $folder cpu.txt] \
            [info nameofexecutable] [info script] --seed $seed --dir $folder --netlist [dict get $settings netlist] \
            --band [dict get $settings band] --fine [dict get $settings fine]]
    }
    set results [hp::ringil::pool $runs [dict get $settings jobs]]
    set table [hp::ringil::table $results]
    puts $table
    hp::spice::write [file join $dir table.txt] $table\n
    exit [expr {[llength [lsearch -all -exact [lmap {seed result} $results { dict get $result status }] 0]] != [llength $seeds]}]
}

# ---------------------------------------------------------------------------
# one sample
# ---------------------------------------------------------------------------

set signoff [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""}]
if {$signoff} {
    set dir $::env(SIGNOFF_DIR)
    set seed $::env(SIGNOFF_SEED)
    if {[dict get $settings netlist] ne "default"} { error "under signoff the netlist is signoff's" }
    lassign [hp::spice::setup $dir] header cells
} else {
    set seed [dict get $settings seed]
    set dir [expr {[dict get $settings dir] eq "" ? [file join build ringil seed$seed] : [dict get $settings dir]}]
    lassign [hp::spice::setup $dir tt 1 $seed] header cells
    if {[dict get $settings netlist] eq "schematic"} { hp::ringil::schematic_cells $cells }
}
set dir [file normalize $dir]
set corner [hp::spice::current tt]
if {[dict get $corner name] ne "tt"} { error "ringil runs at tt, not [dict get $corner name]" }
set rig [hp::ring::rig $header $cells $dir [dict get $corner vdd]]

# The nominal part's 800 MHz codes on the analog top at tt, as the loop bench
# found them on the extracted core of the lvt ring
set preset [dict create band [dict get $settings band] fine [dict get $settings fine]]
set N 16

# ---------------------------------------------------------------------------
# sample
# ---------------------------------------------------------------------------

set found {}
set status [catch {hp::ringil::sample $rig $preset $N $dir found} message]
puts [hp::ringil::report $seed $found]

# every figure reached, also when the sample failed
foreach {name key format} {
    spacing_err_ps    spacing_tracked_ps abs   spe_ps            spe_ps             abs
    spacing_signed_ps spacing_tracked_ps %.4g  spe_signed_ps     spe_ps             %.4g
    offset_preset_pct offset_pct         %.4g  spacing_held_ps   spacing_held_ps    %.4g
    correction_ps     correction_ps      %.4g  beta              beta               %.4g
    null_ps           null_ps            %.4g  trim_early        trim_early         %d
    trim_pol          trim_pol           %d
} {
    if {![dict exists $found $key]} continue
    set value [dict get $found $key]
    if {$format eq "abs"} {
        hp::spice::figure $name [expr {abs($value)}]
    } else {
        hp::spice::figure $name $value $format
    }
}
if {$status} {
    puts stderr "ringil: seed $seed: $message"
    exit 1
}
if {[llength [dict get $found failures]]} {
    puts stderr "ringil: seed $seed does not lock: [join [dict get $found failures] {, }]"
    exit 1
}
exit 0
