# ---------------------------------------------------------------------------
# ring.tcl  free-running ring rig shared by the benches
# ---------------------------------------------------------------------------

namespace eval hp::ring {
    # ring nodes in phase order PH0..PH7
    variable phases {a0 b1 a2 b3 b0 a1 b2 a3}
    variable release 1e-9

    # The drawn core on the ring rig at tt: band 0 at full FINE and band 31
    # at zero FINE, with each process's share of both (ring bench, CI run
    # on a2ab594, extracted). FINE 511 runs about a quarter faster than
    # FINE 0 in every band.
    variable f_top      1.01e9
    variable f_bottom   198e6
    variable fine_ratio 1.24
    variable speeds {tt {1.0 1.0} ss {0.8 0.68} ff {1.23 1.39}}
}

# Expected ring rig frequency at a code, for run lengths and step bounds:
# 1/f linear in the band code between the two ends, scaled by FINE.
proc hp::ring::expected {process band fine} {
    variable f_top
    variable f_bottom
    variable fine_ratio
    variable speeds
    if {![dict exists $speeds $process]} {
        error "no expected ring speed for process '$process' (known: [join [dict keys $speeds] {, }])"
    }
    lassign [dict get $speeds $process] top bottom
    set f0  [expr {$f_top * $top / $fine_ratio}]
    set f31 [expr {$f_bottom * $bottom}]
    expr {$fine_ratio ** ($fine / 511.0) / (1.0 / $f0 + $band / 31.0 * (1.0 / $f31 - 1.0 / $f0))}
}

proc hp::ring::rig {header cells dir vdd} {
    dict create header $header cells $cells dir $dir root $hp::spice::root vdd $vdd
}

# A bench's options, corner, run folder and rig, from its command line
proc hp::ring::bench {argv} {
    set options [hp::spice::options $argv]
    set corner  [hp::spice::current [dict get $options corner]]
    set dir     [dict get $options dir]
    lassign [hp::spice::setup $dir [dict get $corner name]] header cells
    list $options $corner $dir [rig $header $cells $dir [dict get $corner vdd]]
}

# ---------------------------------------------------------------------------
# netlist
# ---------------------------------------------------------------------------

# Settings: extra_cap (F on every ring node), start (ngspice source value),
# pd (source value), ic (list of node value pairs), codes ({band fine} at
# the start), steps (a band staircase, see Steps).
proc hp::ring::circuit {rig settings} {
    variable phases
    variable release
    set root [dict get $rig root]
    set start [expr {[dict exists $settings start] ? [dict get $settings start]
        : "pwl(0 {vdd} [expr {$release - 50e-12}] {vdd} $release 0)"}]
    set pd [expr {[dict exists $settings pd] ? [dict get $settings pd] : "dc 0"}]
    set lines [list \
        ".include [dict get $rig header]" \
        ".include [dict get $rig cells]" \
        [hp::spice::osc_include [dict get $rig cells] $root] \
        ".include $root/bench/lane_load.spice" \
        ".include $root/bench/loads.spice" \
        ".options method=trap" \
        "" \
        "* supply, bias, tuning" \
        "Vdd    vdd    0  {vdd}" \
        "Vpd    pd_in  0  $pd" \
        "Rpd    pd_in  pd 1k" \
        "Vstart st_in  0  $start" \
        "Rstart st_in  start 1k" \
        "Vinj   inj_in 0  0" \
        "Rinj   inj_in inj 1k" \
        "Xbias  vdd 0 pd iref hp_bias" \
        {*}[Instance Xdac "vdd 0 iref" [fine_nodes] "vr hp_fdac"] \
        "Xosc   vr 0 start inj bd4 bd0 bd1 bd2 bd3 bd4 a0 a1 a2 a3 b0 b1 b2 b3 hp_osc"]
    lassign [expr {[dict exists $settings codes] ? [dict get $settings codes] : {0 0}}] band fine
    set vdd [dict get $rig vdd]
    for {set bit 0} {$bit < 5} {incr bit} {
        set source [expr {[dict exists $settings steps] ? [Steps [dict get $settings steps] $bit $vdd]
                          : "dc [expr {(($band >> $bit) & 1) ? $vdd : 0}]"}]
        lappend lines "Vbd$bit bd${bit}_in 0 $source" "Rbd$bit bd${bit}_in bd$bit 1k"
    }
    foreach {node level} [fine_levels $fine $vdd] {
        lappend lines "V$node ${node}_in 0 dc $level" "R$node ${node}_in $node 1k"
    }
    lappend lines "" "* phase buffers and their loads"
    for {set k 0} {$k < 8} {incr k} {
        set node [lindex $phases $k]
        lappend lines "Xbuf$k vdd 0 $node ph$k aux$k hp_phbuf" \
                      "Xlane$k vdd 0 ph$k hp_laneload" \
                      "Xaux$k vdd 0 aux$k hp_auxload"
    }
    if {[dict exists $settings extra_cap]} {
        lappend lines "" "* added node capacitance"
        foreach node {a0 a1 a2 a3 b0 b1 b2 b3} {
            lappend lines "Cx_$node $node 0 [dict get $settings extra_cap]"
        }
    }
    if {[dict exists $settings ic]} {
        set ic {}
        foreach {node value} [dict get $settings ic] { lappend ic "v($node)=$value" }
        lappend lines ".ic [join $ic]"
    }
    return [join $lines \n]
}

