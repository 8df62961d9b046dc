# ---------------------------------------------------------------------------
# model.tcl  fit of the behavioural model and its loop decks
# ---------------------------------------------------------------------------

namespace eval hp::model {
    variable f_ref     50e6
    variable host_ns   30
    variable reset_at  100e-9
    variable stop_hold 2e-6

    # codes at which the ring rig is run for the tuning fit: band 0 at both
    # FINE ends, each band bit alone, and bands 12 and 31 as checks
    variable codes {{0 0} {0 511} {1 256} {2 256} {4 256} {8 256} {12 256} {16 256} {31 256}}

    # Delays after CKR, from the cell benches at tt (datasheet section 4) but
    # for the CKR to INJ delay, and the strobe after SMP falls. The lock time
    # does not depend on them, only on the detector zero against the null.
    variable delays {
        inject  100e-12
        width   121e-12
        strobe  164e-12
    }

    # Stand-in injection figures, used until the null run exists.
    variable standin {beta 0.5 null_ps 0.0 zero_ps 0.0}

    # Trim step of detectors without offset, where it moves nothing. The
    # model bench takes each corner's own step from the detector bench.
    variable trim_standin 6.0

    # Detectors without offset, for a deck that sets none. The loop bench
    # compares the model with the nominal transistor part, whose detectors
    # are calibrated and whose zero the null run measures. With no offset
    # the model calibrates to the mid code whatever the trim step.
    variable nominal [dict create early_ps 0.0 pol_ps 0.0 lsb_ps $trim_standin]

    # mid code of the 6-bit offset-binary trims
    variable trim_mid 32
}

# ---------------------------------------------------------------------------
# tuning fit
# ---------------------------------------------------------------------------

# f = (f_zero + f_lsb * FINE) / (1 + L + q_band * L^2), L = c_b0 * B0 + ...
# + c_b4 * B4, one weight a band bit, because the bank's units are not
# exactly binary (the switch and bridge loads do not scale with the
# capacitor). Fitted as the linear equation f_zero + f_lsb * FINE - f * L
# - f * q_band * L^2 = f by least squares. points holds {band fine f}; every band bit must be set in some
# point, and one band given at two FINE codes.
proc hp::model::fit {points {quadratic 1}} {
    set where hp::model::fit
    if {[llength $points] < 7} { error "$where: [llength $points] points, at least 7 are needed" }
    set rows {}
    set alone {}
    set zero_fine [dict create]
    foreach point $points {
        if {[llength $point] != 3} { error "$where: point '$point' is not {band fine f}" }
        lassign $point band fine f
        foreach {name value} [list band $band fine $fine f $f] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$where: $name '$value' is not a number"
            }
        }
        if {$band < 0 || $band > 31 || $fine < 0 || $fine > 511 || $band != int($band) || $fine != int($fine)} {
            error "$where: code {$band $fine} is out of range"
        }
        if {$f <= 0} { error "$where: frequency $f is not positive" }
        for {set bit 0} {$bit < 5} {incr bit} {
            if {(($band >> $bit) & 1) && $bit ni $alone} { lappend alone $bit }
        }
        if {![dict exists $zero_fine $band] || $fine ni [dict get $zero_fine $band]} { dict lappend zero_fine $band $fine }
        set row [list 1.0 [expr {double($fine)}]]
        for {set bit 0} {$bit < 5} {incr bit} { lappend row [expr {-$f * (($band >> $bit) & 1)}] }
        lappend rows [list $row $f]
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        if {$bit ni $alone} { error "$where: no point sets band bit $bit" }
    }
    set two 0
    dict for {band fines} $zero_fine { if {[llength $fines] >= 2} { set two 1 } }
    if {!$two} { error "$where: no band is given at two FINE codes" }

    # With nine points or more, unless quadratic is 0, a term q L^2 in the
    # total load L = sum of c_bk * Bk is fitted too, by fixed-point steps on
    # L, because a bank unit loads a slow ring more than a fast one (its
    # switch is in series).
    set fit [dict create q_band 0.0]
    set steps [expr {$quadratic && [llength $points] >= 9 ? 8 : 1}]
    for {set step 0} {$step < $steps} {incr step} {
        set extended [lmap row $rows point $points {
            lassign $row coefficients f
            if {$step == 0} { list $coefficients $f } else {
                set load [expr {[Divisor [dict replace $fit q_band 0.0] [lindex $point 0]] - 1}]
                list [concat $coefficients [expr {-$f * $load * $load}]] $f
            }
        }]
        set solution [Solve $extended]
        lassign $solution f_zero f_lsb
        dict set fit f_zero $f_zero
        dict set fit f_lsb $f_lsb
        for {set bit 0} {$bit < 5} {incr bit} {
            set weight [lindex $solution [expr {$bit + 2}]]
            if {$weight <= -1e-6} { error "$where: the fit is not physical (band bit $bit weight $weight)" }
            dict set fit c_b$bit $weight
        }
        if {$step > 0} { dict set fit q_band [lindex $solution 7] }
    }
    if {$f_zero <= 0} { error "$where: the fit is not physical (f_zero $f_zero)" }
    set worst 0.0
    foreach point $points {
        lassign $point band fine f
        set worst [expr {max($worst, abs([frequency $fit $band $fine] / $f - 1))}]
    }
    dict set fit error_pct [expr {100 * $worst}]
    return $fit
}

