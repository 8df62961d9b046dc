# ---------------------------------------------------------------------------
# preset.tcl  preset codes by the product's own search order
# ---------------------------------------------------------------------------

namespace eval hp::preset {}

# The product's own order: binary band search at mid FINE, one more band to
# keep the nearer, then secant steps on FINE.
proc hp::preset::search {rig target} {
    set measured [dict create]
    set measure {{band fine} {
        upvar 1 rig rig measured measured target target
        if {![dict exists $measured $band,$fine]} {
            dict set measured $band,$fine [hp::ring::compare $rig search_${band}_$fine $band $fine $target]
        }
        dict get $measured $band,$fine
    }}
    if {[apply $measure 0 511] < $target} { error "too slow at band 0 and full FINE for [expr {$target / 1e6}] MHz" }
    if {[apply $measure 31 0] > $target}  { error "too fast at band 31 and zero FINE for [expr {$target / 1e6}] MHz" }

    set band 0
    foreach bit {16 8 4 2 1} {
        if {[apply $measure [expr {$band | $bit}] 256] >= $target} { set band [expr {$band | $bit}] }
    }
    if {$band < 31 && abs([apply $measure [expr {$band + 1}] 256] - $target) < abs([apply $measure $band 256] - $target)} {
        incr band
    }

    # The secant steps use the full 20-cycle measure after 80 cycles, because
    # the off bank switches' floating drains speed the ring up by about 0.2 %
    # over its first 100 ns.
    set measured [dict create]
    set measure {{band fine} {
        upvar 1 rig rig measured measured target target
        if {![dict exists $measured $band,$fine]} {
            dict set measured $band,$fine [lindex [hp::ring::sweep $rig fine_${band}_$fine \
                [list [list $band $fine]] [expr {1.3 * $target}] {} [expr {0.9 * $target}] 80] 0]
        }
        dict get $measured $band,$fine
    }}

    # secant on FINE through the two codes nearest the target
    set points [list [list 256 [apply $measure $band 256]]]
    set other [expr {[apply $measure $band 256] > $target ? 0 : 511}]
    lappend points [list $other [apply $measure $band $other]]
    for {set step 0} {$step < 3} {incr step} {
        set points [lsort -real -index 2 [lmap point $points {
            list {*}[lrange $point 0 1] [expr {abs([lindex $point 1] - $target)}]
        }]]
        lassign [lindex $points 0] x0 y0
        lassign [lindex $points 1] x1 y1
        if {$y1 == $y0} break
        set fine [expr {max(0, min(511, round($x0 + ($target - $y0) * ($x1 - $x0) / ($y1 - $y0))))}]
        if {$fine in [lmap point $points {lindex $point 0}]} break
        lappend points [list $fine [apply $measure $band $fine]]
    }
    set best [lindex [lsort -real -index 2 [lmap point $points {
        list {*}[lrange $point 0 1] [expr {abs([lindex $point 1] - $target)}]
    }]] 0]
    return [dict create band $band fine [lindex $best 0] frequency [lindex $best 1]]
}

