# ---------------------------------------------------------------------------
# loop.tcl  closed-loop deck and its run in reference-period steps
# ---------------------------------------------------------------------------

namespace eval hp::loop {
    variable f_ref     50e6
    variable ratio     16
    variable k_track   6

    # The bench-side host writes the presets after reset, one register in
    # about seven reference periods, and they stand 500 ns after reset
    # release, so the ring is held until then.
    variable reset_release    25e-9
    variable release_earliest 600e-9
    variable enable_at        660e-9

    # lock is judged after every step once 128 periods follow enable
    variable step_periods  16
    variable first_periods 144
    variable limit_periods 256
    variable share         0.4
    variable share_margin  0.1
}

# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

proc hp::loop::bits {prefix value count vdd} {
    set lines {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend lines [format "V%-6s %-6s 0 dc %s" $prefix$bit $prefix$bit [expr {(($value >> $bit) & 1) ? $vdd : 0}]]
    }
    return $lines
}

# A detector's trim code from the preset, which the loop starts from as it
# starts from the preset band and FINE
proc hp::loop::Trim {preset key} {
    if {![dict exists $preset $key]} { error "loop: the preset holds no $key code" }
    dict get $preset $key
}

# The whole analog top with lane loads and the co-simulated logic, for an
# interactive run: no control block, the transient is started by run.
proc hp::loop::deck {rig preset release name} {
    variable reset_release
    variable enable_at
    variable ratio
    set vdd  [dict get $rig vdd]
    set root [dict get $rig root]
    set lines [list "holdphase closed loop at N = 16" \
        ".include [dict get $rig header]" ".include [dict get $rig cells]" \
        [hp::spice::osc_include [dict get $rig cells] $root] ".include $root/ip/hp_clockgen.spice" ".include $root/ip/hp_analog.spice" \
        ".include $root/bench/lane_load.spice" \
        ".param hp_logic_lib=\"$root/build/cosim/hp_loop_logic.so\"" \
        ".include $root/bench/cosim/hp_loop_logic.inc" \
        {*}[hp::track::dac_bridges [dict get $preset fine] $vdd] "" \
        "* ngspice cuts trtol to 1 when XSPICE devices are present, which costs" \
        "* twice the steps. The step limit of 50 a period bounds the error instead." \
        "* Without a shunt the operating point failed at ss_cold (gmin and source" \
        "* stepping), and the transient operating point made no progress in an hour." \
        ".options method=trap xtrtol=7 rshunt=1e12" "" \
        "* supply and reference pad" \
        "Vdd    vdd    0 {vdd}" \
        "Vref   refsrc 0 [hp::start::reference_source]" \
        "Rref   refsrc ref 50" \
        "Cpad   ref    0 0.5p" "" \
        "* bias running and ring held from the start, as after the bias wait" \
        "Vpd    pd_in  0 dc 0" "Rpd pd_in pdx 1k" \
        "Vstart st_in  0 pwl(0 $vdd [expr {$release - 50e-12}] $vdd $release 0)" "Rstart st_in startx 1k" \
        "Cpd    pd     0 2f" "Cstart start  0 2f" "" \
        "* logic inputs" \
        "Vrst   rst_n  0 pwl(0 0 $reset_release 0 [expr {$reset_release + 100e-12}] $vdd)" \
        "Venable enable 0 pwl(0 0 $enable_at 0 [expr {$enable_at + 100e-12}] $vdd)" \
        {*}[bits rt $ratio 5 $vdd] {*}[bits fp [dict get $preset fine] 9 $vdd] \
        {*}[bits bp [dict get $preset band] 5 $vdd] \
        {*}[bits tpe [Trim $preset trim_early] 6 $vdd] {*}[bits tpp [Trim $preset trim_pol] 6 $vdd]]
    lappend lines "" "* analog top and lane loads" \
        {*}[hp::ring::Instance Xana "vdd 0 ref pdx startx inj_en seg bd0 bd1 bd2 bd3 bd4" [hp::ring::fine_nodes] \
                "[hp::null::trim_nodes] cnt_en cnt_clr ckr early pol ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 hp_analog"]
    for {set k 0} {$k < 8} {incr k} { lappend lines "Xlane$k vdd 0 ph$k hp_laneload" }
    for {set k 0} {$k < 10} {incr k} { lappend lines "Ccnt$k cnt$k 0 5f" }
    lappend lines ".end"
    set deck [file join [dict get $rig dir] $name.sp]
    hp::spice::write $deck [join $lines \n]\n
    return $deck
}