# Ring rig frequencies at the fit's codes as {band fine f}, from one
# staircase a FINE code, each tier's guesses and step bound a fifth either
# side of the expected curve.
proc hp::model::ring_points {rig process} {
    variable codes
    set jobs {}
    foreach fine [lsort -integer -unique [lmap code $codes {lindex $code 1}]] {
        set bands [lmap code $codes { if {[lindex $code 1] != $fine} continue; lindex $code 0 }]
        set estimates [lmap band $bands { hp::ring::expected $process $band $fine }]
        lappend jobs {*}[hp::ring::tiers fit $fine $bands $estimates 0.2]
    }
    set found [hp::ring::stairs $rig $jobs]
    lmap code $codes {
        lassign $code band fine
        list $band $fine [dict get $found b${band}_$fine]
    }
}

# Least squares through the normal equations; rows are {coefficients value}.
proc hp::model::Solve {rows} {
    set size [llength [lindex $rows 0 0]]
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j <= $size} {incr j} {
            set sum 0.0
            foreach row $rows {
                lassign $row a y
                set right [expr {$j == $size ? $y : [lindex $a $j]}]
                set sum [expr {$sum + [lindex $a $i] * $right}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }

    # Gauss-Jordan with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} { set pivot $i }
        }
        set top [lindex $matrix $pivot]
        set scale [expr {abs([lindex $top $column])}]
        foreach value $top { set scale [expr {max($scale, abs($value))}] }
        if {abs([lindex $top $column]) <= 1e-12 * $scale} { error "hp::model::fit: the points do not fix every coefficient" }
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $top
        set top [lmap value $top { expr {$value / double([lindex $top $column])} }]
        lset matrix $column $top
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} continue
            set factor [lindex $matrix $i $column]
            lset matrix $i [lmap value [lindex $matrix $i] pivot_value $top { expr {$value - $factor * $pivot_value} }]
        }
    }
    lmap line $matrix { lindex $line end }
}

proc hp::model::Divisor {fit band} {
    set load 0.0
    for {set bit 0} {$bit < 5} {incr bit} {
        if {($band >> $bit) & 1} { set load [expr {$load + [dict get $fit c_b$bit]}] }
    }
    set q [expr {[dict exists $fit q_band] ? [dict get $fit q_band] : 0.0}]
    expr {1.0 + $load + $q * $load * $load}
}

proc hp::model::frequency {fit band fine} {
    expr {([dict get $fit f_zero] + [dict get $fit f_lsb] * $fine) / [Divisor $fit $band]}
}

# Preset codes for a target on the fitted curve, in the product's order:
# binary band search at mid FINE, the nearer of B and B + 1, then FINE.
proc hp::model::preset {fit target} {
    set band 0
    foreach bit {16 8 4 2 1} {
        if {[frequency $fit [expr {$band | $bit}] 256] >= $target} { set band [expr {$band | $bit}] }
    }
    if {$band < 31 && abs([frequency $fit [expr {$band + 1}] 256] - $target)
                    < abs([frequency $fit $band 256] - $target)} {
        incr band
    }
    set divisor [Divisor $fit $band]
    set fine [expr {round(($target * $divisor - [dict get $fit f_zero]) / [dict get $fit f_lsb])}]
    if {$fine < 0 || $fine > 511} { error "hp::model::preset: [expr {$target / 1e6}] MHz needs FINE $fine at band $band" }
    dict create band $band fine $fine frequency [frequency $fit $band $fine]
}

# Worst FINE residual of the search, in LSB: one count of the last 64-cycle
# window plus half an LSB of rounding.
proc hp::model::residual {fit band fine ratio} {
    set lsb [expr {[frequency $fit $band [expr {$fine + 1}]] / [frequency $fit $band $fine] - 1}]
    if {$lsb <= 0} { error "hp::model::residual: FINE does not speed the ring up at band $band" }
    expr {int(ceil(1.0 / (64 * $ratio) / $lsb + 0.5))}
}

# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

# How long a run goes on after the host reports: setting late, or 20 ns.
proc hp::model::Late {settings} {
    expr {[dict exists $settings late] ? [dict get $settings late] : 20e-9}
}

# Injection figures for both SEG states. beta, null_ps and zero_ps hold
# with SEG low; beta_seg, null_seg_ps and zero_seg_ps with SEG high, and
# take the SEG-low values where they are not given. width_ps is the pulse
# width, the cell bench's where not given.
proc hp::model::injection {injection} {
    variable delays
    set where hp::model::injection
    set found [dict create width_ps [expr {[dict get $delays width] * 1e12}]]
    foreach key {beta null_ps zero_ps} {
        if {![dict exists $injection $key]} { error "$where: no $key" }
        dict set found $key [dict get $injection $key]
    }
    foreach key {beta null_ps zero_ps} strong {beta_seg null_seg_ps zero_seg_ps} {
        dict set found $strong [expr {[dict exists $injection $strong] ? [dict get $injection $strong] : [dict get $found $key]}]
    }
    if {[dict exists $injection width_ps]} { dict set found width_ps [dict get $injection width_ps] }
    dict for {key value} $found {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$where: $key '$value' is not a number"
        }
    }
    foreach key {beta beta_seg} {
        if {[dict get $found $key] <= 0 || [dict get $found $key] >= 1} {
            error "$where: $key [dict get $found $key] lies outside 0 to 1"
        }
    }
    if {[dict get $found width_ps] <= 0} { error "$where: width_ps [dict get $found width_ps] is not positive" }
    return $found
}