# Band bit source of a staircase: steps holds {time band} pairs in order,
# the first at time 0, each edge 50 ps long.
proc hp::ring::Steps {steps bit vdd} {
    set level {{band} { upvar 1 bit bit vdd vdd; expr {(($band >> $bit) & 1) ? $vdd : 0} }}
    lassign [lrange $steps 0 1] - band
    set points [list 0 [apply $level $band]]
    foreach {time next} [lrange $steps 2 end] {
        lappend points [format %.6g [expr {$time - 50e-12}]] [apply $level $band] [format %.6g $time] [apply $level $next]
        set band $next
    }
    return "pwl($points)"
}

# ngspice lines that set BAND and FINE, the five band lines first
proc hp::ring::codes {band fine vdd} {
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "alter vbd$bit = [expr {(($band >> $bit) & 1) ? $vdd : 0}]"
    }
    foreach {node level} [fine_levels $fine $vdd] {
        lappend lines "alter v$node = $level"
    }
    return $lines
}

# ---------------------------------------------------------------------------
# FINE decode
# ---------------------------------------------------------------------------

# hp_fdac's steering nodes in its port order: units on, units off, low bits
# on, low bits off.
proc hp::ring::fine_nodes {} {
    set nodes {}
    foreach prefix {fu fub} {
        for {set k 0} {$k < 31} {incr k} { lappend nodes $prefix$k }
    }
    foreach prefix {fl flb} {
        for {set k 0} {$k < 4} {incr k} { lappend nodes $prefix$k }
    }
    return $nodes
}

# Node and level pairs for a FINE code, decoded as rtl/hp_fdec.sv does:
# unit k on while FINE[8:4] > k, the low bits FINE[3:0], and every off
# node the complement of its on node.
proc hp::ring::fine_levels {fine vdd} {
    if {![regexp {^(0|[1-9][0-9]{0,2})$} $fine] || $fine > 511} {
        error "FINE code must be a whole number from 0 to 511, not '$fine'"
    }
    if {![string is double -strict $vdd] || !($vdd > 0)} {
        error "FINE levels need a positive supply, not '$vdd'"
    }
    set upper [expr {$fine >> 4}]
    set on {}
    for {set k 0} {$k < 31} {incr k} { lappend on [expr {$upper > $k}] }
    for {set bit 0} {$bit < 4} {incr bit} { lappend on [expr {($fine >> $bit) & 1}] }
    set bits [concat [lrange $on 0 30] [lmap b [lrange $on 0 30] {expr {!$b}}] \
                     [lrange $on 31 34] [lmap b [lrange $on 31 34] {expr {!$b}}]]
    set levels {}
    foreach node [fine_nodes] bit $bits {
        lappend levels $node [expr {$bit ? $vdd : 0}]
    }
    return $levels
}

# An instance line with its steering nodes on continuation lines, units on
# and units off on lines of their own, 16 to a line, the low bits together.
proc hp::ring::Instance {name head nodes tail} {
    set lines [list [format "%-6s %s" $name $head]]
    set group ""
    set line {}
    foreach node $nodes {
        set kind [expr {[string match fl* $node] ? "low" : [regsub {[0-9]+$} $node ""]}]
        if {[llength $line] && ($kind ne $group || [llength $line] == 16)} {
            lappend lines "+ [join $line]"
            set line {}
        }
        set group $kind
        lappend line $node
    }
    lappend lines "+ [join $line]" "+ $tail"
    return $lines
}

# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------

# One deck, one transient per code; returns the deck and its waveform files.
proc hp::ring::prepare {rig name runs settings vectors} {
    set dir [dict get $rig dir]
    set control [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]
    set files {}
    set index 0
    foreach run $runs {
        lassign $run band fine stop step
        set file [file join $dir $name.$index.dat]
        lappend control {*}[codes $band $fine [dict get $rig vdd]]
        lappend control "tran [format %.3g [expr {$step / 4}]] [format %.4g $stop] 0 [format %.3g $step]" \
                        "wrdata $file [join [lmap node $vectors {format v(%s) $node}]]" \
                        "destroy all"
        lappend files $file
        incr index
    }
    lappend control "quit" ".endc" ".end"
    set deck [file join $dir $name.sp]
    hp::spice::write $deck "holdphase ring rig $name\n[circuit $rig $settings]\n\n[join $control \n]\n"
    return [list $deck $files]
}

proc hp::ring::simulate {rig name runs settings vectors} {
    lassign [prepare $rig $name $runs $settings $vectors] deck files
    hp::spice::run $deck
    return $files
}

# Frequency of the differential a0 - b0 after settle cycles, over count
# cycles. The default settling is long because the bias, VR and the floating
# bank drains settle for tens of nanoseconds after START falls.
proc hp::ring::frequency {file {settle 20} {count 20}} {
    variable release
    set wave [hp::wave::read $file]
    set times [dict get $wave time]
    set diff [hp::measure::difference [dict get $wave v(a0)] [dict get $wave v(b0)]]
    set edges [lmap t [hp::measure::crossings $times $diff 0 rise] {
        if {$t <= $release} continue
        set t
    }]
    set needed [expr {$settle + $count + 1}]
    if {[llength $edges] < $needed} {
        error "$file: [llength $edges] rising crossings after release, $needed needed (ring dead or too slow)"
    }
    return [hp::measure::frequency [lrange $edges $settle [expr {$settle + $count}]]]
}

# Steps and length for a frequency between low and high: the step follows
# high (50 a cycle), the length follows low.
proc hp::ring::timing {high low {settle 20}} {
    variable release
    list [expr {$release + ($settle + 25.0) / $low}] [expr {1.0 / (50 * $high)}]
}

# Runs each {band fine} and returns its frequency.
proc hp::ring::sweep {rig name codes high {settings {}} {low ""} {settle 20}} {
    if {$low eq ""} { set low [expr {0.55 * $high}] }
    lassign [timing $high $low $settle] stop step
    set runs [lmap code $codes { list {*}$code $stop $step }]
    lmap file [simulate $rig $name $runs $settings {a0 b0}] { frequency $file $settle }
}

# A short run that only tells whether the ring is above or below a
# frequency, as a count over a window would: 2 settling cycles, then every
# whole cycle in 20 periods of the target. A ring too slow to give 5 cycles
# there is far below the target, and its count over the window is returned.
proc hp::ring::compare {rig name band fine target} {
    variable release
    set stop [expr {$release + 20.0 / $target}]
    set file [lindex [simulate $rig $name [list [list $band $fine $stop [expr {1.0 / (50 * 2.2 * $target)}]]] {} {a0 b0}] 0]
    set wave [hp::wave::read $file]
    set edges [lmap t [hp::measure::crossings [dict get $wave time] \
        [hp::measure::difference [dict get $wave v(a0)] [dict get $wave v(b0)]] 0 rise] {
        if {$t <= $release} continue
        set t
    }]
    if {[llength $edges] == 0} { error "$file: no rising crossing in 20 target periods (ring dead)" }
    if {[llength $edges] < 5} { return [expr {[llength $edges] / ($stop - $release)}] }
    return [hp::measure::frequency [lrange $edges 2 end]]
}

