# ---------------------------------------------------------------------------
# fingers.test.tcl  joined fingers of the extracted core
# ---------------------------------------------------------------------------

source [file join $hp::test::root layout fingers.tcl]

set in [open [case_file fingers_core.spice]]
set core [read $in]
close $in
lassign [hp::fingers::join_fingers $core core] joined fingers devices
set rows [lsearch -all -inline -regexp [split $joined \n] {^XF}]

# ---- joining ------------------------------------------------------------------
expect_equal fingers.counts { list $fingers $devices } {4 3}

# X1 runs source to drain the other way: its areas follow its nets
expect_equal fingers.swapped { lindex $rows 0 } \
    "XF0 VSS b a VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.7 as=0.7 pd=5.7 ps=5.8"

# fingers of unequal width stay apart
expect_equal fingers.widths { lmap row [lrange $rows 1 2] { lindex $row 6 } } {w=2 w=1}
expect_equal fingers.kept { llength [lsearch -all -regexp [split $joined \n] {^(X4 |C0 )}] } 2
expect_equal fingers.ends { lindex [split [string trim $joined] \n] end } ".ends core"

# ---- bad input --------------------------------------------------------------------
expect_error fingers.no_area { hp::fingers::join_fingers [string map {ad=0.3 ""} $core] core } "*X0 has no numeric ad*"
expect_error fingers.extra   { hp::fingers::join_fingers [string map {l=0.15 "l=0.15 m=2"} $core] core } "*carries m*"
expect_error fingers.garbled { hp::fingers::join_fingers [string map {w=1 w=} $core] core } "*is not key=value*"
expect_error fingers.text    { hp::fingers::join_fingers [string map {w=1 w=one} $core] core } "*no numeric w*"
expect_error fingers.open    { hp::fingers::join_fingers [string map {.ends ""} $core] core } "*no whole subcircuit*"
expect_error fingers.empty   { hp::fingers::join_fingers ".subckt core a\n.ends core\n" core } "*no transistor*"
