# ---------------------------------------------------------------------------
# null.tcl  injection null, strength and detector zero
# ---------------------------------------------------------------------------

namespace eval hp::null {
    variable release   20e-9
    variable capture   6
    variable seg_band  12
}

# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

proc hp::null::ratio {preset} {
    expr {round([dict get $preset frequency] / $hp::loop::f_ref)}
}

proc hp::null::Option {settings key fallback} {
    expr {[dict exists $settings $key] ? [dict get $settings $key] : $fallback}
}

# Time steps a ring cycle, 50 unless setting steps asks for more
proc hp::null::Steps {settings} {
    hp::measure::Integer hp::null::Steps steps [Option $settings steps 50] 50
}

# SEG while tracking, by the logic's rule
proc hp::null::seg {preset settings} {
    variable seg_band
    Option $settings seg [expr {[dict get $preset band] >= [Option $settings seg_band $seg_band]}]
}

# The loop bench's reference pad source, later by setting ref_shift (s).
proc hp::null::reference {settings} {
    set period [expr {1.0 / $hp::loop::f_ref}]
    set edge $hp::start::ref_edge
    format "pulse(0 {vdd} %.6g %.4g %.4g %.4g %.4g)" \
        [expr {$hp::start::ref_first - $edge / 2 + [Option $settings ref_shift 0]}] \
        $edge $edge [expr {$period / 2 - $edge}] $period
}

# Injected ring without the logic, for a run through ngspice's pipe mode:
# static codes through 1 kohm, START falling at the release, INJ_EN high
# from the start unless setting inj_en is 0, and SEG high as for capture.
# The run changes the codes, INJ_EN and SEG while it runs. Returns the deck.
proc hp::null::deck {rig preset fine settings name} {
    variable release
    set vdd  [dict get $rig vdd]
    set root [dict get $rig root]
    set start [Option $settings release $release]
    set lines [list "holdphase injection null, FINE $fine" \
        ".include [dict get $rig header]" ".include [dict get $rig cells]" \
        [hp::spice::osc_include [dict get $rig cells] $root] ".include $root/ip/hp_clockgen.spice" \
        ".include $root/bench/lane_load.spice" ".include $root/bench/loads.spice" ".options method=trap" "" \
        "* supply and reference pad" \
        "Vdd    vdd    0 {vdd}" \
        "Vref   refsrc 0 [reference $settings]" \
        "Rref   refsrc ref 50" \
        "Cpad   ref    0 0.5p" "" \
        "* static controls through logic-like drivers" \
        "Vpd    pd_in  0 dc 0"   "Rpd    pd_in  pd      1k" \
        "Vstart st_in  0 pwl(0 $vdd [expr {$start - 50e-12}] $vdd $start 0)" "Rstart st_in  start   1k" \
        "Vinjen ie_in  0 dc [expr {[Option $settings inj_en 1] ? $vdd : 0}]" "Rinjen ie_in  inj_en  1k" \
        "Vseg   sg_in  0 dc $vdd" "Rseg   sg_in  seg     1k" \
        "Vcnten ce_in  0 dc 0"    "Rcnten ce_in  cnt_en  1k" \
        "Vcntcl cc_in  0 dc $vdd" "Rcntcl cc_in  cnt_clr 1k"]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "Vbd$bit bd${bit}_in 0 dc [expr {(([dict get $preset band] >> $bit) & 1) ? $vdd : 0}]" \
                      "Rbd$bit bd${bit}_in bd$bit 1k"
    }
    foreach {node level} [hp::ring::fine_levels $fine $vdd] {
        lappend lines "V$node ${node}_in 0 dc $level" "R$node ${node}_in $node 1k"
    }
    lappend lines {*}[trim_sources [Option $settings detector_trim {32 32}] $vdd]
    # The counter is held cleared in these runs, so its ten stages, about
    # half of the analog top's devices, hold still behind a clock forced
    # high; only its front end, which keeps running, is kept.
    lappend lines "" "* analog top without the counter's stages, lane loads, logic inputs" \
        {*}[hp::ring::Instance Xana "vdd 0 ref pd start inj_en seg bd0 bd1 bd2 bd3 bd4" [hp::ring::fine_nodes] \
                "[trim_nodes] ckr early pol ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cntclk hp_clockgen"] \
        "Xcount vdd 0 cntclk cnt_en cnt_clr cnt_gclk cnt_clear cnt_clearb hp_counter_front"
    for {set k 0} {$k < 8} {incr k} { lappend lines "Xlane$k vdd 0 ph$k hp_laneload" }
    lappend lines "Cearly early 0 5f" "Cpol pol 0 5f" ".end"
    set deck [file join [dict get $rig dir] $name.sp]
    hp::spice::write $deck [join $lines \n]\n
    return $deck
}