# Decks for jobs {name band fine high low ?settings?}, each deck named after
# its job with a suffix; returns the decks and a list of name and file.
proc hp::ring::job_decks {rig jobs {suffix ""}} {
    set decks {}
    set files {}
    foreach job $jobs {
        lassign $job name band fine high low settings
        lassign [timing $high $low] stop step
        lassign [prepare $rig $name$suffix [list [list $band $fine $stop $step]] $settings {a0 b0}] deck found
        lappend decks $deck
        lappend files $name [lindex $found 0]
    }
    list $decks $files
}

# Many codes side by side; returns a dict from job name to frequency. Other
# decks may run in the same batch.
proc hp::ring::sweep_all {rig jobs {decks {}}} {
    lassign [job_decks $rig $jobs] own files
    hp::spice::run_all [concat $decks $own]

    # A run too short for its 40 cycles is run again twice as long, once.
    set result [dict create]
    set again {}
    foreach {name file} $files {
        if {[catch {frequency $file} found]} {
            if {![string match "*rising crossings after release*" $found]} { error $found }
            lappend again $name
        } else {
            dict set result $name $found
        }
    }
    if {[llength $again]} {
        set retry [lmap job $jobs {
            lassign $job name band fine high low settings
            if {$name ni $again} continue
            list $name $band $fine $high [expr {$low / 2}] $settings
        }]
        lassign [job_decks $rig $retry _long] decks files
        hp::spice::run_all $decks
        foreach {name file} $files { dict set result $name [frequency $file] }
    }
    return $result
}

# ---------------------------------------------------------------------------
# band staircases
# ---------------------------------------------------------------------------

# A band switch settles within two cycles (bank switches on a running ring,
# bias and VR unchanged), so one run at one FINE code steps through its
# bands: 20 cycles of start-up, then for each band settle cycles and count
# measured ones. Measured at tt against one run a band: within 0.04 %, and
# 4 measured cycles against 8: within 0.02 % in every band.
namespace eval hp::ring {
    variable stair_first  20
    variable stair_settle 2
    variable stair_count  4
}

# One staircase: bands in order at one FINE code, each held long enough for
# its cycles at its guessed frequency (guess low), at 50 steps a cycle of
# bound (the fastest band's frequency or above). Returns the deck, its file
# and the windows {band start end settle}.
proc hp::ring::stair_deck {rig name fine bands guesses bound {settings {}}} {
    variable release
    variable stair_first
    variable stair_settle
    variable stair_count
    if {[llength $bands] != [llength $guesses] || ![llength $bands]} {
        error "stair $name: [llength $bands] band(s) but [llength $guesses] guess(es)"
    }
    set time $release
    set windows {}
    set steps {}
    set settle $stair_first
    foreach band $bands guess $guesses {
        set length [expr {($settle + $stair_count + 1.5) / $guess}]
        lappend windows [list $band $time [expr {$time + $length}] $settle]
        lappend steps [expr {$steps eq "" ? 0 : $time}] $band
        set time [expr {$time + $length}]
        set settle $stair_settle
    }
    set step [expr {1.0 / (50 * $bound)}]
    set settings [dict merge $settings [dict create steps $steps]]
    set dir [dict get $rig dir]
    set file [file join $dir $name.0.dat]
    set control [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]
    foreach line [lrange [codes 0 $fine [dict get $rig vdd]] 5 end] { lappend control $line }
    lappend control "tran [format %.3g [expr {$step / 4}]] [format %.6g $time] 0 [format %.3g $step]" \
                    "wrdata $file v(a0) v(b0)" "quit" ".endc" ".end"
    set deck [file join $dir $name.sp]
    hp::spice::write $deck "holdphase ring staircase $name\n[circuit $rig $settings]\n\n[join $control \n]\n"
    list $deck $file $windows
}

# Frequency of each window of a staircase run, from the count cycles after
# its settle cycles, as a list of {band frequency}.
proc hp::ring::stair_frequencies {file windows} {
    variable release
    variable stair_count
    set wave [hp::wave::read $file]
    set edges [hp::measure::crossings [dict get $wave time] \
        [hp::measure::difference [dict get $wave v(a0)] [dict get $wave v(b0)]] 0 rise]
    set found {}
    foreach window $windows {
        lassign $window band start end settle
        set inside [lmap t $edges { if {$t <= max($start, $release) || $t > $end} continue; set t }]
        set needed [expr {$settle + $stair_count + 1}]
        if {[llength $inside] < $needed} {
            error "$file: band $band has [llength $inside] rising crossings in its window, $needed needed (ring slower than guessed)"
        }
        lappend found [list $band [hp::measure::frequency [lrange $inside $settle [expr {$settle + $stair_count}]]]]
    }
    return $found
}

