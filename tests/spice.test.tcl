# ---------------------------------------------------------------------------
# spice.test.tcl  run log checks, printed values, corners
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench lib spice.tcl]

# ---- log checks -----------------------------------------------------------
set clean "Circuit: probe\nNo. of Data Rows : 10\nf_mhz = 8.0e+02\n"
expect_equal spice.log.clean { hp::spice::check_log $clean deck.sp } ""
foreach {name line} {
    error     "Error: unknown subckt: xosc hp_osc"
    measure   "meas tran t1 when v(a)=0.9 rise=3 failed!"
    interval  "Error: measure  t1  (WHEN) : out of interval"
    aborted   "run simulation(s) aborted"
    step      "doAnalyses: TRAN:  Timestep too small; time = 1e-9"
    vector    "Warning from checkvalid: vector v(x) is not available or has zero length."
    midline   "Reference value :  5.8e-07 Error: measure  t1  (WHEN) : failed"
} {
    expect_error spice.log.$name { hp::spice::check_log "$clean$line\n" deck.sp } "*failure in deck.sp*"
}

# ---- printed values -------------------------------------------------------
set log "f_mhz = 8.123e+02\nnot a value = x\ntpd_ps=35.9\nt1 = 1e-9 targ= 2e-9\n"
expect_equal spice.values.names { lsort [dict keys [hp::spice::values $log]] } {f_mhz tpd_ps}
expect_near  spice.values.number { dict get [hp::spice::values $log] f_mhz } 812.3 1e-9
expect_error spice.need.missing { hp::spice::need [hp::spice::values $log] {f_mhz spe_ps} bench } "*no value for 'spe_ps'*"

# ---- figures ----------------------------------------------------------------
expect_error spice.figure.nan  { hp::spice::figure spe_ps NaN } "*no numeric value*"
expect_error spice.figure.text { hp::spice::figure spe_ps abc } "*no numeric value*"

# ---- corners ------------------------------------------------------------------
expect_equal spice.corner.ss  { dict get [hp::spice::corner ss_hot] vdd } 1.71
expect_equal spice.corner.ff  { dict get [hp::spice::corner ff_cold] temp } -40
expect_error spice.corner.bad { hp::spice::corner nokit_hot } "*unknown corner*"
expect_error spice.corner.list { hp::spice::corner nokit_hot } "*known: tt, ss_hot, ff_cold, ss_cold,*"
expect_equal spice.corner.lowrc  { dict get [hp::spice::corner ss_cold_lowrc] res } low
expect_equal spice.corner.highrc { dict get [hp::spice::corner ff_cold_highrc] cap } high

# ---- headers ------------------------------------------------------------------
namespace eval hp::test::spice {
    variable dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hp_spice_test_[pid]]
    file mkdir $dir
    variable kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) /kit
}

proc hp::test::spice::read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# the lines of one header that another lacks
proc hp::test::spice::changed {path reference} {
    set old [split [read_text $reference] \n]
    lmap line [split [read_text $path] \n] { expr {$line in $old ? [continue] : $line} }
}

set hp::test::spice::default [file join $hp::test::spice::dir default.spice]
set hp::test::spice::sample  [file join $hp::test::spice::dir sample.spice]
hp::spice::write_header [hp::spice::corner tt] $hp::test::spice::default
hp::spice::write_header [hp::spice::corner tt] $hp::test::spice::sample 7 1

set hp::test::spice::highrc [file join $hp::test::spice::dir highrc.spice]
hp::spice::write_header [hp::spice::corner ff_cold_highrc] $hp::test::spice::highrc
expect_equal spice.header.highrc.rescap {
    llength [lsearch -all -glob [split [hp::test::spice::read_text $hp::test::spice::highrc] \n] "*rescap/res_high__cap_high.spice*"]
} 1
expect_equal spice.header.highrc.fet {
    llength [lsearch -all -glob [split [hp::test::spice::read_text $hp::test::spice::highrc] \n] "*parameters_fet_ff.spice*"]
} 1

