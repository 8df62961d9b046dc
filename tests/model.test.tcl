# ---------------------------------------------------------------------------
# model.test.tcl  model fit, loop figures and bring-up code
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench lib spice.tcl]
source [file join $hp::test::root bench lib wave.tcl]
source [file join $hp::test::root bench lib measure.tcl]
source [file join $hp::test::root bench lib model.tcl]
source [file join $hp::test::root bench lib agree.tcl]

namespace eval hp::test::model {
    variable dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hp_model_test_[pid]]
    file mkdir $dir
    variable known [dict create f_zero 1.05e9 f_lsb 0.52e6 c_b0 0.16 c_b1 0.32 c_b2 0.64 c_b3 1.28 c_b4 2.60]
}

proc hp::test::model::points {fit codes} {
    lmap code $codes { list {*}$code [hp::model::frequency $fit {*}$code] }
}

# ---- tuning fit -------------------------------------------------------------

set codes {{0 0} {0 511} {1 256} {2 256} {4 256} {8 256} {12 256} {16 256} {31 256}}
set points [hp::test::model::points $hp::test::model::known $codes]
set fitted [hp::model::fit $points]
foreach key {f_zero f_lsb c_b0 c_b1 c_b2 c_b3 c_b4} {
    expect_near "fit recovers $key" {expr {[dict get $fitted $key] / [dict get $hp::test::model::known $key]}} 1.0 1e-6
}
expect_near "fit error on exact points" {dict get $fitted error_pct} 0.0 1e-6
expect_near "fit recovers a quadratic load term" {
    dict get [hp::model::fit [hp::test::model::points [dict replace $hp::test::model::known q_band 0.02] $codes]] q_band
} 0.02 1e-6
expect_near "no quadratic term from seven points" {
    dict get [hp::model::fit [concat [lrange $points 0 5] [lrange $points 7 7]]] q_band
} 0.0 0
expect_near "fitted band 31 is slower than band 0" {
    expr {[hp::model::frequency $fitted 31 256] < [hp::model::frequency $fitted 0 256]}
} 1 0
expect_near "fit reports a bad point" {
    set bent [lreplace $points 6 6 [list 12 256 [expr {1.02 * [lindex $points 6 2]}]]]
    expr {[dict get [hp::model::fit $bent] error_pct] > 0.2}
} 1 0

expect_error "fit with six points" {hp::model::fit [lrange $points 0 5]} "*at least 7*"
expect_error "fit without band bit 4" {
    hp::model::fit [hp::test::model::points $hp::test::model::known {{0 0} {0 511} {1 256} {2 256} {4 256} {8 256} {12 256}}]
} "*band bit 4*"
expect_near "fit from a band search path" {
    set path [hp::test::model::points $hp::test::model::known {{16 256} {8 256} {4 256} {2 256} {3 256} {3 0} {3 511}}]
    expr {[hp::model::frequency [hp::model::fit $path] 5 100] / [hp::model::frequency $hp::test::model::known 5 100]}
} 1.0 1e-6
expect_error "fit with one band bit always set with another" {
    hp::model::fit [hp::test::model::points $hp::test::model::known {{0 0} {0 511} {3 256} {3 100} {4 256} {8 256} {16 256} {20 256}}]
} "*do not fix*"
expect_error "fit with a text frequency" {hp::model::fit [lreplace $points 0 0 {0 0 fast}]} "*not a number*"
expect_error "fit with a nan" {hp::model::fit [lreplace $points 0 0 {0 0 nan}]} "*not a number*"
expect_error "fit with band 32" {hp::model::fit [lreplace $points 0 0 {32 0 1e9}]} "*out of range*"
expect_error "fit with a short point" {hp::model::fit [lreplace $points 0 0 {0 1e9}]} "*not {band fine f}*"
expect_error "fit with every band at one FINE code" {
    hp::model::fit [hp::test::model::points $hp::test::model::known {{0 0} {1 0} {1 0} {2 256} {4 256} {8 256} {16 256}}]
} "*two FINE codes*"

# ---- preset and residual ----------------------------------------------------

