#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# loop.tcl  closed loop on transistors at 800 MHz
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring preset start figures loop null plot} {
    source [file join $here lib $library.tcl]
}

set options [hp::spice::options $argv]
set dir     [dict get $options dir]
set corner  [hp::spice::current [dict get $options corner]]
set vdd     [dict get $corner vdd]
lassign [hp::spice::setup $dir [dict get $corner name]] header cells
set rig [hp::ring::rig $header $cells $dir $vdd]

set logic [file join $hp::spice::root build cosim hp_loop_logic.so]
if {![file exists $logic]} { error "the co-simulated logic $logic is not built (make cosim)" }

# ---------------------------------------------------------------------------
# preset codes and the injection null
# ---------------------------------------------------------------------------

set target [expr {$hp::loop::ratio * $hp::loop::f_ref}]
set preset [hp::preset::search $rig $target]
set null   [hp::null::run $rig $preset {-1 0 1} [dict create name null]]
set inj_delay [hp::start::inj_delay $rig]
puts [format "preset: band %d FINE %d at %.2f MHz; null %.1f ps, beta %.3f, detector zero %s; CKR to INJ centre %.1f ps" \
    [dict get $preset band] [dict get $preset fine] [expr {[dict get $preset frequency] / 1e6}] \
    [dict get $null null_ps] [dict get $null beta] \
    [expr {[dict get $null zero_ps] eq "" ? "outside the span" : [format "%.1f ps" [dict get $null zero_ps]]}] \
    [expr {$inj_delay * 1e12}]]

# ---------------------------------------------------------------------------
# closed loop
# ---------------------------------------------------------------------------

set file  [file join $dir loop.dat]
set found [hp::loop::run $rig $preset [dict get $null null_ps] $inj_delay $file]

puts [format "start error %.3f T; %d periods after enable; lock flag %.2f us after enable; FINE %s at the end; failed rules: %s" \
    [dict get $found start_error] [dict get $found periods] [dict get $found lock_us] \
    [expr {[dict exists $found fine_end] ? [dict get $found fine_end] : "-"}] \
    [expr {[llength [dict get $found failures]] ? [join [dict get $found failures] ", "] : "none"}]]
if {[dict get $options plot] ne ""} {
    hp::plot::lock $found $dir [dict get $options plot] $hp::loop::enable_at
}

foreach name {spe_ps spur_dbc correction_ps} {
    if {![dict exists $found $name]} { error "loop: the run ended before $name could be measured" }
}
hp::spice::figure locked        [dict get $found locked] %d
hp::spice::figure spe_ps        [dict get $found spe_ps]
hp::spice::figure spur_dbc      [dict get $found spur_dbc]
hp::spice::figure power_mw      [dict get $found power_mw]
hp::spice::figure correction_ps [dict get $found correction_ps]
hp::spice::figure beta          [dict get $null beta]
hp::spice::figure null_ps       [dict get $null null_ps]
hp::spice::figure start_error_t [dict get $found start_error]
hp::spice::figure spe_a0b0_ps   [dict get $found spe_a0b0_ps]
hp::spice::figure spur_a0b0_dbc [dict get $found spur_a0b0_dbc]
hp::spice::figure periods       [dict get $found periods] %d