# Detector offsets and trim step: early_ps and pol_ps move the EARLY and
# POL zeros by that much phase-0 offset, and lsb_ps is one trim code.
proc hp::model::detectors {detectors} {
    set where hp::model::detectors
    if {[catch {dict size $detectors}]} { error "$where: '$detectors' is not a dictionary" }
    set found [dict create]
    foreach key {early_ps pol_ps lsb_ps} {
        if {![dict exists $detectors $key]} { error "$where: no $key" }
        set value [dict get $detectors $key]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$where: $key '$value' is not a number"
        }
        dict set found $key $value
    }
    if {[dict get $found lsb_ps] <= 0} { error "$where: lsb_ps [dict get $found lsb_ps] is not positive" }
    return $found
}

# Offset left (ps) at a trim code. Each code above the mid code takes one
# trim step off the offset.
proc hp::model::trim_residual {offset_ps code lsb_ps} {
    variable trim_mid
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "hp::model::trim_residual: code '$code' is not 0 to 63"
    }
    expr {$offset_ps - ($code - $trim_mid) * $lsb_ps}
}

# Settings: lib (folder of the built model), vdd, fit, injection (see
# hp::model::injection), detectors (see hp::model::detectors, the nominal
# part if not given), start (start phase in cycles), stop (s), wave
# (file), stop_ref (1 to stop the reference after the bring-up reports
# success), late (s the run goes on after the host's report, 20 ns if not
# given), relock_phase (cycles the phase moves each time INJ_EN falls, with
# alternating sign, 0 if not given), step (largest time step, 20 ps if not
# given), period (of the reference, 1 / f_ref if not given) and run_on (1
# to keep the reference and the run going to stop after the host's report).
proc hp::model::deck {settings} {
    variable f_ref
    variable host_ns
    variable reset_at
    variable stop_hold
    variable delays
    variable nominal
    set lib [dict get $settings lib]
    set vdd [dict get $settings vdd]
    set fit [dict get $settings fit]
    set injection [injection [dict get $settings injection]]
    set detectors [detectors [expr {[dict exists $settings detectors] ? [dict get $settings detectors] : $nominal}]]
    set period [expr {[dict exists $settings period] ? [dict get $settings period] : 1.0 / $f_ref}]
    if {![string is double -strict $period] || $period <= 0} { error "hp::model::deck: period '$period' is not a positive time" }
    set width  [expr {[dict get $injection width_ps] * 1e-12}]
    set inject [dict get $delays inject]
    set strobe [expr {$inject + $width + [dict get $delays strobe]}]
    set slip   [expr {[dict exists $settings relock_phase] ? [dict get $settings relock_phase] : 0.0}]
    set step   [expr {[dict exists $settings step] ? [dict get $settings step] : 20e-12}]
    set run_on [expr {[dict exists $settings run_on] && [dict get $settings run_on]}]
    set hold_ref [expr {$run_on ? 1.0 : $stop_hold}]
    if {![string is double -strict $step] || $step <= 0} { error "hp::model::deck: step '$step' is not a positive time" }
    if {![string is double -strict $slip] || abs($slip) >= 1} { error "hp::model::deck: relock_phase '$slip' is not a phase under one cycle" }
    set ps 1e-12
    set lines [list "holdphase behavioural loop" "" \
        "* ---------------------------------------------------------------------------" \
        "* Oscillator" \
        "* ---------------------------------------------------------------------------" \
        [format ".model hp_osc hp_osc_model f_zero=%.6g f_lsb=%.6g c_b0=%.6g c_b1=%.6g c_b2=%.6g c_b3=%.6g c_b4=%.6g" \
            [dict get $fit f_zero] [dict get $fit f_lsb] [dict get $fit c_b0] [dict get $fit c_b1] \
            [dict get $fit c_b2] [dict get $fit c_b3] [dict get $fit c_b4]] \
        [format "+ q_band=%.6g" [expr {[dict exists $fit q_band] ? [dict get $fit q_band] : 0.0}]] \
        [format "+ beta=%.4g null=%.4g zero=%.4g" [dict get $injection beta] \
            [expr {[dict get $injection null_ps] * $ps}] [expr {[dict get $injection zero_ps] * $ps}]] \
        [format "+ beta_seg=%.4g null_seg=%.4g zero_seg=%.4g" [dict get $injection beta_seg] \
            [expr {[dict get $injection null_seg_ps] * $ps}] [expr {[dict get $injection zero_seg_ps] * $ps}]] \
        [format "+ width=%.4g start0=%.4g" $width [dict get $settings start]] \
        [format "+ early_offset=%.4g pol_offset=%.4g trim_lsb=%.4g" [expr {[dict get $detectors early_ps] * $ps}] \
            [expr {[dict get $detectors pol_ps] * $ps}] [expr {[dict get $detectors lsb_ps] * $ps}]] \
        "" \
        "Vdd    vdd    0 $vdd" \
        [format "Vref   ref    0 pulse(0 %s 20n 10p 10p %.10g %.10g)" $vdd [expr {$period / 2 - 10e-12}] $period] \
        [format "Vhclk  hclk_a 0 pulse(0 %s 7n 10p 10p %.4g %.4g)" $vdd [expr {$host_ns * 0.5e-9 - 10e-12}] [expr {$host_ns * 1e-9}]] \
        [format "Vrst   rst_a  0 pwl(0 0 %.6e 0 %.6e %s)" $reset_at [expr {$reset_at + 10e-12}] $vdd] \
        "" \
        [format ".ic v(phi)=%.4g v(psi)=%.4g" [dict get $settings start] [dict get $settings start]] \
        "Nosc   vdd start_a inj_a bd4 bd3 bd2 bd1 bd0 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0" \
        "+      ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phi tau" \
        "+      smp_a clear_a seg_a slip_a psi early_hold pol_hold" \
        "+      cal_a te5_a te4_a te3_a te2_a te1_a te0_a tp5_a tp4_a tp3_a tp2_a tp1_a tp0_a hp_osc" \
        "" \
        "* ---------------------------------------------------------------------------" \
        "* Reference path, injection and sampling pulses" \
        "* ---------------------------------------------------------------------------" \
        "* SMP is INJ without the INJ_EN gate, so the detectors read the ring" \
        "* every period, also before the capture." \
        "aref   \[ref hclk_a rst_a\] \[ref_d hclk rst_n\] hp_rx" \
        "astop  done stop_d hp_stop" \
        "aarm   stop_d stop_n hp_inv" \
        "ackr   \[ref_d stop_n\] ckr hp_and" \
        "apg1   ckr inj_lead hp_inject" \
        "apg2   ckr inj_tail hp_tail" \
        "apg3   inj_tail inj_tail_n hp_inv" \
        "apg4   \[inj_lead inj_tail_n inj_en\] inj hp_and" \
        "apg5   \[inj_lead inj_tail_n\] smp hp_and" \
        "apd    ckr ckpd hp_ckpd" \
        "aclr   ckr clear hp_inv" \
        "aphase \[smp clear seg\] \[smp_a clear_a seg_a\] hp_out" \
        "" \
        "* ---------------------------------------------------------------------------" \
        "* Detectors and counter" \
        "* ---------------------------------------------------------------------------" \
        "* The holds are cleared while CKR is low and strobed after SMP falls." \
        "* CAL and the trims act on the holds inside the oscillator model." \
        "ahold  \[early_hold pol_hold\] \[early_d pol_d\] hp_sign" \
        "atrim  \[cal te5 te4 te3 te2 te1 te0 tp5 tp4 tp3 tp2 tp1 tp0\]" \
        "+      \[cal_a te5_a te4_a te3_a te2_a te1_a te0_a tp5_a tp4_a tp3_a tp2_a tp1_a tp0_a\] hp_out" \
        "aearly early_d ckpd null null early early_n hp_dff" \
        "apol   pol_d ckpd null null pol pol_n hp_dff" \
        "aring  \[ph2\] \[ph2_d\] hp_rx" \
        "aone   one hp_one" \
        "aring_n ph2_d ph2_n hp_inv" \
        "agate  cnt_en ph2_n null null gate gate_n hp_dff" \
        "aclock \[ph2_d gate\] count_clk hp_and" \
        "aq0    one count_clk null cnt_clr q0 qn0 hp_tff"]
    for {set bit 1} {$bit < 10} {incr bit} {
        lappend lines "aq$bit    one qn[expr {$bit - 1}] null cnt_clr q$bit qn$bit hp_tff"
    }
    lappend lines "" \
        "* ---------------------------------------------------------------------------" \
        "* Logic and host" \
        "* ---------------------------------------------------------------------------" \
        "alogic \[hclk ckr rst_n early pol q9 q8 q7 q6 q5 q4 q3 q2 q1 q0\]" \
        "+      \[te5 te4 te3 te2 te1 te0 tp5 tp4 tp3 tp2 tp1 tp0 cal" \
        "+       hs2 hs1 hs0 ratio_wr locked start pd cnt_clr cnt_en seg inj_en" \
        "+       b4 b3 b2 b1 b0 f8 f7 f6 f5 f4 f3 f2 f1 f0\] hp_logic" \
        "adone  \[hs0 hs1_n hs2_n\] done hp_and" \
        "ahs1   hs1 hs1_n hp_inv" \
        "ahs2   hs2 hs2_n hp_inv" \
        "aout   \[start inj b4 b3 b2 b1 b0 f8 f7 f6 f5 f4 f3 f2 f1 f0\]" \
        "+      \[start_a inj_a bd4 bd3 bd2 bd1 bd0 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0\] hp_out" \
        "amon   \[locked ratio_wr hs2 hs1 hs0 inj_en\] \[locked_a ratio_a hs2_a hs1_a hs0_a inj_en_a\] hp_out" \
        ""
    if {$slip != 0} {
        lappend lines \
            "* Each fall of INJ_EN toggles a phase step of the free-running ring," \
            "* which stands for the phase a relock starts from." \
            "ainjn  inj_en inj_en_n hp_inv" \
            "akick  one inj_en_n null null kick kick_n hp_tff" \
            "aslip  \[kick\] \[slip_a\] hp_slip" \
            [format ".model hp_slip   dac_bridge out_low=0 out_high=%.6g out_undef=0 input_load=1f t_rise=20p t_fall=20p" $slip] \
            ""
    } else {
        lappend lines "Vslip  slip_a 0 0" ""
    }
    lappend lines \
        "* The runs stop on late copies of the host state, so that the state" \
        "* itself is recorded high for a few samples before the end." \
        "alate2 hs2 hs2_late hp_late" \
        "alate1 hs1 hs1_late hp_late" \
        "alate0 hs0 hs0_late hp_late" \
        "astate \[hs2_late hs1_late hs0_late\] \[hs2_late_a hs1_late_a hs0_late_a\] hp_out" \
        "" \
        "* ---------------------------------------------------------------------------" \
        "* Models" \
        "* ---------------------------------------------------------------------------" \
        "* Every digital delay is set, because XSPICE defaults to 1 ns." \
        [format ".model hp_rx     adc_bridge in_low=%.4g in_high=%.4g rise_delay=1p fall_delay=1p" \
            [expr {$vdd / 2 - 0.01}] [expr {$vdd / 2 + 0.01}]] \
        ".model hp_sign   adc_bridge in_low=-1e-6 in_high=1e-6 rise_delay=1p fall_delay=1p" \
        [format ".model hp_inject d_buffer rise_delay=%.4g fall_delay=%.4g" $inject $inject] \
        [format ".model hp_tail   d_buffer rise_delay=%.4g fall_delay=%.4g" [expr {$inject + $width}] [expr {$inject + $width}]] \
        [format ".model hp_ckpd   d_buffer rise_delay=%.4g fall_delay=%.4g" $strobe $strobe] \
        [format ".model hp_stop   d_buffer rise_delay=%.4g fall_delay=1p" $hold_ref] \
        [format ".model hp_late   d_buffer rise_delay=%.4g fall_delay=%.4g" [Late $settings] [Late $settings]] \
        ".model hp_inv    d_inverter rise_delay=1p fall_delay=1p" \
        ".model hp_and    d_and rise_delay=1p fall_delay=1p" \
        ".model hp_dff    d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p" \
        ".model hp_tff    d_tff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p" \
        ".model hp_one    d_pullup load=0" \
        [format ".model hp_out    dac_bridge out_low=0 out_high=%s out_undef=%s input_load=1f t_rise=20p t_fall=20p" \
            $vdd [expr {$vdd / 2}]] \
        ".model hp_logic  d_cosim simulation=\"[file join $lib hp_model_logic.so]\" delay=300p" \
        "" \
        ".control" \
        "pre_osdi [file join $lib hp_osc_model.osdi]" \
        "set num_threads=1" \
        "option method=trap" \
        "stop when v(hs1_late_a) > [expr {$vdd / 2}]" \
        "stop when v(hs2_late_a) > [expr {$vdd / 2}]"
    if {![dict get $settings stop_ref] && !$run_on} {
        lappend lines "stop when v(hs0_late_a) > [expr {$vdd / 2}]"
    }
    set monitors {v(locked_a) v(ratio_a) v(hs2_a) v(hs1_a) v(hs0_a) v(inj_en_a) v(phi) v(cal_a)}
    foreach side {te tp} {
        for {set bit 5} {$bit >= 0} {incr bit -1} { lappend monitors v($side${bit}_a) }
    }
    lappend lines \
        [format "tran 5n %.4g 0 %gp uic" [dict get $settings stop] [expr {round($step * 1e15) / 1e3}]] \
        {let t_end = time[length(time) - 1]} "print t_end" "rusage trantime" \
        "linearize [join $monitors]" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata [dict get $settings wave] [join $monitors]" \
        "quit" ".endc" ".end"
    join $lines \n
}

