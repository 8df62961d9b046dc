# ---------------------------------------------------------------------------
# fdac.test.tcl  FINE decode against hp_fdec, DAC step measures
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench lib spice.tcl]
source [file join $hp::test::root bench lib ring.tcl]
source [file join $hp::test::root bench lib dacsteps.tcl]

namespace eval hp::test::fdac {
    variable dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hp_fdac_test_[pid]]
}

# ---- decode against the RTL --------------------------------------------------

# hp_fdec's outputs for every code, one line a code, as its testbench prints them.
proc hp::test::fdac::rtl_table {} {
    variable dir
    file mkdir $dir
    set image [file join $dir tb_hp_fdec.vvp]
    exec iverilog -g2012 -s tb_hp_fdec -o $image [case_file tb_hp_fdec.sv] \
        [file join $hp::test::root rtl hp_fdec.sv] 2>@1
    set lines [split [string trim [exec vvp -n $image]] \n]
    file delete -force $dir
    lmap line $lines { if {![regexp {^[0-9]+ } $line]} continue; set line }
}

# The same lines from hp::ring::fine_levels, vectors printed MSB first.
proc hp::test::fdac::tcl_line {code} {
    set levels [hp::ring::fine_levels $code 1.8]
    set bits {}
    foreach {node level} $levels {
        regexp {^([a-z]+)([0-9]+)$} $node -> kind index
        dict set bits $kind $index [expr {$level > 0 ? 1 : 0}]
    }
    set fields [list $code]
    foreach {kind width} {fu 31 fub 31 fl 4 flb 4} {
        set field ""
        for {set index [expr {$width - 1}]} {$index >= 0} {incr index -1} {
            append field [dict get $bits $kind $index]
        }
        lappend fields $field
    }
    join $fields
}

set hp::test::fdac::rtl [hp::test::fdac::rtl_table]
expect_equal fdac.decode.count { llength $hp::test::fdac::rtl } 512
expect_equal fdac.decode.rtl {
    lmap line $hp::test::fdac::rtl {
        if {$line eq [hp::test::fdac::tcl_line [lindex $line 0]]} continue
        lindex $line 0
    }
} {}

# ---- decode rules -----------------------------------------------------------

expect_equal fdac.levels.nodes { llength [hp::ring::fine_levels 0 1.8] } 140
expect_equal fdac.levels.300 {
    set levels [hp::ring::fine_levels 300 1.8]
    lmap node {fu17 fu18 fub17 fub18 fl0 fl2 flb0 flb2} { dict get $levels $node }
} {1.8 0 0 1.8 0 1.8 1.8 0}
expect_equal fdac.levels.top    {
    lsort -unique [lmap {node level} [hp::ring::fine_levels 511 1.8] { expr {$level == ([string match *b* $node] ? 0 : 1.8)} }]
} 1
foreach {name code} {high 512 negative -1 text 12a hex 0x10 octal 010 fraction 3.5 empty ""} {
    expect_error fdac.levels.$name [list hp::ring::fine_levels $code 1.8] "*whole number from 0 to 511*"
}
expect_error fdac.levels.supply { hp::ring::fine_levels 5 x } "*positive supply*"
expect_equal fdac.codes.lines { llength [hp::ring::codes 3 300 1.8] } 75
expect_equal fdac.codes.first { lindex [hp::ring::codes 3 300 1.8] 5 } "alter vfu0 = 1.8"

# ---- the bench's drive of either cell ---------------------------------------------

set hp::test::fdac::binary {VDD VSS IREF FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 VR}
set hp::test::fdac::decoded [concat {VDD VSS IREF} [lmap node [hp::ring::fine_nodes] {
    string toupper [string map {fub TB fu T flb FB fl F} $node]
}] VR]
expect_equal fdac.ports.parse {
    hp::dacsteps::ports "* cell\n.subckt hp_fdac VDD VSS IREF\n+ FINE0 FINE1 FINE2 FINE3\n+ FINE4 FINE5 FINE6 FINE7 FINE8 VR\nM1 a b c d\n"
} $hp::test::fdac::binary
expect_error fdac.ports.none { hp::dacsteps::ports ".subckt hp_other A B\n" } "*no .subckt hp_fdac*"
expect_equal fdac.drive.binary { hp::dacsteps::levels $hp::test::fdac::binary 258 1.8 } \
    {FINE0 0 FINE1 1.8 FINE2 0 FINE3 0 FINE4 0 FINE5 0 FINE6 0 FINE7 0 FINE8 1.8}
expect_equal fdac.drive.decoded {
    set levels [hp::dacsteps::levels $hp::test::fdac::decoded 258 1.8]
    lmap port {T15 T16 TB15 TB16 F1 FB1 F0} { dict get $levels $port }
} {1.8 0 0 1.8 1.8 0 0}
expect_error fdac.drive.ports { hp::dacsteps::levels {VDD VSS IREF B0 B1 VR} 3 1.8 } "*neither the binary nor the decoded*"
expect_error fdac.drive.order { hp::dacsteps::levels {VSS VDD IREF FINE0 VR} 3 1.8 } "*must start VDD VSS IREF*"
expect_error fdac.drive.code  { hp::dacsteps::levels $hp::test::fdac::binary 600 1.8 } "*from 0 to 511*"

