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
