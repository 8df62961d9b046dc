# ---------------------------------------------------------------------------
# track.tcl  tracked window of hp_ctrl on the transistors
# ---------------------------------------------------------------------------

namespace eval hp::track {
    variable f_ref 50e6

    # The reference runs at 200 MHz while the host writes its setup, about
    # six periods a write, so that the transistors spend some 20 reference
    # periods fewer on register traffic. It turns to 50 MHz before START is
    # released and enable rises, so that everything the capture counts runs
    # at the product's rate. Three setup writes and the manual codes took 29
    # periods after reset release at tt (N = 16); four take about 36.
    variable reset_release 25e-9
    variable ref_first     10e-9
    variable ref_edge      0.5e-9
    variable fast_period   5e-9
    variable fast_count    {16 40 other 48}
    variable enable_delay  5e-9

    # periods after enable before the first look, between looks before the
    # capture, and of the logic's blanking after it
    variable first_periods 40
    variable step_periods  16
    variable blank         16

    # Injection must start within capture_limit periods of enable and
    # tracking within track_limit periods of the first injection. The
    # figures come from the last measured periods once at least tracked
    # periods of tracking have passed; while the tracked rules fail there,
    # the run goes on in steps of extend periods up to tracked_most. The spur
    # is read over the last spur_periods.
    variable capture_limit 160
    variable track_limit   48
    variable tracked       32
    variable tracked_most  64
    variable extend        8
    variable measured      16
    variable spur_periods  32
}

# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

# START release: the first 50 MHz rising edge, after the fast periods.
proc hp::track::release {N} {
    variable ref_first
    variable fast_period
    variable fast_count
    set count [dict get $fast_count [expr {$N == 16 ? 16 : "other"}]]
    expr {$ref_first + ($count - 1) * $fast_period + 1.0 / $hp::track::f_ref}
}

# The pad source as a PWL: count fast periods, then 50 MHz up to stop.
proc hp::track::reference {N stop} {
    variable f_ref
    variable ref_first
    variable ref_edge
    variable fast_period
    variable fast_count
    set count [dict get $fast_count [expr {$N == 16 ? 16 : "other"}]]
    set rises {}
    for {set k 0} {$k < $count} {incr k} { lappend rises [list [expr {$ref_first + $k * $fast_period}] $fast_period] }
    for {set t [release $N]} {$t < $stop} {set t [expr {$t + 1.0 / $f_ref}]} { lappend rises [list $t [expr {1.0 / $f_ref}]] }
    set points [list 0 0]
    foreach rise $rises {
        lassign $rise t period
        set high [expr {$period / 2}]
        lappend points [expr {$t - $ref_edge / 2}] 0 [expr {$t + $ref_edge / 2}] {{vdd}} \
            [expr {$t + $high - $ref_edge / 2}] {{vdd}} [expr {$t + $high + $ref_edge / 2}] 0
    }
    set lines {}
    foreach {time value} $points { lappend lines [format "%.6e %s" $time $value] }
    return "pwl(\n+ [join $lines "\n+ "])"
}

# The clock generator with lane loads and the counter's front end, driven by
# hp_ctrl through d_cosim. The counter's stages are left out: in a preset
# capture CNT_CLR stays high, so they hold still behind a forced clock, and
# CNT reads zero, as the logic never looks at it there.
proc hp::track::deck {rig preset N name release stop} {
    variable reset_release
    variable enable_delay
    set enable_at [expr {$release + $enable_delay}]
    set vdd  [dict get $rig vdd]
    set root [dict get $rig root]
    set lines [list "holdphase tracked window at N = $N" \
        ".include [dict get $rig header]" ".include [dict get $rig cells]" \
        ".include $root/ip/hp_osc.spice" ".include $root/ip/hp_clockgen.spice" \
        ".include $root/bench/lane_load.spice" \
        ".param hp_logic_lib=\"$root/build/cosim/hp_loop_logic.so\"" \
        ".include $root/bench/cosim/hp_loop_logic.inc" "" \
        "* ngspice cuts trtol to 1 when XSPICE devices are present, which costs" \
        "* twice the steps. The step limit of 50 a period bounds the error instead." \
        ".options method=trap xtrtol=7" "" \
        "* supply and reference pad" \
        "Vdd    vdd    0 {vdd}" \
        "Vref   refsrc 0 [reference $N $stop]" \
        "Rref   refsrc ref 50" \
        "Cpad   ref    0 0.5p" "" \
        "* bias running and ring held until the host has set the codes" \
        "Vpd    pd_in  0 dc 0" "Rpd pd_in pdx 1k" \
        "Vstart st_in  0 pwl(0 $vdd [expr {$release - 50e-12}] $vdd $release 0)" "Rstart st_in startx 1k" \
        "Cpd    pdx    0 2f" "Cstart startx 0 2f" "" \
        "* logic inputs" \
        "Vrst   rst_n  0 pwl(0 0 $reset_release 0 [expr {$reset_release + 100e-12}] $vdd)" \
        "Venable enable 0 pwl(0 0 $enable_at 0 [expr {$enable_at + 100e-12}] $vdd)" \
        {*}[hp::loop::bits rt $N 5 $vdd] {*}[hp::loop::bits fp [dict get $preset fine] 9 $vdd] \
        {*}[hp::loop::bits bp [dict get $preset band] 5 $vdd] {*}[hp::loop::bits cnt 0 10 $vdd] "" \
        "* clock generator, counter front end, lane loads" \
        "Xana vdd 0 ref pdx startx inj_en seg bd0 bd1 bd2 bd3 bd4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 ckr early pol ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cntclk hp_clockgen" \
        "Xcount vdd 0 cntclk cnt_en cnt_clr cnt_gclk cnt_clear cnt_clearb hp_counter_front" \
        "Cearly early 0 5f" "Cpol pol 0 5f"]
    for {set k 0} {$k < 8} {incr k} { lappend lines "Xlane$k vdd 0 ph$k hp_laneload" }
    lappend lines ".end"
    set deck [file join [dict get $rig dir] $name.sp]
    hp::spice::write $deck [join $lines \n]\n
    return $deck
}

