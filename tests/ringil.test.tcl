# ---------------------------------------------------------------------------
# ringil.test.tcl  spacing, counts, searches and CPU time of the ringil bench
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
# cycle count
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


expect_equal ringil.count.short         { hp::ringil::count 800.2e6 16 } 256
expect_equal ringil.count.up            { hp::ringil::count [expr {800e6 * 1.0021}] 16 } 257
expect_equal ringil.count.long          { hp::ringil::count [expr {800e6 * 1.0021}] 64 } 1026
expect_error ringil.count.negative      { hp::ringil::count -8e8 16 } "*f must be positive*"
expect_error ringil.count.periods       { hp::ringil::count 8e8 0 } "*periods must be at least 1*"

# ---------------------------------------------------------------------------
# band and fine search
# ---------------------------------------------------------------------------

expect_equal ringil.divide.down         { hp::ringil::divide 9 4 } 2
expect_equal ringil.divide.half         { hp::ringil::divide 10 4 } 3
expect_equal ringil.divide.up           { hp::ringil::divide 11 4 } 3
expect_equal ringil.divide.zero         { hp::ringil::divide 5 0 } 262143
expect_equal ringil.divide.saturates    { hp::ringil::divide [expr {1 << 20}] 1 } 262143
expect_error ringil.divide.negative     { hp::ringil::divide -1 3 } "*numerator must be at least 0*"

# A ring whose 16-period count at mid FINE is first - drop x band, moving
# slope counts a FINE code, as a window of periods reads it
proc ringil_ring {first drop slope band fine periods step} {
    expr {round(($first - $drop * $band + $slope * ($fine - 256)) * $periods / 16.0)}
}
proc ringil_search {first drop slope} {
    hp::ringil::search [list ringil_ring $first $drop $slope] 16
}
proc ringil_trail {found} {
    lmap w [dict get $found windows] { lassign $w step band fine periods; format %s:%d/%d/%d $step $band $fine $periods }
}

# Band 4 counts 260 and band 5 250 at mid FINE, so band 4 is nearer, and
# 216 is its exact code at 0.1 count a code.
set found [ringil_search 300 10 0.1]
expect_equal ringil.search.trail        { ringil_trail $found } \
    {band:16/256/16 band:8/256/16 band:4/256/16 band:6/256/16 band:5/256/16 near:5/256/16 fine:4/128/16 fine:4/217/64}
expect_equal ringil.search.band         { dict get $found band } 4
expect_near  ringil.search.fine         { dict get $found fine } 216 1
expect_equal ringil.search.ok           { dict get $found fail } {}

# Band 4 at 262 and band 5 at 252: band 5 is nearer and searched upwards.
set found [ringil_search 302 10 0.1]
expect_equal ringil.search.slower       { dict get $found band } 5
expect_near  ringil.search.slower_fine  { dict get $found fine } 296 1
expect_equal ringil.search.slower_up    { lindex [dict get $found windows] 6 2 } 384

# Band 0 alone counts above, and it is nearer than band 1.
set found [ringil_search 258 5 0.1]
expect_equal ringil.search.band0        { dict get $found band } 0
expect_equal ringil.search.band0_trail  { lrange [ringil_trail $found] 4 6 } {band:1/256/16 near:0/256/16 near:1/256/16}
expect_near  ringil.search.band0_fine   { dict get $found fine } 236 1

# failures: too slow at band 0 and full FINE, too fast at band 31 and zero
# FINE, the fine code past a rail, a flat slope
set found [ringil_search 250 1 0.01]
expect_equal ringil.search.slow         { list [dict get $found fail] [dict get $found band] [lindex [ringil_trail $found] end] } \
    {slow 0 near:0/511/16}
set found [ringil_search 400 1 0.1]
expect_equal ringil.search.fast         { list [dict get $found fail] [dict get $found band] [lindex [ringil_trail $found] end] } \
    {fast 31 near:31/0/16}
set found [ringil_search 300 10 0.01]
expect_equal ringil.search.rail         { list [dict get $found fail] [dict get $found band] [dict get $found fine] } {rail 4 0}
set found [ringil_search 300 10 0.0]
expect_equal ringil.search.flat         { list [dict get $found fail] [dict get $found fine] } {rail 128}

proc ringil_garbled {value band fine periods step} { return $value }
expect_error ringil.search.garbled      { hp::ringil::search {ringil_garbled x} 16 } "*band window at band 16 FINE 256 read 'x', not a count*"
expect_error ringil.search.negative     { hp::ringil::search {ringil_garbled -3} 16 } "*read '-3', not a count*"
expect_error ringil.search.ratio        { hp::ringil::search {ringil_ring 300 10 0.1} 4 } "*N must be at least 8*"

# ---------------------------------------------------------------------------
# differential crossings
# ---------------------------------------------------------------------------

# Sine ring nodes at 800 MHz on a 5 ps grid, PH_k at k T / 8 from 0.3 ns,
# with node a2 shift ps late on its own
proc ringil_nodes {shift} {
    set T 1.25e-9
    set w [expr {2 * 3.14159265358979 / $T}]
    set delays [dict create a0 0 b1 1 a2 2 b3 3 b0 4 a1 5 b2 6 a3 7]
    set times {}
    for {set i 0} {$i < 5000} {incr i} { lappend times [expr {$i * 5e-12}] }
    set nodes [dict create]
    dict for {node k} $delays {
        set delay [expr {0.3e-9 + $k * $T / 8 + ($node eq "a2" ? $shift * 1e-12 : 0)}]
        dict set nodes $node [lmap t $times { expr {sin($w * ($t - $delay))} }]
    }
    list $times $nodes
}

