# ---------------------------------------------------------------------------
# held.tcl  injected ring held at the tracked code
# ---------------------------------------------------------------------------

namespace eval hp::held {
    variable margin  10e-12
}

# FINE code of the held window: the null runs' codes interpolated against
# their settled offsets to the detector zero, rounded up, so that the held
# window reads EARLY at the code where tracking starts.
proc hp::held::code {null} {
    expr {int(ceil([zero_fine $null]))}
}

# The same interpolated code before rounding.
proc hp::held::zero_fine {null} {
    set where hp::held::zero_fine
    set zero [dict get $null zero_ps]
    hp::measure::Number $where zero_ps $zero
    set runs [lsort -real -index 1 [lmap run [dict get $null runs] {
        list [dict get $run fine] [expr {[dict get $run offset] * 1e12}]
    }]]
    if {[llength $runs] < 2} { error "$where: [llength $runs] null run(s), at least 2 are needed" }
    for {set k 0} {$k < [llength $runs] - 1} {incr k} {
        lassign [lindex $runs $k] fine_a offset_a
        lassign [lindex $runs $k+1] fine_b offset_b
        if {$zero >= $offset_a && $zero <= $offset_b && $offset_b > $offset_a} {
            return [expr {$fine_a + ($zero - $offset_a) * ($fine_b - $fine_a) / ($offset_b - $offset_a)}]
        }
    }
    error "$where: the detector zero [format %.1f $zero] ps lies outside the null runs' offsets"
}

# The least code above the detector zero, where the tracked window starts:
# the held window's code, or the next one up where EARLY read low there. On
# the extracted core the zero fell within a code of the held window's code,
# and a start with EARLY low slewed 64 periods at the tracking gear before
# its first step.
proc hp::held::above {null} {
    if {![dict exists $null held]} { error "hp::held::above: the null runs hold no held window" }
    set held [dict get $null held]
    set code [dict get $held fine]
    expr {[dict get $held early] < 0.5 ? $code + 1 : $code}
}

# Every null run far enough from the zero must see EARLY on the side it lies:
# high when the undisturbed edge is early of the zero, low when late.
# Returns the runs that read the wrong sign.
proc hp::held::wrong_signs {null} {
    variable margin
    set zero [expr {[dict get $null zero_ps] * 1e-12}]
    set wrong {}
    foreach run [dict get $null runs] {
        set offset [dict get $run offset]
        if {abs($offset - $zero) < $margin} continue
        set wanted [expr {$offset < $zero}]
        if {([dict get $run early] > 0.5) != $wanted} { lappend wrong [dict get $run fine] }
    }
    return $wrong
}
