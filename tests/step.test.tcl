# ---------------------------------------------------------------------------
# step.test.tcl  reference step against the settled periodic state
# ---------------------------------------------------------------------------

foreach library {wave measure loop model agree step} {
    source [file join $hp::test::root bench lib $library.tcl]
}

# A settled ring at a trimmed period of 19.995 ns, 16 edges a period with
# the same uneven spacing every period, stepped by 50 ps at 400 ns; the
# error shrinks by 0.4 a period.
proc step_found {{gain 0.4}} {
    set period 19.995e-9
    set at 400e-9
    set edges {}
    for {set n 0} {$n < 30} {incr n} {
        for {set i 0} {$i < 16} {incr i} {
            set t [expr {2e-9 + $n * $period + $i * 1.25e-9 + ($i % 3) * 1e-12}]
            set moved 0.0
            if {$t >= $at} {
                set k [expr {int(floor(($t - $at) / $period)) + 1}]
                set moved [expr {50e-12 * (1 - $gain ** $k)}]
            }
            lappend edges [expr {$t + $moved}]
        }
    }
    set pad {}
    for {set n 0} {$n < 30} {incr n} {
        set t [expr {$at + ($n - 19) * $period}]
        lappend pad [expr {$t >= $at ? $t + 50e-12 : $t}]
    }
    dict create at $at period $period edges $edges pad $pad
}

proc step_ps {values} { lmap value $values { format %.3f [expr {$value * 1e12}] } }

# ---------------------------------------------------------------------------
# errors and the pad
# ---------------------------------------------------------------------------

expect_equal step.errors.known { step_ps [hp::step::errors [step_found]] } \
    {30.000 42.000 46.800 48.720 49.488 49.795 49.918 49.967 49.987 49.995}
expect_equal step.errors.faster { step_ps [lrange [hp::step::errors [step_found 0.2]] 0 1] } {40.000 48.000}
expect_near step.errors.flat {
    set found [step_found]
    dict set found at 300e-9
    tcl::mathfunc::max {*}[lmap e [lrange [hp::step::errors $found] 0 3] { expr {abs($e)} }]
} 0 1e-16
expect_error step.errors.short {
    set found [step_found]
    dict set found edges [lrange [dict get $found edges] 0 400]
    hp::step::errors $found
} "*stepped run ends at*"
expect_error step.errors.none {
    set found [step_found]
    dict set found edges [lmap t [dict get $found edges] { if {$t > 379e-9 && $t < 401e-9} continue; set t }]
    hp::step::errors $found
} "*no PH0 edge in the period before the step*"

expect_near step.pad.known { hp::step::pad_step [step_found] } 50e-12 1e-16
expect_near step.pad.none {
    set found [step_found]
    dict set found pad [lmap t [dict get $found pad] { expr {$t >= 400e-9 ? $t - 50e-12 : $t} }]
    hp::step::pad_step $found
} 0 1e-16
expect_error step.pad.first {
    set found [step_found]
    dict set found pad [lrange [dict get $found pad] 19 end]
    hp::step::pad_step $found
} "*no pad edge before the step*"

# ---------------------------------------------------------------------------
# reference retiming
# ---------------------------------------------------------------------------

set step_pulse {0 1.8 9.75e-09 5e-10 5e-10 9.5e-09 2e-08}
expect_near step.next.quarter { hp::step::Next $step_pulse 100e-9 } 110e-9 1e-18
expect_near step.next.late    { hp::step::Next $step_pulse 106e-9 } 130e-9 1e-18
expect_equal step.retime.alter {
    lindex [hp::step::Retime $step_pulse 110e-9 19.995e-9] 0
} {alter @vref[pulse] = [ 0 1.8 1.0975e-07 5e-10 5e-10 9.5e-09 1.9995e-08 ]}
expect_near step.retime.edges {
    set pulse [lindex [hp::step::Retime $step_pulse 110e-9 19.995e-9] 1]
    hp::agree::next_edge $pulse 111e-9
} 129.995e-9 1e-18