# Staircases side by side; jobs are {name fine bands guesses bound
# ?settings?}. Returns a dict from b<band>_<fine> (or the job's name when it
# has one band and settings) to frequency. A job whose ring ran slower than
# guessed or faster than its bound is run once more with wider guesses and
# bound. Other decks may run in the same batch.
proc hp::ring::stairs {rig jobs {decks {}}} {
    set result [dict create]
    for {set attempt 0} {$attempt < 2 && [llength $jobs]} {incr attempt} {
        set own {}
        set made {}
        foreach job $jobs {
            lassign $job name fine bands guesses bound settings
            lassign [stair_deck $rig $name[expr {$attempt ? "_again" : ""}] $fine $bands $guesses $bound $settings] deck file windows
            lappend own $deck
            lappend made $job $file $windows
        }
        hp::spice::run_all [concat [expr {$attempt ? {} : $decks}] $own]
        set again {}
        foreach {job file windows} $made {
            lassign $job name fine bands guesses bound settings
            if {[catch {stair_frequencies $file $windows} found]} {
                if {$attempt || ![string match "*slower than guessed*" $found]} { error $found }
                lappend again [list $name $fine $bands [lmap g $guesses {expr {0.5 * $g}}] $bound $settings]
                continue
            }
            set fastest [tcl::mathfunc::max {*}[lmap pair $found {lindex $pair 1}]]
            if {$fastest > 1.02 * $bound} {
                if {$attempt} { error "$file: $fastest Hz is over the step bound $bound Hz again" }
                lappend again [list $name $fine $bands $guesses [expr {1.2 * $fastest}] $settings]
                continue
            }
            foreach pair $found {
                lassign $pair band frequency
                set key [expr {[llength $bands] == 1 && [dict size $settings] ? $name : "b${band}_$fine"}]
                dict set result $key $frequency
            }
        }
        set jobs $again
    }
    return $result
}

# Staircase jobs for bands at one FINE code, in tiers whose estimated
# frequencies lie within 30 % of each other, so that no tier runs at far
# more than 50 steps a cycle. estimates holds one frequency a band, trusted
# to within margin (a share).
proc hp::ring::tiers {tag fine bands estimates {margin 0.12}} {
    set jobs {}
    set tier {}
    set first ""
    foreach band [concat $bands end] estimate [concat $estimates 0] {
        if {[llength $tier] && ($band eq "end" || $first > 1.3 * $estimate)} {
            lappend jobs [list ${tag}_${fine}_[lindex $tier 0] $fine $tier \
                [lmap e $guesses {expr {(1 - $margin) * $e}}] [expr {(1 + $margin) * $first}]]
            set tier {}
        }
        if {$band eq "end"} break
        if {![llength $tier]} {
            set first $estimate
            set guesses {}
        }
        lappend tier $band
        lappend guesses $estimate
    }
    return $jobs
}

# ---------------------------------------------------------------------------
# start modes
# ---------------------------------------------------------------------------

# Phase of every node against a0 over the last 20 cycles, and the frequency.
proc hp::ring::mode {file} {
    variable phases
    set wave [hp::wave::read $file]
    set times [dict get $wave time]
    set edges {}
    foreach node $phases {
        set values [dict get $wave v($node)]
        set tail [lrange $values [expr {[llength $values] / 2}] end]
        set level [expr {([tcl::mathfunc::max {*}$tail] + [tcl::mathfunc::min {*}$tail]) / 2.0}]
        dict set edges $node [hp::measure::crossings $times $values $level rise]
    }
    set reference [dict get $edges a0]
    if {[llength $reference] < 24} { error "$file: a0 has [llength $reference] rising edges, 24 needed" }
    set reference [lrange $reference end-20 end]
    set frequency [hp::measure::frequency $reference]
    set period [expr {1.0 / $frequency}]
    set found {}
    foreach node $phases {
        set sum 0.0
        set count 0
        foreach t [lrange $reference 0 end-1] {
            foreach edge [dict get $edges $node] {
                if {$edge >= $t} {
                    set sum [expr {$sum + ($edge - $t) / $period}]
                    incr count
                    break
                }
            }
        }
        if {$count == 0} { error "$file: node $node has no edge after a0" }
        lappend found [expr {$sum / $count}]
    }
    return [dict create frequency $frequency phases $found]
}