# CAL and the two detectors' trims, EARLY's first, as the analog top takes them
proc hp::null::trim_nodes {} {
    set nodes cal
    foreach prefix {tre trp} {
        for {set bit 0} {$bit < 6} {incr bit} { lappend nodes $prefix$bit }
    }
    return $nodes
}

# Static sources for CAL (low) and the trims {early pol}, 0 to 63 each,
# through the same 1 kohm as the other codes.
proc hp::null::trim_sources {trim vdd} {
    if {[llength $trim] != 2} { error "trim takes two codes, EARLY's and POL's, not '$trim'" }
    foreach code $trim {
        if {![string is integer -strict $code] || $code < 0 || $code > 63} {
            error "a trim code is a whole number from 0 to 63, not '$code'"
        }
    }
    set lines [list "Vcal   cal_in 0 dc 0" "Rcal   cal_in cal 1k"]
    foreach prefix {tre trp} code $trim {
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend lines "V$prefix$bit ${prefix}${bit}_in 0 dc [expr {(($code >> $bit) & 1) ? $vdd : 0}]" \
                          "R$prefix$bit ${prefix}${bit}_in $prefix$bit 1k"
        }
    }
    return $lines
}

proc hp::null::Vectors {settings} {
    set vectors {v(ph0) v(xana.inj) v(xana.ckpd) v(early) v(pol) i(vdd)}
    if {[Option $settings proxy hold] eq "hold"} {
        lappend vectors v(xana.xearly.hp) v(xana.xearly.hn)
    } else {
        lappend vectors v(xana.aux0) v(xana.aux4)
    }
    return $vectors
}

# ---------------------------------------------------------------------------
# measures
# ---------------------------------------------------------------------------

