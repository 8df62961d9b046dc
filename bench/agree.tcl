#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# agree.tcl  model against transistors on a 50 ps reference step
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring preset start figures loop null held model settle agree} {
    source [file join $here lib $library.tcl]
}

lassign [hp::ring::bench $argv] options corner dir rig

set lib [file join $dir model_lib]
exec [file join $hp::spice::root model build.sh] $lib [file join $hp::spice::root rtl] >@ stdout 2>@ stderr

# ---------------------------------------------------------------------------
# preset codes and the injection null
# ---------------------------------------------------------------------------

set target [expr {$hp::loop::ratio * $hp::loop::f_ref}]
set preset [hp::preset::search $rig $target]
set null   [hp::null::stepped $rig $preset {-4 4} [dict create name null]]
dict set preset fine [dict get $null fine]
puts [hp::null::report $null]
if {[dict get $null zero_ps] eq ""} { error "agree: EARLY keeps one sign over every null run, no detector zero to hold" }
set code [dict get $null held fine]
set seg  [hp::null::seg $preset {}]
puts [format "preset band %d FINE %d, held at FINE %d; null %.1f ps, beta %.3f, detector zero %.1f ps" \
    [dict get $preset band] [dict get $preset fine] $code [dict get $null null_ps] [dict get $null beta] [dict get $null zero_ps]]

# ---------------------------------------------------------------------------
# twins
# ---------------------------------------------------------------------------

# The transistor side is the null deck: hp_clockgen with the counter's
# front end and eight lane loads, codes, INJ_EN and SEG from static
# sources through 1 kohm, and no logic, so FINE cannot move.
puts [format "transistor twins: analog top without logic, band %d FINE %d static, SEG %d after capture (schematic)" \
    [dict get $preset band] $code $seg]
set transistor [hp::agree::transistor $rig $preset $code $null]
puts [format "model twins: fitted model, band %d FINE %d static, INJ_EN high, logic cut off; a second pair keeps the logic" \
    [dict get $preset band] $code]
set model [hp::agree::model $rig $preset $null $code $lib]

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

set found [hp::agree::summary $transistor $model]
hp::spice::figure step_err_pct     [dict get $found step_err_pct]
hp::spice::figure logic_err_pct    [dict get $found logic_err_pct]
hp::spice::figure tracking_moves   [dict get $found tracking_moves] %d
hp::spice::figure beta             [dict get $null beta]
hp::spice::figure null_ps          [dict get $null null_ps]
hp::spice::figure zero_ps          [dict get $null zero_ps]
hp::spice::figure held_fine        $code %d
hp::spice::figure model_speedup    [dict get $found model_speedup]
hp::spice::figure transistor_cpu_s [dict get $found transistor_cpu_s]
hp::spice::figure model_cpu_s      [dict get $found model_cpu_s]
