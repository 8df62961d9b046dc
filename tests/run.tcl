#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run.tcl  runs every Tcl unit test under tests/
# ---------------------------------------------------------------------------

namespace eval hp::test {
    variable root   [file normalize [file join [file dirname [info script]] ..]]
    variable cases  [file join $root tests cases]
    variable passed 0
    variable failed 0
    namespace export expect_equal expect_near expect_error case_file
}

proc hp::test::Pass {} {
    variable passed
    incr passed
}

proc hp::test::Fail {name message} {
    variable failed
    incr failed
    puts "FAIL $name: $message"
}

# ---------------------------------------------------------------------------
# checks
# ---------------------------------------------------------------------------

# Each check runs its script in the caller, so a test file reads like a list
# of calls with their answers. An error in the script fails the check only.
proc hp::test::expect_equal {name script expected} {
    if {[catch {uplevel 1 $script} actual]} { return [Fail $name "raised: $actual"] }
    if {$actual ne $expected} { return [Fail $name "got '$actual', expected '$expected'"] }
    Pass
}

proc hp::test::expect_near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} actual]} { return [Fail $name "raised: $actual"] }
    if {![string is double -strict $actual]} { return [Fail $name "got '$actual', not a number"] }
    if {!(abs($actual - $expected) <= $tolerance)} {
        return [Fail $name "got $actual, expected $expected within $tolerance"]
    }
    Pass
}

# The message must match the glob pattern, case ignored.
proc hp::test::expect_error {name script pattern} {
    if {![catch {uplevel 1 $script} message]} { return [Fail $name "no error, returned '$message'"] }
    if {![string match -nocase $pattern $message]} {
        return [Fail $name "error '$message' does not match '$pattern'"]
    }
    Pass
}

proc hp::test::case_file {name} {
    variable cases
    file join $cases $name
}

# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------

namespace import hp::test::*

foreach file [lsort [glob -nocomplain -directory [file join $hp::test::root tests] *.test.tcl]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        hp::test::Fail [file tail $file] "stopped: $message"
    }
}

puts "$hp::test::passed passed, $hp::test::failed failed"
exit [expr {$hp::test::failed > 0 || $hp::test::passed == 0}]
