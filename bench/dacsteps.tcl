#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# dacsteps.tcl  hp_fdac steps at every code over mismatch seeds
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib ring.tcl]
source [file join $here lib dacsteps.tcl]

set options [hp::dacsteps::options $argv $hp::spice::root]
set corner  [hp::spice::corner [dict get $options corner]]
set dir     [dict get $options dir]
set cell    [dict get $options cell]
file mkdir $dir

# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------

# One deck with mismatch off, then one a seed, each in its own folder.
set samples [list nominal 1 0]
for {set seed 1} {$seed <= [dict get $options seeds]} {incr seed} {
    lappend samples [format seed%02d $seed] $seed 1
}
set decks {}
set outputs {}
foreach {name seed mismatch} $samples {
    set folder [file join $dir $name]
    lassign [hp::spice::setup $folder [dict get $corner name] $mismatch $seed] header
    set output [file join $folder currents.txt]
    file delete $output
    lappend outputs $output
    lappend decks [hp::spice::write [file join $folder steps.sp] \
        [hp::dacsteps::deck $header $cell [dict get $corner vdd] $output]]
}

# The machine is shared: two runs at a time.
hp::spice::run_all $decks 2

# ---------------------------------------------------------------------------
# steps
# ---------------------------------------------------------------------------

puts [format "hp_fdac steps at %s, %s, IREF %.2f uA, VR %.2f V" [dict get $corner name] \
    [file tail $cell] [expr {$hp::dacsteps::iref * 1e6}] $hp::dacsteps::vr]
puts [format "%-8s %9s %9s %8s %10s %8s %10s %8s" sample "I(0) uA" "I(511) uA" "LSB nA" \
    "worst LSB" code "least LSB" code]

set table [open [file join $dir steps.csv] w]
set columns {}
set worst ""
set least ""
set below 0
foreach {name seed mismatch} $samples output $outputs {
    if {![file exists $output]} { error "$name: ngspice wrote no currents ($output)" }
    set in [open $output]
    set currents [hp::dacsteps::currents [read $in]]
    close $in
    lassign [hp::dacsteps::steps $currents] lsb steps
    set found [hp::dacsteps::extremes $steps]
    dict with found {}
    puts [format "%-8s %9.2f %9.2f %8.1f %10.3f %8s %10.3f %8s" $name [expr {[lindex $currents 0] * 1e6}] \
        [expr {[lindex $currents end] * 1e6}] [expr {$lsb * 1e9}] \
        $worst [format %d/%d [expr {$worst_code - 1}] $worst_code] \
        $least [format %d/%d [expr {$least_code - 1}] $least_code]]
    lappend columns $name $steps
    if {$name eq "nominal"} {
        set nominal $found
        continue
    }
    if {$least < 0} { incr below }
    if {![info exists overall_worst] || $worst > $overall_worst} { set overall_worst $worst }
    if {![info exists overall_least] || $least < $overall_least} { set overall_least $least }
}
puts $table "step,[join [dict keys $columns] ,]"
for {set code 1} {$code < 512} {incr code} {
    puts $table "[expr {$code - 1}]/$code,[join [lmap {name steps} $columns { format %.4f [lindex $steps $code-1] }] ,]"
}
close $table

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

hp::spice::figure step_nominal_worst_lsb [dict get $nominal worst]
hp::spice::figure step_nominal_least_lsb [dict get $nominal least]
hp::spice::figure step_worst_lsb         $overall_worst
hp::spice::figure step_least_lsb         $overall_least
hp::spice::figure seeds_below_zero       $below %d
hp::spice::figure steps_within_limits    [expr {$overall_worst <= 2 && $overall_least >= 0}] %d
