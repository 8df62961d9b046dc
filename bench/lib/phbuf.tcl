# ---------------------------------------------------------------------------
# phbuf.tcl  phase buffer runs on the ring's own waveform
# ---------------------------------------------------------------------------

namespace eval hp::phbuf {
    # series resistance of the PWL source, near the ring's own drive
    variable drive    1e3
    variable samples  400
    variable folded   8
    variable measured 8

    # ideal feed and band of the ring-context check, as design review R29 ran it
    variable feed     1e-3
    variable band     2
}

# ---------------------------------------------------------------------------
# options
# ---------------------------------------------------------------------------

# --corner NAME --dir DIR --seeds N --spread 0|1 --cell FILE --codes {B800 F800 B400 F400}
proc hp::phbuf::options {argv root} {
    if {[llength $argv] % 2} { error "option '[lindex $argv end]' has no value" }
    set options [dict create corner tt dir "" seeds "" spread 0 cell [file join $root ip hp_phbuf.spice] codes ""]
    foreach {key value} $argv {
        switch -- $key {
            --corner { dict set options corner $value }
            --dir    { dict set options dir $value }
            --cell   { dict set options cell $value }
            --seeds  {
                if {![regexp {^[1-9][0-9]*$} $value] || $value > 100} {
                    error "option --seeds takes a whole number from 1 to 100, not '$value'"
                }
                dict set options seeds $value
            }
            --spread {
                if {$value ni {0 1}} { error "option --spread takes 0 or 1, not '$value'" }
                dict set options spread $value
            }
            --codes  {
                if {[llength $value] != 4 || ![string is list $value]
                        || [llength [lmap code $value { if {![regexp {^[0-9]+$} $code]} continue; set code }]] != 4} {
                    error "option --codes takes four whole numbers (band and FINE at 800 MHz, then at 400 MHz), not '$value'"
                }
                lassign $value band800 fine800 band400 fine400
                if {$band800 > 31 || $band400 > 31 || $fine800 > 511 || $fine400 > 511} {
                    error "option --codes: bands run 0 to 31 and FINE 0 to 511, not '$value'"
                }
                dict set options codes $value
            }
            default  { error "unknown option '$key' (known: --corner --dir --seeds --spread --cell --codes)" }
        }
    }
    hp::spice::corner [dict get $options corner]
    if {![file exists [dict get $options cell]]} { error "no cell file [dict get $options cell]" }
    if {[dict get $options seeds] eq ""} {
        dict set options seeds [expr {[dict get $options spread] ? 7 : 20}]
    }
    if {[dict get $options dir] eq ""} {
        dict set options dir [file join build phbuf [dict get $options corner]]
    }
    dict set options dir [file normalize [dict get $options dir]]
    dict set options cell [file normalize [dict get $options cell]]
    return $options
}

# Puts another hp_phbuf in a cell netlist written by hp::spice::setup.
proc hp::phbuf::swap_cell {cells cell} {
    set in [open $cells]
    set text [read $in]
    close $in
    if {![regexp -nocase -indices -line {^\s*\.subckt\s+hp_phbuf\s} $text start]} {
        error "$cells holds no hp_phbuf to replace"
    }
    set first [lindex $start 0]
    if {![regexp -nocase -indices -line -start $first {^\s*\.ends\y[^\n]*$} $text stop]} {
        error "$cells: hp_phbuf has no .ends"
    }
    set text [string replace $text $first [lindex $stop 1] ""]
    set in [open $cell]
    set own [read $in]
    close $in
    if {![regexp -nocase {\.subckt\s+hp_phbuf\s} $own]} { error "$cell defines no hp_phbuf" }
    hp::spice::write $cells "$text\n$own\n"
}

# A header and cell netlist in a folder of its own, with the cell swapped in.
proc hp::phbuf::setup {folder corner mismatch seed cell} {
    lassign [hp::spice::setup $folder $corner $mismatch $seed] header cells
    swap_cell $cells $cell
    list $header $cells
}

# ---------------------------------------------------------------------------
# measures
# ---------------------------------------------------------------------------