proc hp::track::vectors {} {
    set vectors {v(ph0) v(xana.inj) v(ckr) v(inj_en) v(seg) v(tracking) v(locked) v(early_q) v(pol_q) i(vdd)}
    for {set bit 0} {$bit < 9} {incr bit} { lappend vectors v(fine$bit) }
    return $vectors
}

# ---------------------------------------------------------------------------
# logic state
# ---------------------------------------------------------------------------

# The logic's outputs at every reference edge, as hp::figures::samples
# reads them, with SEG and the tracking flag as well.
proc hp::track::samples {wave vdd} {
    hp::figures::samples $wave $vdd {inj_en seg tracking locked early_q pol_q}
}

# Index of the first sample at or after from whose key is 1, or -1.
proc hp::track::first {samples key {from 0}} {
    for {set k $from} {$k < [llength $samples]} {incr k} {
        if {[dict get [lindex $samples $k] $key]} { return $k }
    }
    return -1
}

# ---------------------------------------------------------------------------
# window figures
# ---------------------------------------------------------------------------

# PH0 rising edges between successive INJ pulse centres, one count a pair.
proc hp::track::counts {cross centres} {
    hp::measure::Increasing hp::track::counts cross $cross
    hp::measure::Increasing hp::track::counts centres $centres
    set counts {}
    for {set k 1} {$k < [llength $centres]} {incr k} {
        set from [lsearch -real -sorted -bisect $cross [lindex $centres $k-1]]
        set to   [lsearch -real -sorted -bisect $cross [lindex $centres $k]]
        lappend counts [expr {$to - $from}]
    }
    return $counts
}

# Figures of the last `measured` periods of a tracked window, from the
# samples of those periods, the injection centres and PH0 edges up to the
# window's end, and the null. Returns spe_ps, correction_ps, early_share,
# fine_span, pol_wrong, count_wrong and the failed rules of the tracked
# lock test.
proc hp::track::window {samples cross centres N null_ps measured} {
    set where hp::track::window
    hp::measure::Integer $where N $N 3
    hp::measure::Number $where null_ps $null_ps
    if {[llength $samples] != $measured} {
        error "$where: [llength $samples] samples, the window holds $measured periods"
    }
    set from [dict get [lindex $samples 0] edge]
    set inside [lmap c $centres { if {$c < $from} continue; set c }]
    if {[llength $inside] < $measured} {
        error "$where: [llength $inside] injection(s) in a window of $measured periods"
    }
    set inside [lrange $inside 0 [expr {$measured - 1}]]
    set found [hp::measure::spe $cross $inside $N]

    set early [lmap s $samples { dict get $s early_q }]
    set fine  [lsort -integer [lmap s $samples { dict get $s fine }]]
    set pol_wrong [llength [lsearch -all -exact [lmap s $samples { dict get $s pol_q }] 0]]
    set off_count 0
    foreach count [counts $cross $inside] { if {$count != $N} { incr off_count } }
    set early_share [expr {double([llength [lsearch -all -exact $early 1]]) / $measured}]
    set span [expr {[lindex $fine end] - [lindex $fine 0]}]

    set failures {}
    if {$off_count} { lappend failures count_wrong }
    if {$early_share == 0.0 || $early_share == 1.0} { lappend failures early_one_sign }
    if {$span > 1} { lappend failures fine_moved }
    if {$pol_wrong} { lappend failures pol_wrong }
    dict create spe_ps [expr {[dict get $found spe_ps] - $null_ps}] correction_ps [dict get $found correction_ps] \
        early_share $early_share fine_span $span pol_wrong $pol_wrong count_wrong $off_count failures $failures
}

# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------