# By hand: the binary search ends at band 2 (896.3 MHz at FINE 256), band 3
# (799.4 MHz) is nearer, and FINE = (0.8e9 * 1.48 - 1.05e9) / 0.52e6 = 257.7.
set preset [hp::model::preset $hp::test::model::known 800e6]
expect_equal "preset band at 800 MHz" {dict get $preset band} 3
expect_equal "preset FINE at 800 MHz" {dict get $preset fine} 258
expect_near "preset frequency" {expr {[dict get $preset frequency] / 800e6}} 1.0 0.001
expect_error "preset out of reach" {hp::model::preset $hp::test::model::known 3e9} "*needs FINE*"

# One count in 1024 is 0.0977 %, the LSB at band 3 FINE 258 is 0.0439 %, so
# ceil(2.22 + 0.5) = 3.
expect_equal "worst residual" {hp::model::residual $hp::test::model::known 3 258 16} 3
expect_error "residual with a flat FINE" {
    hp::model::residual [dict replace $hp::test::model::known f_lsb 0] 3 258 16
} "*does not speed*"

# ---- loop figures -----------------------------------------------------------

# Reset at 0.1 us; RATIO writes at 0.45, 12.05 and 23.05 us; lock flag rising
# at 10.15, 20.15 and 30.65 us; host ok at 31.05 us, no answer at 34.55 us.
set events [hp::model::events [case_file model_bringup.txt] 36e-6 1.8]
set found [hp::model::bringup_figures $events 0.1e-6 2e-6]
expect_near  "lock_us"             {dict get $found lock_us} 10.05 1e-6
expect_near  "relock_us"           {dict get $found relock_us} 8.10 1e-6
expect_near  "relock_up_us"        {dict get $found relock_up_us} 7.60 1e-6
expect_equal "ref_absent_reported" {dict get $found ref_absent_reported} 1
expect_near  "absent_us"           {dict get $found absent_us} 1.50 1e-6
expect_equal "host state at the end" {hp::model::host_state $events} 2
expect_near  "capture figure"      {hp::model::capture_figure $events 0.1e-6} 10.05 1e-6

# A run that ended at 25 us has no third lock and no report.
expect_error "run cut before the last relock" {
    hp::model::bringup_figures [hp::model::events [case_file model_bringup.txt] 25e-6 1.8] 0.1e-6 2e-6
} "*no lock flag after*"
expect_equal "no report before the end" {
    dict get [hp::model::bringup_figures [hp::model::events [case_file model_bringup.txt] 33e-6 1.8] 0.1e-6 2e-6] \
        ref_absent_reported
} 0
expect_near "no lock in a capture" {hp::model::capture_figure [hp::model::events [case_file model_bringup.txt] 10e-6 1.8] 0.1e-6} -1 0
expect_error "two RATIO writes only" {
    hp::model::bringup_figures [hp::model::events [case_file model_bringup.txt] 20e-6 1.8] 0.1e-6 2e-6
} "*2 RATIO write*"
# A host that gave up (state 3, calibration failed) without a lock flag:
# lock_us is the run's length after reset, and nothing else is given.
proc calfail_events {hs2 hs1 hs0} {
    set quiet [dict create rise {} fall {} final 0]
    dict create end 12e-6 locked_a $quiet ratio_a [dict create rise {0.45e-6} fall {0.5e-6} final 0] \
        hs2_a [dict replace $quiet final $hs2] hs1_a [dict replace $quiet final $hs1 rise [expr {$hs1 ? {11e-6} : {}}]] \
        hs0_a [dict replace $quiet final $hs0 rise [expr {$hs0 ? {11e-6} : {}}]] inj_en_a $quiet
}
set found [hp::model::bringup_figures [calfail_events 0 1 1] 0.1e-6 2e-6 150e-6]
expect_near  "no lock: lock_us is the run after reset" {dict get $found lock_us} 149.9 1e-6
expect_equal "no lock: locked 0"       {dict get $found locked} 0
expect_equal "no lock: host state"     {dict get $found host_state} 3
expect_equal "no lock: no relock"      {dict exists $found relock_us} 0
expect_equal "no lock: state 4 too"    {dict get [hp::model::bringup_figures [calfail_events 1 0 0] 0.1e-6 2e-6 150e-6] locked} 0
expect_error "no lock, host still running" {
    hp::model::bringup_figures [calfail_events 0 0 0] 0.1e-6 2e-6 150e-6
} "*never rose (host state 0)*"
expect_error "no lock, no run length given" {
    hp::model::bringup_figures [calfail_events 0 1 1] 0.1e-6 2e-6
} "*never rose*"
expect_error "no lock, garbled run length" {
    hp::model::bringup_figures [calfail_events 0 1 1] 0.1e-6 2e-6 soon
} "*not after the reset*"
# A host that gave up after the first lock (a failed relock to 400 MHz):
# relock_us is the rest of the run after that write, nothing later is given.
set gave_up [dict replace [calfail_events 0 1 1] locked_a [dict create rise {5.1e-6} fall {12.1e-6} final 0] \
    ratio_a [dict create rise {0.45e-6 12.05e-6} fall {0.5e-6 12.1e-6} final 0]]