lassign [ringil_nodes 0] times nodes
set ring [hp::ringil::differential $times $nodes $T]
expect_near  ringil.differential.ph0    { lindex $ring 0 1 } [expr {0.3e-9 + $T}] 0.05e-12
expect_near  ringil.differential.ph5    { lindex $ring 5 0 } [expr {0.3e-9 + 5 * $T / 8}] 0.05e-12
expect_near  ringil.differential.even   { dict get [hp::ringil::spacing $ring 0.2e-9 [expr {0.2e-9 + 16 * $T}] $T] worst_ps } 0.0 0.05

# a2 late by 3 ps moves the crossings of stage 2 by half of it, both ways
lassign [ringil_nodes 3] times nodes
set found [hp::ringil::spacing [hp::ringil::differential $times $nodes $T] 0.2e-9 [expr {0.2e-9 + 16 * $T}] $T]
expect_near  ringil.differential.ph1    { lindex [dict get $found errors_ps] 1 } 1.5 0.05
expect_near  ringil.differential.ph2    { lindex [dict get $found errors_ps] 2 } -1.5 0.05
expect_near  ringil.differential.ph5b   { lindex [dict get $found errors_ps] 5 } 1.5 0.05
expect_near  ringil.differential.ph6    { lindex [dict get $found errors_ps] 6 } -1.5 0.05
expect_near  ringil.differential.ph0b   { lindex [dict get $found errors_ps] 0 } 0.0 0.05

# a swapped pair puts the phases out of order; a missing node fails
set swapped [dict replace $nodes a1 [dict get $nodes b1] b1 [dict get $nodes a1]]
expect_error ringil.differential.swap   { hp::ringil::spacing [hp::ringil::differential $times $swapped $T] 0.2e-9 [expr {0.2e-9 + 16 * $T}] $T } \
    "*out of order*"
expect_error ringil.differential.none   { hp::ringil::differential $times [dict remove $nodes b3] $T } "*no waveform for ring node b3*"
expect_error ringil.differential.flat   { hp::ringil::differential $times [dict replace $nodes b0 [dict get $nodes a0]] $T } \
    "*a0 - b0 never rises through zero*"

# ---------------------------------------------------------------------------
# CPU time and summary
# ---------------------------------------------------------------------------

set stat "4321 (tcl (sh)) S 1 2 3 4 5 6 7 8 9 10 250 50 1000 200 20 0 1 0 5 6 7"
expect_near  ringil.cpu.children        { hp::ringil::cpu_seconds $stat 100 } 15.0 1e-9
expect_near  ringil.cpu.own             { hp::ringil::cpu_seconds $stat 100 0 } 3.0 1e-9
expect_near  ringil.cpu.ticks           { hp::ringil::cpu_seconds $stat 250 0 } 1.2 1e-9
expect_error ringil.cpu.garbled         { hp::ringil::cpu_seconds "no status here" 100 } "*is not a process status line*"
expect_error ringil.cpu.short           { hp::ringil::cpu_seconds "1 (x) S 1 2 3" 100 } "*ends before its times*"
expect_error ringil.cpu.field           { hp::ringil::cpu_seconds [string map {" 250 " " x "} $stat] 100 } "*time field 'x' is not a tick count*"

expect_equal ringil.stats.worst         { lindex [hp::ringil::Stats {5 -7 3}] 2 } -7
expect_equal ringil.stats.worst_first   { lindex [hp::ringil::Stats {-7 5 3}] 2 } -7
expect_equal ringil.stats.positive      { lindex [hp::ringil::Stats {-5 7}] 2 } 7
expect_near  ringil.stats.sigma         { lindex [hp::ringil::Stats {1 3}] 1 } [expr {sqrt(2)}] 1e-12
expect_equal ringil.seeds.list          { hp::ringil::seeds 4-6,1 } {1 4 5 6}
expect_error ringil.seeds.zero          { hp::ringil::seeds 0-3 } "*whole numbers from 1*"

# ---------------------------------------------------------------------------
# spacing read back from a sample's report (the plot's input)
# ---------------------------------------------------------------------------

set ring_errors {0.5 -1.25 2.0 -0.5 0.0 1.0 -1.5 -0.25}
set lane_errors {3.5 -4.0 6.25 -2.5 1.0 -3.0 0.5 -1.75}
set report [hp::ringil::report 7 [dict create netlist extracted band 2 fine 380 \
    spacing_ring_ps 2.0 spacing_ring_all $ring_errors spacing_lane_ps 6.25 spacing_lane_all $lane_errors]]
set back [hp::ringil::spacings $report]
expect_equal ringil.spacings.ring       { dict get $back ring } {+0.5 -1.2 +2.0 -0.5 +0.0 +1.0 -1.5 -0.2}
expect_equal ringil.spacings.lane       { lindex [dict get $back lane] 2 } +6.2
expect_equal ringil.spacings.unread     { hp::ringil::spacings [hp::ringil::report 7 [dict create band 2]] } {}
expect_error ringil.spacings.missing    { hp::ringil::spacings "sample 7 failed" } "*0 lines of the ring spacing*"
expect_error ringil.spacings.short      { hp::ringil::spacings [string map {"-0.2)" ")"} $report] } "*7 ring spacings, 8 expected*"
expect_error ringil.spacings.garbled    { hp::ringil::spacings [string map {"+6.2" "x"} $report] } "*lane spacing 'x' is no number*"
