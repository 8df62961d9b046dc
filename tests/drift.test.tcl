# ---------------------------------------------------------------------------
# drift.test.tcl  held code, verdict and record of the drift bench
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench drift.tcl]

# ---------------------------------------------------------------------------
# far ends
# ---------------------------------------------------------------------------

expect_equal drift.ends.tt              { hp::drift::far_ends 27 }                          {-40 125}
expect_equal drift.ends.hot             { hp::drift::far_ends 125 }                         -40
expect_equal drift.ends.cold            { hp::drift::far_ends -40 }                         125
expect_error drift.ends.garbled         { hp::drift::far_ends warm }                        "*not a finite number*"

# ---------------------------------------------------------------------------
# held code
# ---------------------------------------------------------------------------

# 800 MHz at FINE 300 and 810 MHz at FINE 340: 0.25 MHz a code
expect_near  drift.code.between         { hp::drift::held_code {{300 800e6} {340 810e6}} 805e6 }     320.0  1e-9
expect_near  drift.code.order           { hp::drift::held_code {{340 810e6} {300 800e6}} 805e6 }     320.0  1e-9
expect_near  drift.code.above           { hp::drift::held_code {{300 800e6} {340 810e6}} 815e6 }     360.0  1e-9
expect_near  drift.code.below           { hp::drift::held_code {{300 800e6} {340 810e6}} 790e6 }     260.0  1e-9
expect_near  drift.code.beyond_rail     { hp::drift::held_code {{480 790e6} {511 797.75e6}} 800e6 } 520.0  1e-9

# the two points nearest the target are used, not the first two
expect_near  drift.code.nearest         { hp::drift::held_code {{0 700e6} {300 800e6} {320 805e6}} 804e6 } 316.0 1e-9
expect_near  drift.code.nearest_order   { hp::drift::held_code {{320 805e6} {0 700e6} {300 800e6}} 804e6 } 316.0 1e-9

expect_error drift.code.falling         { hp::drift::held_code {{300 810e6} {340 800e6}} 805e6 }     "*does not speed up*"
expect_error drift.code.one             { hp::drift::held_code {{300 800e6}} 805e6 }                  "*needs two measured codes*"
expect_error drift.code.twice           { hp::drift::held_code {{300 800e6} {300 801e6}} 805e6 }      "*measured twice*"
expect_error drift.code.empty           { hp::drift::held_code {} 805e6 }                             "*no {fine frequency} points*"
expect_error drift.code.text            { hp::drift::held_code {{300 fast} {340 810e6}} 805e6 }       "*not a finite number*"
expect_error drift.code.fraction        { hp::drift::held_code {{300.5 800e6} {340 810e6}} 805e6 }    "*not a decimal integer*"
expect_error drift.code.short_point     { hp::drift::held_code {{300} {340 810e6}} 805e6 }            "*not {fine frequency}*"
expect_error drift.code.zero_target     { hp::drift::held_code {{300 800e6} {340 810e6}} 0 }          "*must be positive*"

# ---------------------------------------------------------------------------
# secant steps
# ---------------------------------------------------------------------------

# first step from the guessed gain (0.045 % a code): 0.9 % is 20 codes
expect_equal drift.step.up              { hp::drift::next_code {{300 800e6}} 807.2e6 }              320
expect_equal drift.step.down            { hp::drift::next_code {{300 800e6}} 792.8e6 }              280
expect_equal drift.step.clamp_top       { hp::drift::next_code {{500 800e6}} 840e6 }                511
expect_equal drift.step.clamp_bottom    { hp::drift::next_code {{10 800e6}} 760e6 }                 0
expect_equal drift.step.secant          { hp::drift::next_code {{300 800e6} {340 810e6}} 806.1e6 }  324

# a first step under 16 codes is widened to 16 towards the target, and
# turned back from a rail (ss_hot at -40 C guessed one code from FINE 390)
expect_equal drift.step.spread_down     { hp::drift::next_code {{390 400.19e6}} 400.12e6 }          374
expect_equal drift.step.spread_up       { hp::drift::next_code {{390 400.19e6}} 400.25e6 }          406
expect_equal drift.step.spread_rail     { hp::drift::next_code {{505 800e6}} 800.1e6 }              489

# the secant stops within 4 codes of a measured code
expect_equal drift.resolved.near        { hp::drift::resolved {{390 400.19e6} {374 396.1e6}} 386 }  1
expect_equal drift.resolved.far         { hp::drift::resolved {{390 400.19e6} {374 396.1e6}} 384 }  0
expect_equal drift.resolved.below       { hp::drift::resolved {{390 400.19e6} {374 396.1e6}} 370 }  1
expect_error drift.resolved.text        { hp::drift::resolved {{390 400.19e6}} x }                   "*not a finite number*"

# ---------------------------------------------------------------------------
# verdict
# ---------------------------------------------------------------------------

