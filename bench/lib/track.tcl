# ---------------------------------------------------------------------------
# track.tcl  tracked window of hp_ctrl on the transistors
# ---------------------------------------------------------------------------

namespace eval hp::track {
    variable f_ref 50e6

    # The logic's registers are set through the wrapper's backdoor on the
    # third reference edge after reset release, and the manual codes reach
    # the ring four edges later (the calibration state left at once, restart,
    # manual), so START is released setup_periods after the first edge. The
    # DAC shows the preset code from the operating point on.
    variable reset_release 25e-9
    variable ref_first     10e-9
    variable ref_edge      0.5e-9
    variable setup_periods 9
    variable enable_delay  5e-9

    # periods after enable before the first look, between looks before the
    # capture, and of the logic's blanking after it
    variable first_periods 40
    variable step_periods  16
    variable blank         16

    # Injection must start within capture_limit periods of enable and
    # tracking within track_limit periods of the first injection. The
    # figures come from the last two windows of measured periods once at
    # least tracked periods of tracking have passed; while the tracked rules
    # fail there, the run goes on in steps of extend periods, and a run that
    # has not settled after tracked_most fails. The spur is read over the
    # last spur_periods.
    variable capture_limit 160
    variable track_limit   48
    variable tracked       32
    variable tracked_most  96
    variable extend        8
    variable measured      16
    variable settle_ps     5.0
    variable spur_periods  32

    # Started in lock, the logic's capture is given go_first periods to
    # begin, and the start waits for an edge whose pulse meets the rising
    # crossing within go_window of a cycle, so that injection pulls the
    # wanted crossing. At 0.2 cycle the extracted core at tt met its first
    # pulse 0.26 cycle from the rising crossing, once FINE had left the
    # capture offset, and locked on the falling one.
    variable go_first      3
    variable go_limit      96
    variable go_window     0.1
}

# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

# START release, setup_periods after the first reference edge. Every ratio
# takes the same setup now that no register is written through the port.
proc hp::track::release {N} {
    variable ref_first
    variable setup_periods
    expr {$ref_first + $setup_periods / $hp::track::f_ref}
}

