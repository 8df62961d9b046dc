#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# spurstep.tcl  held spur at 50 and 200 steps a cycle
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring preset start figures loop null held} { source [file join $here lib $library.tcl] }

lassign [hp::ring::bench $argv] options corner dir rig
set vdd [dict get $corner vdd]

# ---------------------------------------------------------------------------
# preset codes, FINE set again on the analog top
# ---------------------------------------------------------------------------

set target  [expr {$hp::loop::ratio * $hp::loop::f_ref}]
set preset  [hp::preset::search $rig $target]
set trimmed [hp::null::trim $rig $preset [dict create name spur_trim]]
dict set preset fine [dict get $trimmed fine]
puts [format "preset band %d, FINE %d on the analog top" [dict get $preset band] [dict get $preset fine]]

# ---------------------------------------------------------------------------
# null windows and held window at each step size
# ---------------------------------------------------------------------------

# Each step size finds its own held code. The ring's frequency at given
# codes moves with the time step, and held at the other size's code the
# ring is left a correction every period, which then sets the spur.
foreach steps {50 200} {
    set run [hp::null::stepped $rig $preset {-4 4} [dict create name spur_$steps steps $steps \
        trim 0 free [dict get $trimmed free]]]
    puts [hp::null::report $run]
    if {![dict exists $run held]} { error "spurstep: EARLY keeps one sign over every null run at $steps steps a cycle" }
    set held [dict get $run held]
    puts [format "%3d steps a cycle: null %.1f ps, zero %.1f ps, held FINE %d, correction %.1f ps, EARLY %.2f, spur %.2f dBc" \
        $steps [dict get $run null_ps] [dict get $run zero_ps] [dict get $held fine] \
        [expr {[dict get $held correction] * 1e12}] [dict get $held early] [dict get $held spur_dbc]]
    set spur($steps) [dict get $held spur_dbc]
    set code($steps) [dict get $held fine]
}

hp::spice::figure spur_50_dbc  $spur(50)
hp::spice::figure spur_200_dbc $spur(200)
hp::spice::figure spur_step_db [expr {$spur(200) - $spur(50)}]
hp::spice::figure held_fine_50  $code(50) %d
hp::spice::figure held_fine_200 $code(200) %d
