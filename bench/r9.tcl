#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# r9.tcl  null run with a kit capacitor on the detector clock
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring preset start figures loop null held} {
    source [file join $here lib $library.tcl]
}

lassign [hp::ring::bench $argv] options corner dir rig

# ---------------------------------------------------------------------------
# analog top with CKPD loaded
# ---------------------------------------------------------------------------

# The decks include hp_clockgen from the rig's root, so a copy of the few
# included files, with one MIM capacitor added on CKPD, is put in the run
# folder. The capacitor delays the detector's strobe, which moves the
# detector zero off the null by a known amount of circuit, not of code.
set copy [file join $dir tree]
file mkdir [file join $copy ip] [file join $copy bench]
foreach file {ip/hp_osc.spice bench/lane_load.spice bench/loads.spice} {
    file copy -force [file join $hp::spice::root $file] [file join $copy $file]
}
set in [open [file join $hp::spice::root ip hp_clockgen.spice]]
set text [read $in]
close $in
set line "Xpdclk  VDD VSS CKR SMP CKPD RST     hp_pdclk"
if {[string first $line $text] < 0} { error "r9: the CKPD driver line is not in hp_clockgen" }
set text [string map [list $line "$line\nXCr9    CKPD VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1 m=1"] $text]
set out [open [file join $copy ip hp_clockgen.spice] w]
puts -nonewline $out $text
close $out
dict set rig root $copy

# ---------------------------------------------------------------------------
# preset, null runs and held window, as the loop bench
# ---------------------------------------------------------------------------

set target [expr {$hp::loop::ratio * $hp::loop::f_ref}]
set preset [hp::preset::search $rig $target]
set null   [hp::null::stepped $rig $preset {-4 4} [dict create name null]]
puts [hp::null::report $null]
if {[dict get $null zero_ps] eq ""} { error "r9: EARLY keeps one sign over every null run" }
set held [dict get $null held]
puts [format "held at FINE %d: offset %.1f ps, correction %.1f ps, spur %.2f dBc" [dict get $held fine] \
    [expr {[dict get $held offset] * 1e12}] [expr {[dict get $held correction] * 1e12}] [dict get $held spur_dbc]]

hp::spice::figure spe_ps        [expr {[dict get $null zero_ps] - [dict get $null null_ps]}]
hp::spice::figure spur_dbc      [dict get $held spur_dbc]
hp::spice::figure correction_ps [expr {[dict get $held correction] * 1e12}]
hp::spice::figure null_ps       [dict get $null null_ps]
hp::spice::figure zero_ps       [dict get $null zero_ps]
hp::spice::figure beta          [dict get $null beta]