expect_equal spice.header.default {
    hp::test::spice::read_text $hp::test::spice::default
} [hp::test::spice::read_text [case_file spice_header_tt.spice]]
expect_equal spice.header.mismatch {
    hp::test::spice::changed $hp::test::spice::sample $hp::test::spice::default
} {{.param MC_MM_SWITCH=1} {.option seed=7}}
expect_error spice.header.switch { hp::spice::write_header [hp::spice::corner tt] $hp::test::spice::sample 7 yes } "*mismatch takes 0 or 1*"
expect_error spice.header.seed   { hp::spice::write_header [hp::spice::corner tt] $hp::test::spice::sample 0 1 } "*positive integer*"
expect_error spice.header.text   { hp::spice::write_header [hp::spice::corner tt] $hp::test::spice::sample x1 1 } "*positive integer*"

set ::env(SIGNOFF_HEADER) $hp::test::spice::default
expect_error spice.setup.signoff { hp::spice::setup $hp::test::spice::dir tt 1 3 } "*signoff's own header*"
unset ::env(SIGNOFF_HEADER)

if {$hp::test::spice::kit eq ""} { unset ::env(PDK_ROOT) } else { set ::env(PDK_ROOT) $hp::test::spice::kit }

# ---- hp_osc level ---------------------------------------------------------------
set hp::test::spice::drawn [file join $hp::test::spice::dir drawn.spice]
set hp::test::spice::plain [file join $hp::test::spice::dir plain.spice]
hp::spice::write $hp::test::spice::drawn ".SUBCKT hp_osc VR VSS START\n.ENDS\n"
hp::spice::write $hp::test::spice::plain ".subckt hp_osc_probe a b\n.ends\n.subckt hp_ring VR VSS\n.ends\n"
expect_equal spice.osc.extracted { hp::spice::osc_include $hp::test::spice::drawn /root } "* hp_osc: extracted, from the cell netlist"
expect_equal spice.osc.schematic { hp::spice::osc_include $hp::test::spice::plain /root } ".include /root/ip/hp_osc.spice"

file delete -force $hp::test::spice::dir

# ---- mismatch bench -------------------------------------------------------------
source [file join $hp::test::root bench mismatch.tcl]

proc hp::test::spice::case_text {name} { read_text [case_file $name] }

# statistics: sample sigma (n - 1) and a negative mean
expect_near  mismatch.stats.mean   { dict get [hp::mismatch::stats [hp::test::spice::case_text mismatch_offsets.txt]] mean } -10.0 1e-9
expect_near  mismatch.stats.sigma  { dict get [hp::mismatch::stats [hp::test::spice::case_text mismatch_offsets.txt]] sigma } 2.0 1e-9
expect_near  mismatch.stats.three  { dict get [hp::mismatch::stats [hp::test::spice::case_text mismatch_offsets.txt]] three_sigma } 6.0 1e-9
expect_near  mismatch.stats.sample { dict get [hp::mismatch::stats {1 2 3 4 5}] sigma } 1.5811388 1e-6
expect_error mismatch.stats.one    { hp::mismatch::stats {4.2} } "*2 or more*"
expect_error mismatch.stats.empty  { hp::mismatch::stats {} } "*2 or more*"
expect_error mismatch.stats.text   { hp::mismatch::stats {1.0 x 3.0} } "*not a number*"
expect_error mismatch.stats.nan    { hp::mismatch::stats {1.0 NaN 3.0} } "*not a number*"

# run logs
expect_near  mismatch.offset.good     { hp::mismatch::offset [hp::test::spice::case_text mismatch_log.txt] log } 9.42425 1e-9
expect_error mismatch.offset.failures { hp::mismatch::offset [hp::test::spice::case_text mismatch_log_failures.txt] log } "*counted 1 failures*"
expect_error mismatch.offset.missing  { hp::mismatch::offset [hp::test::spice::case_text mismatch_log_no_offset.txt] log } "*no value for 'offset_ps'*"
expect_error mismatch.offset.garbled  { hp::mismatch::offset [hp::test::spice::case_text mismatch_log_garbled.txt] log } "*no value for 'offset_ps'*"
expect_error mismatch.offset.swapped  { hp::mismatch::offset [hp::test::spice::case_text mismatch_log_swapped.txt] log } "*not 1 and 0*"
expect_error mismatch.offset.empty    { hp::mismatch::offset "" log } "*no value*"