# Port widths of the built logic as vlnggen lists them, against the 15
# inputs and 38 outputs of the deck's logic line. ngspice's shim reads each
# port through a 32-bit mask, so a wider port loses its upper bits without
# an error. The logic therefore splits its outputs into two ports, the
# narrower on top, because Verilator lists narrower ports first.
proc hp::model::check_ports {lib} {
    set where hp::model::check_ports
    set folders [glob -nocomplain -types d [file join $lib hp_model_logic_work *_obj_dir]]
    if {[llength $folders] != 1} { error "$where: no single vlnggen folder under $lib" }
    set found {}
    foreach list {inputs outputs} {
        set file [file join [lindex $folders 0] $list.h]
        if {![file exists $file]} { error "$where: $file does not exist" }
        set in [open $file]
        set text [read $in]
        close $in
        set bits 0
        foreach {all name msb lsb} [regexp -all -inline {VL_DATA\([0-9]*,(\w+),(\d+),(\d+)\)} $text] {
            set width [expr {$msb - $lsb + 1}]
            if {$width > 32} { error "$where: port $name is $width bits wide, and ngspice's shim reads 32 bits a port" }
            incr bits $width
        }
        lappend found $bits
    }
    if {$found ne {15 38}} {
        error "$where: the logic has [lindex $found 0] input and [lindex $found 1] output bits, the deck 15 and 38"
    }
    return $found
}

# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------

# Runs decks one at a time unless width asks for more, each with its own
# host program in HP_HOST; jobs is a list of {deck program}. Returns the logs. A run halted by its
# stop condition prints a pause line, which is no failure.
proc hp::model::run_all {jobs {width 1}} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} { set width 1 }
    set logs {}
    for {set first 0} {$first < [llength $jobs]} {incr first $width} {
        set running {}
        foreach job [lrange $jobs $first [expr {$first + $width - 1}]] {
            lassign $job deck program
            set log [file rootname $deck].log
            set pipe [open |[list env HP_HOST=$program sh -c "cd \"\$1\" && exec ngspice -b \"\$2\" > \"\$3\" 2>&1" sh \
                [file dirname $deck] [file tail $deck] [file tail $log]] r]
            lappend running $deck $log $pipe
        }
        foreach {deck log pipe} $running {
            set status [catch {close $pipe} message]
            set in [open $log]
            set text [read $in]
            close $in
            if {$status} { error "ngspice failed on $deck: $message\n[hp::spice::tail $text 20]" }
            hp::spice::check_log [regsub -all -line {^doAnalyses: pause requested$} $text ""] $deck
            lappend logs $text
        }
    }
    return $logs
}

# End of a run, as the deck prints it; a run stopped early leaves rows
# of zeros after it in the linearized file.
proc hp::model::end_time {log} {
    set found [hp::spice::values $log]
    if {![dict exists $found t_end]} { error "hp::model::end_time: the run printed no t_end" }
    dict get $found t_end
}