# The pad source as a PWL: 50 MHz from ref_first up to stop.
proc hp::track::reference {N stop} {
    variable f_ref
    variable ref_first
    variable ref_edge
    set rises {}
    for {set t $ref_first} {$t < $stop} {set t [expr {$t + 1.0 / $f_ref}]} { lappend rises [list $t [expr {1.0 / $f_ref}]] }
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

# The whole analog top with lane loads, driven by hp_ctrl through d_cosim.
# The counter's stages stay in, because the lock flag reads their count with
# injection on. The logic starts with the detectors' trims at the codes in
# preset (trim_early, trim_pol), found on the detector at the same corner,
# as it starts from the preset band and FINE.
proc hp::track::deck {rig preset N name release stop} {
    variable reset_release
    variable enable_delay
    set enable_at [expr {$release + $enable_delay}]
    set vdd  [dict get $rig vdd]
    set root [dict get $rig root]
    foreach key {trim_early trim_pol} {
        if {![dict exists $preset $key]} { error "tracked window: the preset holds no $key code" }
    }
    set lines [list "holdphase tracked window at N = $N" \
        ".include [dict get $rig header]" ".include [dict get $rig cells]" \
        [hp::spice::osc_include [dict get $rig cells] $root] ".include $root/ip/hp_clockgen.spice" ".include $root/ip/hp_analog.spice" \
        ".include $root/bench/lane_load.spice" \
        ".param hp_logic_lib=\"$root/build/cosim/hp_loop_logic.so\"" \
        ".include $root/bench/cosim/hp_loop_logic.inc" \
        {*}[dac_bridges [dict get $preset fine] $vdd] "" \
        "* ngspice cuts trtol to 1 when XSPICE devices are present, which costs" \
        "* twice the steps. The step limit of 50 a period bounds the error instead." \
        "* Without a shunt the operating point failed at ss_cold (gmin and source" \
        "* stepping), and the transient operating point made no progress in an hour." \
        ".options method=trap xtrtol=7 rshunt=1e12" "" \
        "* supply and reference pad" \
        "Vdd    vdd    0 {vdd}" \
        "Vref   refsrc 0 [reference $N $stop]" \
        "Rref   refsrc ref 50" \
        "Cpad   ref    0 0.5p" "" \
        "* bias running and ring held until the logic holds the preset codes" \
        "Vpd    pd_in  0 dc 0" "Rpd pd_in pdx 1k" \
        "Vstart st_in  0 pwl(0 $vdd [expr {$release - 50e-12}] $vdd $release 0)" "Rstart st_in startx 1k" \
        "Cpd    pdx    0 2f" "Cstart startx 0 2f" "" \
        "* logic inputs" \
        "Vrst   rst_n  0 pwl(0 0 $reset_release 0 [expr {$reset_release + 100e-12}] $vdd)" \
        "Venable enable 0 pwl(0 0 $enable_at 0 [expr {$enable_at + 100e-12}] $vdd)" \
        {*}[hp::loop::bits rt $N 5 $vdd] {*}[hp::loop::bits fp [dict get $preset fine] 9 $vdd] \
        {*}[hp::loop::bits bp [dict get $preset band] 5 $vdd] \
        {*}[hp::loop::bits tpe [dict get $preset trim_early] 6 $vdd] \
        {*}[hp::loop::bits tpp [dict get $preset trim_pol] 6 $vdd] \
        "Vtgo   tgo    0 dc 0" "" \
        "* analog top with the counter, lane loads" \
        {*}[hp::ring::Instance Xana "vdd 0 ref pdx startx inj_en seg bd0 bd1 bd2 bd3 bd4" [hp::ring::fine_nodes] \
                "[hp::null::trim_nodes] cnt_en cnt_clr ckr early pol ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 hp_analog"] \
        "Cearly early 0 5f" "Cpol pol 0 5f"]
    for {set k 0} {$k < 8} {incr k} { lappend lines "Xlane$k vdd 0 ph$k hp_laneload" }
    for {set k 0} {$k < 10} {incr k} { lappend lines "Ccnt$k cnt$k 0 5f" }
    lappend lines ".end"
    set deck [file join [dict get $rig dir] $name.sp]
    hp::spice::write $deck [join $lines \n]\n
    return $deck
}

# Bridges from the logic's DAC outputs to the DAC's switch nodes. d_cosim's
# outputs are all low at the operating point, which turns both sides of
# every steering pair off, and switching them on kicked IREF up by 74 mV,
# which then settled over about a microsecond (tt). Each pair's two nodes
# are therefore bridged from the output of the side that is low at the
# preset, one of them through an inverting bridge, so the operating point
# holds the preset and the pair stays complementary.
proc hp::track::dac_bridges {fine vdd} {
    set levels [hp::ring::fine_levels $fine $vdd]
    set nodes  [dict keys $levels]
    set pairs {}
    for {set k 0} {$k < 31} {incr k} { lappend pairs fu$k fub$k }
    for {set k 0} {$k < 4} {incr k} { lappend pairs fl$k flb$k }
    set direct   {}
    set inverted {}
    foreach {on off} $pairs {
        if {$on ni $nodes || $off ni $nodes} { error "dac_bridges: no level for $on or $off" }
        lassign [expr {[dict get $levels $on] > 0 ? [list $off $on] : [list $on $off]}] low high
        lappend direct   hpl_$low $low
        lappend inverted hpl_$low $high
    }
    set lines {}
    foreach {name list model} [list alogic_dac $direct hp_logic_dac alogic_dac_inv $inverted hp_logic_dac_inv] {
        lappend lines "$name \[[join [dict keys $list]]\]" "+ \[[join [dict values $list]]\] $model"
    }
    return $lines
}

proc hp::track::vectors {} {
    set vectors {v(ph0) v(xana.xclock.a0) v(xana.xclock.b0) v(xana.xclock.inj) v(ckr) v(inj_en) v(seg) v(tracking)
                 v(locked) v(early_q) v(pol_q) v(cal) i(vdd)}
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

# Figures of the last two windows of `measured` periods of a tracked run,
# from the samples of those periods, the injection centres and PH0 edges up
# to the run's end, and the null. The last window gives spe_ps,
# correction_ps, early_share, fine_span, pol_wrong and count_wrong, the one
# before it spe_prev_ps and early_share_prev. A window is settled when the
# two agree within settle_ps and EARLY is high in 25 to 75 % of the last;
# failures lists the rules that fail.
proc hp::track::window {samples cross centres N null_ps measured} {
    variable settle_ps
    set where hp::track::window
    hp::measure::Integer $where N $N 3
    hp::measure::Number $where null_ps $null_ps
    set wanted [expr {2 * $measured}]
    if {[llength $samples] != $wanted} {
        error "$where: [llength $samples] samples, the two windows hold $wanted periods"
    }
    set from [dict get [lindex $samples 0] edge]
    set inside [lmap c $centres { if {$c < $from} continue; set c }]
    if {[llength $inside] < $wanted} {
        error "$where: [llength $inside] injection(s) in two windows of $measured periods"
    }
    set inside [lrange $inside 0 [expr {$wanted - 1}]]
    set previous [hp::measure::spe $cross [lrange $inside 0 [expr {$measured - 1}]] $N]
    set found    [hp::measure::spe $cross [lrange $inside $measured end] $N]

    set last      [lrange $samples $measured end]
    set early     [lmap s $last { dict get $s early_q }]
    set early_was [lmap s [lrange $samples 0 [expr {$measured - 1}]] { dict get $s early_q }]
    set fine      [lsort -integer [lmap s $last { dict get $s fine }]]
    set pol_wrong [llength [lsearch -all -exact [lmap s $samples { dict get $s pol_q }] 0]]
    set off_count 0
    foreach count [counts $cross $inside] { if {$count != $N} { incr off_count } }
    set early_share [expr {double([llength [lsearch -all -exact $early 1]]) / $measured}]
    set early_prev  [expr {double([llength [lsearch -all -exact $early_was 1]]) / $measured}]
    set span [expr {[lindex $fine end] - [lindex $fine 0]}]
    set spe      [expr {[dict get $found spe_ps] - $null_ps}]
    set spe_prev [expr {[dict get $previous spe_ps] - $null_ps}]

    set failures {}
    if {$off_count} { lappend failures count_wrong }
    if {$early_share < 0.25 || $early_share > 0.75} { lappend failures early_unbalanced }
    if {abs($spe - $spe_prev) > $settle_ps} { lappend failures unsettled }
    if {$span > 1} { lappend failures fine_moved }
    if {$pol_wrong} { lappend failures pol_wrong }
    dict create spe_ps $spe spe_prev_ps $spe_prev correction_ps [dict get $found correction_ps] \
        early_share $early_share early_share_prev $early_prev fine_span $span pol_wrong $pol_wrong \
        count_wrong $off_count failures $failures
}

# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------

# Start in lock: waits for the capture to begin (SEG high on a reference
# edge), then picks the first reference edge whose injection pulse will meet
# the a0 - b0 rising crossing within go_window of a cycle, and raises TGO
# half a period before it, so the logic's backdoor starts injection and
# tracking on that edge. Returns the edge.
proc hp::track::Go {sessionName rig file enable_at N} {
    upvar 1 $sessionName session
    variable f_ref
    variable go_first
    variable go_limit
    variable go_window
    set vdd   [dict get $rig vdd]
    set t_ref [expr {1.0 / $f_ref}]
    set level [expr {$vdd / 2.0}]
    set now   [expr {$enable_at + $go_first * $t_ref}]
    hp::spice::send session "delete all"
    hp::spice::send session "stop when time > [format %.6g $now]"
    hp::spice::run_to session resume $now
    while {1} {
        hp::spice::send session "wrdata $file v(ckr) v(seg) v(xana.xclock.a0) v(xana.xclock.b0)"
        set wave  [hp::wave::read $file]
        set times [dict get $wave time]
        set clock [lmap t [hp::measure::crossings $times [dict get $wave v(ckr)] $level rise] {
            if {$t + 0.25 * $t_ref >= [lindex $times end]} continue; set t }]
        set last  [lindex $clock end]
        set begun [expr {[llength $clock] && $last > $enable_at
                         && [hp::figures::sample $times [dict get $wave v(seg)] [expr {$last + 0.25 * $t_ref}]] > $level}]
        if {$begun} break
        if {$now - $enable_at > $go_limit * $t_ref} {
            error "tracked window: no capture within $go_limit periods of enable ($file)"
        }
        set now [expr {$now + $t_ref}]
        hp::spice::send session "delete all"
        hp::spice::send session "stop when time > [format %.6g $now]"
        hp::spice::run_to session resume $now
    }

    # The ring's phase against the next pulse, from its crossings over the
    # last half period at its capture FINE, one period at a time: the
    # capture's FINE offset can slide the ring as little as 0.013 cycle a
    # period (ss_hot), too slowly for a longer forecast.
    set started $last
    while {1} {
        set edges [lmap t [hp::measure::crossings $times [hp::measure::difference [dict get $wave v(xana.xclock.a0)] \
                       [dict get $wave v(xana.xclock.b0)]] 0 rise] { if {$t < max($started + 2e-9, $now - 0.5 * $t_ref)} continue; set t }]
        if {[llength $edges] >= 4} {
            set f [hp::measure::frequency $edges]
            set edge [expr {$last + $t_ref}]
            while {$edge - 0.5 * $t_ref <= $now} { set edge [expr {$edge + $t_ref}] }
            set offset [expr {($edge + $hp::null::pulse_delay - [lindex $edges end]) * $f}]
            set offset [expr {$offset - round($offset)}]
            if {abs($offset) <= $go_window} break
        }
        if {$now - $enable_at > $go_limit * $t_ref} {
            error "tracked window: no reference edge met the ring's rising crossing within $go_limit periods of enable ($file)"
        }
        set now [expr {$now + $t_ref}]
        hp::spice::send session "delete all"
        hp::spice::send session "stop when time > [format %.6g $now]"
        hp::spice::run_to session resume $now
        hp::spice::send session "wrdata $file v(ckr) v(seg) v(xana.xclock.a0) v(xana.xclock.b0)"
        set wave  [hp::wave::read $file]
        set times [dict get $wave time]
        set clock [lmap t [hp::measure::crossings $times [dict get $wave v(ckr)] $level rise] {
            if {$t + 0.25 * $t_ref >= [lindex $times end]} continue; set t }]
        set last  [lindex $clock end]
    }
    set raise [expr {$edge - 0.5 * $t_ref}]
    if {$raise > $now} {
        hp::spice::send session "delete all"
        hp::spice::send session "stop when time > [format %.6g $raise]"
        hp::spice::run_to session resume $raise
    }
    hp::spice::send session "alter vtgo = $vdd"
    return $edge
}

# hp_ctrl captures from the preset codes and tracks; the run goes on in steps
# until `tracked` periods of tracking have passed and the tracked rules hold
# over the last `measured` of them, or tracked_most have passed. Returns the
# figures of those periods, the spur and power over the last spur_periods,
# the first injection's time and the periods to tracking and tracked.
# Setting start to lock (the default) starts injection and tracking through
# the logic's backdoor on an aimed edge (Go), as a window started in lock at
# the held code; start capture leaves the capture to the logic's own aim on
# POL. Setting release moves the START release later, and with it the ring's
# phase at enable; setting tracked asks for another least count of tracked
# periods (at least two windows).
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
    hp::measure::Integer hp::track::run tracked $tracked [expr {2 * $measured}]
    set most   [expr {max($tracked, $tracked_most)}]
    set vdd    [dict get $rig vdd]
    set t_ref  [expr {1.0 / $f_ref}]
    set step   [expr {$t_ref / ($N * 50.0)}]
    set release [expr {[dict exists $settings release] ? [dict get $settings release] : [release $N]}]
    if {$release < [release $N]} {
        error "tracked window: START release [format %.4g $release] s comes before the logic holds the preset codes"
    }
    set enable_at [expr {$release + $enable_delay}]
    set horizon [expr {$enable_at + ($capture_limit + $track_limit + $most + 2) * $t_ref}]
    set deck [deck $rig $preset $N [file rootname [file tail $file]] $release [expr {$horizon + $t_ref}]]

    set session [hp::spice::session $deck]
    foreach command {"set num_threads=1" "set wr_singlescale" "set wr_vecnames"} {
        hp::spice::send session $command
    }
    set start [expr {[dict exists $settings start] ? [dict get $settings start] : "lock"}]
    if {$start ni {lock capture}} { error "tracked window: start takes lock or capture, not '$start'" }
    set first [expr {$start eq "lock" ? 2 : $first_periods}]
    set stop [expr {$enable_at + $first * $t_ref}]
    hp::spice::send session "stop when time > [format %.6g $stop]"
    hp::spice::run_to session "tran [format %.3g [expr {$step / 4}]] [format %.6g $horizon] 0 [format %.3g $step]" $stop
    if {$start eq "lock"} {
        if {[catch {Go session $rig $file $enable_at $N} go options]} {
            catch {hp::spice::finish session}
            return -options $options $go
        }
        set stop [expr {$go + ($tracked + 1.9) * $t_ref}]
        hp::spice::send session "delete all"
        hp::spice::send session "stop when time > [format %.6g $stop]"
        hp::spice::run_to session resume $stop
    }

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
        # the first tracked sample's injection comes at the next edge
        set count    [expr {$tracking < 0 ? 0 : [llength $samples] - $tracking - 1}]
        if {$count >= $tracked} {
            set cross [hp::measure::debounce [hp::measure::crossings $times [dict get $wave v(ph0)] [expr {$vdd / 2.0}] rise] \
                           [expr {0.5 * $t_ref / $N}]]
            set centres [hp::null::centres [hp::measure::crossings $times [dict get $wave v(xana.xclock.inj)] [expr {$vdd / 2.0}] rise] \
                             [hp::measure::crossings $times [dict get $wave v(xana.xclock.inj)] [expr {$vdd / 2.0}] fall]]
            set found [window [lrange $samples end-[expr {2 * $measured - 1}] end] $cross $centres $N $null_ps $measured]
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
            set next [expr {[dict get [lindex $samples $tracking] edge] + ($tracked + 1.9) * $t_ref}]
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