proc hp::phbuf::Check {where times values} {
    hp::measure::Numbers $where times $times 2
    hp::measure::Numbers $where values $values 2
    if {[llength $times] != [llength $values]} {
        error "$where: [llength $times] times but [llength $values] values"
    }
    hp::measure::Increasing $where times $times
}

# Linear interpolation of values at time t, within the sampled span.
proc hp::phbuf::At {times values t} {
    set below [lsearch -sorted -real -bisect $times $t]
    if {$below < 0 || $below >= [llength $times] - 1} {
        if {$below == [llength $times] - 1 && $t == [lindex $times end]} { return [lindex $values end] }
        error "hp::phbuf::At: time $t is outside the waveform"
    }
    set t0 [lindex $times $below]
    set t1 [lindex $times $below+1]
    set v0 [lindex $values $below]
    set v1 [lindex $values $below+1]
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# One period of a repeating waveform, averaged over its last `count` whole
# periods between rising crossings of the middle of its swing. Returns the
# period, that level, the swing ends and `samples` points {time value} from
# 0 to the period, starting and ending at the level.
proc hp::phbuf::period {times values {count 8} {samples 400}} {
    set where hp::phbuf::period
    Check $where $times $values
    hp::measure::Integer $where count $count 1
    hp::measure::Integer $where samples $samples 8
    set low  [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high - $low <= 0} { error "$where: the waveform is flat" }
    set level [expr {($low + $high) / 2.0}]
    set edges [hp::measure::crossings $times $values $level rise]
    if {[llength $edges] < $count + 1} {
        error "$where: [llength $edges] rising crossing(s) of $level, $count whole periods need [expr {$count + 1}]"
    }
    set edges [lrange $edges end-$count end]
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / double($count)}]
    set sums [lrepeat $samples 0.0]
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        for {set k 0} {$k < $samples} {incr k} {
            lset sums $k [expr {[lindex $sums $k] + [At $times $values [expr {$start + $k * ($stop - $start) / double($samples)}]]}]
        }
    }
    set points {}
    for {set k 0} {$k < $samples} {incr k} {
        lappend points [expr {$k * $period / $samples}] [expr {$k ? [lindex $sums $k] / $count : $level}]
    }
    lappend points $period $level
    dict create period $period level $level low $low high $high points $points
}

# Mean delay from each input crossing of in_level to the output crossing
# of out_level in the same direction that lies within half a period of it,
# rising and falling, over the input crossings after `from`. The delay can
# be negative, since the buffer decides at its node's mean, below the
# middle of the swing. No output crossing within half a period fails.
proc hp::phbuf::delays {times input output in_level out_level period {from ""}} {
    set where hp::phbuf::delays
    Check $where $times $input
    Check $where $times $output
    hp::measure::Positive $where period $period
    if {$from eq ""} { set from [lindex $times 0] }
    set found [dict create]
    foreach edge {rise fall} {
        set ins [lmap t [hp::measure::crossings $times $input $in_level $edge] { if {$t < $from} continue; set t }]
        set outs [hp::measure::crossings $times $output $out_level $edge]
        set sum 0.0
        set count 0
        foreach t $ins {
            set next [expr {[lsearch -sorted -real -bisect $outs [expr {$t - $period / 2.0}]] + 1}]
            if {$next >= [llength $outs]} break
            set delay [expr {[lindex $outs $next] - $t}]
            if {$delay >= $period / 2.0} {
                error "$where: no output $edge within half a period of the input $edge at $t s (output stuck?)"
            }
            set sum [expr {$sum + $delay}]
            incr count
        }
        if {$count == 0} { error "$where: no output $edge follows an input $edge after $from s" }
        dict set found $edge [expr {$sum / $count}]
    }
    return $found
}

# Mean rise and fall times between low and high (20 and 80 % of the swing
# in the benches), each rise from a low crossing to the next high crossing.
proc hp::phbuf::transitions {times values low high} {
    set where hp::phbuf::transitions
    Check $where $times $values
    if {$low >= $high} { error "$where: low $low is not below high $high" }
    set found [dict create]
    foreach {edge first second} [list rise $low $high fall $high $low] {
        set starts [hp::measure::crossings $times $values $first $edge]
        set ends   [hp::measure::crossings $times $values $second $edge]
        set sum 0.0
        set count 0
        foreach t $starts {
            set next [expr {[lsearch -sorted -real -bisect $ends $t] + 1}]
            if {$next >= [llength $ends]} break
            set sum [expr {$sum + [lindex $ends $next] - $t}]
            incr count
        }
        if {$count == 0} { error "$where: no whole $edge between $low and $high" }
        dict set found $edge [expr {$sum / $count}]
    }
    return $found
}

