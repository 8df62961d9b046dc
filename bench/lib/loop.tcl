# ---------------------------------------------------------------------------
# loop.tcl  preset search, start phase and the closed-loop deck
# ---------------------------------------------------------------------------

namespace eval hp::loop {
    variable state      {}
    variable f_ref      50e6
    variable ratio      16
    variable ref_first  10e-9
    variable ref_edge   0.5e-9
    variable enable_at  108e-9
    variable release_earliest 32e-9
    variable k_track    6
}

# ---------------------------------------------------------------------------
# reference path delays
# ---------------------------------------------------------------------------

proc hp::loop::reference_source {} {
    variable f_ref
    variable ref_first
    variable ref_edge
    set period [expr {1.0 / $f_ref}]
    format "pulse(0 {vdd} %.4g %.4g %.4g %.4g %.4g)" [expr {$ref_first - $ref_edge / 2}] \
        $ref_edge $ref_edge [expr {$period / 2 - $ref_edge}] $period
}

# REF (pad source, 50 %) to the detector clock and to the injection pulse centre.
proc hp::loop::reference_delays {rig} {
    set dir [dict get $rig dir]
    set deck [file join $dir refpath.sp]
    set file [file join $dir refpath.dat]
    hp::spice::write $deck [join [list "holdphase reference path delays" \
        ".include [dict get $rig header]" ".include [dict get $rig cells]" \
        ".include [dict get $rig root]/bench/lane_load.spice" ".options method=trap" \
        "Vdd  vdd 0 {vdd}" "Vref refsrc 0 [reference_source]" "Rref refsrc ref 50" "Cpad ref 0 0.5p" \
        "Vinjen injen 0 {vdd}" \
        "Xrx  vdd 0 ref ckr hp_refrx" "Xpg vdd 0 ckr injen inj hp_pulsegen" "Xpd vdd 0 ckr ckpd hp_pdclk" \
        "Xload0 vdd 0 ckpd hp_laneload" "Xload1 vdd 0 ckpd hp_laneload" \
        "Vnode node 0 0.7" "Xsw node node node node node node node node inj vdd 0 hp_injsw" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran 1p 60n 0 2p" "wrdata $file v(ckpd) v(inj)" "quit" ".endc" ".end"] \n]
    hp::spice::run $deck
    variable ref_first
    variable f_ref
    set wave [hp::wave::read $file]
    set times [dict get $wave time]
    set level [expr {[dict get $rig vdd] / 2.0}]
    set ckpd [lindex [hp::measure::crossings $times [dict get $wave v(ckpd)] $level rise] end]
    set rise [lindex [hp::measure::crossings $times [dict get $wave v(inj)] $level rise] end]
    set fall [lindex [hp::measure::crossings $times [dict get $wave v(inj)] $level fall] end]
    if {$fall < $rise} { error "refpath: INJ pulse not whole at the end of the run" }
    set edge [expr {$ref_first + 2 / $f_ref}]
    return [dict create ckpd [expr {$ckpd - $edge}] inj [expr {($rise + $fall) / 2 - $edge}] \
                width [expr {$fall - $rise}]]
}

# ---------------------------------------------------------------------------
# start phase
# ---------------------------------------------------------------------------

# START release time that puts the a0 - b0 rising crossing a share of a
# period late against the detector's first clock after enable. The crossings
# come from a ring rig run at the preset codes, counted from its release.
proc hp::loop::release_time {rig preset delays share} {
    variable f_ref
    variable ref_first
    variable enable_at
    set release $::hp::ring::release
    set f [dict get $preset frequency]
    set stop [expr {$release + 120e-9}]
    set file [lindex [hp::ring::simulate $rig start_phase \
        [list [list [dict get $preset band] [dict get $preset fine] $stop [expr {1.0 / (60 * $f)}]]] {} {a0 b0}] 0]
    set wave [hp::wave::read $file]
    set crossings [lmap t [hp::measure::crossings [dict get $wave time] \
        [hp::measure::difference [dict get $wave v(a0)] [dict get $wave v(b0)]] 0 rise] {
        if {$t <= $release} continue
        expr {$t - $release}
    }]
    variable release_earliest
    set period [expr {1.0 / $f}]
    set edge [expr {$ref_first + ceil(($enable_at - $ref_first) * $f_ref) / $f_ref}]
    set wanted [expr {$edge + [dict get $delays ckpd] + $share * $period}]
    foreach offset $crossings {
        set candidate [expr {$wanted - $offset}]
        if {$candidate >= $release_earliest && $candidate < $release_earliest + 1.0 / $f_ref} { return $candidate }
    }
    error "start phase: no ring crossing lands at [format %.3g $wanted] s from a release in the window"
}

# The rig runs without the detectors, the logic and the injection path, and
# its ring drifts differently in its first 100 ns, so the release time is
# corrected once on the loop deck itself, run up to the first detector clock
# after enable.
proc hp::loop::trim_release {rig preset release step share} {
    variable enable_at
    variable release_earliest
    variable f_ref
    set dir [dict get $rig dir]
    set file [file join $dir start_probe.dat]
    hp::spice::run [deck $rig $preset $release [expr {$enable_at + 6e-9}] $step $file start_probe]
    set error [start_error $file [dict get $rig vdd]]
    set period [expr {1.0 / [dict get $preset frequency]}]
    set shift [expr {$share - $error}]
    set shift [expr {$shift - round($shift)}]
    set release [expr {$release + $shift * $period}]
    if {$release < $release_earliest} { set release [expr {$release + $period}] }
    if {$release >= $release_earliest + 1.0 / $f_ref} { set release [expr {$release - $period}] }
    return $release
}

# Rising crossings of a0 - b0, one in every half period.
proc hp::loop::phase0 {wave} {
    variable ratio
    variable f_ref
    hp::measure::debounce [hp::measure::crossings [dict get $wave time] \
        [hp::measure::difference [dict get $wave v(xana.a0)] [dict get $wave v(xana.b0)]] 0 rise] \
        [expr {0.5 / ($ratio * $f_ref)}]
}

# Phase-0 crossing against the first detector clock after enable, in periods.
proc hp::loop::start_error {file vdd} {
    variable enable_at
    variable ratio
    variable f_ref
    set wave  [hp::wave::read $file]
    set times [dict get $wave time]
    set period [expr {1.0 / ($ratio * $f_ref)}]
    set cross [phase0 $wave]
    foreach edge [hp::measure::crossings $times [dict get $wave v(xana.ckpd)] [expr {$vdd / 2.0}] rise] {
        if {$edge <= $enable_at} continue
        set index [lsearch -real -sorted -bisect $cross $edge]
        if {$index < 0 || $index + 1 >= [llength $cross]} break
        set before [expr {[lindex $cross $index] - $edge}]
        set after  [expr {[lindex $cross $index+1] - $edge}]
        return [expr {(abs($before) < abs($after) ? $before : $after) / $period}]
    }
    error "$file: no detector clock with ring crossings around it after enable"
}

# ---------------------------------------------------------------------------
# preset voltages
# ---------------------------------------------------------------------------

# The off bank switches' drains and the switch's series nodes float, and they
# settle for microseconds after the ring starts (about 0.3 % of frequency),
# faster than the tracking gear can follow. The product calibrates long after
# that, so the loop starts from their state after 2 us of running at the
# preset codes, taken from the ring rig with START raised again to hold it.
proc hp::loop::floating_nodes {} {
    set nodes {}
    foreach side {a b} {
        foreach k {0 1 2 3} {
            foreach bit {0 1 2 3 4} { lappend nodes xbank$side$k.d$bit }
        }
    }
    foreach k {0 1 2 3} { lappend nodes xinj.s$k }
    return $nodes
}

proc hp::loop::settled_state {rig preset} {
    set run 2e-6
    set hold [expr {$run + 30e-9}]
    set vdd [dict get $rig vdd]
    set release $::hp::ring::release
    set settings [dict create start \
        "pwl(0 $vdd [expr {$release - 50e-12}] $vdd $release 0 $run 0 [expr {$run + 50e-12}] $vdd)"]
    lassign [hp::ring::prepare $rig settled [list [list [dict get $preset band] [dict get $preset fine] $hold 40e-12]] \
                 $settings {a0}] deck files
    # measures in place of the waveform dump
    set text [read [set in [open $deck]]]
    close $in
    set measures [lmap node [floating_nodes] {
        format "meas tran %s find v(xosc.%s) at=%.6g" [string map {. _} $node] $node [expr {$hold - 1e-9}]
    }]
    regsub {wrdata [^\n]*} $text [join $measures \n] text
    hp::spice::write $deck $text
    set found [hp::spice::values [hp::spice::run $deck]]
    set state [dict create]
    foreach node [floating_nodes] {
        set key [string tolower [string map {. _} $node]]
        if {![dict exists $found $key]} { error "settled state: no value for $node" }
        dict set state $node [dict get $found $key]
    }
    return $state
}

# ---------------------------------------------------------------------------
# closed-loop deck
# ---------------------------------------------------------------------------

proc hp::loop::bits {prefix value count vdd} {
    set lines {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend lines [format "V%-6s %-6s 0 dc %s" $prefix$bit $prefix$bit [expr {(($value >> $bit) & 1) ? $vdd : 0}]]
    }
    return $lines
}

proc hp::loop::deck {rig preset release stop step file {name loop}} {
    variable state
    variable enable_at
    variable k_track
    set vdd  [dict get $rig vdd]
    set root [dict get $rig root]
    set lines [list "holdphase closed loop at N = 16" \
        ".include [dict get $rig header]" ".include [dict get $rig cells]" \
        ".include $root/ip/hp_osc.spice" ".include $root/ip/hp_analog.spice" \
        ".include $root/bench/lane_load.spice" \
        ".param hp_logic_lib=\"$root/build/cosim/hp_loop_logic.so\"" \
        ".include $root/bench/cosim/hp_loop_logic.inc" "" \
        "* ngspice cuts trtol to 1 when XSPICE devices are present, which costs" \
        "* twice the steps. The step limit of 50 a period bounds the error instead." \
        ".options method=trap xtrtol=7" "" \
        "* supply and reference pad" \
        "Vdd    vdd    0 {vdd}" \
        "Vref   refsrc 0 [reference_source]" \
        "Rref   refsrc ref 50" \
        "Cpad   ref    0 0.5p" "" \
        "* static controls through logic-like drivers" \
        "Vpd    pd_in  0 dc 0" "Rpd pd_in pd 1k" \
        "Vstart st_in  0 pwl(0 $vdd [expr {$release - 50e-12}] $vdd $release 0)" "Rstart st_in start 1k" \
        "Vcnten ce_in  0 dc 0" "Rcnten ce_in cnt_en 1k" \
        "Vcntcl cc_in  0 dc $vdd" "Rcntcl cc_in cnt_clr 1k"]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "Vbd$bit bd${bit}_in 0 dc [expr {(([dict get $preset band] >> $bit) & 1) ? $vdd : 0}]" \
                      "Rbd$bit bd${bit}_in bd$bit 1k"
    }
    lappend lines "" "* logic inputs" \
        "Vrst   rst_n  0 pwl(0 0 2n 0 2.1n $vdd)" \
        "Venable enable 0 pwl(0 0 $enable_at 0 [expr {$enable_at + 100e-12}] $vdd)" \
        {*}[bits kt $k_track 4 $vdd] {*}[bits fp [dict get $preset fine] 9 $vdd]
    lappend lines "" "* analog top and lane loads" \
        "Xana vdd 0 ref pd start inj_en bd0 bd1 bd2 bd3 bd4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 cnt_en cnt_clr ckr early pol ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 hp_analog"
    for {set k 0} {$k < 8} {incr k} { lappend lines "Xlane$k vdd 0 ph$k hp_laneload" }
    for {set k 0} {$k < 10} {incr k} { lappend lines "Ccnt$k cnt$k 0 5f" }
    if {[info exists state] && [dict size $state]} {
        lappend lines "" "* preset voltages of the floating nodes"
        dict for {node value} $state { lappend lines [format ".ic v(xana.xosc.%s)=%.5f" $node $value] }
    }
    set vectors {v(xana.a0) v(xana.b0) v(xana.inj) v(xana.ckpd) v(ckr) v(inj_en) v(locked) v(early_q) v(pol_q) i(vdd)}
    for {set bit 0} {$bit < 9} {incr bit} { lappend vectors v(fine$bit) }
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran [format %.3g [expr {$step / 4}]] [format %.4g $stop] 0 [format %.3g $step]" \
        "wrdata $file [join $vectors]" "quit" ".endc" ".end"
    set deck [file join [dict get $rig dir] $name.sp]
    hp::spice::write $deck [join $lines \n]\n
    return $deck
}

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

proc hp::loop::analyse {file vdd} {
    variable ratio
    variable f_ref
    variable enable_at
    set wave  [hp::wave::read $file]
    set times [dict get $wave time]
    set level [expr {$vdd / 2.0}]
    set period [expr {1.0 / ($ratio * $f_ref)}]
    set cross [phase0 $wave]
    set rises [hp::measure::crossings $times [dict get $wave v(xana.inj)] $level rise]
    set falls [hp::measure::crossings $times [dict get $wave v(xana.inj)] $level fall]
    set centres {}
    foreach rise $rises {
        set index [lsearch -real -sorted -bisect $falls $rise]
        set fall [lindex $falls [expr {$index + 1}]]
        if {$fall eq ""} break
        lappend centres [expr {($rise + $fall) / 2}]
    }
    set spe [hp::measure::spe $cross $centres $ratio]
    set spur [hp::measure::spur $cross $ratio 32]

    # logic state sampled mid-period, after the falling-edge retiming
    set clock [hp::measure::crossings $times [dict get $wave v(ckr)] $level rise]
    set samples {}
    foreach edge [lrange $clock 0 end-1] {
        set at [expr {$edge + 0.75 / $f_ref}]
        set fine 0
        for {set bit 0} {$bit < 9} {incr bit} {
            if {[sample $times [dict get $wave v(fine$bit)] $at] > $level} { incr fine [expr {1 << $bit}] }
        }
        set state [dict create time $at fine $fine]
        foreach name {early_q pol_q locked inj_en} {
            dict set state $name [expr {[sample $times [dict get $wave v($name)] $at] > $level}]
        }
        lappend samples $state
    }
    if {[llength $samples] < 40} { error "$file: only [llength $samples] reference periods recorded" }
    set last [lrange $samples end-31 end]
    set period_ps [expr {1e12 / ($ratio * $f_ref)}]
    set locked [hp::measure::locked [lmap s $last {dict get $s early_q}] [lmap s $last {dict get $s fine}] \
        [lmap s $last {dict get $s pol_q}] [dict get [lindex $samples end] locked] \
        [dict get $spe spe_ps] $period_ps]

    # power over the last 32 reference periods
    set from [expr {[lindex $times end] - 32 / $f_ref}]
    set power [expr {-$vdd * [average $times [dict get $wave i(vdd)] $from [lindex $times end]] * 1e3}]

    # detector clock against the nearest a0 - b0 rising crossing, in periods
    set offsets {}
    foreach edge [hp::measure::crossings $times [dict get $wave v(xana.ckpd)] $level rise] {
        set index [lsearch -real -sorted -bisect $cross $edge]
        if {$index < 0 || $index + 1 >= [llength $cross]} continue
        set before [expr {[lindex $cross $index] - $edge}]
        set after  [expr {[lindex $cross $index+1] - $edge}]
        set offset [expr {abs($before) < abs($after) ? $before : $after}]
        lappend offsets [list $edge [expr {$offset / $period}]]
    }
    set start ""
    foreach pair $offsets { if {[lindex $pair 0] > $enable_at} { set start [lindex $pair 1]; break } }
    if {$start eq ""} { error "$file: no detector clock after enable" }

    set lock_at ""
    foreach s $samples { if {[dict get $s locked]} { set lock_at [dict get $s time]; break } }
    return [dict create locked $locked spe_ps [dict get $spe spe_ps] correction_ps [dict get $spe correction_ps] \
        spur_dbc [dict get $spur spur_dbc] power_mw $power samples $samples \
        lock_us [expr {$lock_at eq "" ? -1 : ($lock_at - $enable_at) * 1e6}] \
        fine_end [dict get [lindex $samples end] fine] cross $cross centres $centres \
        offsets $offsets start_error $start]
}

# Linear interpolation of a waveform at one time.
proc hp::loop::sample {times values at} {
    set index [lsearch -real -sorted -bisect $times $at]
    if {$index < 0 || $index >= [llength $times] - 1} { error "sample at $at s lies outside the run" }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}
}

# Time average by the trapezoid rule over [from, to], segments cut at the ends.
proc hp::loop::average {times values from to} {
    if {$to <= $from} { error "average over an empty window" }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} { error "average window lies outside the run" }
    set sum 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times $i-1]
        set t1 [lindex $times $i]
        if {$t1 <= $from || $t0 >= $to} continue
        set v0 [lindex $values $i-1]
        set slope [expr {double([lindex $values $i] - $v0) / ($t1 - $t0)}]
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set sum [expr {$sum + ($b - $a) * ($v0 + $slope * (($a + $b) / 2.0 - $t0))}]
    }
    expr {$sum / ($to - $from)}
}
