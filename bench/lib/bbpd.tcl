# ---------------------------------------------------------------------------
# bbpd.tcl  detector offset calibration through the logic's own search
# ---------------------------------------------------------------------------
# The calibration deck is the detector's cell bench with its CAL and TRIM
# sources replaced by hp_cal through d_cosim, so one seed draws the same
# devices in both decks. With CAL high the holds are shorted and the
# StrongARM fires on CKPD every period, while the search sets the trim.

namespace eval hp::bbpd {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable bench [file join $root bench cell hp_bbpd.sp]

    # CKR rises at 1.8 ns of each 20 ns period, just before the pulse, as
    # the reference's own edge does; start is high over the rising edge at
    # 81.8 ns, and the search's 42 periods end by 922 ns.
    variable ckr_rise  1.8e-9
    variable start_at  70e-9
    variable run_end   960e-9
    variable read_at   950e-9
    variable periods   42
    variable bits      6
    # Steps of at most 25 ps: at tt the search found the same code with
    # 2, 10 and 25 ps (284, 61 and 30 s), and the measured zero at the code
    # found is the check that counts.
    variable max_step  25e-12
}

# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------

proc hp::bbpd::read_bench {} {
    variable bench
    set in [open $bench]
    set text [read $in]
    close $in
    return $text
}

# The cell bench with its trim sources at one code, CAL low.
proc hp::bbpd::trim_text {text code} {
    variable bits
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
        error "a detector trim code is a whole number from 0 to [expr {(1 << $bits) - 1}], not '$code'"
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        set count [regsub -line -nocase "^(Vtr$bit\\s+tr$bit\\s+0\\s+).*\$" $text "\\1$level" text]
        if {$count != 1} { error "the detector bench has $count source lines for tr$bit, not one" }
    }
    return $text
}