set hp::test::spice::pair {xmsp sky130_fd_pr__nfet_01v8 xmsn sky130_fd_pr__nfet_01v8}
expect_equal mismatch.shifts.good {
    hp::mismatch::shifts [hp::test::spice::case_text mismatch_log.txt] $hp::test::spice::pair log
} {xmsp -0.0202359 xmsn -0.0167308}
expect_error mismatch.shifts.missing {
    hp::mismatch::shifts [hp::test::spice::case_text mismatch_log.txt] {xmip sky130_fd_pr__pfet_01v8} log
} "*no value for 'dvt_xmip'*"
expect_equal mismatch.shifts.group {
    hp::mismatch::check_shifts {xmsp -0.02 xmsn 0.001} {xmsp -0.02 xmsn -0.03} {xmsp 0.001 xmsn 0.001} {xmsp} log
} ""
expect_error mismatch.shifts.wrong {
    hp::mismatch::check_shifts {xmsp -0.02 xmsn -0.03} {xmsp -0.02 xmsn -0.03} {xmsp 0 xmsn 0} {xmsp} log
} "*xmsn has delvto -0.03, not 0*"

# devices of one subcircuit only
expect_equal mismatch.devices.cases {
    hp::mismatch::devices [case_file mismatch_cells.spice] hp_bbpd
} {xmsp sky130_fd_pr__nfet_01v8 xmip sky130_fd_pr__pfet_01v8}
expect_equal mismatch.devices.cell {
    expr {[llength [hp::mismatch::devices [file join $hp::test::root ip hp_bbpd.spice] hp_bbpd]] / 2}
} 35
expect_error mismatch.devices.none { hp::mismatch::devices [case_file mismatch_cells.spice] hp_nokit } "*no 1.8 V transistors*"
expect_equal mismatch.handle { hp::mismatch::handle xmip sky130_fd_pr__pfet_01v8 } {@m.xdut.xmip.msky130_fd_pr__pfet_01v8[delvto]}
expect_equal mismatch.alter {
    hp::mismatch::alter_lines $hp::test::spice::pair {xmsn} {xmsp -0.02 xmsn 0.004}
} {{alter @m.xdut.xmsn.msky130_fd_pr__nfet_01v8[delvto] = 0.004}}
expect_error mismatch.alter.missing { hp::mismatch::alter_lines $hp::test::spice::pair {xmsn} {xmsp -0.02} } "*no threshold shift recorded for xmsn*"

# decks: lines land inside the control block and keep their $& references
set hp::test::spice::bench "title\nV1 a 0 1\n.control\nset num_threads=1\ntran 1p 1n\n.endc\n.end\n"
expect_equal mismatch.deck.splice {
    hp::mismatch::deck $hp::test::spice::bench h.spice c.spice "" tt {{alter x = 1}} {{echo "d = $&d"}}
} "title  (tt)\n.include h.spice\n.include c.spice\nV1 a 0 1\n.control\nalter x = 1\nset num_threads=1\ntran 1p 1n\necho \"d = \$&d\"\n.endc\n.end\n\n"
expect_error mismatch.deck.noendc { hp::mismatch::deck "title\n.control\ntran 1p 1n\n.end\n" h c "" tt } "*0 .endc lines*"
expect_error mismatch.deck.twice  { hp::mismatch::deck "title\n.control\n.endc\n.control\n.endc\n" h c "" tt } "*2 .control lines*"