# Least-squares line y = a + b x, as {a b}.
proc hp::null::fit {xs ys} {
    set where hp::null::fit
    hp::measure::Numbers $where x $xs 2
    hp::measure::Numbers $where y $ys 2
    if {[llength $xs] != [llength $ys]} { error "$where: [llength $xs] x values but [llength $ys] y values" }
    set n [llength $xs]
    set mx [expr {[::tcl::mathop::+ {*}$xs] / double($n)}]
    set my [expr {[::tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} { error "$where: every x value is the same, no slope" }
    set slope [expr {$sxy / $sxx}]
    list [expr {$my - $slope * $mx}] $slope
}

# Undisturbed offset and correction of every injection, in seconds. The
# undisturbed edge is extrapolated from the N - 1 crossings before the
# nearest one, the corrected edge back from the crossings 2 to N - 1 after
# it, so that the pulse's own transient is left out of both lines.
proc hp::null::points {cross inj N} {
    set where hp::null::points
    hp::measure::Ring_marks $where $N $cross inj $inj 1
    set last [expr {[llength $cross] - 1}]
    set found {}
    foreach centre $inj {
        set m [hp::measure::Nearest $cross $centre]
        if {$m < $N - 1 || $m + $N - 1 > $last} continue
        lassign [hp::measure::Line [lrange $cross [expr {$m - $N + 1}] [expr {$m - 1}]]] before period
        set predicted [expr {$before + $period * ($N - 1)}]
        lassign [hp::measure::Line [lrange $cross [expr {$m + 2}] [expr {$m + $N - 1}]]] after later
        set corrected [expr {$after - $later}]
        lappend found [dict create centre $centre index $m offset [expr {$predicted - $centre}] \
            correction [expr {$corrected - $predicted - $period}] period $period]
    }
    return $found
}

# Centres of whole pulses, from their rising and falling crossings.
proc hp::null::centres {rises falls} {
    set found {}
    foreach rise $rises {
        set index [lsearch -real -sorted -bisect $falls $rise]
        set fall [lindex $falls [expr {$index + 1}]]
        if {$fall eq ""} break
        lappend found [expr {($rise + $fall) / 2.0}]
    }
    return $found
}

# Detector samples: for each CKPD rise after `from`, the outputs half a
# reference period later and a margin that is positive when EARLY should be
# high. The margin is the held difference just before the strobe (proxy
# hold, values sampled on times), or the strobe less the nearest aux0 - aux4
# rising crossing (proxy aux, values the crossing list).
proc hp::null::samples {times early pol ckpd level from t_ref proxy values {to ""}} {
    set where hp::null::samples
    if {$proxy ni {hold aux}} { error "$where: proxy must be hold or aux, not '$proxy'" }
    set found {}
    set end [lindex $times end]
    foreach edge [hp::measure::crossings $times $ckpd $level rise] {
        if {$edge < $from || $edge + $t_ref / 2 > $end || ($to ne "" && $edge > $to)} continue
        set at [expr {$edge + $t_ref / 2}]
        if {$proxy eq "hold"} {
            set margin [hp::figures::sample $times $values [expr {$edge - 5e-12}]]
        } else {
            set index [lsearch -real -sorted -bisect $values $edge]
            set margin ""
            foreach k [list $index [expr {$index + 1}]] {
                if {$k < 0 || $k >= [llength $values]} continue
                set value [expr {$edge - [lindex $values $k]}]
                if {$margin eq "" || abs($value) < abs($margin)} { set margin $value }
            }
            if {$margin eq ""} { error "$where: no aux crossing near the CKPD edge at $edge s" }
        }
        lappend found [dict create edge $edge margin $margin \
            early [expr {[hp::figures::sample $times $early $at] > $level}] \
            pol   [expr {[hp::figures::sample $times $pol $at] > $level}]]
    }
    return $found
}

proc hp::null::Mean {values} {
    expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}
}

# One run's figures from its waveform file. Edge fall reads a run that holds
# the falling a0 crossing, the mirror image of the wanted one. Injections whose pulse centre
# lies after `from` are used; every one of them must follow the one before
# by exactly N crossings, else the ring is not locked.
proc hp::null::analyse {file vdd N from {proxy hold} {edge rise} {to ""}} {
    set t_ref [expr {1.0 / $hp::loop::f_ref}]
    set wave  [hp::wave::read $file]
    set times [hp::wave::vector $wave time]
    set level [expr {$vdd / 2.0}]
    set gap   [expr {0.5 * $t_ref / $N}]
    set cross [hp::measure::debounce [hp::measure::crossings $times [hp::wave::vector $wave v(ph0)] $level $edge] $gap]
    set inj   [hp::wave::vector $wave v(xana.inj)]
    set centres [lmap c [centres [hp::measure::crossings $times $inj $level rise] \
                             [hp::measure::crossings $times $inj $level fall]] {
        if {$c < $from || ($to ne "" && $c > $to)} continue
        set c
    }]
    set points [points $cross $centres $N]
    if {[llength $points] < 4} { error "$file: [llength $points] settled injection(s) with whole crossing lists, 4 needed" }
    set previous ""
    foreach point $points {
        if {$previous ne "" && [dict get $point index] - $previous != $N} {
            error "$file: [expr {[dict get $point index] - $previous}] crossings between injections, not $N (not locked)"
        }
        set previous [dict get $point index]
    }
    if {$proxy eq "hold"} {
        set values [hp::measure::difference [hp::wave::vector $wave v(xana.xearly.hp)] [hp::wave::vector $wave v(xana.xearly.hn)]]
    } else {
        set values [hp::measure::debounce [hp::measure::crossings $times [hp::measure::difference \
            [hp::wave::vector $wave v(xana.aux0)] [hp::wave::vector $wave v(xana.aux4)]] 0 rise] $gap]
    }
    set detector [samples $times [hp::wave::vector $wave v(early)] [hp::wave::vector $wave v(pol)] \
        [hp::wave::vector $wave v(xana.ckpd)] $level $from $t_ref $proxy $values $to]
    if {[llength $detector] < 4} { error "$file: [llength $detector] detector clock(s) in the settled window, 4 needed" }
    set paired {}
    foreach point $points {
        set centre [dict get $point centre]
        foreach sample $detector {
            set lag [expr {[dict get $sample edge] - $centre}]
            if {$lag > 0 && $lag < $t_ref / 2} {
                dict set point early [dict get $sample early]
                dict set point margin [dict get $sample margin]
                break
            }
        }
        lappend paired $point
    }
    set points $paired
    set offsets [lmap p $points { dict get $p offset }]
    set power [expr {-$vdd * [hp::figures::average $times [hp::wave::vector $wave i(vdd)] $from \
        [expr {$to eq "" ? [lindex $times end] : $to}]] * 1e3}]
    dict create points $points detector $detector \
        offset     [Mean $offsets] \
        spread     [expr {[tcl::mathfunc::max {*}$offsets] - [tcl::mathfunc::min {*}$offsets]}] \
        correction [Mean [lmap p $points { dict get $p correction }]] \
        early      [Mean [lmap d $detector { dict get $d early }]] \
        pol        [Mean [lmap d $detector { dict get $d pol }]] \
        margin     [Mean [lmap d $detector { dict get $d margin }]] \
        power_mw   $power
}

# Null and strength from every point, detector zero from the points that
# carry a detector sample. The zero is where a line of margin against offset
# crosses zero, and it counts only when EARLY takes both values over the
# points and the crossing lies inside their span; else it is "".
proc hp::null::fit_runs {runs} {
    set where hp::null::fit_runs
    if {[llength $runs] < 2} { error "$where: [llength $runs] run(s), at least 2 are needed" }
    set xs {}
    set ys {}
    set sampled {}
    foreach run $runs {
        foreach point [dict get $run points] {
            lappend xs [dict get $point offset]
            lappend ys [dict get $point correction]
            if {[dict exists $point margin]} { lappend sampled $point }
        }
    }
    lassign [fit $xs $ys] intercept slope
    if {$slope >= 0} { error "$where: correction does not fall with offset (slope [format %.3f $slope]), no null" }
    set null [expr {-$intercept / $slope}]

    set zero ""
    set offsets [lmap p $sampled { dict get $p offset }]
    set early [lmap p $sampled { dict get $p early }]
    hp::measure::Numbers $where early $early 0
    if {[llength $sampled] >= 2 && [lsearch -exact $early 1] >= 0 && [lsearch -exact $early 0] >= 0} {
        lassign [fit $offsets [lmap p $sampled { dict get $p margin }]] a b
        if {$b != 0} {
            set root [expr {-$a / $b}]
            if {$root >= [tcl::mathfunc::min {*}$offsets] && $root <= [tcl::mathfunc::max {*}$offsets]} { set zero $root }
        }
    }
    dict create null $null beta [expr {-$slope}] zero $zero
}

# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

# One line a run and one a point, times in ps, hold margins in mV.
proc hp::null::report {result} {
    set lines {}
    foreach run [dict get $result runs] {
        lappend lines [format "FINE %3d  offset %7.1f ps  spread %5.1f ps  correction %6.1f ps  EARLY %.2f  POL %.2f  %.2f mW" \
            [dict get $run fine] [expr {[dict get $run offset] * 1e12}] [expr {[dict get $run spread] * 1e12}] \
            [expr {[dict get $run correction] * 1e12}] [dict get $run early] [dict get $run pol] [dict get $run power_mw]]
        foreach point [dict get $run points] {
            set detector [expr {[dict exists $point early]
                ? [format "  EARLY %d  margin %.4g" [dict get $point early] [dict get $point margin]] : ""}]
            lappend lines [format "    offset %7.1f ps  correction %6.1f ps%s" [expr {[dict get $point offset] * 1e12}] \
                [expr {[dict get $point correction] * 1e12}] $detector]
        }
    }
    join $lines \n
}

# ---------------------------------------------------------------------------
# preset on the analog top
# ---------------------------------------------------------------------------

# The ring rig lacks the detector samplers and their wires on the ring
# nodes, so the preset runs fast on the analog top (37 codes at tt). FINE
# is set again from the free-running PH0 frequency of the analog top at the
# preset and 32 codes up, in one run whose FINE is changed while it runs.
proc hp::null::trim {rig preset settings} {
    set N [ratio $preset]
    set target [expr {$N * $hp::loop::f_ref}]
    set f0 [dict get $preset fine]
    set f1 [expr {$f0 + 32 <= 511 ? $f0 + 32 : $f0 - 32}]
    set name [Option $settings name null]_free
    set file [file join [dict get $rig dir] $name.dat]
    set deck [deck $rig $preset $f0 [dict merge $settings [dict create inj_en 0]] $name]
    set session [hp::spice::session $deck]
    foreach command {"set num_threads=1" "set wr_singlescale" "set wr_vecnames"} {
        hp::spice::send session $command
    }
    set handle [dict create session $session file $file band [dict get $preset band] fine $f0 vdd [dict get $rig vdd] \
        step [expr {1.0 / ([Steps $settings] * 1.1 * $target)}] time 0.0 started 0 \
        release [Option $settings release $hp::null::release] vectors {v(ph0)}]
    set m0 [hp::preset::Measure handle [dict get $preset band] $f0 $hp::preset::fine_settle \
                $hp::preset::fine_count [expr {0.9 * $target}]]
    set m1 [hp::preset::Measure handle [dict get $preset band] $f1 $hp::preset::fine_settle \
                $hp::preset::fine_count [expr {0.9 * $target}]]
    set session [dict get $handle session]
    hp::spice::finish session
    if {$m1 == $m0} { error "null trim: FINE $f0 and $f1 give the same frequency" }
    set fine [expr {round($f0 + ($target - $m0) * ($f1 - $f0) / ($m1 - $m0))}]
    if {$fine < 0 || $fine > 511} {
        error "null trim: [format %.2f [expr {$target / 1e6}]] MHz needs FINE $fine on the analog top (FINE $f0 gives [format %.2f [expr {$m0 / 1e6}]] MHz)"
    }
    dict create fine $fine free [list $f0 $m0 $f1 $m1]
}

# ---------------------------------------------------------------------------
# null and held runs in one transient
# ---------------------------------------------------------------------------

namespace eval hp::null {
    # CKR rise to the injection pulse centre (pulse generator cell bench)
    variable pulse_delay   160e-12
    variable window_settle 4
    variable window_count  4
    variable held_settle   5
    variable held_count    8
}

# Offset for one more window when EARLY keeps one sign over the windows:
# four codes past the last one on the side of the zero.
proc hp::null::Widen {runs} {
    set runs [lsort -real -index 1 [lmap run $runs {
        list [dict get $run fine] [dict get $run offset] [dict get $run early]
    }]]
    lassign [lindex $runs 0] low_fine low_offset low_early
    lassign [lindex $runs end] high_fine high_offset high_early
    set up [expr {$high_fine > $low_fine ? 1 : -1}]
    expr {$low_early < 0.5 ? $low_fine - 4 * $up : $high_fine + 4 * $up}
}

# Moves FINE from one code to another in a stopped transient and runs on
# for settle and count reference periods and one more, so that the last
# injection of the window has its crossings after it. Returns the window's
# {from to end} in seconds.
proc hp::null::Step_to {sessionName rig from_fine fine start settle count} {
    upvar 1 $sessionName session
    set t_ref [expr {1.0 / $hp::loop::f_ref}]
    set vdd [dict get $rig vdd]
    set before [hp::ring::fine_levels $from_fine $vdd]
    foreach {node level} [hp::ring::fine_levels $fine $vdd] {
        if {[dict get $before $node] != $level} { hp::spice::send session "alter v$node = $level" }
    }
    set end [expr {$start + ($settle + $count + 1) * $t_ref}]
    hp::spice::send session "delete all"
    hp::spice::send session "stop when time > [format %.6g $end]"
    hp::spice::run_to session resume $end
    list [expr {$start + $settle * $t_ref}] [expr {$start + ($settle + $count) * $t_ref}] $end
}

# Starts the free-running analog top (INJ_EN low) and runs it until the
# a0 - b0 rising crossing will meet an injection pulse centre within a
# tenth of a cycle, slipping the ring against the reference by FINE 32
# codes up or down (slip, Hz) as long as needed; then raises INJ_EN in the
# reference's low half before that pulse. SEG is high from the start, as
# the logic holds it for capture. Returns the time INJ_EN rose.
proc hp::null::Aim {sessionName rig file fine step horizon slip release} {
    upvar 1 $sessionName session
    variable pulse_delay
    set vdd   [dict get $rig vdd]
    set t_ref [expr {1.0 / $hp::loop::f_ref}]
    set now   [expr {$release + 30e-9}]
    set tran  "tran [format %.3g [expr {$step / 4}]] [format %.6g [expr {$now + $horizon}]] 0 [format %.3g $step]"
    hp::spice::send session "stop when time > [format %.6g $now]"
    hp::spice::run_to session $tran $now

    # A slow ring runs on until its last span holds eight cycles.
    set span 12e-9
    for {set extend 0} {$extend < 3} {incr extend} {
        hp::spice::send session "wrdata $file v(xana.a0) v(xana.b0)"
        set wave  [hp::wave::read $file]
        set diff  [hp::measure::difference [hp::wave::vector $wave v(xana.a0)] [hp::wave::vector $wave v(xana.b0)]]
        set count [llength [lmap t [hp::measure::crossings [hp::wave::vector $wave time] $diff 0 rise] {
            if {$t < $now - $span} continue; set t }]]
        if {$count >= 8} break
        set span [expr {$span + 24e-9}]
        set now  [expr {$now + 24e-9}]
        hp::spice::send session "delete all"
        hp::spice::send session "stop when time > [format %.6g $now]"
        hp::spice::run_to session resume $now
    }

    for {set round 0} {$round < 5} {incr round} {
        hp::spice::send session "wrdata $file v(xana.a0) v(xana.b0) v(ckr)"
        set wave  [hp::wave::read $file]
        set times [hp::wave::vector $wave time]
        set edges [lmap t [hp::measure::crossings $times [hp::measure::difference [hp::wave::vector $wave v(xana.a0)] \
                       [hp::wave::vector $wave v(xana.b0)]] 0 rise] { if {$t < $now - $span} continue; set t }]
        set clock [hp::measure::crossings $times [hp::wave::vector $wave v(ckr)] [expr {$vdd / 2.0}] rise]
        if {[llength $edges] < 8 || ![llength $clock]} { error "null run: the free-running ring or CKR has too few edges before the aimed capture ($file)" }
        set f [hp::measure::frequency $edges]

        # the first pulse whose reference low half is still ahead
        set centre [expr {[lindex $clock end] + $pulse_delay}]
        while {$centre - 0.45 * $t_ref < $now + 1e-9} { set centre [expr {$centre + $t_ref}] }
        set offset [expr {($centre - [lindex $edges end]) * $f}]
        set offset [expr {$offset - round($offset)}]
        if {abs($offset) <= 0.1} {
            set enable [expr {$centre - 0.45 * $t_ref}]
            hp::spice::send session "delete all"
            hp::spice::send session "stop when time > [format %.6g $enable]"
            hp::spice::run_to session resume $enable
            hp::spice::send session "alter vinjen = $vdd"
            return $enable
        }

        # A positive offset puts the pulse after the edge: slow the ring.
        set detuned [expr {$offset > 0 ? $fine - 32 : $fine + 32}]
        if {$detuned < 0 || $detuned > 511} { set detuned [expr {2 * $fine - $detuned}]; set offset [expr {$offset - 1.0 * ($offset > 0 ? 1 : -1)}] }
        set hold [expr {abs($offset) / abs($slip)}]
        foreach old [hp::ring::codes 0 $fine $vdd] new [hp::ring::codes 0 $detuned $vdd] {
            if {$old ne $new} { hp::spice::send session $new }
        }
        set now [expr {$now + $hold}]
        hp::spice::send session "delete all"
        hp::spice::send session "stop when time > [format %.6g $now]"
        hp::spice::run_to session resume $now
        foreach old [hp::ring::codes 0 $detuned $vdd] new [hp::ring::codes 0 $fine $vdd] {
            if {$old ne $new} { hp::spice::send session $new }
        }
        set now [expr {$now + $span + 3e-9}]
        hp::spice::send session "delete all"
        hp::spice::send session "stop when time > [format %.6g $now]"
        hp::spice::run_to session resume $now
    }
    error "null run: the ring could not be aimed at the injection in five rounds ($file)"
}

# The null runs and the held run as one transient on the analog top. The
# injected ring starts at the preset plus the first offset, and FINE then
# steps to each further offset; every window is measured over its count
# periods after its settle periods. When EARLY keeps one sign over them,
# the offsets widen on the side of the zero, at most twice. FINE then steps
# to the code of the detector zero, where the ring is held for the held
# run's figures, and the held window is one more point of the null line.
# The first injection is aimed at the wanted crossing (Aim). Setting steps
# sets the time steps a ring cycle (50), and setting held_count the held
# window's measured periods (8 unless set, never fewer), and setting step
# to 1 goes on to the reference step of hp::step::transistor. Returns
# null_ps, beta, zero_ps ("" when EARLY does not flip over the windows), the
# runs, the trimmed FINE code, held and step.
proc hp::null::stepped {rig preset offsets {settings {}}} {
    variable release
    variable capture
    variable window_settle
    variable window_count
    variable held_settle
    variable held_count
    set vdd   [dict get $rig vdd]
    set dir   [dict get $rig dir]
    set N     [ratio $preset]
    set t_ref [expr {1.0 / $hp::loop::f_ref}]
    set name  [Option $settings name null]
    set free  [Option $settings free {}]
    set held_periods [hp::measure::Integer hp::null::stepped held_count [Option $settings held_count $held_count] 8]
    if {[Option $settings trim 1]} {
        set trimmed [trim $rig $preset $settings]
        set free [dict get $trimmed free]
        dict set preset fine [dict get $trimmed fine]
    }
    set base  [dict get $preset fine]
    set step  [expr {1.0 / ([Steps $settings] * [dict get $preset frequency])}]
    set horizon [expr {(6 * ($window_settle + $window_count + 1) + $held_settle + $held_periods + 30) * $t_ref}]
    foreach offset $offsets {
        if {$base + $offset < 0 || $base + $offset > 511} { error "null run: FINE $base + $offset lies outside 0 to 511" }
    }

    # aimed capture, then the first window
    set file [file join $dir $name.dat]
    set fine [expr {$base + [lindex $offsets 0]}]
    set deck [deck $rig $preset $fine [dict merge $settings [dict create inj_en 0]] $name]
    set vectors [Vectors $settings]
    set session [hp::spice::session $deck]
    foreach command {"set num_threads=1" "set wr_singlescale" "set wr_vecnames"} {
        hp::spice::send session $command
    }
    set slip [expr {[llength $free] == 4 ? 32.0 * ([lindex $free 3] - [lindex $free 1]) / ([lindex $free 2] - [lindex $free 0])
                    : 0.0128 * [dict get $preset frequency]}]
    set enable [Aim session $rig $file $fine $step $horizon $slip [Option $settings release $release]]
    set attempt 0
    set seg_end [expr {$enable + $capture * $t_ref}]
    hp::spice::send session "delete all"
    hp::spice::send session "stop when time > [format %.6g $seg_end]"
    hp::spice::run_to session resume $seg_end
    if {![seg $preset $settings]} { hp::spice::send session "alter vseg = 0" }
    set from [expr {$seg_end + $window_settle * $t_ref}]
    set to   [expr {$from + $window_count * $t_ref}]
    set end  [expr {$to + $t_ref}]
    hp::spice::send session "delete all"
    hp::spice::send session "stop when time > [format %.6g $end]"
    hp::spice::run_to session resume $end
    hp::spice::send session "wrdata $file [join $vectors]"
    set found [analyse $file $vdd $N $from hold rise $to]
    if {[dict get $found pol] <= 0.5} {
        hp::spice::finish session
        error "null run: FINE $fine holds the unwanted crossing (POL share [dict get $found pol]) after the aimed capture ($file)"
    }
    set runs [list [dict replace $found fine $fine file $file attempt $attempt window [list $from $to]]]

    # further offsets, widened while the zero lies outside them
    set widened 0
    set queue [lrange $offsets 1 end]
    while {1} {
        foreach offset $queue {
            set next [expr {$base + $offset}]
            lassign [Step_to session $rig $fine $next $end $window_settle $window_count] from to end
            set fine $next
            hp::spice::send session "wrdata $file [join $vectors]"
            set found [analyse $file $vdd $N $from hold rise $to]
            if {[dict get $found pol] <= 0.5} {
                hp::spice::finish session
                error "null run: FINE $fine holds the unwanted crossing (POL share [dict get $found pol]) ($file)"
            }
            lappend runs [dict replace $found fine $fine file $file attempt $attempt window [list $from $to]]
        }
        set fitted [fit_runs $runs]
        if {[dict get $fitted zero] ne "" || $widened == 2} break
        set widest [Widen $runs]
        if {$widest < 0 || $widest > 511} break
        set queue [list [expr {$widest - $base}]]
        incr widened
    }
    set zero [dict get $fitted zero]
    set result [dict create null_ps [expr {[dict get $fitted null] * 1e12}] beta [dict get $fitted beta] \
        zero_ps [expr {$zero eq "" ? "" : $zero * 1e12}] ratio $N seg [seg $preset $settings] \
        runs $runs fine $base free $free]
    if {$zero eq ""} {
        hp::spice::finish session
        return $result
    }

    # held at the code of the detector zero, then the reference step when
    # setting step is 1
    set code [hp::held::code $result]
    lassign [Step_to session $rig $fine $code $end $held_settle $held_periods] from to end
    hp::spice::send session "wrdata $file [join $vectors]"
    set held [analyse $file $vdd $N $from hold rise $to]
    if {[dict get $held pol] <= 0.5} {
        hp::spice::finish session
        error "held run: FINE $code holds the unwanted crossing ($file)"
    }
    if {[Option $settings step 0]} {
        try {
            set stepped [hp::step::transistor session $rig $deck [file join $dir ${name}_step.dat] $vectors \
                $end [dict get $held correction] $N]
        } on error {message options} {
            catch {hp::spice::finish session}
            return -options $options $message
        }
        dict set result step $stepped
    }
    hp::spice::finish session
    set wave  [hp::wave::read $file]
    set times [hp::wave::vector $wave time]
    set cross [lmap t [hp::measure::debounce [hp::measure::crossings $times [hp::wave::vector $wave v(ph0)] \
                   [expr {$vdd / 2.0}] rise] [expr {0.5 * $t_ref / $N}]] {
        if {$t < $from || $t > $end} continue
        set t
    }]
    dict set held spur_dbc [dict get [hp::measure::spur $cross $N $held_periods] spur_dbc]
    dict set held fine $code
    dict set result held $held

    # The held window is one more point of the null line.
    lappend runs [dict replace $held file $file attempt $attempt window [list $from $to]]
    set fitted [fit_runs $runs]
    if {[dict get $fitted zero] ne ""} {
        dict set result zero_ps [expr {[dict get $fitted zero] * 1e12}]
    }
    dict set result null_ps [expr {[dict get $fitted null] * 1e12}]
    dict set result beta [dict get $fitted beta]
    dict set result runs $runs
    return $result
}