# Rising and falling times of every monitor signal up to the end of the run.
proc hp::model::events {file t_end vdd} {
    set wave [hp::wave::read $file]
    set times [dict get $wave time]
    set last [lsearch -real -sorted -bisect $times $t_end]
    if {$last < 1} { error "hp::model::events: $file holds no rows before $t_end s" }
    set times [lrange $times 0 $last]
    set events [dict create end [lindex $times end]]
    foreach name {locked_a ratio_a hs2_a hs1_a hs0_a inj_en_a} {
        if {![dict exists $wave v($name)]} { error "hp::model::events: $file has no v($name)" }
        set values [lrange [dict get $wave v($name)] 0 $last]
        dict set events $name rise [hp::measure::crossings $times $values [expr {$vdd / 2.0}] rise]
        dict set events $name fall [hp::measure::crossings $times $values [expr {$vdd / 2.0}] fall]
        dict set events $name final [expr {[lindex $values end] > $vdd / 2.0}]
    }
    return $events
}

# CAL and the trim codes of a run up to its end: how often CAL rose, when
# it first fell, the codes 1 ns after that, and whether every later row
# holds them (kept). Without a fall the time and codes are "" and kept 0.
proc hp::model::calibration {file t_end vdd} {
    set where hp::model::calibration
    set wave [hp::wave::read $file]
    set times [dict get $wave time]
    set last [lsearch -real -sorted -bisect $times $t_end]
    if {$last < 1} { error "$where: $file holds no rows before $t_end s" }
    set times [lrange $times 0 $last]
    set level [expr {$vdd / 2.0}]
    foreach name {cal_a te5_a te4_a te3_a te2_a te1_a te0_a tp5_a tp4_a tp3_a tp2_a tp1_a tp0_a} {
        if {![dict exists $wave v($name)]} { error "$where: $file has no v($name)" }
    }
    set cal [lrange [dict get $wave v(cal_a)] 0 $last]
    set found [dict create runs [llength [hp::measure::crossings $times $cal $level rise]] \
        done "" early "" pol "" kept 0]
    set falls [hp::measure::crossings $times $cal $level fall]
    if {![llength $falls]} { return $found }

    # codes on every row from 1 ns after the first fall
    set done [lindex $falls 0]
    set first [lsearch -real -sorted -bisect $times [expr {$done + 1e-9}]]
    incr first
    if {$first > $last} { return [dict replace $found done $done] }
    set codes {}
    for {set index $first} {$index <= $last} {incr index} {
        set pair {}
        foreach side {te tp} {
            set code 0
            foreach bit {5 4 3 2 1 0} {
                set code [expr {2 * $code + ([lindex [dict get $wave v($side${bit}_a)] $index] > $level)}]
            }
            lappend pair $code
        }
        lappend codes $pair
    }
    lassign [lindex $codes 0] early pol
    set kept [expr {[llength [lsort -unique $codes]] == 1}]
    dict replace $found done $done early $early pol $pol kept $kept
}

# First time in list after a time, or "".
proc hp::model::first_after {times after} {
    foreach t $times { if {$t > $after} { return $t } }
    return ""
}

# Host state at the end: 0 running, 1 ok, 2 no answer, 3 calibration
# failed, 4 no lock, 5 bad request.
proc hp::model::host_state {events} {
    expr {4 * [dict get $events hs2_a final] + 2 * [dict get $events hs1_a final] + [dict get $events hs0_a final]}
}

# Figures of the bring-up run: reset release to the first lock flag, each
# rate change (second and third RATIO writes) to the next rising lock flag,
# and the reference stop to the host's report. When the host has given up
# (calibration failed or no lock), the loop will not lock again in this
# run, so the step that found no lock flag is given as the rest of the run
# up to its whole length `allowed` (s), a lower bound, the later steps are
# left out, and locked is 0.
proc hp::model::bringup_figures {events reset_at stop_hold {allowed ""}} {
    set where hp::model::bringup_figures
    set locks [dict get $events locked_a rise]
    set writes [dict get $events ratio_a rise]
    set state [host_state $events]
    set gave_up [expr {$allowed ne "" && $state in {3 4}}]
    if {$gave_up && (![string is double -strict $allowed] || $allowed <= $reset_at)} {
        error "$where: run length '$allowed' s is not after the reset"
    }
    set figures [dict create host_state $state locked 0]

    set lock [first_after $locks $reset_at]
    if {$lock eq ""} {
        if {!$gave_up} { error "$where: the lock flag never rose (host state $state)" }
        return [dict set figures lock_us [expr {($allowed - $reset_at) * 1e6}]]
    }
    dict set figures lock_us [expr {($lock - $reset_at) * 1e6}]
    if {!$gave_up && [llength $writes] < 3} { error "$where: [llength $writes] RATIO write(s) seen, 3 are needed" }
    foreach name {relock_us relock_up_us} index {1 2} {
        set write [lindex $writes $index]
        if {$write eq ""} {
            if {$gave_up} { return $figures }
            error "$where: [llength $writes] RATIO write(s) seen, 3 are needed"
        }
        if {$write < $lock} { error "$where: a rate change came before the first lock" }
        set again [first_after $locks $write]
        if {$again eq ""} {
            if {!$gave_up} { error "$where: no lock flag after the RATIO write at $write s" }
            return [dict set figures $name [expr {($allowed - $write) * 1e6}]]
        }
        dict set figures $name [expr {($again - $write) * 1e6}]
    }
    set ok [first_after [dict get $events hs0_a rise] $reset_at]
    set absent [first_after [dict get $events hs1_a rise] $reset_at]
    set reported [expr {$ok ne "" && $absent ne "" && $state == 2}]
    dict set figures ref_absent_reported $reported
    dict set figures absent_us [expr {$reported ? ($absent - $ok - $stop_hold) * 1e6 : -1}]
    dict set figures locked 1
    return $figures
}

