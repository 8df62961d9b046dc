#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# loop.tcl  closed loop on transistors at 800 MHz
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring preset loop plot} { source [file join $here lib $library.tcl] }

set options [hp::spice::options $argv]
set dir     [dict get $options dir]
set corner  [hp::spice::current [dict get $options corner]]
set vdd     [dict get $corner vdd]
lassign [hp::spice::setup $dir [dict get $corner name]] header cells
set rig [hp::ring::rig $header $cells $dir $vdd]

set logic [file join $hp::spice::root build cosim hp_loop_logic.so]
if {![file exists $logic]} { error "the co-simulated logic $logic is not built (make cosim)" }

# ---------------------------------------------------------------------------
# preset codes and start phase
# ---------------------------------------------------------------------------

set target  [expr {$hp::loop::ratio * $hp::loop::f_ref}]
set preset  [hp::preset::search $rig $target]
set delays  [hp::loop::reference_delays $rig]
set step    [expr {1.0 / (50 * $target)}]
set hp::loop::state [hp::loop::settled_state $rig $preset]
set release [hp::loop::release_time $rig $preset $delays 0.4]
set release [hp::loop::trim_release $rig $preset $release $step 0.4]
puts [format "preset: band %d FINE %d at %.2f MHz; REF to CKPD %.1f ps, to INJ centre %.1f ps, width %.1f ps; release %.3f ns" \
    [dict get $preset band] [dict get $preset fine] [expr {[dict get $preset frequency] / 1e6}] \
    [expr {[dict get $delays ckpd] * 1e12}] [expr {[dict get $delays inj] * 1e12}] \
    [expr {[dict get $delays width] * 1e12}] [expr {$release * 1e9}]]

# ---------------------------------------------------------------------------
# closed loop
# ---------------------------------------------------------------------------

set stop 2.4e-6
set file [file join $dir loop.dat]
hp::spice::run [hp::loop::deck $rig $preset $release $stop $step $file]
set found [hp::loop::analyse $file $vdd]

puts [format "start error %.3f T; lock flag %.2f us after enable; FINE %d at the end; correction %.1f ps" \
    [dict get $found start_error] [dict get $found lock_us] [dict get $found fine_end] [dict get $found correction_ps]]
if {[dict get $options plot] ne ""} {
    hp::plot::lock $found $dir [dict get $options plot] $hp::loop::enable_at
}

hp::spice::figure locked   [dict get $found locked] %d
hp::spice::figure spe_ps   [dict get $found spe_ps]
hp::spice::figure spur_dbc [dict get $found spur_dbc]
hp::spice::figure power_mw [dict get $found power_mw]
hp::spice::figure start_error_t [dict get $found start_error]