# The cell bench with CAL and TRIM driven by hp_cal through d_cosim. The
# detector's OUT feeds both of the search's inputs, so both codes are this
# detector's; its control block is replaced by one run through the search.
proc hp::bbpd::cal_text {text library} {
    variable bits
    variable ckr_rise
    variable start_at
    variable run_end
    variable read_at
    variable periods
    variable max_step
    set count [regsub -all -line -nocase {^V(cal|tr[0-5])\s.*\n} $text "" text]
    if {$count != $bits + 1} { error "the detector bench has $count CAL and TRIM sources, not [expr {$bits + 1}]" }

    set early [lmap bit [lreverse [hp::bbpd::range $bits]] { set _ tr$bit }]
    set pol   [lmap bit [lreverse [hp::bbpd::range $bits]] { set _ tq$bit }]
    set logic [list \
        "* hp_cal through d_cosim: CKR at the reference, reset, one start pulse" \
        [format "Vckr  ckr   0  pulse(0 {vdd} %.4gn 50p 50p 9.95n 20n)" [expr {$ckr_rise * 1e9}]] \
        "Vrstn rst_n 0  pwl(0 0 40n 0 40.1n {vdd})" \
        [format "Vstrt start 0  pwl(0 0 %.4gn 0 %.4gn {vdd} %.4gn {vdd} %.4gn 0)" \
            [expr {$start_at * 1e9}] [expr {$start_at * 1e9 + 0.1}] [expr {$start_at * 1e9 + 20}] [expr {$start_at * 1e9 + 20.1}]] \
        "acal_in  \[out out start rst_n ckr\] \[hcl_e hcl_p hcl_s hcl_r hcl_c\] hp_cal_adc" \
        "acal     \[hcl_e hcl_p hcl_s hcl_r hcl_c\]" \
        "+        \[hcl_cal hcl_done [join [lmap n [concat $early $pol] { set _ hcl_$n }]]\] hp_cal_logic" \
        "acal_out \[hcl_cal hcl_done [join [lmap n [concat $early $pol] { set _ hcl_$n }]]\]" \
        "+        \[cal done [join [concat $early $pol]]\] hp_cal_dac" \
        ".model hp_cal_adc   adc_bridge in_low={vdd/2 - 0.05} in_high={vdd/2 + 0.05} rise_delay=10p fall_delay=10p" \
        ".model hp_cal_logic d_cosim simulation=\"$library\" delay=300p" \
        ".model hp_cal_dac   dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=50p t_fall=50p" \
        "Cdone done 0 5f" \
        {*}[lmap n $pol { set _ "C$n $n 0 5f" }] ""]
    set at [regexp -line -nocase -indices {^XDUT\s} $text where]
    if {!$at} { error "the detector bench has no XDUT line" }
    set at [lindex $where 0]
    set text [string range $text 0 [expr {$at - 1}]][join $logic \n]\n[string range $text $at end]

    set control [list ".control" "set num_threads=1" "let half = vsup/2" "let failures = 0" \
        "let t_cal_r = -1" "let t_cal_f = -1" "let v_done = -1" \
        [format "tran %.4gp %.4gn 0 %.4gp" [expr {$max_step * 1e12}] [expr {$run_end * 1e9}] [expr {$max_step * 1e12}]] \
        "meas tran t_cal_r when v(cal)=\$&half rise=1" \
        "meas tran t_cal_f when v(cal)=\$&half fall=1" \
        [format "meas tran v_done find v(done) at=%.4gn" [expr {$read_at * 1e9}]]]
    foreach kind {early pol} names [list $early $pol] {
        lappend control "let trim_$kind = 0"
        foreach name $names {
            set bit [string range $name 2 end]
            lappend control "let v_$name = -1" \
                [format "meas tran v_$name find v($name) at=%.4gn" [expr {$read_at * 1e9}]] \
                "let trim_$kind = trim_$kind + (v_$name gt half) * [expr {1 << $bit}]"
        }
    }
    lappend control \
        "if t_cal_r lt 0 or t_cal_f lt t_cal_r" \
        "  echo \"error: CAL did not rise and fall once\"" \
        "  let failures = failures + 1" \
        "end" \
        "if v_done lt half" \
        "  echo \"error: the search was not done at [expr {$read_at * 1e9}] ns\"" \
        "  let failures = failures + 1" \
        "end" \
        "let cal_periods = (t_cal_f - t_cal_r)/20e-9" \
        "echo \"trim_early = \$&trim_early\"" \
        "echo \"trim_pol = \$&trim_pol\"" \
        "echo \"cal_periods = \$&cal_periods\"" \
        "echo \"failures = \$&failures\"" \
        ".endc"
    set first [regexp -line -nocase -indices {^\.control\s*$} $text from]
    set last  [regexp -line -nocase -indices {^\.endc\s*$} $text to]
    if {!$first || !$last} { error "the detector bench has no .control block" }
    set text [string replace $text [lindex $from 0] [lindex $to 1] [join $control \n]]
    return $text
}

proc hp::bbpd::range {count} {
    set out {}
    for {set k 0} {$k < $count} {incr k} { lappend out $k }
    return $out
}

# ---------------------------------------------------------------------------
# results
# ---------------------------------------------------------------------------

# The codes of one calibration log, after its own checks. CAL must stay
# high for the search's whole length, and both codes, read from one OUT,
# must agree.
proc hp::bbpd::codes {text where} {
    variable periods
    set found [hp::spice::values $text]
    hp::spice::need $found {trim_early trim_pol cal_periods failures} $where
    if {[dict get $found failures] != 0} {
        error "$where: the calibration counted [dict get $found failures] failures"
    }
    set length [dict get $found cal_periods]
    if {abs($length - $periods) > 0.5} {
        error "$where: CAL was high for [format %.2f $length] periods, not the search's $periods"
    }
    set early [expr {round([dict get $found trim_early])}]
    set pol   [expr {round([dict get $found trim_pol])}]
    if {$early != $pol} { error "$where: one OUT gave codes $early and $pol" }
    return [dict create code $early cal_periods $length]
}

# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------