set found [hp::model::bringup_figures $gave_up 0.1e-6 2e-6 150e-6]
expect_near  "relock failed: lock_us measured"     {dict get $found lock_us} 5.0 1e-6
expect_near  "relock failed: relock_us is the rest" {dict get $found relock_us} 137.95 1e-6
expect_equal "relock failed: no relock_up"          {dict exists $found relock_up_us} 0
expect_equal "relock failed: locked 0"              {dict get $found locked} 0
set found [hp::model::bringup_figures [dict replace $gave_up ratio_a [dict create rise {0.45e-6} fall {0.5e-6} final 0]] 0.1e-6 2e-6 150e-6]
expect_equal "gave up before the rate change"       {list [dict exists $found relock_us] [dict get $found locked]} {0 0}
expect_error "relock not reached, host running" {
    hp::model::bringup_figures [dict replace $gave_up hs1_a [dict create rise {} fall {} final 0] hs0_a [dict create rise {} fall {} final 0]] 0.1e-6 2e-6 150e-6
} "*2 RATIO write*"

expect_equal "a locked run says so" {dict get [hp::model::bringup_figures $events 0.1e-6 2e-6 150e-6] locked} 1

expect_error "missing monitor column" {hp::model::events [case_file wave_small.txt] 1 1.8} "*has no v(*"
expect_error "missing waveform" {hp::model::events [file join $hp::test::model::dir none.dat] 1 1.8} "*no such file*"
expect_near  "end time from a log" {hp::model::end_time "x\nt_end = 3.811e-05\n"} 3.811e-05 1e-12
expect_error "log without an end time" {hp::model::end_time "tran simulation interrupted\n"} "*no t_end*"

# ---- start phases -----------------------------------------------------------

proc phase_figures {lock relock up absent {reported 1} {locked 1}} {
    set figures [dict create host_state 2 locked $locked lock_us $lock]
    foreach name {relock_us relock_up_us absent_us} value [list $relock $up $absent] {
        if {$value ne ""} { dict set figures $name $value }
    }
    if {$reported ne ""} { dict set figures ref_absent_reported $reported }
    return $figures
}
set one [phase_figures 9.1 8.2 7.1 3.28]
set two [phase_figures 8.7 9.6 6.9 3.30]
foreach order [list [list $one $two] [list $two $one]] first {0 1} {
    set found [hp::model::worst_phases $order]
    expect_near  "worst lock, order $first"        {dict get $found lock_us} 9.1 1e-9
    expect_near  "worst relock, order $first"      {dict get $found relock_us} 9.6 1e-9
    expect_near  "worst relock up, order $first"   {dict get $found relock_up_us} 7.1 1e-9
    expect_equal "phase of the worst lock, order $first"   {dict get $found lock_us_phase} $first
    expect_equal "phase of the worst relock, order $first" {dict get $found relock_us_phase} [expr {1 - $first}]
}
expect_equal "phases locked"                {dict get [hp::model::worst_phases [list $one $two]] locked} 2
expect_equal "report needs every phase"     {
    dict get [hp::model::worst_phases [list $one [phase_figures 8.7 9.6 6.9 3.30 0]]] ref_absent_reported
} 0
# A phase that gave up at its relock gives the rest of its run, which is
# then the worst, and has no report.
set gave_up [phase_figures 9.0 140.5 "" "" "" 0]
set found [hp::model::worst_phases [list $one $gave_up $two]]
expect_near  "gave up: worst relock is the rest of the run" {dict get $found relock_us} 140.5 1e-9
expect_equal "gave up: its phase"                           {dict get $found relock_us_phase} 1
expect_equal "gave up: report from the phases that reached it" {dict get $found ref_absent_reported} 1
expect_equal "gave up: locked count"                        {dict get $found locked} 2
expect_equal "no phase reached the report" {
    dict exists [hp::model::worst_phases [list $gave_up]] ref_absent_reported
} 0
expect_error "no phases"              {hp::model::worst_phases {}} "*no bring-up run*"
expect_error "phase without lock_us"  {hp::model::worst_phases [list [dict remove $one lock_us]]} "*phase 0 has no lock_us*"
expect_error "garbled relock"         {hp::model::worst_phases [list [dict replace $one relock_us slow]]} "*relock_us of phase 0*"
expect_error "garbled report"         {hp::model::worst_phases [list [dict replace $one ref_absent_reported 2]]} "*not 0 or 1*"
expect_equal "phase table row" {
    lindex [split [hp::model::phase_table {{0.135 0.125}} [list $gave_up]] \n] 1
} "0.135  0.125       9.00    140.50         -         -  2"