# Start cases at band 0 and mid FINE: kicked by START, from the dead latch
# pattern, from a_k = b_k, from rest as the bias starts, and after a power-down.
# Every case is measured over its last 20 cycles after at least 60 ns of
# running. The bias and the DAC's reference gate (about 1500 um2 of it)
# take some 0.35 us to settle from power-down, so the case that runs from
# rest is judged against a kicked run with the same bias start (START held
# until 900 ns, as the sequencer holds it), both to 1 us, and the case after
# a power-down runs to 1 us as well.
# names picks cases, always in the order below.
proc hp::ring::start_decks {rig f_high {names {kicked latch equal ramp_kick ramp cycle}}} {
    set vdd [dict get $rig vdd]
    set step [expr {1.0 / (50 * $f_high)}]
    set cases [list \
        kicked     [dict create stop 75e-9] \
        latch      [dict create stop 75e-9 start "dc 0" \
                        ic {a0 1.4 a2 1.4 b0 1.4 b2 1.4 a1 0 a3 0 b1 0 b3 0}] \
        equal      [dict create stop 75e-9 start "dc 0" \
                        ic {a0 0.7 b0 0.7 a1 0.2 b1 0.2 a2 1.1 b2 1.1 a3 0.5 b3 0.5}] \
        ramp_kick  [dict create stop 1000e-9 start "pwl(0 $vdd 899.95n $vdd 900n 0)" \
                        pd "pwl(0 $vdd 1n $vdd 1.05n 0)"] \
        ramp       [dict create stop 1000e-9 start "dc 0" pd "pwl(0 $vdd 1n $vdd 1.05n 0)"] \
        cycle      [dict create stop 1000e-9 pd "pwl(0 0 20n 0 20.05n $vdd 40n $vdd 40.05n 0)"]]
    foreach name $names {
        if {![dict exists $cases $name]} { error "unknown start case '$name' (known: [dict keys $cases])" }
    }
    set decks {}
    foreach {name settings} $cases {
        if {$name ni $names} continue
        set runs [list [list 0 256 [dict get $settings stop] $step]]
        lassign [prepare $rig start_$name $runs $settings {a0 a1 a2 a3 b0 b1 b2 b3}] deck files
        lappend decks $name $deck [lindex $files 0]
    }
    return $decks
}

# Every case must end in the wanted mode: the phase map in order, 45 degrees
# apart, and within 1 % of the frequency of its kicked reference, which is
# ramp_kick for the ramp and kicked for the others. A reference is judged by
# its phase map alone. Writes start.txt and returns wanted (0 or 1) and
# frequency (a dict from case to Hz).
proc hp::ring::start_verdict {decks dir} {
    set report [open [file join $dir start.txt] w]
    set wanted 1
    set reference [dict create]
    set frequencies [dict create]
    foreach {name deck file} $decks {
        if {[catch {mode $file} found]} {
            close $report
            error "start case $name: $found"
        }
        set frequency [dict get $found frequency]
        dict set frequencies $name $frequency
        if {$name in {kicked ramp_kick}} { dict set reference $name $frequency }
        set against [expr {$name eq "ramp" ? "ramp_kick" : $name eq "ramp_kick" ? "ramp_kick" : "kicked"}]
        if {![dict exists $reference $against]} {
            close $report
            error "start case $name comes before its reference $against"
        }
        set ok [expr {abs($frequency / [dict get $reference $against] - 1) < 0.01}]
        set index 0
        foreach phase [dict get $found phases] {
            if {abs($phase - $index / 8.0) > 1.0 / 32} { set ok 0 }
            incr index
        }
        puts $report [format "%-10s f = %8.2f MHz  phases %s  %s" $name [expr {$frequency / 1e6}] \
            [join [lmap phase [dict get $found phases] {format %.3f $phase}]] [expr {$ok ? "wanted" : "NOT WANTED"}]]
        set wanted [expr {$wanted && $ok}]
    }
    close $report
    dict create wanted $wanted frequency $frequencies
}
