# ---------------------------------------------------------------------------
# bbpd.test.tcl  the detector's calibration deck and its codes
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench lib spice.tcl]
source [file join $hp::test::root bench lib bbpd.tcl]

proc bbpd_log {name} {
    set in [open [case_file $name]]
    set text [read $in]
    close $in
    return $text
}

# trim sources at a code, least bit on tr0
expect_equal bbpd.trim.code {
    regexp -all -line {^Vtr\d\s+tr\d\s+0\s+\{vdd\}$} [hp::bbpd::trim_text [hp::bbpd::read_bench] 41]
} 3
expect_equal bbpd.trim.bits {
    set text [hp::bbpd::trim_text [hp::bbpd::read_bench] 41]
    lmap bit {0 1 2 3 4 5} { regexp -line "^Vtr$bit\\s+tr$bit\\s+0\\s+\\{vdd\\}\$" $text }
} {1 0 0 1 0 1}
expect_error bbpd.trim.range   { hp::bbpd::trim_text [hp::bbpd::read_bench] 64 } "*whole number from 0 to 63*"
expect_error bbpd.trim.word    { hp::bbpd::trim_text [hp::bbpd::read_bench] x } "*whole number from 0 to 63*"
expect_error bbpd.trim.missing { hp::bbpd::trim_text "Vtr0 tr0 0 0\n" 1 } "*0 source lines for tr1*"

# the calibration deck: no fixed CAL or TRIM sources, the search before the
# detector, one control block
set cal [hp::bbpd::cal_text [hp::bbpd::read_bench] /nowhere/hp_cal_logic.so]
expect_equal bbpd.cal.sources  { regexp -all -line -nocase {^V(cal|tr\d)\s} $cal } 0
expect_equal bbpd.cal.order    { expr {[string first "acal " $cal] < [string first "XDUT " $cal]} } 1
expect_equal bbpd.cal.control  { regexp -all -line -nocase {^\.control\s*$} $cal } 1
expect_equal bbpd.cal.outputs  { regexp {\[cal done tr5 tr4 tr3 tr2 tr1 tr0 tq5 tq4 tq3 tq2 tq1 tq0\]} $cal } 1
expect_equal bbpd.cal.library  { regexp {simulation="/nowhere/hp_cal_logic.so"} $cal } 1
expect_error bbpd.cal.no_dut   { hp::bbpd::cal_text [regsub -line {^XDUT.*$} [hp::bbpd::read_bench] {}] x.so } "*no XDUT line*"
expect_error bbpd.cal.no_trim  { hp::bbpd::cal_text [regsub -line {^Vtr3.*\n} [hp::bbpd::read_bench] {}] x.so } "*6 CAL and TRIM sources, not 7*"

# codes from a log
expect_equal bbpd.codes.read   { dict get [hp::bbpd::codes [bbpd_log bbpd_cal_log.txt] log] code } 30
expect_error bbpd.codes.split  { hp::bbpd::codes [bbpd_log bbpd_cal_log_split.txt] log } "*gave codes 30 and 29*"
expect_error bbpd.codes.short  { hp::bbpd::codes [bbpd_log bbpd_cal_log_short.txt] log } "*7.00 periods, not the search's 42*"
expect_error bbpd.codes.none   { hp::bbpd::codes [bbpd_log bbpd_cal_log_no_code.txt] log } "*no value for 'trim_early'*"
