# ---------------------------------------------------------------------------
# held.test.tcl  tracked code and detector sign from null runs
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench lib measure.tcl]
source [file join $hp::test::root bench lib held.tcl]

# Three runs 4 codes apart, offsets falling 20 ps a code, EARLY high on the
# early (negative) side of a zero at -10 ps.
proc held_null {zero_ps earlies} {
    set runs {}
    foreach fine {296 300 304} offset {70e-12 -10e-12 -90e-12} early $earlies {
        lappend runs [dict create fine $fine offset $offset early $early]
    }
    dict create zero_ps $zero_ps runs $runs
}

expect_equal held.code.middle   { hp::held::code [held_null -10.0 {0 0.5 1}] } 300
expect_equal held.code.between  { hp::held::code [held_null 30.0 {0 0.5 1}] } 298
expect_equal held.code.order    { hp::held::code [dict replace [held_null -50.0 {0 0.5 1}] runs [lreverse [dict get [held_null -50.0 {0 0.5 1}] runs]]] } 302
expect_near  held.zero.between  { hp::held::zero_fine [held_null 30.0 {0 0.5 1}] } 298.0 1e-9
expect_near  held.zero.quarter  { hp::held::zero_fine [held_null 0.0 {0 0.5 1}] } 299.5 1e-9
expect_equal held.above.high    { hp::held::above [dict set [held_null 30.0 {0 0.5 1}] held [dict create fine 298 early 0.75]] } 298
expect_equal held.above.low     { hp::held::above [dict set [held_null 30.0 {0 0.5 1}] held [dict create fine 298 early 0.0]] } 299
expect_error held.above.none    { hp::held::above [held_null 30.0 {0 0.5 1}] } "*no held window*"
expect_equal held.code.up       { hp::held::code [held_null 65.0 {0 0.5 1}] } 297
expect_error held.code.outside  { hp::held::code [held_null 120.0 {0 0.5 1}] } "*lies outside the null runs' offsets*"
expect_error held.code.garbled  { hp::held::code [held_null x {0 0.5 1}] } "*zero_ps 'x' is not a finite number*"
expect_error held.code.one      { hp::held::code [dict create zero_ps 0 runs {{fine 1 offset 0 early 0}}] } "*1 null run(s), at least 2*"

expect_equal held.signs.right   { hp::held::wrong_signs [held_null -10.0 {0 0.5 1}] } {}
expect_equal held.signs.swapped { hp::held::wrong_signs [held_null -10.0 {1 0.5 0}] } {296 304}
expect_equal held.signs.one     { hp::held::wrong_signs [held_null -10.0 {0 0.5 0}] } 304