# High share of each whole period between rising crossings of level, averaged.
proc hp::phbuf::duty {times values level} {
    set where hp::phbuf::duty
    Check $where $times $values
    set rises [hp::measure::crossings $times $values $level rise]
    set falls [hp::measure::crossings $times $values $level fall]
    set sum 0.0
    set count 0
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        set next [expr {[lsearch -sorted -real -bisect $falls $start] + 1}]
        if {$next >= [llength $falls] || [lindex $falls $next] >= $stop} {
            error "$where: no fall of $level between the rises at $start and $stop s"
        }
        set sum [expr {$sum + ([lindex $falls $next] - $start) / ($stop - $start)}]
        incr count
    }
    if {$count == 0} { error "$where: fewer than two rising crossings of $level" }
    expr {$sum / $count}
}

# Charge a source delivers on the rising parts of its voltage over the rise
# itself, the load's effective capacitance. current is the source's branch
# current as ngspice gives it, negative while the source delivers.
proc hp::phbuf::capacitance {times voltage current} {
    set where hp::phbuf::capacitance
    Check $where $times $voltage
    Check $where $times $current
    set charge 0.0
    set rise 0.0
    for {set k 1} {$k < [llength $times]} {incr k} {
        set step [expr {[lindex $voltage $k] - [lindex $voltage $k-1]}]
        if {$step <= 0} continue
        set dt [expr {[lindex $times $k] - [lindex $times $k-1]}]
        set charge [expr {$charge - 0.5 * ([lindex $current $k] + [lindex $current $k-1]) * $dt}]
        set rise [expr {$rise + $step}]
    }
    if {$rise <= 0} { error "$where: the voltage never rises" }
    expr {$charge / $rise}
}