# ---- injection figures --------------------------------------------------------

set filled [hp::model::injection {beta 0.57 null_ps 218.9 zero_ps 218.1}]
expect_near  "SEG high beta from SEG low"  {dict get $filled beta_seg} 0.57 0
expect_near  "SEG high zero from SEG low"  {dict get $filled zero_seg_ps} 218.1 0
expect_near  "cell bench width"            {dict get $filled width_ps} 121.0 1e-9
set both [hp::model::injection {beta 0.57 null_ps 218.9 zero_ps 218.1 beta_seg 0.83 null_seg_ps 250 zero_seg_ps 247 width_ps 118}]
expect_near  "SEG high beta kept"          {dict get $both beta_seg} 0.83 0
expect_near  "SEG high null kept"          {dict get $both null_seg_ps} 250 0
expect_near  "width kept"                  {dict get $both width_ps} 118 0
expect_error "no zero"                     {hp::model::injection {beta 0.5 null_ps 0}} "*no zero_ps*"
expect_error "garbled null"                {hp::model::injection {beta 0.5 null_ps late zero_ps 0}} "*not a number*"
expect_error "beta of one"                 {hp::model::injection {beta 0.5 null_ps 0 zero_ps 0 beta_seg 1}} "*outside 0 to 1*"
expect_error "zero width"                  {hp::model::injection {beta 0.5 null_ps 0 zero_ps 0 width_ps 0}} "*not positive*"

# Pulses rising at 1, 21 and 41 ns, 120, 122 and 124 ps wide; the window
# from 10 ns holds the last two.
set rises {1e-9 21e-9 41e-9}
set falls {1.120e-9 21.122e-9 41.124e-9}
expect_near  "pulse width"                 {expr {[hp::model::pulse_width $rises $falls 0 50e-9] * 1e12}} 122.0 1e-6
expect_near  "pulse width in a window"     {expr {[hp::model::pulse_width $rises $falls 10e-9 50e-9] * 1e12}} 123.0 1e-6
expect_error "one pulse in the window"     {hp::model::pulse_width $rises $falls 30e-9 50e-9} "*1 whole pulse*"
expect_error "garbled crossing"            {hp::model::pulse_width {1e-9 x} $falls 0 50e-9} "*not a finite number*"

# Windows of a state: correction = -0.6 (offset - 200 ps), margin falling
# through zero at 195 ps, EARLY high below it.
proc state_run {offsets} {
    set points [lmap offset $offsets {
        dict create offset [expr {$offset * 1e-12}] correction [expr {-0.6 * ($offset - 200) * 1e-12}] \
            early [expr {$offset < 195}] margin [expr {(195 - $offset) * 1e-3}]
    }]
    dict create points $points
}
source [file join $hp::test::root bench lib null.tcl]
set state [hp::model::state_figures [list [state_run {170 172 174 176}] [state_run {220 222 224 226}]] 1]
expect_near  "state beta"                  {dict get $state beta} 0.6 1e-9
expect_near  "state null"                  {dict get $state null_ps} 200.0 1e-6
expect_near  "state zero"                  {dict get $state zero_ps} 195.0 1e-6
expect_error "state without a flip" {
    hp::model::state_figures [list [state_run {170 172}] [state_run {180 182}]] 0
} "*SEG 0: EARLY does not flip*"

# ---- deck -------------------------------------------------------------------

set part {early_ps 130 pol_ps -130 lsb_ps 6.5}
set settings [dict create lib /nowhere vdd 1.8 fit $hp::test::model::known injection $hp::model::standin \
    detectors $part start 0.25 stop 40e-6 wave /nowhere/run.dat stop_ref 1]
