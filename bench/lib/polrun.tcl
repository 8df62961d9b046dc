# ---------------------------------------------------------------------------
# polrun.tcl  POL reads against the free-running ring's phase
# ---------------------------------------------------------------------------

namespace eval hp::polrun {
    # reads closer than this to a half-cycle boundary (cycles) are not clear
    variable clear  0.05
    # SMP must start this soon after its CKR edge (s)
    variable window 1e-9
}

# ---------------------------------------------------------------------------
# reads
# ---------------------------------------------------------------------------

# Phase in cycles of time t on a ring whose phase-0 crossings are ring, from
# the crossing before t to the one after it; "" outside the list.
proc hp::polrun::phase {ring t} {
    set index [lsearch -real -sorted -bisect $ring $t]
    if {$index < 0 || $index + 1 >= [llength $ring]} { return "" }
    set before [lindex $ring $index]
    set after  [lindex $ring [expr {$index + 1}]]
    expr {($t - $before) / ($after - $before)}
}

# POL levels read half a reference period after each CKR edge, where the
# logic retimes it, as 0 or 1. A level between 20 and 80 % of vdd, or a read
# past the end of the run, fails.
proc hp::polrun::levels {times pol clock vdd t_ref} {
    set where hp::polrun::levels
    hp::measure::Numbers $where times $times 2
    hp::measure::Numbers $where pol $pol 2
    hp::measure::Numbers $where clock $clock 1
    hp::measure::Positive $where vdd $vdd
    hp::measure::Positive $where t_ref $t_ref
    if {[llength $times] != [llength $pol]} { error "$where: [llength $times] times but [llength $pol] POL values" }
    set found {}
    foreach edge $clock {
        set at [expr {$edge + $t_ref / 2}]
        if {$at > [lindex $times end]} { error "$where: the read for the CKR edge at $edge s lies past the run's end" }
        set value [hp::figures::sample $times $pol $at]
        if {$value > 0.2 * $vdd && $value < 0.8 * $vdd} {
            error "$where: POL is at [format %.3f $value] V half a period after the CKR edge at $edge s, no logic level"
        }
        lappend found [expr {$value >= 0.5 * $vdd}]
    }
    return $found
}

# One read per CKR edge: ring holds the a0 - b0 rising crossings, rises and
# falls the SMP crossings, pols the POL levels of levels. The phase is taken
# at CKR and at the SMP centre, and POL should be 1 while the sample lies
# within a quarter cycle of the a0 - b0 rising crossing, where b2 is above
# a2. Margin is the sample's distance to the nearer quarter-cycle boundary.
proc hp::polrun::reads {ring clock rises falls pols} {
    variable window
    set where hp::polrun::reads
    hp::measure::Numbers $where ring $ring 3
    hp::measure::Numbers $where clock $clock 1
    hp::measure::Numbers $where rises $rises 1
    hp::measure::Numbers $where falls $falls 1
    foreach name {ring clock rises falls} { hp::measure::Increasing $where $name [set $name] }
    if {[llength $pols] != [llength $clock]} { error "$where: [llength $clock] CKR edges but [llength $pols] POL reads" }
    set found {}
    foreach edge $clock pol $pols {
        if {$pol ni {0 1}} { error "$where: POL read '$pol' for the CKR edge at $edge s is not 0 or 1" }
        set index [lsearch -real -sorted -bisect $rises $edge]
        set rise [lindex $rises [expr {$index + 1}]]
        if {$rise eq "" || $rise - $edge > $window} { error "$where: no SMP pulse within [expr {$window * 1e9}] ns after the CKR edge at $edge s" }
        set fall [lindex $falls [expr {[lsearch -real -sorted -bisect $falls $rise] + 1}]]
        if {$fall eq "" || $fall - $rise > $window} { error "$where: the SMP pulse at $rise s has no fall" }
        set centre [expr {($rise + $fall) / 2.0}]
        set at_clock [phase $ring $edge]
        set at_centre [phase $ring $centre]
        if {$at_clock eq "" || $at_centre eq ""} { error "$where: the CKR edge at $edge s lies outside the ring's crossings" }
        set turned [expr {$at_centre + 0.25 - floor($at_centre + 0.25)}]
        lappend found [dict create clock $edge centre $centre phase_ckr $at_clock phase $at_centre pol $pol \
            expected [expr {$turned < 0.5}] margin [expr {min(abs($turned), abs($turned - 0.5), abs(1.0 - $turned))}]]
    }
    return $found
}

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

# Reads, ones, POL changes, the share of reads that agree with the phase,
# the same over clear reads, and the slip of the ring against CKR in cycles
# (exact while the ring moves less than half a cycle a reference period).
proc hp::polrun::summary {reads} {
    variable clear
    set where hp::polrun::summary
    if {[llength $reads] < 2} { error "$where: [llength $reads] read(s), at least 2 are needed" }
    set ones 0
    set changes 0
    set agree 0
    set clear_count 0
    set clear_agree 0
    set slip 0.0
    set previous ""
    foreach read $reads {
        set pol [dict get $read pol]
        incr ones $pol
        set same [expr {$pol == [dict get $read expected]}]
        incr agree $same
        if {[dict get $read margin] >= $clear} {
            incr clear_count
            incr clear_agree $same
        }
        if {$previous ne ""} {
            if {$pol != [dict get $previous pol]} { incr changes }
            set step [expr {[dict get $read phase_ckr] - [dict get $previous phase_ckr]}]
            set slip [expr {$slip + $step - round($step)}]
        }
        set previous $read
    }
    set count [llength $reads]
    dict create reads $count ones $ones changes $changes agree [expr {double($agree) / $count}] \
        clear_reads $clear_count clear_agree [expr {$clear_count ? double($clear_agree) / $clear_count : ""}] \
        slip $slip
}

# Fails unless POL takes both values and every clear read agrees.
proc hp::polrun::verdict {summary} {
    set where hp::polrun::verdict
    if {[dict get $summary ones] == 0 || [dict get $summary ones] == [dict get $summary reads]} {
        error "$where: POL reads [expr {[dict get $summary ones] ? 1 : 0}] on all [dict get $summary reads] reference edges"
    }
    if {[dict get $summary clear_reads] == 0} { error "$where: no read lies clear of a half-cycle boundary" }
    if {[dict get $summary clear_agree] < 1.0} {
        error "$where: [format %.3f [dict get $summary clear_agree]] of the clear reads agree with the ring's phase, 1 needed"
    }
    return 1
}

# One line a read, then the figures.
proc hp::polrun::report {reads summary} {
    set lines [list "edge  CKR (ns)   phase at CKR  phase at SMP  POL  expected"]
    set k 0
    foreach read $reads {
        lappend lines [format "%4d  %9.3f  %12.3f  %12.3f  %3d  %8d%s" [incr k] [expr {[dict get $read clock] * 1e9}] \
            [dict get $read phase_ckr] [dict get $read phase] [dict get $read pol] [dict get $read expected] \
            [expr {[dict get $read pol] == [dict get $read expected] ? "" : "  disagrees"}]]
    }
    set clear [dict get $summary clear_agree]
    if {$clear ne ""} { set clear [format %.3f $clear] } else { set clear none }
    lappend lines [format "reads %d, POL high %d, POL changes %d, agree %.3f, clear reads %d agree %s, slip %+.2f cycles" \
        [dict get $summary reads] [dict get $summary ones] [dict get $summary changes] [dict get $summary agree] \
        [dict get $summary clear_reads] $clear [dict get $summary slip]]
    join $lines \n
}
