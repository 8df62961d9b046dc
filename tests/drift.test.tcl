# ---------------------------------------------------------------------------
# drift.test.tcl  spread figure and options of the drift bench
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench drift.tcl]

# spread about the centre
expect_near  drift_two_points        { hp::drift::deviation {95e6 105e6} }              5.0      1e-9
expect_near  drift_order             { hp::drift::deviation {105e6 95e6} }              5.0      1e-9
expect_near  drift_inner_points      { hp::drift::deviation {100 104 100 110 101} }     4.7619   1e-4
expect_near  drift_flat              { hp::drift::deviation {1.2e9 1.2e9 1.2e9} }       0.0      1e-12

# missing or garbled input
expect_error drift_empty             { hp::drift::deviation {} }                        "*at least 2*"
expect_error drift_one_point         { hp::drift::deviation {1e9} }                     "*at least 2*"
expect_error drift_text              { hp::drift::deviation {1e9 fast} }                "*not a finite number*"
expect_error drift_nan               { hp::drift::deviation {1e9 NaN} }                 "*not a finite number*"
expect_error drift_negative          { hp::drift::deviation {1e9 -1e9} }                "*must be positive*"
expect_error drift_zero              { hp::drift::deviation {0 1e9} }                   "*must be positive*"

# options are checked before any run
expect_error drift_no_dir            { hp::drift::main {} }                             "*--dir is required*"
expect_error drift_unknown_option    { hp::drift::main {--corner tt} }                  "*unknown option*"
expect_error drift_odd_options       { hp::drift::main {--dir} }                        "*has no value*"
expect_error drift_unknown_process   { hp::drift::main {--dir /nonexistent --process sf} } "*unknown process*"