set text [hp::model::deck $settings]
expect_equal "deck prints its end time" {regexp -line {^let t_end = time\[length\(time\) - 1\]$} $text} 1
expect_equal "deck carries the fit" {regexp {f_zero=1.05e\+09 f_lsb=520000 c_b0=0.16 c_b1=0.32 c_b2=0.64 c_b3=1.28 c_b4=2.6} $text} 1
expect_equal "deck carries the start phase" {regexp {start0=0.25} $text} 1
expect_equal "deck starts the phase there" {regexp -line {^\.ic v\(phi\)=0.25 v\(psi\)=0.25$} $text} 1
expect_equal "reference stop armed" {regexp -line {^stop when v\(hs0_late_a\)} $text} 0
expect_equal "preset run stops on success" {
    regexp -line {^stop when v\(hs0_late_a\)} [hp::model::deck [dict replace $settings stop_ref 0]]
} 1
expect_equal "20 ps steps unless set" {regexp -line {^tran 5n 4e-05 0 20p uic$} $text} 1
expect_equal "50 ps steps when set" {regexp -line {^tran 5n 4e-05 0 50p uic$} [hp::model::deck [dict replace $settings step 50e-12]]} 1
expect_equal "50 MHz reference unless set" {regexp -line {^Vref +ref +0 pulse\(0 1.8 20n 10p 10p 9.99e-09 2e-08\)$} $text} 1
expect_equal "reference period when set" {
    regexp -line {^Vref +ref +0 pulse\(0 1.8 20n 10p 10p 9.98772237e-09 1.999544474e-08\)$} \
        [hp::model::deck [dict replace $settings period 1.999544474e-08]]
} 1
expect_near "reference period to 10 digits" {
    lindex [hp::agree::pulse [hp::model::deck [dict replace $settings period 2.0000139423456e-08]] 1.8] 6
} 2.0000139423456e-08 1e-17
expect_error "reference period garbled" {hp::model::deck [dict replace $settings period 20ns]} "*period '20ns' is not a positive time*"

set inj {beta 0.57 null_ps 218.9 zero_ps 218.1 beta_seg 0.83 null_seg_ps 250 zero_seg_ps 247 width_ps 118}
set text [hp::model::deck [dict replace $settings injection $inj]]
expect_equal "SEG low injection"  {regexp -line {^\+ beta=0.57 null=2.189e-10 zero=2.181e-10$} $text} 1
expect_equal "SEG high injection" {regexp -line {^\+ beta_seg=0.83 null_seg=2.5e-10 zero_seg=2.47e-10$} $text} 1
expect_equal "measured width"     {regexp -line {^\+ width=1.18e-10 } $text} 1
# CKR to INJ 100 ps, then the 118 ps pulse and the 164 ps strobe
expect_equal "strobe after SMP"   {regexp -line {^\.model hp_ckpd   d_buffer rise_delay=3.82e-10 } $text} 1
expect_equal "SMP without INJ_EN" {regexp -line {^apg5   \[inj_lead inj_tail_n\] smp hp_and$} $text} 1
expect_equal "SEG to the oscillator" {regexp -line {^aphase \[smp clear seg\] \[smp_a clear_a seg_a\] hp_out$} $text} 1
expect_equal "no relock step unless set" {regexp -line {^Vslip  slip_a 0 0$} $text} 1
set slipped [hp::model::deck [dict replace $settings relock_phase 0.375]]
expect_equal "relock step on INJ_EN" {regexp -line {^\.model hp_slip   dac_bridge out_low=0 out_high=0.375 } $slipped} 1
expect_equal "relock step replaces the tie" {regexp -line {^Vslip } $slipped} 0
expect_error "relock step of a cycle" {hp::model::deck [dict replace $settings relock_phase 1]} "*not a phase under one cycle*"
expect_error "garbled step" {hp::model::deck [dict replace $settings step fast]} "*not a positive time*"
expect_error "deck with garbled injection" {hp::model::deck [dict replace $settings injection {beta 0.5}]} "*no null_ps*"
expect_error "deck without a fit" {hp::model::deck [dict remove $settings fit]} "*not known in dictionary*"

# ---- detector offsets and trims ---------------------------------------------