proc hp::bbpd::library {} {
    variable root
    set library [file join $root build cosim hp_cal_logic.so]
    if {![file exists $library]} { error "the co-simulated search $library is not built (make cosim)" }
    return $library
}

# Writes a calibration deck in dir on the given header and cells.
proc hp::bbpd::cal_deck {dir header cells corner {last {}}} {
    set text [cal_text [read_bench] [library]]
    set lines [split $text \n]
    if {[llength $last]} {
        set at [lsearch -regexp -nocase $lines {^\.endc\s*$}]
        set lines [linsert $lines $at {*}$last]
    }
    set out [list "[lindex $lines 0]  (calibration, $corner)" ".include $header" ".include $cells"]
    lappend out {*}[lrange $lines 1 end]
    set path [file join $dir cal.sp]
    file mkdir $dir
    hp::spice::write $path [join $out \n]\n
    return $path
}

# Writes the cell bench with the trim at code, CAL low, as bench/cell.tcl
# builds it, with the bracket of make mismatch.
proc hp::bbpd::cell_deck {dir header cells corner code} {
    variable root
    # the bench's bracket widened from 30 to 60 ps, as make mismatch runs it
    set text [trim_text [read_bench] $code]
    foreach {pattern value} {{(let dt_(?:low|want)\s*=\s*)-30e-12} -60e-12 {(let dt_(?:high|want)\s*=\s*)30e-12} 60e-12} {
        set count [regsub -all $pattern $text "\\1$value" text]
        if {$count != 2} { error "the detector bench has $count bracket lines matching '$pattern', not 2" }
    }
    set lines [split $text \n]
    set out [list "[lindex $lines 0]  (TRIM $code, $corner)" ".include $header" ".include $cells"]
    set lane [file join $root bench lane_load.spice]
    if {[file exists $lane]} { lappend out ".include $lane" }
    lappend out [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    set path [file join $dir [format trim%02d.sp $code]]
    file mkdir $dir
    hp::spice::write $path [join $out \n]\n
    return $path
}

# The detector's zero on the cell bench (ps, crossing after pulse centre).
proc hp::bbpd::zero {text where} {
    set found [hp::spice::values $text]
    hp::spice::need $found {offset_ps failures out_early out_late} $where
    if {[dict get $found failures] != 0} {
        error "$where: the bench counted [dict get $found failures] failures"
    }
    return [dict get $found offset_ps]
}

# One trim code's step in ps at the rig's corner: the cell bench's zero at
# the codes `span` below and above the code the search finds, mismatch off,
# so both zeros lie near the sampler's own. Raising the code moves the zero
# early, as a higher INN would.
proc hp::bbpd::lsb {rig {span 3}} {
    set code [dict get [calibrate $rig] early]
    set dir [file join [dict get $rig dir] bbpd_lsb]
    set corner [file tail [dict get $rig dir]]
    set codes [list [expr {$code - $span}] [expr {$code + $span}]]
    set decks [lmap trial $codes { cell_deck $dir [dict get $rig header] [dict get $rig cells] $corner $trial }]
    set zeros [lmap deck $decks text [hp::spice::run_all $decks 2] { zero $text $deck }]
    set step [expr {([lindex $zeros 0] - [lindex $zeros 1]) / (2.0 * $span)}]
    return [dict create lsb_ps $step code $code zero_low_ps [lindex $zeros 0] zero_high_ps [lindex $zeros 1]]
}

# Both detectors' codes for the loop benches, found as the product finds
# them: the search through d_cosim on the detector cell at the rig's corner.
# The nominal part's two detectors are one cell, so one run gives both.
proc hp::bbpd::calibrate {rig} {
    set dir [file join [dict get $rig dir] bbpd_cal]
    set deck [cal_deck $dir [dict get $rig header] [dict get $rig cells] [file tail [dict get $rig dir]]]
    set text [hp::spice::run $deck]
    set found [codes $text $deck]
    set code [dict get $found code]
    return [dict create early $code pol $code cal_periods [dict get $found cal_periods]]
}
