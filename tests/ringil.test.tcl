# ---------------------------------------------------------------------------
# ringil.test.tcl  spacing, cycle count and search of the ringil bench
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench lib measure.tcl]
source [file join $hp::test::root bench lib ringil.tcl]

# Rising edges of PH0 .. PH7 over cycles ring cycles of period T, PH_k at
# k T / 8 plus its offset in ps. Every sixteenth cycle, as at an injection,
# PH0 comes jerk ps late and the other phases keep their places.
proc ringil_phases {T offsets cycles {jerk 0}} {
    set phases {}
    foreach offset $offsets k {0 1 2 3 4 5 6 7} {
        set edges {}
        for {set i 0} {$i < $cycles} {incr i} {
            set t [expr {$i * $T + $k * $T / 8.0 + $offset * 1e-12}]
            if {$k == 0 && $i % 16 == 0} { set t [expr {$t + $jerk * 1e-12}] }
            lappend edges $t
        }
        lappend phases $edges
    }
    return $phases
}

# ---------------------------------------------------------------------------
# spacing
# ---------------------------------------------------------------------------

set T 1.25e-9
set T_ref [expr {16 * $T}]

# +5 ps after PH1, -7 ps after PH4, +2 ps after PH6, over two whole periods
set uneven [ringil_phases $T {0 0 5 5 5 -2 -2 0} 64]
set found [hp::ringil::spacing $uneven $T_ref [expr {3 * $T_ref}] $T]
expect_near  ringil.spacing.worst       { dict get $found worst_ps } -7.0 0.01
expect_equal ringil.spacing.worst_k     { dict get $found worst_k } 4
expect_near  ringil.spacing.after_ph1   { lindex [dict get $found errors_ps] 1 } 5.0 0.01
expect_near  ringil.spacing.after_ph6   { lindex [dict get $found errors_ps] 6 } 2.0 0.01
expect_near  ringil.spacing.after_ph7   { lindex [dict get $found errors_ps] 7 } 0.0 0.01
expect_near  ringil.spacing.sum         { ::tcl::mathop::+ {*}[dict get $found errors_ps] } 0.0 0.01

# the mirror image, and a larger error placed first
set mirror [ringil_phases $T {0 0 -5 -5 -5 2 2 0} 64]
expect_near  ringil.spacing.mirror      { dict get [hp::ringil::spacing $mirror $T_ref [expr {3 * $T_ref}] $T] worst_ps } 7.0 0.01
set early [ringil_phases $T {0 0 7 7 7 2 2 0} 64]
expect_near  ringil.spacing.first       { dict get [hp::ringil::spacing $early $T_ref [expr {3 * $T_ref}] $T] worst_ps } 7.0 0.01
expect_equal ringil.spacing.first_k     { dict get [hp::ringil::spacing $early $T_ref [expr {3 * $T_ref}] $T] worst_k } 1

# A 32 ps jerk of PH0 once a reference period is a 2 ps mean error on each
# side of it over whole periods, and more over a window of 8 cycles that
# holds one jerk.
set jerked [ringil_phases $T {0 0 0 0 0 0 0 0} 64 32]
set whole [hp::ringil::spacing $jerked [expr {-0.01 * $T}] [expr {2 * $T_ref - 0.01 * $T}] $T]
expect_near  ringil.jerk.before         { lindex [dict get $whole errors_ps] 7 } 2.0 0.01
expect_near  ringil.jerk.after          { lindex [dict get $whole errors_ps] 0 } -2.0 0.01
expect_near  ringil.jerk.worst          { expr {abs([dict get $whole worst_ps])} } 2.0 0.01
set part [hp::ringil::spacing $jerked [expr {-0.01 * $T}] [expr {8 * $T - 0.01 * $T}] $T]
expect_near  ringil.jerk.part           { lindex [dict get $part errors_ps] 0 } -4.0 0.01

# PH_k edges at the window's end pair with PH_k+1 edges beyond it
set last [hp::ringil::spacing $uneven [expr {62 * $T}] [expr {63 * $T}] $T]
expect_near  ringil.spacing.end         { dict get $last worst_ps } -7.0 0.01

# order, missing and garbled inputs
set ideal [ringil_phases $T {0 0 0 0 0 0 0 0} 32]
set swapped [lreplace $ideal 2 2 [lindex $ideal 5]]
set swapped [lreplace $swapped 5 5 [lindex $ideal 2]]
expect_error ringil.spacing.order       { hp::ringil::spacing $swapped 0 $T_ref $T } "*PH1 to PH2 mean spacing * is outside 0 to T/4*"
expect_error ringil.spacing.seven       { hp::ringil::spacing [lrange $ideal 0 6] 0 $T_ref $T } "*eight lists*"
expect_error ringil.spacing.empty       { hp::ringil::spacing $ideal 1e-6 2e-6 $T } "*no PH0 edge inside the window*"
expect_error ringil.spacing.no_next     { hp::ringil::spacing [lreplace $ideal 1 1 [lrange [lindex $ideal 1] 0 3]] 0 $T_ref $T } "*no PH1 edge follows the PH0 edge*"
expect_error ringil.spacing.garbled     { hp::ringil::spacing [lreplace $ideal 3 3 {1e-9 bad}] 0 $T_ref $T } "*PH3 element 1 'bad' is not a finite number*"
expect_error ringil.spacing.backwards   { hp::ringil::spacing $ideal $T_ref 0 $T } "*the window ends at * not after its start*"
expect_error ringil.spacing.period      { hp::ringil::spacing $ideal 0 $T_ref 0 } "*T must be positive*"

# ---------------------------------------------------------------------------
# cycle count and search
# ---------------------------------------------------------------------------

# 16 cycles of 1.25 ns, one of them 10 ps long: a whole reference period
# holds 16 cycles whatever its start, so the frequency is 800 MHz exactly
# from a count over it
set ring {}
set t 0.0
for {set i 0} {$i < 64} {incr i} {
    lappend ring $t
    set t [expr {$t + $T + ($i % 16 == 5 ? 10e-12 : 0) - ($i % 16 == 6 ? 10e-12 : 0)}]
}
expect_near  ringil.cycles.whole        { hp::ringil::cycles $ring 3.3e-9 [expr {3.3e-9 + $T_ref}] } 16.0 1e-9
expect_near  ringil.frequency.whole     { hp::ringil::frequency $ring 3.3e-9 [expr {3.3e-9 + $T_ref}] } 800e6 1e-3
expect_near  ringil.cycles.half         { hp::ringil::cycles $ring 0.625e-9 [expr {0.625e-9 + 2 * $T}] } 2.0 1e-9
expect_error ringil.cycles.outside      { hp::ringil::cycles $ring 0 1e-6 } "*no ring edge on both sides*"
expect_error ringil.cycles.backwards    { hp::ringil::cycles $ring 2e-9 1e-9 } "*the window ends at * not after its start*"

expect_near  ringil.secant.between      { hp::ringil::secant 346 827e6 235 790e6 800e6 } [expr {346 - 27.0 * 111 / 37}] 1e-9
expect_near  ringil.secant.order        { hp::ringil::secant 235 790e6 346 827e6 800e6 } [expr {346 - 27.0 * 111 / 37}] 1e-9
expect_error ringil.secant.flat         { hp::ringil::secant 300 800e6 310 800e6 801e6 } "*give the same frequency*"
expect_error ringil.secant.garbled      { hp::ringil::secant 300 x 310 801e6 800e6 } "*f0 'x' is not a finite number*"