expect_equal "deck carries the detector offsets" {
    regexp -line {^\+ early_offset=1.3e-10 pol_offset=-1.3e-10 trim_lsb=6.5e-12$} $text
} 1
expect_equal "nominal detectors carry no offset" {
    regexp -line {^\+ early_offset=0 pol_offset=0 trim_lsb=6e-12$} [hp::model::deck [dict replace $settings detectors $hp::model::nominal]]
} 1
expect_equal "trims and CAL lead the logic outputs" {
    regexp -line {^\+      \[te5 te4 te3 te2 te1 te0 tp5 tp4 tp3 tp2 tp1 tp0 cal$\n\+       hs2 hs1 hs0 ratio_wr } $text
} 1
expect_equal "trims and CAL bridged" {
    regexp -line {^\+      \[cal_a te5_a te4_a te3_a te2_a te1_a te0_a tp5_a tp4_a tp3_a tp2_a tp1_a tp0_a\] hp_out$} $text
} 1
expect_equal "trims and CAL to the oscillator" {
    regexp -line {^\+      cal_a te5_a te4_a te3_a te2_a te1_a te0_a tp5_a tp4_a tp3_a tp2_a tp1_a tp0_a hp_osc$} $text
} 1
expect_equal "trims and CAL recorded" {
    regexp -line {^wrdata /nowhere/run.dat .* v\(phi\) v\(cal_a\) v\(te5_a\) .* v\(te0_a\) v\(tp5_a\) .* v\(tp0_a\)$} $text
} 1
expect_equal "deck without detectors takes the nominal part" {
    regexp -line {^\+ early_offset=0 pol_offset=0 trim_lsb=6e-12$} [hp::model::deck [dict remove $settings detectors]]
} 1
expect_error "no EARLY offset"        {hp::model::deck [dict replace $settings detectors {pol_ps 0 lsb_ps 6}]} "*no early_ps*"
expect_error "no POL offset"          {hp::model::detectors {early_ps 0 lsb_ps 6}} "*no pol_ps*"
expect_error "no trim step"           {hp::model::detectors {early_ps 0 pol_ps 0}} "*no lsb_ps*"
expect_error "garbled EARLY offset"   {hp::model::deck [dict replace $settings detectors {early_ps 130ps pol_ps 0 lsb_ps 6}]} "*early_ps '130ps' is not a number*"
expect_error "POL offset not a number" {hp::model::detectors {early_ps 0 pol_ps nan lsb_ps 6}} "*pol_ps 'nan' is not a number*"
expect_error "garbled trim step"      {hp::model::detectors {early_ps 0 pol_ps 0 lsb_ps fine}} "*lsb_ps 'fine' is not a number*"
expect_error "zero trim step"         {hp::model::detectors {early_ps 0 pol_ps 0 lsb_ps 0}} "*lsb_ps 0 is not positive*"
expect_error "detectors not a dictionary" {hp::model::detectors {early_ps 0 pol_ps}} "*not a dictionary*"

# Offsets of 130 and -130 ps at 6 ps a code: codes 53 and 10 leave 4 and 2 ps.
expect_near  "EARLY offset left"      {hp::model::trim_residual 130 53 6} 4.0 1e-9
expect_near  "POL offset left"        {hp::model::trim_residual -130 10 6} 2.0 1e-9
expect_near  "mid code leaves it all" {hp::model::trim_residual 7.5 32 6} 7.5 0
expect_error "trim code 64"           {hp::model::trim_residual 0 64 6} "*code '64' is not 0 to 63*"
expect_error "garbled trim code"      {hp::model::trim_residual 0 3.5 6} "*code '3.5'*"

# CAL high from 0.2 to 1.0 us with the search's trial codes, the codes 53
# and 10 after it; the second case calibrates again from 2.0 to 2.8 us and
# ends at 52 and 11.
set found [hp::model::calibration [case_file model_calibration.txt] 3e-6 1.8]
expect_equal "CAL ran once"           {dict get $found runs} 1
expect_near  "CAL fell"               {dict get $found done} 1.05e-6 1e-12
expect_equal "calibrated codes"       {list [dict get $found early] [dict get $found pol]} {53 10}
expect_equal "codes kept"             {dict get $found kept} 1
set found [hp::model::calibration [case_file model_calibration_twice.txt] 3e-6 1.8]
expect_equal "CAL ran twice"          {dict get $found runs} 2
expect_equal "first calibration's codes" {list [dict get $found early] [dict get $found pol]} {53 10}
expect_equal "codes changed later"    {dict get $found kept} 0
expect_equal "codes kept up to a cut" {dict get [hp::model::calibration [case_file model_calibration_twice.txt] 1.95e-6 1.8] kept} 1
set found [hp::model::calibration [case_file model_calibration.txt] 0.9e-6 1.8]
expect_equal "cut during CAL"         {list [dict get $found runs] [dict get $found done] [dict get $found early] [dict get $found kept]} {1 {} {} 0}
expect_error "no CAL column"          {hp::model::calibration [case_file model_bringup.txt] 3e-6 1.8} "*has no v(cal_a)*"

# The agreement bench edits these lines, so each must stay exactly once.
foreach line {
    "\[start_a inj_a bd4 bd3 bd2 bd1 bd0 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0\] hp_out"
    "\[inj_lead inj_tail_n inj_en\] inj hp_and"
} {
    expect_equal "deck holds '$line' once" {llength [regexp -all -inline -- [string map {[ \\[ ] \\]} $line] $text]} 1
}

# ---- logic ports ------------------------------------------------------------

proc hp::test::model::ports {name inputs outputs} {
    variable dir
    set folder [file join $dir $name hp_model_logic_work Vlng_obj_dir]
    file mkdir $folder
    foreach list {inputs outputs} text [list $inputs $outputs] {
        set out [open [file join $folder $list.h] w]
        puts $out "/* Generated code: do not edit. */\n$text"
        close $out
    }
    file join $dir $name
}
expect_equal "trims in a 16-bit port before the old outputs" {
    hp::model::check_ports [hp::test::model::ports split "VL_DATA(16,din,14,0)" "VL_DATA(16,dtrim,12,0)\nVL_DATA(,dout,24,0)"]
} {15 38}
expect_error "one 38-bit output port" {
    hp::model::check_ports [hp::test::model::ports wide "VL_DATA(16,din,14,0)" "VL_DATA(64,dout,37,0)"]
} "*port dout is 38 bits wide*"
expect_error "logic without the trims" {
    hp::model::check_ports [hp::test::model::ports old "VL_DATA(16,din,14,0)" "VL_DATA(,dout,24,0)"]
} "*15 input and 25 output bits*"
expect_error "no built logic" {hp::model::check_ports [file join $hp::test::model::dir none]} "*no single vlnggen folder*"

# ---- bring-up code ----------------------------------------------------------

proc hp::test::model::compile {name sources} {
    variable dir
    set binary [file join $dir $name]
    exec gcc -std=c99 -O2 -Wall -Wextra -pedantic -Werror {*}[lmap source $sources {
        file join $hp::test::root sw $source
    }] -o $binary
    return $binary
}

if {[auto_execok gcc] ne ""} {
    set binary [hp::test::model::compile test_bringup {test_bringup.c hp_bringup.c}]
    expect_equal "bring-up code against a software port" {
        regexp {^[1-9][0-9]* passed, 0 failed$} [lindex [split [string trim [exec $binary]] \n] end]
    } 1

    # The host glue through its DPI-C tick: the port answers, is silent from
    # the start, or falls silent at tick 3000 after the bring-up.
    set binary [hp::test::model::compile test_host {test_host.c hp_host.c hp_bringup.c}]
    proc hp::test::model::host {binary args} {
        set text [exec env -u HP_HOST $binary {*}$args]
        regexp {writes (\d+) state0 \S+ state1 (\S+) state2 (\S+) state3 (\S+) state4 (\S+)} $text -> writes ok absent cal lock
        list $writes $ok $absent $cal $lock
    }
    lassign [hp::test::model::host $binary] writes ok absent cal lock
    expect_equal "host writes in a bring-up" {set writes} 4
    expect_equal "host reports success" {expr {$ok > 0 && $absent == -1 && $cal == -1 && $lock == -1}} 1
    lassign [hp::test::model::host $binary 0] writes ok absent
    expect_equal "silent port never succeeds" {list $writes $ok} {0 -1}
    expect_equal "silent port reported within the bound" {expr {$absent > 100 && $absent <= 110}} 1
    lassign [hp::test::model::host $binary 3000] writes ok absent
    expect_equal "port falling silent is reported" {expr {$ok < 3000 && $absent > 3000 && $absent <= 3000 + 34 + 100 + 5}} 1
} else {
    hp::test::Fail "bring-up code" "gcc is not on PATH"
}

file delete -force $hp::test::model::dir