# options
expect_equal mismatch.options.default { dict get [hp::mismatch::options {--dir /tmp/x}] samples } 30
expect_error mismatch.options.one     { hp::mismatch::options {--samples 1} } "*2 or more*"
expect_error mismatch.options.text    { hp::mismatch::options {--samples ten} } "*2 or more*"
expect_error mismatch.options.split   { hp::mismatch::options {--split 2} } "*0 or 1*"
expect_error mismatch.options.corner  { hp::mismatch::options {--corner nokit_hot} } "*unknown corner*"
expect_error mismatch.options.unknown { hp::mismatch::options {--seeds 30} } "*unknown option*"
expect_error mismatch.options.odd     { hp::mismatch::options {--samples} } "*has no value*"

# the zero's bracket, both signs and both uses
set hp::test::spice::bracket "let dt_low       = -30e-12\nlet dt_high      = 30e-12\n    let dt_want = -30e-12\n    let dt_want = 30e-12\n"
expect_equal mismatch.widen.good {
    hp::mismatch::widen $hp::test::spice::bracket 80
} "let dt_low       = -80e-12\nlet dt_high      = 80e-12\n    let dt_want = -80e-12\n    let dt_want = 80e-12\n"
expect_error mismatch.widen.missing {
    hp::mismatch::widen [string map {"let dt_high      = 30e-12\n" ""} $hp::test::spice::bracket] 80
} "*has 1 bracket lines*"
expect_equal mismatch.widen.bench {
    set text [hp::mismatch::widen [hp::test::spice::read_text [file join $hp::test::root bench cell hp_bbpd.sp]] 60]
    list [regexp -all -- {= -60e-12} $text] [regexp -all -- {= 60e-12} $text] [regexp -all -- {30e-12} $text]
} {2 2 0}
expect_error mismatch.options.window  { hp::mismatch::options {--window 80} } "*30 to 60*"
expect_error mismatch.options.narrow  { hp::mismatch::options {--window 10} } "*30 to 60*"
expect_equal mismatch.options.wide    { dict get [hp::mismatch::options {--window 60 --dir /tmp/x}] window } 60

# a failed sample is reported and stops the statistics, never dropped
set hp::mismatch::channel [open /dev/null w]
set hp::test::spice::good [hp::test::spice::case_text mismatch_log.txt]
expect_equal mismatch.collect.good {
    hp::mismatch::collect {a.sp b.sp} [list $hp::test::spice::good "" $hp::test::spice::good ""] offset_ps
} {9.42425 9.42425}
expect_error mismatch.collect.failed {
    hp::mismatch::collect {a.sp b.sp c.sp} [list $hp::test::spice::good "" $hp::test::spice::good "ngspice stopped" $hp::test::spice::good ""] offset_ps
} "*1 of 3 samples failed (seeds 2)*"
expect_error mismatch.collect.bench {
    hp::mismatch::collect {a.sp b.sp} [list [hp::test::spice::case_text mismatch_log_failures.txt] "" $hp::test::spice::good ""] offset_ps
} "*1 of 2 samples failed (seeds 1)*"
close $hp::mismatch::channel
set hp::mismatch::channel stdout

# ---- CPU time -------------------------------------------------------------------
# utime 300, stime 20, cutime 4000, cstime 80 ticks, name with a space
set stat "4242 (tcl sh) S 1 4242 4242 0 -1 4194304 104 0 0 0 300 20 4000 80 20 0 1 0 545178 3366912 445"
expect_near  spice.cpu.sum     { hp::spice::cpu_seconds $stat } 44.0 1e-9
expect_near  spice.cpu.ticks   { hp::spice::cpu_seconds $stat 1000 } 4.4 1e-9
expect_near  spice.cpu.own     { expr {[hp::spice::cpu_seconds] >= 0} } 1 0
expect_error spice.cpu.garbled { hp::spice::cpu_seconds "4242 tclsh S 1 2 3" } "*no process stat line*"
expect_error spice.cpu.short   { hp::spice::cpu_seconds "4242 (tclsh) S 1 2 3" } "*fields*"
expect_error spice.cpu.text    { hp::spice::cpu_seconds "4242 (tclsh) S 1 4242 4242 0 -1 4194304 104 0 0 0 x 20 4000 80 20" } "*no tick count*"