proc hp::loop::vectors {} {
    set vectors {v(ph0) v(xana.xclock.a0) v(xana.xclock.b0) v(xana.xclock.inj) v(ckr) v(inj_en) v(seg) v(locked) v(early_q) v(pol_q) i(vdd)}
    for {set bit 0} {$bit < 9} {incr bit} { lappend vectors v(fine$bit) }
    return $vectors
}

# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------

# Starts the transient and stops it at time; returns the session handle.
proc hp::loop::begin {deck step stop} {
    set session [hp::spice::session $deck]
    foreach command {"set num_threads=1" "set wr_singlescale" "set wr_vecnames"} {
        hp::spice::send session $command
    }
    hp::spice::send session "stop when time > [format %.6g $stop]"
    hp::spice::run_to session "tran [format %.3g [expr {$step / 4}]] [format %.6g $stop] 0 [format %.3g $step]" $stop
    return $session
}

proc hp::loop::advance {sessionName stop} {
    upvar 1 $sessionName session
    hp::spice::send session "delete all"
    hp::spice::send session "stop when time > [format %.6g $stop]"
    hp::spice::run_to session resume $stop
}

# Runs the loop from the preset codes: first up to the first reference edge
# after enable, where the start error is read and, if it is off, START is
# moved and the run begun again; then on in steps of step_periods until the
# lock rule holds or limit_periods have passed. Returns the figures.
proc hp::loop::run {rig preset null_ps inj_delay file} {
    variable f_ref
    variable ratio
    variable enable_at
    variable release_earliest
    variable step_periods
    variable first_periods
    variable limit_periods
    variable share
    variable share_margin
    set vdd    [dict get $rig vdd]
    set period [expr {1.0 / ($ratio * $f_ref)}]
    set step   [expr {$period / 50}]
    set settings [dict create vdd $vdd ratio $ratio null_ps $null_ps inj_delay $inj_delay enable_at $enable_at]
    set probe  [expr {$enable_at + 1.0 / $f_ref + 2e-9}]

    # start phase
    set release $release_earliest
    for {set attempt 0} {1} {incr attempt} {
        set deck [deck $rig $preset $release loop]
        set session [begin $deck $step $probe]
        hp::spice::send session "wrdata $file [join [vectors]]"
        codes_at_release $file $settings $preset $release
        set error [start_error $file $settings]
        if {abs($error - $share) <= $share_margin / 2} break
        hp::spice::finish session
        if {$attempt == 2} { error "loop: the start error is [format %.3f $error] T after two corrections" }
        set release [hp::start::shift $release $error $share $period]
        if {$release >= $release_earliest + $period} { set release [expr {$release - $period}] }
    }

    # steps until locked
    set periods $first_periods
    while {1} {
        advance session [expr {$enable_at + $periods / $f_ref}]
        hp::spice::send session "wrdata $file [join [vectors]]"
        set found [hp::figures::analyse $file $settings]
        if {[dict get $found locked] || $periods >= $limit_periods} break
        incr periods $step_periods
    }
    hp::spice::finish session
    hp::spice::write [file join [file dirname $file] loop_settings.txt] "$settings\n"
    dict set found periods $periods
    dict set found release $release
    if {abs([dict get $found start_error] - $share) > $share_margin} {
        error "loop: start error [format %.3f [dict get $found start_error]] T lies outside $share +/- $share_margin T"
    }
    return $found
}

# The logic must hold the preset codes before START falls, or the start
# phase means nothing.
proc hp::loop::codes_at_release {file settings preset release} {
    set wave  [hp::wave::read $file]
    set times [dict get $wave time]
    set level [expr {[dict get $settings vdd] / 2.0}]
    set fine 0
    for {set bit 0} {$bit < 9} {incr bit} {
        if {[hp::figures::sample $times [dict get $wave v(fine$bit)] $release] > $level} { incr fine [expr {1 << $bit}] }
    }
    if {$fine != [dict get $preset fine]} {
        error "loop: FINE is $fine, not the preset [dict get $preset fine], when START falls at [format %.4g $release] s"
    }
}

proc hp::loop::start_error {file settings} {
    variable f_ref
    dict with settings {}
    set wave   [hp::wave::read $file]
    set period [expr {1.0 / ($ratio * $f_ref)}]
    set clock  [hp::measure::crossings [dict get $wave time] [dict get $wave v(ckr)] [expr {$vdd / 2.0}] rise]
    hp::figures::start_error [hp::figures::ph0 $wave $vdd $period] $clock $inj_delay $enable_at $null_ps $period
}