# hp_ctrl captures from the preset codes and tracks; the run goes on in steps
# until `tracked` periods of tracking have passed and the tracked rules hold
# over the last `measured` of them, or tracked_most have passed. Returns the
# figures of those periods, the spur and power over the last spur_periods,
# the first injection's time and the periods to tracking and tracked.
# Setting release moves the START release later, and with it the ring's
# phase at enable; setting tracked asks for another least count of tracked
# periods (at least measured).
proc hp::track::run {rig preset N null_ps file {settings {}}} {
    variable f_ref
    variable enable_delay
    variable first_periods
    variable step_periods
    variable blank
    variable capture_limit
    variable track_limit
    variable tracked_most
    variable extend
    variable measured
    variable spur_periods
    set tracked [expr {[dict exists $settings tracked] ? [dict get $settings tracked] : $hp::track::tracked}]
    hp::measure::Integer hp::track::run tracked $tracked $measured
    set most   [expr {max($tracked, $tracked_most)}]
    set vdd    [dict get $rig vdd]
    set t_ref  [expr {1.0 / $f_ref}]
    set step   [expr {$t_ref / ($N * 50.0)}]
    set release [expr {[dict exists $settings release] ? [dict get $settings release] : [release $N]}]
    if {$release < [release $N]} {
        error "tracked window: START release [format %.4g $release] s comes before the reference runs at 50 MHz"
    }
    set enable_at [expr {$release + $enable_delay}]
    set horizon [expr {$enable_at + ($capture_limit + $track_limit + $most + 2) * $t_ref}]
    set deck [deck $rig $preset $N [file rootname [file tail $file]] $release [expr {$horizon + $t_ref}]]

    set session [hp::spice::session $deck]
    foreach command {"set num_threads=1" "set wr_singlescale" "set wr_vecnames"} {
        hp::spice::send session $command
    }
    set stop [expr {$enable_at + $first_periods * $t_ref}]
    hp::spice::send session "stop when time > [format %.6g $stop]"
    hp::spice::run_to session "tran [format %.3g [expr {$step / 4}]] [format %.6g $horizon] 0 [format %.3g $step]" $stop

    # Each look sets the next stop: on in steps before the capture, past the
    # blanking after it, to the least tracked count once the logic tracks,
    # and on by extend periods while the tracked rules fail.
    while {1} {
        hp::spice::send session "wrdata $file [join [vectors]]"
        set wave    [hp::wave::read $file]
        set times   [dict get $wave time]
        if {[lindex $times end] < $stop - $step} {
            hp::spice::finish session
            error "tracked window: the transient ended at [lindex $times end] s, before [format %.6g $stop] s ($file)"
        }
        set samples [lmap s [samples $wave $vdd] { if {[dict get $s edge] <= $enable_at} continue; set s }]
        set injected [first $samples inj_en]
        set tracking [expr {$injected < 0 ? -1 : [first $samples tracking $injected]}]
        set count    [expr {$tracking < 0 ? 0 : [llength $samples] - $tracking}]
        if {$count >= $tracked} {
            set cross [hp::measure::debounce [hp::measure::crossings $times [dict get $wave v(ph0)] [expr {$vdd / 2.0}] rise] \
                           [expr {0.5 * $t_ref / $N}]]
            set centres [hp::null::centres [hp::measure::crossings $times [dict get $wave v(xana.inj)] [expr {$vdd / 2.0}] rise] \
                             [hp::measure::crossings $times [dict get $wave v(xana.inj)] [expr {$vdd / 2.0}] fall]]
            set found [window [lrange $samples end-[expr {$measured - 1}] end] $cross $centres $N $null_ps $measured]
            if {![llength [dict get $found failures]] || $count >= $most} break
            set next [expr {$stop + $extend * $t_ref}]
        } elseif {$injected < 0} {
            if {[llength $samples] >= $capture_limit} {
                hp::spice::finish session
                error "tracked window: no injection within $capture_limit periods of enable ($file)"
            }
            set next [expr {$stop + $step_periods * $t_ref}]
        } elseif {$tracking < 0} {
            if {[llength $samples] - $injected >= $track_limit} {
                hp::spice::finish session
                error "tracked window: no tracking within $track_limit periods of the first injection ($file)"
            }
            set next [expr {max($stop + 4 * $t_ref, [dict get [lindex $samples $injected] edge] + ($blank + 4) * $t_ref)}]
        } else {
            set next [expr {[dict get [lindex $samples $tracking] edge] + ($tracked + 0.9) * $t_ref}]
        }
        set stop $next
        hp::spice::send session "delete all"
        hp::spice::send session "stop when time > [format %.6g $stop]"
        hp::spice::run_to session resume $stop
    }
    hp::spice::finish session

    # spur and power over the last periods, up to half a period after the
    # last reference edge sampled
    set end  [expr {[dict get [lindex $samples end] edge] + 0.5 * $t_ref}]
    set from [expr {$end - $spur_periods * $t_ref}]
    set used [lmap t $cross { if {$t >= $end} continue; set t }]
    dict set found spur_dbc [dict get [hp::measure::spur $used $N $spur_periods] spur_dbc]
    dict set found power_mw [expr {-$vdd * [hp::figures::average $times [dict get $wave i(vdd)] $from $end] * 1e3}]
    dict set found injection_ns    [expr {[dict get [lindex $samples $injected] edge] * 1e9}]
    dict set found track_periods   [expr {$tracking - $injected}]
    dict set found tracked_periods $count
    dict set found fine_end        [dict get [lindex $samples end] fine]
    return $found
}