# Sample standard deviation.
proc hp::phbuf::sigma {values} {
    set where hp::phbuf::sigma
    hp::measure::Numbers $where values $values 2
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# Time of the first output edge after which every delay to it from the
# input edge before it stays within tolerance of the last such delay.
proc hp::phbuf::settled {inputs outputs tolerance} {
    set where hp::phbuf::settled
    hp::measure::Numbers $where inputs $inputs 2
    hp::measure::Numbers $where outputs $outputs 2
    hp::measure::Increasing $where inputs $inputs
    hp::measure::Increasing $where outputs $outputs
    hp::measure::Positive $where tolerance $tolerance
    set pairs {}
    foreach t $outputs {
        set before [lsearch -sorted -real -bisect $inputs $t]
        if {$before < 0} continue
        lappend pairs $t [expr {$t - [lindex $inputs $before]}]
    }
    if {[llength $pairs] < 4} { error "$where: fewer than two output edges follow an input edge" }
    set final [lindex $pairs end]
    set time [lindex $pairs end-1]
    for {set k [expr {[llength $pairs] - 2}]} {$k >= 0} {incr k -2} {
        if {abs([lindex $pairs $k+1] - $final) > $tolerance} break
        set time [lindex $pairs $k]
    }
    return $time
}

# Spacing of eight phases as hp::measure::spacing gives it, with the sigma
# of the eight errors; times in seconds, errors in ps.
proc hp::phbuf::spacing {phases T} {
    set found [hp::measure::spacing $phases $T]
    dict set found sigma_ps [sigma [dict get $found errors_ps]]
    return $found
}

# ---------------------------------------------------------------------------
# cell decks
# ---------------------------------------------------------------------------

# The buffer with its lane and aux loads driven by one period of the ring
# node, repeated, through the drive resistance. The loads have a supply of
# their own, so the buffer's power includes charging their gates and
# nothing else. Data are kept from settle on.
proc hp::phbuf::cell_deck {header cells shape vdd settle stop file} {
    variable drive
    set period [dict get $shape period]
    set step   [expr {min(1e-12, $period / 1000)}]
    set points [join [lmap {t v} [dict get $shape points] { format "%.6g %.6g" $t $v }]]
    set lines [list "holdphase phase buffer on the ring waveform" \
        ".include $header" ".include $cells" \
        ".include $hp::spice::root/bench/lane_load.spice" ".include $hp::spice::root/bench/loads.spice" \
        ".options method=trap" "" \
        "Vbuf   vbuf  0     $vdd" \
        "Vload  vload 0     $vdd" \
        "Vsrc   src   0     pwl($points) r=0" \
        "Rsrc   src   in    $drive" \
        "Xbuf   vbuf  0     in  out aux hp_phbuf" \
        "Xlane  vload 0     out hp_laneload" \
        "Xaux   vload 0     aux hp_auxload" "" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran [format %.3g $step] [format %.6g $stop] [format %.6g $settle] [format %.3g $step]" \
        "wrdata $file v(src) v(out) v(aux) i(vbuf) i(vsrc)" \
        "quit" ".endc" ".end"]
    join $lines \n
}

# Figures of one buffer run, from its waveform file.
proc hp::phbuf::cell_figures {file shape vdd} {
    variable measured
    set wave  [hp::wave::read $file]
    set times [hp::wave::vector $wave time]
    set out   [hp::wave::vector $wave v(out)]
    set aux   [hp::wave::vector $wave v(aux)]
    set period [dict get $shape period]
    set from [expr {[lindex $times end] - $measured * $period}]
    if {$from <= [lindex $times 0]} { error "$file: shorter than $measured periods" }

    # the last whole periods only
    set first [lsearch -sorted -real -bisect $times $from]
    set kept [lrange $times $first end]
    set window {{values} { upvar 1 first first; lrange $values $first end }}
    set out_kept [apply $window $out]

    set found [delays $times [hp::wave::vector $wave v(src)] $out [dict get $shape level] [expr {$vdd / 2.0}] $period $from]
    set edges [transitions $kept $out_kept [expr {0.2 * $vdd}] [expr {0.8 * $vdd}]]
    set span  [expr {[lindex $kept end] - [lindex $kept 0]}]
    dict create \
        rise_ps      [expr {[dict get $found rise] * 1e12}] \
        fall_ps      [expr {[dict get $found fall] * 1e12}] \
        lane_rise_ps [expr {[dict get $edges rise] * 1e12}] \
        lane_fall_ps [expr {[dict get $edges fall] * 1e12}] \
        duty         [duty $kept $out_kept [expr {$vdd / 2.0}]] \
        power_mw     [expr {-[Integral $kept [apply $window [hp::wave::vector $wave i(vbuf)]]] / $span * $vdd * 1e3}] \
        cin_ff       [expr {[capacitance $kept [apply $window [hp::wave::vector $wave v(src)]] [apply $window [hp::wave::vector $wave i(vsrc)]]] * 1e15}] \
        out_low      [expr {[tcl::mathfunc::min {*}$out_kept] / $vdd}] \
        out_high     [expr {[tcl::mathfunc::max {*}$out_kept] / $vdd}] \
        aux_low      [expr {[tcl::mathfunc::min {*}[apply $window $aux]] / $vdd}] \
        aux_high     [expr {[tcl::mathfunc::max {*}[apply $window $aux]] / $vdd}]
}

proc hp::phbuf::Integral {times values} {
    set sum 0.0
    for {set k 1} {$k < [llength $times]} {incr k} {
        set sum [expr {$sum + 0.5 * ([lindex $values $k] + [lindex $values $k-1]) * ([lindex $times $k] - [lindex $times $k-1])}]
    }
    return $sum
}

# ---------------------------------------------------------------------------
# ring-context decks
# ---------------------------------------------------------------------------

# The drawn core run free from an ideal feed into VR at one band, injection
# off, with the eight buffers, lane and aux loads, started by START at 1 ns.
proc hp::phbuf::ring_deck {header cells vdd stop step file} {
    variable feed
    variable band
    set root $hp::spice::root
    set lines [list "holdphase phase buffers on the free-running core" \
        ".include $header" ".include $cells" [hp::spice::osc_include $cells $root] \
        ".include $root/bench/lane_load.spice" ".include $root/bench/loads.spice" \
        ".options method=trap" "" \
        "Vdd    vdd    0  $vdd" \
        "Ivr    0      vr [format %.4g $feed]" \
        "Vstart start  0  pwl(0 $vdd 0.95n $vdd 1n 0)"]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "Vbd$bit bd$bit 0 [expr {(($band >> $bit) & 1) ? $vdd : 0}]"
    }
    lappend lines "Xosc   vr 0 start 0 bd4 bd0 bd1 bd2 bd3 bd4 a0 a1 a2 a3 b0 b1 b2 b3 hp_osc" ""
    set nodes {}
    for {set k 0} {$k < 8} {incr k} {
        set node [lindex $hp::ring::phases $k]
        lappend nodes $node
        lappend lines "Xbuf$k  vdd 0 $node ph$k aux$k hp_phbuf" "Xlane$k vdd 0 ph$k hp_laneload" "Xaux$k  vdd 0 aux$k hp_auxload"
    }
    set vectors [concat [lmap node {a0 a1 a2 a3 b0 b1 b2 b3} { format v(%s) $node }] \
                        [lmap k {0 1 2 3 4 5 6 7} { format v(ph%d) $k }]]
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran [format %.3g [expr {$step / 4}]] [format %.6g $stop] 0 [format %.3g $step]" \
        "wrdata $file [join $vectors]" "quit" ".endc" ".end"
    join $lines \n
}

# The complement of a ring node, whose pair gives its differential crossing.
proc hp::phbuf::Complement {node} {
    string map {a b b a} $node
}

# Edges of every phase at the differential crossings and at the lane-load
# inputs, from `from` on, with the period and each buffer's mean delay to
# its lane edge from its own differential crossing (delays) and from the
# middle of its input's swing (middle_delays). Returns a dict.
proc hp::phbuf::ring_edges {file vdd from} {
    set wave  [hp::wave::read $file]
    set times [hp::wave::vector $wave time]
    set first [lsearch -sorted -real -bisect $times $from]
    set later {{edges from} { lmap t $edges { if {$t < $from} continue; set t } }}
    set crossings {}
    set lanes {}
    set delays {}
    set middle_delays {}
    set inputs {}
    set outputs {}
    for {set k 0} {$k < 8} {incr k} {
        set node [lindex $hp::ring::phases $k]
        set values [hp::wave::vector $wave v($node)]
        set diff [hp::measure::difference $values [hp::wave::vector $wave v([Complement $node])]]
        set lane [hp::measure::crossings $times [hp::wave::vector $wave v(ph$k)] [expr {$vdd / 2.0}] rise]
        set cross [hp::measure::crossings $times $diff 0 rise]
        set tail [lrange $values $first end]
        set level [expr {([tcl::mathfunc::max {*}$tail] + [tcl::mathfunc::min {*}$tail]) / 2.0}]
        set input [hp::measure::crossings $times $values $level rise]
        lappend crossings [apply $later $cross $from]
        lappend lanes [apply $later $lane $from]
        lappend inputs $input
        lappend outputs $lane
        lappend delays [Lag [apply $later $cross $from] $lane "$file: PH$k"]
        lappend middle_delays [Lag [apply $later $input $from] $lane "$file: PH$k"]
    }
    set period [expr {1.0 / [hp::measure::frequency [lindex $crossings 0]]}]
    dict create period $period crossings $crossings lanes $lanes delays $delays middle_delays $middle_delays \
        inputs $inputs outputs $outputs
}

# Mean time from each edge of starts to the next edge of ends.
proc hp::phbuf::Lag {starts ends where} {
    set count 0
    set sum 0.0
    foreach t $starts {
        set next [expr {[lsearch -sorted -real -bisect $ends $t] + 1}]
        if {$next >= [llength $ends]} break
        set sum [expr {$sum + [lindex $ends $next] - $t}]
        incr count
    }
    if {$count == 0} { error "$where: no lane edge follows an input edge" }
    expr {$sum / $count}
}