# Reset release to the lock flag in a preset capture, or -1 without one.
proc hp::model::capture_figure {events reset_at} {
    set lock [first_after [dict get $events locked_a rise] $reset_at]
    expr {$lock eq "" ? -1 : ($lock - $reset_at) * 1e6}
}

# The ring's phase (cycles) at every reference period of a run, from settle
# periods after the lock flag first rose to the run's end. Between
# injections the ring runs free, so the phase halfway through a period is
# the mean of its PH0 edges there. The deck's reference rises at 20 ns and
# every period after, and at 50 MHz those halfway points lie on the written
# 5 ns grid.
proc hp::model::locked_phases {file vdd period {settle 64}} {
    set where hp::model::locked_phases
    set wave [hp::wave::read $file]
    foreach name {v(phi) v(locked_a)} {
        if {![dict exists $wave $name]} { error "$where: $file has no $name" }
    }
    set times [dict get $wave time]
    set rises [hp::measure::crossings $times [dict get $wave v(locked_a)] [expr {$vdd / 2.0}] rise]
    if {![llength $rises]} { error "$where: the lock flag never rose in $file" }
    set falls [lmap t [hp::measure::crossings $times [dict get $wave v(locked_a)] [expr {$vdd / 2.0}] fall] {
        if {$t < [lindex $rises 0]} continue; set t }]
    if {[llength $falls]} { error "$where: the lock flag fell again at [lindex $falls 0] s in $file" }
    set first [expr {int(ceil(([lindex $rises 0] - 20e-9) / $period)) + $settle}]
    set phases {}
    for {set k $first} {20e-9 + ($k + 1) * $period < [lindex $times end]} {incr k} {
        lappend phases [hp::figures::sample $times [dict get $wave v(phi)] [expr {20e-9 + ($k + 0.5) * $period}]]
    }
    return $phases
}

# ---------------------------------------------------------------------------
# eight start phases
# ---------------------------------------------------------------------------

# Figures of the bring-up runs, one dict from hp::model::bringup_figures a
# start phase. Each time is the worst over the phases that reached its
# step, with the phase index that set it. ref_absent_reported is the least
# over the phases that reached the reference stop, and is left out when
# none did. locked counts the phases whose bring-up ended in lock.
proc hp::model::worst_phases {phases} {
    set where hp::model::worst_phases
    if {![llength $phases]} { error "$where: no bring-up run" }
    set found [dict create locked 0 phases [llength $phases]]
    set index 0
    foreach figures $phases {
        if {[catch {dict size $figures}] || ![dict exists $figures lock_us] || ![dict exists $figures locked]} {
            error "$where: phase $index has no lock_us or locked"
        }
        dict incr found locked [expr {[dict get $figures locked] ? 1 : 0}]
        foreach name {lock_us relock_us relock_up_us absent_us} {
            if {![dict exists $figures $name]} continue
            set value [dict get $figures $name]
            hp::measure::Number $where "$name of phase $index" $value
            if {![dict exists $found $name] || $value > [dict get $found $name]} {
                dict set found $name $value
                dict set found ${name}_phase $index
            }
        }
        if {[dict exists $figures ref_absent_reported]} {
            set reported [dict get $figures ref_absent_reported]
            if {$reported ni {0 1}} { error "$where: ref_absent_reported '$reported' of phase $index is not 0 or 1" }
            if {![dict exists $found ref_absent_reported] || $reported < [dict get $found ref_absent_reported]} {
                dict set found ref_absent_reported $reported
            }
        }
        incr index
    }
    return $found
}

# One line a start phase with its times, "-" for a step not reached.
proc hp::model::phase_table {starts phases} {
    set lines [list [format "%-6s %-6s %9s %9s %9s %9s  %s" start relock lock_us relock_us up_us absent_us host]]
    foreach start $starts phase $phases {
        lassign $start cold relock
        set cells {}
        foreach name {lock_us relock_us relock_up_us absent_us} {
            if {[dict exists $phase $name]} {
                lappend cells [format %.2f [dict get $phase $name]]
            } else {
                lappend cells -
            }
        }
        lappend lines [format "%-6.3f %-6.3f %9s %9s %9s %9s  %d" $cold $relock {*}$cells [dict get $phase host_state]]
    }
    join $lines \n
}

# ---------------------------------------------------------------------------
# injection on transistors
# ---------------------------------------------------------------------------

namespace eval hp::model {
    # FINE offsets from the trimmed preset and the periods of each window,
    # as in the loop bench's null run, which adds a held window instead of
    # the second SEG state
    variable null_offsets {-4 4}
    variable null_settle  4
    variable null_count   4
    variable null_widen   2
}

# Mean width of the whole pulses whose rising edge lies in from to to,
# from a pulse's rising and falling crossings.
proc hp::model::pulse_width {rises falls from to} {
    set where hp::model::pulse_width
    hp::measure::Numbers $where rises $rises 1
    hp::measure::Numbers $where falls $falls 1
    set widths {}
    foreach rise $rises {
        if {$rise < $from || $rise > $to} continue
        set fall ""
        foreach t $falls { if {$t > $rise} { set fall $t; break } }
        if {$fall eq ""} continue
        lappend widths [expr {$fall - $rise}]
    }
    if {[llength $widths] < 2} { error "$where: [llength $widths] whole pulse(s) between $from and $to s, 2 needed" }
    expr {[tcl::mathop::+ {*}$widths] / double([llength $widths])}
}