expect_equal drift.judge.inside         { dict get [hp::drift::judge 320.0 300 224] ok }            1
expect_equal drift.judge.offset         { dict get [hp::drift::judge 280.0 300 224] offset }        -20.0
expect_equal drift.judge.rail_low       { dict get [hp::drift::judge 8.0 200 224] ok }              1
expect_equal drift.judge.past_rail_low  { dict get [hp::drift::judge 7.6 200 224] inside_rails }    0
expect_equal drift.judge.rail_high      { dict get [hp::drift::judge 503.0 300 224] ok }            1
expect_equal drift.judge.past_rail_high { dict get [hp::drift::judge 503.4 300 224] inside_rails }  0
expect_equal drift.judge.beyond         { dict get [hp::drift::judge 520.0 480 224] rails }         -9.0
expect_equal drift.judge.window_edge    { dict get [hp::drift::judge 396.0 300 96] ok }             1
expect_equal drift.judge.window_out     { dict get [hp::drift::judge 397.0 300 96] inside_window }  0
expect_equal drift.judge.window_low     { dict get [hp::drift::judge 203.0 300 96] inside_window }  0
expect_error drift.judge.no_window      { hp::drift::judge 320.0 300 0 }                            "*window must be at least 1*"
expect_error drift.judge.capture        { hp::drift::judge 320.0 600 224 }                          "*above 511*"
expect_error drift.judge.code           { hp::drift::judge {} 300 224 }                             "*not a finite number*"

# ---------------------------------------------------------------------------
# inputs of the held check, refused before any run
# ---------------------------------------------------------------------------

set rig [dict create header /nonexistent dir /nonexistent vdd 1.8]
expect_error drift.held.no_presets      { hp::drift::held $rig 27 {} 224 }                          "*no presets*"
expect_error drift.held.no_fine         { hp::drift::held $rig 27 {16 {band 5}} 224 }               "*has no fine*"
expect_error drift.held.bad_band        { hp::drift::held $rig 27 {16 {band 40 fine 300}} 224 }     "*outside the codes*"
expect_error drift.held.bad_window      { hp::drift::held $rig 27 {16 {band 5 fine 300}} -3 }      "*window must be at least 1*"

# A header whose temperature cannot be set fails rather than running at
# the corner's own temperature.
set scratch [file join [file dirname [info script]] .. build tests drift]
file mkdir $scratch
set header [hp::spice::write [file join $scratch no_temp.spice] ".param vdd=1.8\n"]
expect_error drift.far.no_temp          { hp::drift::far_rig [dict create header $header dir $scratch] 125 } "*0 .temp lines*"
set header [hp::spice::write [file join $scratch temp.spice] ".option seed=1\n.temp 27\n.param vdd=1.8\n"]
proc drift_text {path} { set in [open $path]; set text [read $in]; close $in; return $text }
expect_equal drift.far.temp             { regexp -all -line {^\.temp} [drift_text [dict get [hp::drift::far_rig [dict create header $header dir $scratch] -40] header]] } 1
expect_equal drift.far.value            { regexp -line {^\.temp -40$} [drift_text [dict get [hp::drift::far_rig [dict create header $header dir $scratch] -40] header]] } 1

# ---------------------------------------------------------------------------
# record
# ---------------------------------------------------------------------------

# Cold presets move up when hot and hot presets down when cold; the worst
# is the largest move in either direction.
set record {
    {process ss vdd 1.71 n 16 temp -40 far 125 move_pct 4.0  shift -90.0}
    {process ss vdd 1.71 n 16 temp 125 far -40 move_pct -6.5 shift 140.0}
    {process ss vdd 1.71 n 8  temp -40 far 125 move_pct 3.0  shift -70.0}
}
expect_equal drift.worst.pct            { dict get [hp::drift::worst $record] move_pct }            -6.5
expect_equal drift.worst.codes          { dict get [hp::drift::worst $record] shift }               140.0
expect_equal drift.worst.order          { dict get [hp::drift::worst [lreverse $record]] move_pct } -6.5
expect_equal drift.worst.sign           { dict get [hp::drift::worst {{move_pct 5.0 shift -3.0} {move_pct -4.0 shift 90.0}}] move_pct } 5.0
expect_equal drift.worst.sign_codes     { dict get [hp::drift::worst {{move_pct 5.0 shift -3.0} {move_pct -4.0 shift 90.0}}] shift }    90.0
expect_error drift.worst.empty          { hp::drift::worst {} }                                     "*no record*"
expect_error drift.worst.garbled        { hp::drift::worst {{move_pct x shift 3}} }                 "*not a finite number*"

# options are checked before any run
expect_error drift.main.no_dir          { hp::drift::main {} }                                      "*--dir is required*"
expect_error drift.main.unknown_option  { hp::drift::main {--temp 27} }                             "*unknown option*"
expect_error drift.main.odd_options     { hp::drift::main {--dir} }                                 "*has no value*"
expect_error drift.main.unknown_process { hp::drift::main {--dir /nonexistent --process sf} }       "*unknown process*"
expect_error drift.main.unknown_vdd     { hp::drift::main {--dir /nonexistent --vdd 1.5} }          "*unknown supply*"
expect_error drift.main.bad_window      { hp::drift::main {--dir /nonexistent --window 0} }         "*window must be at least 1*"
expect_error drift.main.unknown_corner  { hp::drift::main {--dir /nonexistent --corner nokit} }     "*unknown corner*"