# ---- steps ------------------------------------------------------------------------

# A ramp of 1 uA a code with code 256 moved by bump (A); the LSB stays 1 uA.
proc hp::test::fdac::ramp {bump} {
    set currents {}
    for {set code 0} {$code < 512} {incr code} {
        lappend currents [expr {$code * 1e-6 + ($code == 256 ? $bump : 0.0)}]
    }
    return $currents
}

expect_near  fdac.steps.lsb    { lindex [hp::dacsteps::steps [hp::test::fdac::ramp 0.5e-6]] 0 } 1e-6 1e-15
expect_equal fdac.steps.up     {
    dict map {key value} [hp::dacsteps::extremes [lindex [hp::dacsteps::steps [hp::test::fdac::ramp 0.5e-6]] 1]] {
        format %.3f $value
    }
} {worst 1.500 worst_code 256.000 least 0.500 least_code 257.000}
expect_equal fdac.steps.down   {
    dict map {key value} [hp::dacsteps::extremes [lindex [hp::dacsteps::steps [hp::test::fdac::ramp -1.5e-6]] 1]] {
        format %.3f $value
    }
} {worst 2.500 worst_code 257.000 least -0.500 least_code 256.000}
expect_equal fdac.steps.tie    { dict get [hp::dacsteps::extremes {1 3 2 3 0.5}] worst_code } 2
expect_equal fdac.steps.least  { dict get [hp::dacsteps::extremes {1 0.5 2 0.5 3}] least_code } 2
expect_error fdac.steps.short  { hp::dacsteps::steps [lrange [hp::test::fdac::ramp 0] 0 510] } "*511 currents, 512 needed*"
expect_error fdac.steps.text   { hp::dacsteps::steps [lreplace [hp::test::fdac::ramp 0] 7 7 x] } "*'x' is not a number*"
expect_error fdac.steps.flat   { hp::dacsteps::steps [lrepeat 512 1e-3] } "*not above code 0*"
expect_error fdac.steps.none   { hp::dacsteps::extremes {} } "*no steps*"
expect_error fdac.steps.bad    { hp::dacsteps::extremes {1 nan 2} } "*'nan' is not a number*"

# ---- currents file ------------------------------------------------------------

# The text ngspice writes, code and current by turns.
proc hp::test::fdac::output {{count 512}} {
    set text ""
    for {set code 0} {$code < $count} {incr code} {
        append text "code $code\nheader = [format %.10e [expr {8e-4 + $code * 6.5e-7}]]\n"
    }
    return $text
}

expect_near  fdac.currents.last   { lindex [hp::dacsteps::currents [hp::test::fdac::output]] end } [expr {8e-4 + 511 * 6.5e-7}] 1e-15
expect_error fdac.currents.short  { hp::dacsteps::currents [hp::test::fdac::output 511] } "*511 currents, 512 needed*"
expect_error fdac.currents.broken {
    hp::dacsteps::currents [string map {"header = 8.3250000000e-04" "header = 8.3Note: Starting dynamic gmin stepping"} [hp::test::fdac::output]]
} "*code '51' where code 50 was due*"
expect_error fdac.currents.nan    {
    hp::dacsteps::currents [string map {"header = 8.3250000000e-04" "header = nan"} [hp::test::fdac::output]]
} "*code 50 a current of 'nan'*"
expect_error fdac.currents.orphan { hp::dacsteps::currents "header = 1e-3\n[hp::test::fdac::output]" } "*no code before it*"

# ---- bench options ------------------------------------------------------------

expect_equal fdac.options.default { dict get [hp::dacsteps::options {--dir /tmp/x} $hp::test::root] seeds } 20
expect_equal fdac.options.seeds   { dict get [hp::dacsteps::options {--seeds 3 --corner ss_hot} $hp::test::root] seeds } 3
expect_error fdac.options.zero    { hp::dacsteps::options {--seeds 0} $hp::test::root } "*whole number from 1 to 100*"
expect_error fdac.options.text    { hp::dacsteps::options {--seeds 2x} $hp::test::root } "*whole number from 1 to 100*"
expect_error fdac.options.corner  { hp::dacsteps::options {--corner nokit_hot} $hp::test::root } "*unknown corner*"
expect_error fdac.options.cell    { hp::dacsteps::options {--cell /nonexistent/hp_fdac.spice} $hp::test::root } "*no cell file*"
expect_error fdac.options.unknown { hp::dacsteps::options {--seed 3} $hp::test::root } "*unknown option '--seed'*"
expect_error fdac.options.value   { hp::dacsteps::options {--corner} $hp::test::root } "*has no value*"