# beta, null_ps and zero_ps of one SEG state from its windows, as the null
# run fits them; the zero must lie inside the windows' offsets.
proc hp::model::state_figures {runs state} {
    set fitted [hp::null::fit_runs $runs]
    if {[dict get $fitted zero] eq ""} {
        error "null run, SEG $state: EARLY does not flip over the windows' offsets, so the detector zero is not inside them"
    }
    dict create beta [dict get $fitted beta] null_ps [expr {[dict get $fitted null] * 1e12}] \
        zero_ps [expr {[dict get $fitted zero] * 1e12}]
}

# Short null run on the analog top at the 800 MHz preset: the trim, the
# aimed capture with SEG high, then windows at FINE offsets with SEG high
# and then with SEG low, in one transient. The first SEG-high window follows
# the capture at its code. Where EARLY keeps one sign over a state's
# windows, that state gets a further window on the side of the zero, at most
# null_widen times. Returns the injection figures of both states, the pulse
# width, the trim and the windows.
proc hp::model::null_run {rig preset {trim {32 32}}} {
    variable null_offsets
    variable null_settle
    variable null_count
    variable null_widen
    set vdd   [dict get $rig vdd]
    set dir   [dict get $rig dir]
    set N     [hp::null::ratio $preset]
    set t_ref [expr {1.0 / $hp::loop::f_ref}]
    set name  model_null
    set capture $hp::null::capture

    set trimmed [hp::null::trim $rig $preset [dict create name $name detector_trim $trim]]
    set base [dict get $trimmed fine]
    foreach offset $null_offsets {
        if {$base + $offset < 0 || $base + $offset > 511} { error "null run: FINE $base + $offset lies outside 0 to 511" }
    }
    lassign $null_offsets low high
    set periods [expr {$capture + $null_count + (3 + 2 * $null_widen) * ($null_settle + $null_count + 1) + 30}]
    set step  [expr {1.0 / ([hp::null::Steps {}] * [dict get $preset frequency])}]
    set file  [file join $dir $name.dat]
    set fine  [expr {$base + $low}]
    set deck  [hp::null::deck $rig $preset $fine [dict create inj_en 0 detector_trim $trim] $name]
    set vectors [hp::null::Vectors {}]
    set session [hp::spice::session $deck]
    foreach command {"set num_threads=1" "set wr_singlescale" "set wr_vecnames"} {
        hp::spice::send session $command
    }
    lassign [dict get $trimmed free] f0 m0 f1 m1
    set slip [expr {32.0 * ($m1 - $m0) / ($f1 - $f0)}]

    # one window's figures, on the wanted crossing
    set measure {{from to} {
        upvar 1 session session file file vectors vectors vdd vdd N N fine fine
        hp::spice::send session "wrdata $file [join $vectors]"
        set found [hp::null::analyse $file $vdd $N $from hold rise $to]
        if {[dict get $found pol] <= 0.5} {
            error "null run: FINE $fine holds the unwanted crossing (POL share [dict get $found pol]) ($file)"
        }
        dict replace $found fine $fine file $file window [list $from $to]
    }}

    set status [catch {
        set enable [hp::null::Aim session $rig $file $fine $step [expr {$periods * $t_ref}] $slip $hp::null::release]
        set from [expr {$enable + $capture * $t_ref}]
        set to   [expr {$from + $null_count * $t_ref}]
        set end  [expr {$to + $t_ref}]
        hp::spice::send session "delete all"
        hp::spice::send session "stop when time > [format %.6g $end]"
        hp::spice::run_to session resume $end
        set first [apply $measure $from $to]
        set wave [hp::wave::read $file]
        set times [hp::wave::vector $wave time]
        set inj [hp::wave::vector $wave v(xana.inj)]
        set level [expr {$vdd / 2.0}]
        set width [pulse_width [hp::measure::crossings $times $inj $level rise] \
            [hp::measure::crossings $times $inj $level fall] $enable $end]

        set states [dict create 1 [list $first] 0 {}]
        foreach state {1 0} {
            if {$state == 0} { hp::spice::send session "alter vseg = 0" }
            set queue [expr {$state ? [list $high] : [list $high $low]}]
            set widened 0
            while {1} {
                foreach offset $queue {
                    set next [expr {$base + $offset}]
                    lassign [hp::null::Step_to session $rig $fine $next $end $null_settle $null_count] from to end
                    set fine $next
                    dict lappend states $state [apply $measure $from $to]
                }
                set runs [dict get $states $state]
                if {[dict get [hp::null::fit_runs $runs] zero] ne "" || $widened == $null_widen} break
                set widest [hp::null::Widen $runs]
                if {$widest < 0 || $widest > 511} break
                set queue [list [expr {$widest - $base}]]
                incr widened
            }
        }
    } message options]
    catch {hp::spice::finish session}
    if {$status} { return -options $options $message }

    set strong [state_figures [dict get $states 1] 1]
    set weak   [state_figures [dict get $states 0] 0]
    dict create beta [dict get $weak beta] null_ps [dict get $weak null_ps] zero_ps [dict get $weak zero_ps] \
        beta_seg [dict get $strong beta] null_seg_ps [dict get $strong null_ps] zero_seg_ps [dict get $strong zero_ps] \
        width_ps [expr {$width * 1e12}] fine $base free [dict get $trimmed free] \
        runs_seg [dict get $states 1] runs [dict get $states 0] end $end
}
