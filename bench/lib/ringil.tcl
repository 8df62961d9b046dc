# ---------------------------------------------------------------------------
# ringil.tcl  injection-locked ring under mismatch, searched and tracked
# ---------------------------------------------------------------------------

namespace eval hp::ringil {
    variable f_ref 50e6

    # START falls at release; hp_ctrl leaves reset at logic and holds the
    # preset registers from the third reference edge on
    variable release 1e-9
    variable logic   5e-9

    # The searches count each window over a shortened stretch: the codes
    # change margin after the last window's end, the window opens on the
    # first reference edge at least window_settle periods minus that margin
    # later and runs window_periods periods, and its frequency gives the
    # count the product's 16- or 64-period window would read. hp_count lets
    # a 128-code FINE step settle to 0.03 % in 17 ns at tt, and 16 ns is
    # left here.
    variable window_settle  1
    variable window_periods 1
    variable margin         4e-9

    # The sequencer's search constants (rtl/hp_seq.sv)
    variable band_start 16
    variable fine_mid   256
    variable fine_step  128
    variable short      16
    variable long       64

    # Aim: the first pulse meets the rising a0 - b0 crossing within
    # aim_window of a cycle, else FINE slides by slide codes to close the
    # gap, at most aim_rounds times. VR lags a FINE step by about dac_tau.
    variable aim_window 0.2
    variable slide      64
    variable aim_rounds 3
    variable dac_tau    3.5e-9

    # The bench pulses the first edge alone with SEG high and holds INJ_EN
    # and SEG over the edge at which hp_ctrl takes over, because the logic's
    # own outputs arrive after that edge's pulse. The logic then blanks for
    # 16 periods and must leave its acquisition gear within acquire_limit
    # periods of the first pulse. The tracked window is
    # settled by hp::track::window over its last two windows of measured
    # periods once tracked_least periods have passed, and goes on by extend
    # periods up to tracked_most.
    variable acquire_limit 48
    variable tracked_least 32
    variable tracked_most  96
    variable extend        8
    variable measured      16

    # Own null run: the injected ring with the logic out, FINE at these
    # offsets from the tracked code, settle and count periods each
    variable null_offsets {-4 0 4}
    variable null_settle  4
    variable null_count   4

    # The nominal part's injection strength at tt, band 1, SEG low, from its
    # own null run (tclsh bench/ringil.tcl --nominal 1, extracted core).
    # Samples run with --null 0 read spe through it, and every sample
    # prints spe through it beside its own.
    variable beta 0.765

    # calibration deck time step (s), and the periods CAL stays high with
    # one vote a bit (three reads for each of six bits)
    variable cal_step     500e-12
    variable cal_periods  18

    # transient length, far past the longest sample
    variable horizon 8e-6
}

# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

# Bench sources for a bus through 1 kohm, as the logic-like drivers elsewhere
proc hp::ringil::Bus {prefix nodes value vdd} {
    set lines {}
    set bit 0
    foreach node $nodes {
        set level [expr {(($value >> $bit) & 1) ? $vdd : 0}]
        lappend lines [format "V%-8s %-8s 0 dc %s" $prefix$bit ${node}_in $level] \
                      [format "R%-8s %-8s %s 1k" $prefix$bit ${node}_in $node]
        incr bit
    }
    return $lines
}

proc hp::ringil::Names {prefix count} {
    set names {}
    for {set k 0} {$k < $count} {incr k} { lappend names $prefix$k }
    return $names
}

# The kit's poly resistors are behavioural sources whose resistance falls
# at tens of volts, and seed 11's operating point put a detector's trim well
# at 29 V, where the ladder holds itself up and the detector never decides.
# The wells are therefore set near their working level for the operating
# point, by a nodeset or, where seed 7 still found the false solution from
# the band search's first codes, by an .ic, and Wells checks them.
proc hp::ringil::Nodesets {{kind nodeset}} {
    if {$kind ni {nodeset ic}} { error "ringil: the wells are set by .nodeset or .ic, not '$kind'" }
    set nodes {}
    foreach detector {xearly xpol} {
        foreach well {wn wp} { lappend nodes "v(xana.$detector.$well)=1.7" }
    }
    list ".$kind [join $nodes]"
}

# Control lines that print both detectors' wells at the operating point,
# and the check of what a log printed
proc hp::ringil::Well_prints {} {
    set lines {}
    foreach detector {xearly xpol} {
        foreach well {wn wp} {
            lappend lines "let well_${detector}_$well = v(xana.$detector.$well)\[0\]" \
                          "echo \"well_${detector}_$well = \$&well_${detector}_$well\""
        }
    }
    join $lines \n
}

proc hp::ringil::check_wells {text vdd} {
    set values [hp::spice::values $text]
    foreach detector {xearly xpol} {
        foreach well {wn wp} {
            set key well_${detector}_$well
            if {![dict exists $values $key]} { error "ringil: the calibration printed no $key" }
            set value [dict get $values $key]
            if {$value < 0 || $value > $vdd + 0.05} {
                error "ringil: the calibration's $detector $well well sits at [format %.3g $value] V, off the supply"
            }
        }
    }
}

proc hp::ringil::Well_vectors {} {
    set vectors {}
    foreach detector {xearly xpol} {
        foreach well {wn wp} { lappend vectors v(xana.$detector.$well) }
    }
    return $vectors
}

# Both detectors' trim wells within the supply at the session's last point
proc hp::ringil::Wells {sessionName vdd} {
    upvar 1 $sessionName session
    foreach detector {xearly xpol} {
        foreach well {wn wp} {
            set text [hp::spice::send session "print v(xana.$detector.$well)\[length(time)-1\]"]
            if {![regexp {=\s*(\S+)} $text -> value] || ![string is double -strict $value]} {
                error "ringil: no value for the $detector $well well"
            }
            if {$value < 0 || $value > $vdd + 0.05} {
                error "ringil: the $detector $well well sits at [format %.3g $value] V, off the supply"
            }
        }
    }
}

# The analog part that both decks share, line for line: every device is
# placed in the same order, so one seed gives each device the same draw in
# both (checked by check_copy).
proc hp::ringil::Analog {rig band {wells nodeset}} {
    set vdd  [dict get $rig vdd]
    set root [dict get $rig root]
    set trims [concat [Names cte 6] [Names ctp 6]]
    set lines [list \
        ".include [dict get $rig header]" ".include [dict get $rig cells]" \
        [hp::spice::osc_include [dict get $rig cells] $root] ".include $root/ip/hp_clockgen.spice" \
        ".include $root/bench/lane_load.spice" "" \
        "* clock generator, counter front end, lane loads" \
        {*}[hp::ring::Instance Xana "vdd 0 ref pdx startx injx segx bb0 bb1 bb2 bb3 bb4" [hp::ring::fine_nodes] \
                "ccal [join $trims] ckr early pol ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cntclk hp_clockgen"] \
        "Xcount   vdd 0 cntclk cen cclr cnt_gclk cnt_clear cnt_clearb hp_counter_front"]
    for {set k 0} {$k < 8} {incr k} { lappend lines "Xlane$k   vdd 0 ph$k hp_laneload" }
    lappend lines "Cearly   early 0 5f" "Cpol     pol 0 5f" "" {*}[Nodesets $wells] "" \
        "* supply and reference pad" \
        "Vdd      vdd      0 {vdd}" \
        "Vref     refsrc   0 [hp::start::reference_source]" \
        "Rref     refsrc   ref 50" \
        "Cpad     ref      0 0.5p" "" \
        "* bias on, ring held, counter cleared" \
        "Vpd      pd_in    0 dc 0"    "Rpd      pd_in    pdx 1k" \
        "Vstart   st_in    0 pwl(0 $vdd [expr {$hp::ringil::release - 50e-12}] $vdd $hp::ringil::release 0)" \
        "Rstart   st_in    startx 1k" \
        "Vcnten   ce_in    0 dc 0"    "Rcnten   ce_in    cen 1k" \
        "Vcntcl   cc_in    0 dc $vdd" "Rcntcl   cc_in    cclr 1k" \
        {*}[Bus vbb [Names bb 5] $band $vdd] ""
    return $lines
}

proc hp::ringil::Library {name} {
    set library [file join $hp::spice::root build cosim $name.so]
    if {![file exists $library]} { error "ringil: the co-simulated logic $library is not built (make cosim)" }
    return $library
}

# The calibration deck: the detector cell bench that hp::bbpd::calibrate
# runs through hp_cal, with both detectors under the names they have in the
# sample deck (xana.xearly, xana.xpol), each on its own ring stand-ins, and
# hp_cal searching both codes side by side as in the product. The bench
# copies each detector transistor's threshold and each capacitor's value
# into it from the sample deck. The trim ladders' poly resistors keep this
# deck's own draws, because the kit puts their value in a behavioural
# source that alter cannot reach.
proc hp::ringil::cal_deck {rig path step mismatch} {
    # one vote a bit: the search ends by 470 ns, read at 510 ns
    set text [hp::bbpd::cal_text [hp::bbpd::read_bench] [Library hp_ringil_cal]]
    set text [string map {" 960n " " 520n " "at=950n" "at=510n" "at 950 ns" "at 510 ns"} $text]
    set pair [list \
        ".subckt hp_ringil_pair VDD VSS INJ RST CKPD CAL TE0 TE1 TE2 TE3 TE4 TE5 TP0 TP1 TP2 TP3 TP4 TP5" \
        "+ INPE INNE INPP INNP EARLY POL" \
        "Xearly VDD VSS INJ RST CKPD CAL TE0 TE1 TE2 TE3 TE4 TE5 INPE INNE EARLY hp_bbpd" \
        "Xpol   VDD VSS INJ RST CKPD CAL TP0 TP1 TP2 TP3 TP4 TP5 INPP INNP POL   hp_bbpd" \
        ".ends hp_ringil_pair" \
        "Xana   vdd 0 inj rst ckpd cal tr0 tr1 tr2 tr3 tr4 tr5 tq0 tq1 tq2 tq3 tq4 tq5" \
        "+      inp inn inq inm out outq hp_ringil_pair" \
        "Vinq   inq_s  0  pulse(0 1.2 0.9n 2.2n 2.2n 7.8n 20n)" \
        "Vinm   inm_s  0  pulse(1.2 0 0.9n 2.2n 2.2n 7.8n 20n)" \
        "Rinq   inq_s  inq  2k" "Rinm   inm_s  inm  2k" "Cinq   inq    0  40f" "Cinm   inm    0  40f" \
        "XLQP   loadq  outq  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58" \
        "XLQN   loadq  outq  0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88" \
        "Cloadq outq   0  10f"]
    foreach {pattern replacement} [list \
        {(?mi)^XDUT\s.*$} [join $pair \n] \
        {(?mi)^\.ic\s.*$} ".ic v(xana.xearly.q)=0 v(xana.xearly.hp)=0.6 v(xana.xearly.hn)=0.6 v(xana.xpol.q)=0 v(xana.xpol.hp)=0.6 v(xana.xpol.hn)=0.6\n[lindex [Nodesets] 0]" \
        {(?mi)^(acal_in\s+\[)out out } {\1out outq } \
        {(?mi)^(tran\s+)\S+(\s+\S+\s+0\s+)\S+$} "\\1[format %.4gp [expr {$step * 1e12}]]\\2[format %.4gp [expr {$step * 1e12}]]"] {
        if {[regsub $pattern $text $replacement text] != 1} { error "ringil: the detector calibration deck has no line for '$pattern'" }
    }

    # the copied mismatch before the transient, its print-back and the wells after it
    regexp -indices -line {^tran\s.*$} $text where
    lassign $where first last
    set text [string range $text 0 [expr {$first - 1}]][join [Alters $mismatch] \n]\n[string range $text $first $last]\n[join [Prints $mismatch] \n]\n[Well_prints][string range $text [expr {$last + 1}] end]
    set lines [split $text \n]
    set out [list "[lindex $lines 0]  (ringil, both detectors)" ".include [dict get $rig header]" ".include [dict get $rig cells]"]
    lappend out {*}[lrange $lines 1 end]
    hp::spice::write $path [join $out \n]\n
}

# The sample deck: the bench sets BAND and, through the logic's FINE preset
# inputs, FINE until hp_ctrl takes over; the detectors hold the codes that
# the calibration found, and INJ_EN and SEG are the logic's or the bench's,
# whichever is high. The deck starts at the band search's first codes.
# Setting wells to ic holds the detectors' wells for the operating point
# instead of only guiding it there.
proc hp::ringil::deck {rig N trim path {wells nodeset}} {
    variable band_start
    variable fine_mid
    set vdd [dict get $rig vdd]
    set preset [dict create band $band_start fine $fine_mid]
    lassign $trim early pol
    set lines [list "holdphase ringil sample at N = $N" {*}[Analog $rig [dict get $preset band] $wells]]
    lappend lines "* detector codes" "Vcal     ccal     0 dc 0" \
        {*}[Bus vte [Names cte 6] $early $vdd] {*}[Bus vtp [Names ctp 6] $pol $vdd] "" \
        "* hp_ctrl; its count is not used" \
        ".param hp_logic_lib=\"[Library hp_ringil_logic]\"" \
        ".include $hp::spice::root/bench/cosim/hp_loop_logic.inc" \
        {*}[hp::track::dac_bridges [dict get $preset fine] $vdd] \
        "Vrst     rst_n    0 pwl(0 0 $hp::ringil::logic 0 [expr {$hp::ringil::logic + 100e-12}] $vdd)" \
        "Venable  enable   0 dc 0" \
        "Vtgo     tgo      0 dc 0" \
        {*}[hp::loop::bits rt $N 5 $vdd] {*}[hp::loop::bits fp [dict get $preset fine] 9 $vdd] \
        {*}[hp::loop::bits bp [dict get $preset band] 5 $vdd] \
        {*}[hp::loop::bits tpe $early 6 $vdd] {*}[hp::loop::bits tpp $pol 6 $vdd] \
        {*}[hp::loop::bits cnt 0 10 $vdd] "" \
        "* injection and segment" \
        "Vbinj    binj     0 dc 0" \
        "Vbseg    bseg     0 dc 0" \
        "aor_in   \[inj_en seg binj bseg\] \[dinj_l dseg_l dinj_b dseg_b\] hp_ringil_adc" \
        "aor_inj  \[dinj_l dinj_b\] dinj hp_ringil_or" \
        "aor_seg  \[dseg_l dseg_b\] dseg hp_ringil_or" \
        "aor_out  \[dinj dseg\] \[injx segx\] hp_ringil_dac" \
        ".model hp_ringil_adc adc_bridge in_low={vdd/2 - 0.05} in_high={vdd/2 + 0.05} rise_delay=10p fall_delay=10p" \
        ".model hp_ringil_or  d_or rise_delay=10p fall_delay=10p input_load=1f" \
        ".model hp_ringil_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=50p t_fall=50p" "" \
        "* unused logic outputs"
    foreach node [concat [Names bd 5] [Names tre 6] [Names trp 6] {cal cnt_en cnt_clr start pd}] {
        lappend lines "Cu_$node $node 0 5f"
    }
    lappend lines "" "* only what the bench reads is kept" ".save [join [concat [Vectors] [Well_vectors]]]" \
        ".options method=trap xtrtol=7 rshunt=1e12" ".end"
    hp::spice::write $path [join $lines \n]\n
}

# ---------------------------------------------------------------------------
# mismatch copy
# ---------------------------------------------------------------------------

# The instance parameter that carries each element kind's mismatch draw
proc hp::ringil::Parameter {name} {
    switch -- [string index $name 0] {
        m { return delvto }
        c { return capacitance }
        r { return resistance }
    }
    error "ringil: no mismatch parameter for element '$name'"
}

# Every transistor, capacitor and resistor of the flattened deck under Xana
proc hp::ringil::Elements {sessionName} {
    upvar 1 $sessionName session
    set text [hp::spice::send session "listing e"]
    set found [regexp -all -inline -line {(?:^|:\s)([mcr]\.xana\.\S+)} $text]
    set names [lsort -unique [lmap {whole name} $found { set name }]]
    if {![llength $names]} { error "ringil: the deck lists no element under Xana" }
    return $names
}

# Values of the elements' mismatch parameters, as a dict
proc hp::ringil::Values {sessionName names {parameter ""}} {
    upvar 1 $sessionName session
    set values [dict create]
    foreach chunk [Chunks $names 40] {
        set keys [lmap n $chunk { format "@%s\[%s\]" $n [expr {$parameter eq "" ? [Parameter $n] : $parameter}] }]
        set text [hp::spice::send session "print [join $keys]"]
        foreach name $chunk key $keys {
            if {![regexp -line "^[Escape $key]\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
                error "ringil: no value was printed for $key"
            }
            dict set values $name $value
        }
    }
    return $values
}

proc hp::ringil::Chunks {items size} {
    set chunks {}
    for {set k 0} {$k < [llength $items]} {incr k $size} {
        lappend chunks [lrange $items $k [expr {$k + $size - 1}]]
    }
    return $chunks
}

proc hp::ringil::Escape {text} {
    regsub -all {[][\\.^$*+?(){}|]} $text {\\&}
}

# The sample deck's mismatch on every element whose name starts with one
# of prefixes: name to {parameter value}, where value is what alter takes
# (a capacitor prints its value times its multiplier and is set without it).
proc hp::ringil::mismatch {sampleName prefixes} {
    upvar 1 $sampleName sample
    set names {}
    foreach name [Elements sample] {
        foreach prefix $prefixes {
            if {[string match $prefix* [string range $name 2 end]]} { lappend names $name }
        }
    }
    if {![llength $names]} { error "ringil: no element of [join $prefixes {, }] in the sample deck" }
    set values [Values sample $names]
    set multipliers [Values sample [lsearch -all -inline -glob $names c.*] m]
    set found [dict create]
    foreach name $names {
        set value [dict get $values $name]
        if {[dict exists $multipliers $name]} { set value [expr {$value / [dict get $multipliers $name]}] }
        dict set found $name [list [Parameter $name] $value [dict get $values $name]]
    }
    return $found
}

# Control lines that set the copied values
proc hp::ringil::Alters {mismatch} {
    set lines {}
    dict for {name entry} $mismatch {
        lassign $entry parameter value
        lappend lines [format "alter @%s\[%s\] = %.12g" $name $parameter $value]
    }
    return $lines
}

# Control lines that print the copied values back. They follow the
# transient: printed before it, a line could be split by ngspice's own
# notes on the operating point, which reach the log unbuffered.
proc hp::ringil::Prints {mismatch} {
    set lines {}
    foreach chunk [Chunks [dict keys $mismatch] 40] {
        lappend lines "print [join [lmap n $chunk { format "@%s\[%s\]" $n [lindex [dict get $mismatch $n] 0] }]]"
    }
    return $lines
}

# Every copied value as the calibration log printed it back, against the
# sample deck's. Returns the number of elements checked.
proc hp::ringil::check_copy {mismatch text} {
    dict for {name entry} $mismatch {
        lassign $entry parameter value printed
        set key [format "@%s\[%s\]" $name $parameter]
        if {![regexp -line "^[Escape $key]\\s*=\\s*(\\S+)" $text -> got] || ![string is double -strict $got]} {
            error "ringil: the calibration deck printed no value for $key"
        }
        if {abs($got - $printed) > 1e-9 * max(abs($printed), 1e-18)} {
            error "ringil: $key is $got in the calibration deck, $printed in the sample deck"
        }
    }
    dict size $mismatch
}

# ---------------------------------------------------------------------------
# netlist
# ---------------------------------------------------------------------------

# Which hp_osc a cell netlist holds: the extracted core or the schematic
proc hp::ringil::netlist_kind {cells} {
    expr {[string match "*extracted*" [hp::spice::osc_include $cells $hp::spice::root]] ? "extracted" : "schematic"}
}

# Rewrites a run's cell netlist from the schematics under ip/, for runs
# outside signoff that must not take an extracted core left in build/.
proc hp::ringil::schematic_cells {cells} {
    set out [open $cells w]
    foreach leaf $hp::spice::leaves {
        set file [file join $hp::spice::root ip $leaf.spice]
        if {![file exists $file]} { close $out; error "ringil: the schematic $file is missing" }
        set in [open $file]
        puts $out [read $in]
        close $in
    }
    close $out
    return $cells
}

# ---------------------------------------------------------------------------
# measures
# ---------------------------------------------------------------------------

# Ring cycles between two times, from the rising edges around each end
# interpolated linearly, so that a window of whole reference periods holds
# the disturbance of every reference edge exactly as often.
proc hp::ringil::cycles {edges from to} {
    set where hp::ringil::cycles
    hp::measure::Numbers $where edges $edges 2
    hp::measure::Increasing $where edges $edges
    hp::measure::Number $where from $from
    hp::measure::Number $where to $to
    if {!($to > $from)} { error "$where: the window ends at $to s, not after its start at $from s" }
    set index {}
    foreach t [list $from $to] {
        set k [lsearch -real -sorted -bisect $edges $t]
        if {$k < 0 || $k + 1 >= [llength $edges]} {
            error "$where: no ring edge on both sides of [format %.4g $t] s"
        }
        set t0 [lindex $edges $k]
        set t1 [lindex $edges $k+1]
        lappend index [expr {$k + ($t - $t0) / ($t1 - $t0)}]
    }
    expr {[lindex $index 1] - [lindex $index 0]}
}

proc hp::ringil::frequency {edges from to} {
    expr {[cycles $edges $from $to] / ($to - $from)}
}

# The count a window of periods reference periods reads from a ring at
# frequency f: the nearest whole count, which is the counter's likeliest
# reading whatever the ring's phase at the gate.
proc hp::ringil::count {f periods} {
    set where hp::ringil::count
    hp::measure::Positive $where f $f
    hp::measure::Integer $where periods $periods 1
    expr {round($f * $periods / $hp::ringil::f_ref)}
}

# ---------------------------------------------------------------------------
# band and fine search
# ---------------------------------------------------------------------------

# hp_div: the quotient rounded, saturating at 18 bits, all ones for a zero
# divisor
proc hp::ringil::divide {numerator denominator} {
    set where hp::ringil::divide
    hp::measure::Integer $where numerator $numerator 0
    hp::measure::Integer $where denominator $denominator 0
    set most [expr {(1 << 18) - 1}]
    if {$denominator == 0} { return $most }
    set quotient [expr {($numerator + $denominator / 2) / $denominator}]
    expr {$quotient > $most ? $most : $quotient}
}

# FINE moved by a quotient towards a count's error, saturating at the
# rails, as hp_seq's stepped
proc hp::ringil::Stepped {fine positive quotient} {
    if {$positive} {
        expr {$fine + ($quotient & 511) > 511 || $quotient > 511 ? 511 : $fine + ($quotient & 511)}
    } else {
        expr {$quotient > $fine ? 0 : $fine - ($quotient & 511)}
    }
}

# The sequencer's band and fine searches (hp_seq S_BAND, S_NEAR, S_FINE) at
# ratio N. measure is a command prefix called with band, FINE, the window's
# reference periods and the search step (band, near or fine), which returns
# the count. Returns band and fine as the capture would take them, fail
# (empty, slow, fast or rail) and every window as {step band fine periods
# count}.
proc hp::ringil::search {measure N} {
    variable band_start
    variable fine_mid
    variable fine_step
    variable short
    variable long
    hp::measure::Integer hp::ringil::search N $N 8
    set target      [expr {$short * $N}]
    set target_long [expr {$long * $N}]
    set windows {}
    set read {{step band fine periods} {
        upvar 1 measure measure windows windows
        set count [{*}$measure $band $fine $periods $step]
        if {![regexp {^(0|[1-9][0-9]*)$} $count]} {
            error "hp::ringil::search: the $step window at band $band FINE $fine read '$count', not a count"
        }
        lappend windows [list $step $band $fine $periods $count]
        return $count
    }}
    set result {{band fine fail} {
        upvar 1 windows windows
        dict create band $band fine $fine fail $fail windows $windows
    }}

    # binary search at mid FINE for the slowest band that counts above
    set band $band_start
    set fine $fine_mid
    set bit 4
    set have_best 0
    while {1} {
        set count [apply $read band $band $fine $short]
        set kept [expr {$count > $target ? $band : $band & ~(1 << $bit)}]
        set had $have_best
        if {$count > $target} {
            set best_band  $band
            set best_count $count
            set have_best  1
        }
        if {$bit == 0} break
        set band [expr {$kept | (1 << ($bit - 1))}]
        incr bit -1
    }

    # the edges of the range, then the nearer of B and B + 1
    set next 1
    if {!$had && $count <= $target} {
        set band 0
        set count [apply $read near 0 $fine $short]
        if {$count > $target} {
            set best_band  0
            set best_count $count
            set band 1
        } else {
            set count_mid $count
            set count [apply $read near 0 511 $short]
            if {$count < $target} { return [apply $result 0 $fine_mid slow] }
            set fine_up 1
            set fine [expr {$fine_mid + $fine_step}]
            set next 0
        }
    } elseif {$kept == 31} {
        set band 31
        set count [apply $read near 31 0 $short]
        if {$count > $target} { return [apply $result 31 $fine_mid fast] }
        set count_mid $best_count
        set fine_up 0
        set fine [expr {$fine_mid - $fine_step}]
        set next 0
    } else {
        set band [expr {$kept + 1}]
    }
    if {$next} {
        set count [apply $read near $band $fine_mid $short]
        if {abs($target - $count) < abs($best_count - $target)} {
            set count_mid $count
        } else {
            set band      $best_band
            set count_mid $best_count
        }
        set fine_up [expr {$count_mid < $target}]
        set fine [expr {$fine_up ? $fine_mid + $fine_step : $fine_mid - $fine_step}]
    }

    # secant steps: the slope from mid to mid +/- 128 over the short window,
    # then one long window at the first estimate
    set count [apply $read fine $band $fine $short]
    set slope [expr {$count - $count_mid}]
    if {$fine_up ? $slope <= 0 : $slope >= 0} { return [apply $result $band $fine rail] }
    set error [expr {$target - $count}]
    set quotient [divide [expr {(abs($error) << 7) & 0x3ffff}] [expr {abs($slope) & 0x7ff}]]
    set fine [Stepped $fine [expr {$error >= 0}] $quotient]
    set count [apply $read fine $band $fine $long]
    set error [expr {$target_long - $count}]
    set quotient [divide [expr {(abs($error) << 5) & 0x3ffff}] [expr {abs($slope) & 0x7ff}]]
    set fine [Stepped $fine [expr {$error >= 0}] $quotient]
    if {$fine == 0 || $fine == 511} { return [apply $result $band $fine rail] }
    apply $result $band $fine ""
}

# ---------------------------------------------------------------------------
# phase spacing
# ---------------------------------------------------------------------------

# Mean PH_k to PH_k+1 time less T/8, in ps, over the PH_k edges inside a
# window of whole reference periods, each paired with the first PH_k+1 edge
# after it wherever that falls. phases holds the eight rising-edge lists in
# seconds. worst_ps is the error largest in size, with its sign.
proc hp::ringil::spacing {phases from to T} {
    set where hp::ringil::spacing
    if {[catch {llength $phases} count] || $count != 8} {
        error "$where: phases must be eight lists of edge times (PH0 .. PH7)"
    }
    hp::measure::Positive $where T $T
    hp::measure::Number $where from $from
    hp::measure::Number $where to $to
    if {!($to > $from)} { error "$where: the window ends at $to s, not after its start at $from s" }
    set k 0
    foreach edges $phases {
        hp::measure::Numbers $where PH$k $edges 1
        hp::measure::Increasing $where PH$k $edges
        incr k
    }

    set errors {}
    set worst ""
    for {set k 0} {$k < 8} {incr k} {
        set next [expr {($k + 1) % 8}]
        set later [lindex $phases $next]
        set sum 0.0
        set pairs 0
        foreach edge [lindex $phases $k] {
            if {$edge < $from || $edge >= $to} continue
            set after [expr {[lsearch -sorted -real -bisect $later $edge] + 1}]
            if {$after >= [llength $later]} { error "$where: no PH$next edge follows the PH$k edge at $edge s" }
            set sum [expr {$sum + [lindex $later $after] - $edge}]
            incr pairs
        }
        if {$pairs == 0} { error "$where: no PH$k edge inside the window" }
        set mean [expr {$sum / $pairs}]
        if {$mean > $T / 4} {
            error "$where: PH$k to PH$next mean spacing [format %.2f [expr {$mean * 1e12}]] ps is outside 0 to T/4, the phases are out of order"
        }
        set value [expr {($mean - $T / 8) * 1e12}]
        lappend errors $value
        if {$worst eq "" || abs($value) > abs($worst)} {
            set worst $value
            set worst_k $k
        }
    }
    dict create worst_ps $worst worst_k $worst_k errors_ps $errors
}

# Rising differential crossings of the ring in phase order PH0 .. PH7
# (a0 - b0, b1 - a1, a2 - b2, b3 - a3 and their mirror images), from nodes,
# a dict of the eight node waveforms a0 .. b3 on times. The switch shorts a0
# to b0 under the pulse, so each list keeps the first crossing of a burst.
proc hp::ringil::differential {times nodes T} {
    set where hp::ringil::differential
    hp::measure::Positive $where T $T
    set phases {}
    foreach {plus minus} {a0 b0 b1 a1 a2 b2 b3 a3 b0 a0 a1 b1 b2 a2 a3 b3} {
        foreach node [list $plus $minus] {
            if {![dict exists $nodes $node]} { error "$where: no waveform for ring node $node" }
        }
        set difference [hp::measure::difference [dict get $nodes $plus] [dict get $nodes $minus]]
        set edges [hp::measure::crossings $times $difference 0 rise]
        if {![llength $edges]} { error "$where: $plus - $minus never rises through zero" }
        lappend phases [hp::measure::debounce $edges [expr {$T / 2}]]
    }
    return $phases
}

# ---------------------------------------------------------------------------
# CPU time
# ---------------------------------------------------------------------------

# User plus system time in seconds from the text of /proc/PID/stat, with
# the time of waited-for children when children is 1. The name field is
# skipped up to its last parenthesis, since it may hold spaces.
proc hp::ringil::cpu_seconds {text ticks {children 1}} {
    set where hp::ringil::cpu_seconds
    hp::measure::Integer $where ticks $ticks 1
    set close [string last ")" $text]
    if {$close < 0} { error "$where: '[string range $text 0 40]' is not a process status line" }
    set fields [split [string trim [string range $text [expr {$close + 1}] end]]]
    set used [lrange $fields 11 [expr {$children ? 14 : 12}]]
    if {[llength $used] != ($children ? 4 : 2)} { error "$where: the status line ends before its times" }
    foreach value $used {
        if {![regexp {^[0-9]+$} $value]} { error "$where: time field '$value' is not a tick count" }
    }
    expr {[::tcl::mathop::+ {*}$used] / double($ticks)}
}

namespace eval hp::ringil {
    variable ticks ""
}

# This process alone, without any child
proc hp::ringil::Cpu_own {} {
    variable ticks
    if {$ticks eq ""} { set ticks [exec getconf CLK_TCK] }
    set in [open /proc/[pid]/stat]
    set total [cpu_seconds [read $in] $ticks 0]
    close $in
    return $total
}

# This process with its finished children, and the running ngspice
# sessions given by pid, which are not counted until they are waited for
proc hp::ringil::Cpu {{sessions {}}} {
    variable ticks
    if {$ticks eq ""} { set ticks [exec getconf CLK_TCK] }
    set in [open /proc/[pid]/stat]
    set total [cpu_seconds [read $in] $ticks 1]
    close $in
    foreach id $sessions {
        if {[catch {open /proc/$id/stat} in]} continue
        set total [expr {$total + [cpu_seconds [read $in] $ticks 0]}]
        close $in
    }
    return $total
}

# ---------------------------------------------------------------------------
# sample run
# ---------------------------------------------------------------------------

namespace eval hp::ringil {
    # the running sample: session, plot, wave file, present stop, codes on
    # the ring, first CKR edge, the last window's ring edges and frequency
    variable run {}
}

proc hp::ringil::Vectors {} {
    set vectors {v(ckr) v(xana.inj) v(early) v(pol) v(early_q) v(pol_q) v(tracking) v(inj_en) v(seg) v(locked)}
    foreach node {a0 a1 a2 a3 b0 b1 b2 b3} { lappend vectors v(xana.$node) }
    for {set k 0} {$k < 8} {incr k} { lappend vectors v(ph$k) }
    for {set bit 0} {$bit < 9} {incr bit} { lappend vectors v(fine$bit) }
    return $vectors
}

proc hp::ringil::Send {command} {
    variable run
    set session [dict get $run session]
    set text [hp::spice::send session $command]
    dict set run session $session
    return $text
}

# Runs the transient on to time stop
proc hp::ringil::Advance {stop} {
    variable run
    if {!($stop > [dict get $run now])} { error "ringil: stop [format %.6g $stop] s is not after [format %.6g [dict get $run now]] s" }
    Send "delete all"
    Send "stop when time > [format %.9g $stop]"
    set session [dict get $run session]
    hp::spice::run_to session resume $stop
    dict set run session $session
    dict set run now $stop
}

# The waveform from time from up to the present stop. The stretch is cut
# out into a plot of its own before it is written, so that each look reads
# only what it needs rather than the whole run.
proc hp::ringil::Look {from} {
    variable run
    set plot [dict get $run plot]
    set file [dict get $run file]
    set now  [dict get $run now]
    if {!($from < $now)} { error "ringil: a look from [format %.6g $from] s starts after the run's end" }
    Send "setplot new"
    Send "let hp_n = length($plot.time)"
    Send "let hp_lo = hp_n - mean($plot.time ge [format %.9g $from]) * hp_n"
    Send "let time = $plot.time\[hp_lo,hp_n-1\]"
    set names {}
    set k 0
    foreach vector [Vectors] {
        Send "let hp_$k = $plot.$vector\[hp_lo,hp_n-1\]"
        lappend names hp_$k
        incr k
    }
    Send "setscale time"
    Send "wrdata $file [join $names]"
    set answer [Send "echo hp_cut \$curplot"]
    if {![regexp -line {^hp_cut (\S+)$} $answer -> cut] || $cut eq $plot} { error "ringil: the cut-out plot has no name of its own" }
    Send "setplot $plot"
    Send "destroy $cut"

    set cutout [hp::wave::read $file]
    set wave [dict create time [dict get $cutout time]]
    foreach vector [Vectors] name $names { dict set wave $vector [hp::wave::vector $cutout $name] }
    set times [dict get $wave time]
    if {[lindex $times end] < $now - 1e-12 || [lindex $times 0] > $from + 1e-9} {
        error "ringil: the look holds [lindex $times 0] to [lindex $times end] s, not [format %.6g $from] to [format %.6g $now] s"
    }
    return $wave
}

# Edges of a look: reference clock, pulse centres, PH0 .. PH7 rising at the
# lane-load inputs and the ring's differential crossings in the same order
proc hp::ringil::Edges {wave vdd T} {
    set times [dict get $wave time]
    set level [expr {$vdd / 2.0}]
    set phases {}
    for {set k 0} {$k < 8} {incr k} {
        lappend phases [hp::measure::debounce [hp::measure::crossings $times [dict get $wave v(ph$k)] $level rise] [expr {$T / 2}]]
    }
    set nodes [dict create]
    foreach node {a0 a1 a2 a3 b0 b1 b2 b3} { dict set nodes $node [dict get $wave v(xana.$node)] }
    set inj [dict get $wave v(xana.inj)]
    dict create \
        ckr     [hp::measure::crossings $times [dict get $wave v(ckr)] $level rise] \
        centres [hp::null::centres [hp::measure::crossings $times $inj $level rise] [hp::measure::crossings $times $inj $level fall]] \
        phases  $phases \
        ring    [differential $times $nodes $T]
}

# The first reference edge at or after time t, on the grid of the first
# CKR edge
proc hp::ringil::Grid {t} {
    variable run
    set t_ref [expr {1.0 / $hp::ringil::f_ref}]
    set first [dict get $run ckr0]
    expr {$first + ceil(($t - $first) / $t_ref - 1e-6) * $t_ref}
}

# The CKR edge of a look within a nanosecond of time t
proc hp::ringil::Clock {ckr t} {
    foreach edge $ckr {
        if {abs($edge - $t) < 1e-9} { return $edge }
    }
    error "ringil: no reference edge near [format %.6g $t] s"
}

# Sets BAND on its bench sources and FINE on the logic's preset inputs,
# which drive the DAC until the logic takes over; only bits that change
# are altered.
proc hp::ringil::Codes {band fine} {
    variable run
    set vdd [dict get $run vdd]
    if {$band < 0 || $band > 31} { error "ringil: BAND $band lies outside 0 to 31" }
    if {$fine < 0 || $fine > 511} { error "ringil: FINE $fine lies outside 0 to 511" }
    foreach {source width value old} [list vvbb 5 $band [dict get $run band] vfp 9 $fine [dict get $run fine]] {
        for {set bit 0} {$bit < $width} {incr bit} {
            set level [expr {($value >> $bit) & 1}]
            if {$level != (($old >> $bit) & 1)} { Send "alter $source$bit = [expr {$level ? $vdd : 0}]" }
        }
    }
    dict set run band $band
    dict set run fine $fine
}

# Bits of a bench bus set all at once, as the logic's band preset inputs
proc hp::ringil::Bits {source value width} {
    variable run
    set vdd [dict get $run vdd]
    for {set bit 0} {$bit < $width} {incr bit} {
        Send "alter $source$bit = [expr {(($value >> $bit) & 1) ? $vdd : 0}]"
    }
}

# One search window, free-running at band and FINE: returns the count that
# its frequency gives over periods reference periods. Every window's
# frequency and CPU time are kept in the run.
proc hp::ringil::Window {band fine periods step} {
    variable run
    variable f_ref
    variable window_settle
    variable window_periods
    variable margin
    set t_ref [expr {1.0 / $f_ref}]
    set vdd   [dict get $run vdd]
    set used  [Cpu [dict get $run pids]]
    Codes $band $fine
    set from [Grid [expr {[dict get $run now] + $window_settle * $t_ref - $margin}]]
    set to   [expr {$from + $window_periods * $t_ref}]
    Advance [expr {$to + $margin}]
    set wave  [Look [expr {$from - $margin}]]
    set times [dict get $wave time]
    set ckr   [hp::measure::crossings $times [dict get $wave v(ckr)] [expr {$vdd / 2.0}] rise]
    set from  [Clock $ckr $from]
    set to    [Clock $ckr $to]
    set ph0   [hp::measure::crossings $times [dict get $wave v(ph0)] [expr {$vdd / 2.0}] rise]
    set f     [frequency $ph0 $from $to]
    set nodes [dict create]
    foreach node {a0 a1 a2 a3 b0 b1 b2 b3} { dict set nodes $node [dict get $wave v(xana.$node)] }
    set ring  [differential $times $nodes [expr {1.0 / $f}]]
    set count [count $f $periods]
    dict set run ring [lindex $ring 0]
    dict set run f $f
    dict set run ckr_last [lindex $ckr end]
    dict lappend run windows [dict create step $step band $band fine $fine periods $periods f $f count $count \
        cpu [expr {[Cpu [dict get $run pids]] - $used}]]
    return $count
}

# Phase of the ring's rising a0 - b0 crossing against a pulse centre, in
# cycles from -0.5 to 0.5, forecast from its last edges at frequency f
proc hp::ringil::Phase {ring centre f} {
    set offset [expr {($centre - [lindex $ring end]) * $f}]
    expr {$offset - round($offset)}
}

# The first pulse centre after the present stop whose pulse meets the ring's
# rising crossing within aim_window, from the last window's crossings at its
# frequency. Where none of the next two does, FINE slides by slide codes
# (slope, Hz a code) for the time that closes the gap and comes back, and
# the ring is looked at again. Returns the centre and the slides used.
proc hp::ringil::Aim {slope} {
    variable run
    variable f_ref
    variable aim_window
    variable slide
    variable aim_rounds
    variable dac_tau
    set t_ref [expr {1.0 / $f_ref}]
    set vdd   [dict get $run vdd]
    set band  [dict get $run band]
    set fine  [dict get $run fine]
    set f     [dict get $run f]
    for {set round 0} {$round <= $aim_rounds} {incr round} {
        set now  [dict get $run now]
        set ring [dict get $run ring]
        set candidates {}
        for {set k 1} {[llength $candidates] < 2} {incr k} {
            set centre [expr {[dict get $run ckr_last] + $k * $t_ref + $hp::null::pulse_delay}]
            if {$centre - 0.45 * $t_ref > $now + 1e-9} { lappend candidates $centre }
        }
        foreach centre $candidates {
            if {abs([Phase $ring $centre $f]) <= $aim_window} { return [list $centre $round] }
        }
        if {$round == $aim_rounds} break

        # A positive gap puts the pulse after the edge: slow the ring.
        set gap  [Phase $ring [lindex $candidates end] $f]
        set code [expr {$gap > 0 ? $fine - $slide : $fine + $slide}]
        if {$code < 0 || $code > 511} {
            set code [expr {2 * $fine - $code}]
            set gap  [expr {$gap > 0 ? $gap - 1 : $gap + 1}]
        }
        set hold [expr {abs($gap) / abs($slope * ($code - $fine))}]
        Codes $band $code
        Advance [expr {$now + $hold}]
        Codes $band $fine
        Advance [expr {$now + $hold + 5 * $dac_tau}]
        set wave  [Look [expr {[dict get $run now] - 12e-9}]]
        set times [dict get $wave time]
        set nodes [dict create]
        foreach node {a0 a1 a2 a3 b0 b1 b2 b3} { dict set nodes $node [dict get $wave v(xana.$node)] }
        dict set run ring [lindex [differential $times $nodes [expr {1.0 / $f}]] 0]
        set ckr [hp::measure::crossings $times [dict get $wave v(ckr)] [expr {$vdd / 2.0}] rise]
        if {[llength $ckr]} { dict set run ckr_last [lindex $ckr end] }
    }
    error "ringil: no pulse met the ring's rising crossing after $aim_rounds slides"
}

# Samples of the tracked periods in a look: those after the first sample at
# which the tracking flag reads high
proc hp::ringil::Tracked {samples start} {
    set t_ref [expr {1.0 / $hp::ringil::f_ref}]
    lmap s $samples { if {[dict get $s edge] < $start + 0.5 * $t_ref} continue; set s }
}

# Mean offset and correction (ps) of the injections between two times
proc hp::ringil::Injections {edges N from to} {
    set centres [lmap c [dict get $edges centres] { if {$c < $from || $c > $to} continue; set c }]
    set points [hp::null::points [lindex [dict get $edges phases] 0] $centres $N]
    if {[llength $points] != [llength $centres] || ![llength $points]} {
        error "ringil: [llength $points] of [llength $centres] injection(s) between [format %.6g $from] and [format %.6g $to] s have whole crossing lists"
    }
    set count [llength $points]
    dict create points $points count $count \
        offset_ps     [expr {[::tcl::mathop::+ {*}[lmap p $points { dict get $p offset }]] / $count * 1e12}] \
        correction_ps [expr {[::tcl::mathop::+ {*}[lmap p $points { dict get $p correction }]] / $count * 1e12}]
}

proc hp::ringil::Option {settings key fallback} {
    expr {[dict exists $settings $key] ? [dict get $settings $key] : $fallback}
}

proc hp::ringil::Part {name start} {
    variable run
    set now [Cpu [dict get $run pids]]
    dict set run parts $name [expr {$now - $start}]
    return $now
}

# One mismatch sample at ratio N in the run folder dir: the detectors
# calibrated, band and FINE searched, the first pulse aimed, then hp_ctrl
# tracking until its window is settled, and with setting null 1 a null run
# of its own. Every figure found is put in the variable foundName as it is
# measured, so that a run that stops early still shows how far it came.
# Fails when a simulation fails, a measure is missing or a step of the
# product's procedure fails; failures lists the window's unmet rules.
proc hp::ringil::sample {rig N dir foundName {settings {}}} {
    upvar 1 $foundName found
    variable run
    variable f_ref
    variable margin
    variable acquire_limit
    variable tracked_least
    variable tracked_most
    variable extend
    variable measured
    variable null_offsets
    variable null_settle
    variable null_count
    variable beta
    variable cal_step
    variable cal_periods
    variable horizon
    variable fine_mid
    variable fine_step
    set vdd    [dict get $rig vdd]
    set t_ref  [expr {1.0 / $f_ref}]
    set T      [expr {$t_ref / $N}]
    set target [expr {$N * $f_ref}]
    set found  [dict create netlist [netlist_kind [dict get $rig cells]]]
    set start  [Cpu]

    # detector calibration on the sample's own detector devices
    set deck [deck $rig $N {32 32} [file join $dir sample.sp]]
    set session [hp::spice::session $deck]
    foreach command {"set num_threads=1" "set wr_singlescale" "set wr_vecnames"} { hp::spice::send session $command }
    set run [dict create session $session pids [pid [dict get $session pipe]] file [file join $dir sample.dat] \
        vdd $vdd now 0.0 band $hp::ringil::band_start fine $fine_mid windows {} parts {}]
    try {
        set copied [mismatch session {xana.xearly. xana.xpol.}]
        dict set run session $session
        set text [hp::spice::run [cal_deck $rig [file join $dir cal.sp] $cal_step $copied]]
        dict set found copied [check_copy $copied $text]
        check_wells $text $vdd
        set values [hp::spice::values $text]
        hp::spice::need $values {trim_early trim_pol cal_periods failures} "ringil calibration"
        if {[dict get $values failures] != 0 || abs([dict get $values cal_periods] - $cal_periods) > 0.5} {
            error "ringil: the detector calibration failed ([dict get $values failures] failures, CAL high [dict get $values cal_periods] periods)"
        }
        set trim [list [expr {round([dict get $values trim_early])}] [expr {round([dict get $values trim_pol])}]]
        dict set found trim_early [lindex $trim 0]
        dict set found trim_pol   [lindex $trim 1]
        set codes [list vvte [lindex $trim 0] vtpe [lindex $trim 0] vvtp [lindex $trim 1] vtpp [lindex $trim 1]]
        foreach {bus code} $codes { Bits $bus $code 6 }
        set mark [Part calibration $start]

        # free-running from START release to the first reference edge, the
        # deck written again with its wells held where they start off the
        # supply
        set step [expr {$T / 50}]
        set first [expr {$hp::start::ref_first + 2e-9}]
        foreach wells {nodeset ic} {
            if {$wells eq "ic"} {
                set session [dict get $run session]
                hp::spice::finish session
                set session [hp::spice::session [deck $rig $N {32 32} [file join $dir sample.sp] ic]]
                foreach command {"set num_threads=1" "set wr_singlescale" "set wr_vecnames"} { hp::spice::send session $command }
                dict set run session $session
                dict set run pids [pid [dict get $session pipe]]
                dict set run band $hp::ringil::band_start
                dict set run fine $fine_mid
                foreach {bus code} $codes { Bits $bus $code 6 }
            }
            dict set run now 0.0
            Send "stop when time > [format %.9g $first]"
            set session [dict get $run session]
            hp::spice::run_to session "tran [format %.3g [expr {$step / 4}]] [format %.3g $horizon] 0 [format %.3g $step]" $first
            dict set run session $session
            dict set run now $first
            set answer [Send "echo hp_plot \$curplot"]
            if {![regexp -line {^hp_plot (\S+)$} $answer -> plot]} { error "ringil: the transient's plot has no name" }
            dict set run plot $plot
            set session [dict get $run session]
            set failed [catch {Wells session $vdd} message]
            dict set run session $session
            if {!$failed} break
            if {$wells eq "ic"} { error $message }
            dict set found wells_nodeset $message
        }
        dict set found wells $wells
        set wave [Look 0]
        set ckr [hp::measure::crossings [dict get $wave time] [dict get $wave v(ckr)] [expr {$vdd / 2.0}] rise]
        if {![llength $ckr]} { error "ringil: CKR did not rise by [format %.3g $first] s" }
        dict set run ckr0 [lindex $ckr 0]

        # band and fine searches on the counts of shortened windows
        set searched [search hp::ringil::Window $N]
        dict set found band [dict get $searched band]
        dict set found fine [dict get $searched fine]
        dict set found search [dict get $searched windows]
        set windows [dict get $run windows]
        set cpu_of {{steps} { upvar 1 windows windows; ::tcl::mathop::+ 0 {*}[lmap w $windows {
            if {[dict get $w step] ni $steps} continue; dict get $w cpu }] }}
        dict set run parts band [expr {[Cpu [dict get $run pids]] - $mark - [apply $cpu_of fine]}]
        if {[dict get $searched fail] ne ""} {
            dict set run parts fine [apply $cpu_of fine]
            error "ringil: the search failed ([dict get $searched fail]) at band [dict get $searched band] FINE [dict get $searched fine]"
        }

        # the free-running offset at the chosen codes, one window more
        set band [dict get $searched band]
        set fine [dict get $searched fine]
        Window $band $fine $hp::ringil::short final
        set windows [dict get $run windows]
        dict set found offset_pct [expr {([dict get $run f] / $target - 1) * 100}]
        dict set run parts fine [apply $cpu_of {fine final}]
        set mark [Cpu [dict get $run pids]]

        # FINE's slope from the search's mid and second windows
        set mid    [lindex [lmap w $windows { if {[dict get $w band] != $band || [dict get $w fine] != $fine_mid} continue; set w }] end]
        set second [lindex [lmap w $windows { if {[dict get $w step] ne "fine"} continue; set w }] 0]
        if {$mid eq "" || $second eq ""} { error "ringil: the search holds no mid and second window at band $band" }
        set slope [expr {([dict get $second f] - [dict get $mid f]) / double([dict get $second fine] - $fine_mid)}]
        dict set found step_pct [expr {$slope / $target * 100}]

        # aimed first pulse with SEG high, hp_ctrl taking over on the next
        # edge as its capture fires, at the band and FINE found
        lassign [Aim $slope] chosen slides
        dict set found slides $slides
        Bits vbp $band 5
        Advance [expr {$chosen - 0.45 * $t_ref}]
        foreach source {vbinj vbseg} { Send "alter $source = $vdd" }
        Advance [expr {$chosen + 0.55 * $t_ref}]
        Send "alter vtgo = $vdd"
        Advance [expr {$chosen + 1.55 * $t_ref}]
        foreach source {vbinj vbseg} { Send "alter $source = 0" }
        dict set found injection_ns [expr {$chosen * 1e9}]
        set go [expr {$chosen - $hp::null::pulse_delay + $t_ref}]

        # blanking and acquisition until the tracking flag
        Advance [expr {$go + 16 * $t_ref}]
        while {1} {
            Advance [expr {[dict get $run now] + 4 * $t_ref}]
            set wave [Look [expr {$go - 0.2 * $t_ref}]]
            set samples [hp::track::samples $wave $vdd]
            set tracking [lsearch -exact [lmap s $samples { expr {[dict get $s inj_en] && [dict get $s tracking]} }] 1]
            if {$tracking >= 0} break
            if {[dict get $run now] - $chosen > $acquire_limit * $t_ref} {
                error "ringil: hp_ctrl did not leave its acquisition gear within $acquire_limit periods"
            }
        }
        set tracked_from [dict get [lindex $samples $tracking] edge]
        dict set found acquired_periods [expr {round(($tracked_from - $go) / $t_ref)}]
        set mark [Part capture $mark]

        # tracked window, settled by the loop bench's rule
        set periods $tracked_least
        while {1} {
            set last [expr {$tracked_from + $periods * $t_ref}]
            if {$last + $t_ref + $margin > [dict get $run now]} { Advance [expr {$last + $t_ref + $margin}] }
            set wave    [Look [expr {$last - (2 * $measured + 1) * $t_ref}]]
            set edges   [Edges $wave $vdd $T]
            set samples [Tracked [hp::track::samples $wave $vdd] $tracked_from]
            set samples [lrange $samples end-[expr {2 * $measured - 1}] end]
            if {abs([dict get [lindex $samples end] edge] - $last) > 1e-9} {
                error "ringil: the tracked window's last sample is at [dict get [lindex $samples end] edge] s, not $last s"
            }
            set cross  [lindex [dict get $edges phases] 0]
            set window [hp::track::window $samples $cross [dict get $edges centres] $N 0.0 $measured]
            if {![llength [dict get $window failures]] || $periods >= $tracked_most} break
            incr periods $extend
        }
        dict set found tracked_periods $periods
        dict set found failures [dict get $window failures]
        foreach key {early_share early_share_prev fine_span pol_wrong count_wrong} { dict set found $key [dict get $window $key] }
        set from [expr {[dict get [lindex $samples $measured] edge] - 0.1 * $t_ref}]
        set to   [expr {$last + 0.9 * $t_ref}]
        set injections [Injections $edges $N $from $to]
        set offset     [dict get $injections offset_ps]
        set correction [dict get $injections correction_ps]
        dict set found correction_ps $correction
        dict set found offset_ps $offset
        dict set found fine_tracked [lmap s [lrange $samples $measured end] { dict get $s fine }]
        dict set found beta $beta
        dict set found null_ps [expr {$offset + $correction / $beta}]
        dict set found spe_ps [expr {-$correction / $beta}]
        dict set found spe_prev_ps [expr {[dict get $window spe_prev_ps] - [dict get $found null_ps]}]
        set lane [spacing [dict get $edges phases] $from $to $T]
        set ring [spacing [dict get $edges ring] $from $to $T]
        dict set found spacing_lane_ps  [dict get $lane worst_ps]
        dict set found spacing_lane_all [dict get $lane errors_ps]
        dict set found spacing_ring_ps  [dict get $ring worst_ps]
        dict set found spacing_ring_all [dict get $ring errors_ps]
        set mark [Part track $mark]

        # own null: the injected ring at FINE offsets from the tracked code,
        # the logic handing FINE and INJ_EN back to the bench's sources
        if {[Option $settings null 0]} {
            set code [lindex [dict get $found fine_tracked] end]
            Advance [expr {$last + 1.55 * $t_ref}]
            Send "alter vbinj = $vdd"
            if {$band >= 12} { Send "alter vbseg = $vdd" }
            set runs {}
            foreach shift $null_offsets {
                Codes $band [expr {$code + $shift}]
                if {$shift == [lindex $null_offsets 0]} { Send "alter vtgo = 0" }
                set from [expr {[dict get $run now] + $null_settle * $t_ref}]
                set to   [expr {$from + $null_count * $t_ref}]
                Advance [expr {$to + $t_ref}]
                set points [Injections [Edges [Look [expr {$from - $t_ref}]] $vdd $T] $N $from $to]
                lappend runs [dict create fine [expr {$code + $shift}] points [dict get $points points] \
                    offset_ps [dict get $points offset_ps] correction_ps [dict get $points correction_ps]]
            }
            set fitted [hp::null::fit_runs $runs]
            dict set found null_runs $runs
            dict set found beta_own [dict get $fitted beta]
            dict set found null_own_ps [expr {[dict get $fitted null] * 1e12}]
            dict set found spe_nominal_beta_ps [dict get $found spe_ps]
            dict set found spe_prev_nominal_beta_ps [dict get $found spe_prev_ps]
            dict set found beta [dict get $fitted beta]
            dict set found null_ps [dict get $found null_own_ps]
            dict set found spe_ps [expr {$offset - [dict get $found null_ps]}]
            dict set found spe_prev_ps [expr {[dict get $window spe_prev_ps] - [dict get $found null_ps]}]
            set mark [Part null $mark]
        }
        set session [dict get $run session]
        hp::spice::finish session
    } on error {message options} {
        set session [dict get $run session]
        catch {hp::spice::finish session}
        dict set found parts [dict get $run parts]
        dict set found cpu_s [expr {[Cpu] - $start}]
        dict set found cpu_tcl_s [Cpu_own]
        return -options $options $message
    }
    dict set found parts [dict get $run parts]
    dict set found cpu_s [expr {[Cpu] - $start}]
    dict set found cpu_tcl_s [Cpu_own]
    return $found
}

# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

# Lines of every figure a sample has reached, "-" for the rest
proc hp::ringil::report {label found} {
    set show {{key format} {
        upvar 1 found found
        if {![dict exists $found $key]} { return - }
        set value [dict get $found $key]
        if {[llength $value] > 1} { return [join [lmap v $value { format $format $v }] " "] }
        format $format $value
    }}
    set lines [list [format "sample %s (%s core, tt): trims EARLY %s POL %s from %s copied elements" $label \
        [apply $show netlist %s] [apply $show trim_early %d] [apply $show trim_pol %d] [apply $show copied %d]]]
    if {[dict exists $found wells_nodeset]} {
        lappend lines "  wells held by .ic for the operating point, since with the nodeset [string map {"ringil: " ""} [dict get $found wells_nodeset]]"
    }
    if {[dict exists $found search]} {
        set trail [lmap w [dict get $found search] {
            lassign $w step band fine periods count
            format "%s %d/%d:%d" $step $band $fine $count
        }]
        lappend lines "  search windows (step band/FINE:count): [join $trail {, }]"
    }
    lappend lines [format "  chosen band %s FINE %s: free-running offset %s %%, FINE step %s %% a code" \
        [apply $show band %d] [apply $show fine %d] [apply $show offset_pct %+.3f] [apply $show step_pct %.4f]]
    lappend lines [format "  first pulse at %s ns after %s slide(s), %s period(s) to tracking, %s tracked periods" \
        [apply $show injection_ns %.1f] [apply $show slides %d] [apply $show acquired_periods %d] [apply $show tracked_periods %d]]
    lappend lines [format "  settled windows: spe %s then %s ps, EARLY high %s then %s, FINE span %s (%s), POL wrong %s, count wrong %s" \
        [apply $show spe_prev_ps %+.2f] [apply $show spe_ps %+.2f] [apply $show early_share_prev %.3f] \
        [apply $show early_share %.3f] [apply $show fine_span %d] [apply $show fine_tracked %d] \
        [apply $show pol_wrong %d] [apply $show count_wrong %d]]
    lappend lines [format "  spacing at the ring's crossings %s ps (PH0..PH7: %s)" \
        [apply $show spacing_ring_ps %+.2f] [apply $show spacing_ring_all %+.1f]]
    lappend lines [format "  spacing at the lane-load inputs %s ps (PH0..PH7: %s)" \
        [apply $show spacing_lane_ps %+.2f] [apply $show spacing_lane_all %+.1f]]
    set source [expr {[dict exists $found beta_own] ? "own null run" : "nominal"}]
    lappend lines [format "  spe %s ps: offset %s ps, correction %s ps, null %s ps, beta %s (%s)" \
        [apply $show spe_ps %+.2f] [apply $show offset_ps %.1f] [apply $show correction_ps %+.2f] \
        [apply $show null_ps %.1f] [apply $show beta %.3f] $source]
    if {[dict exists $found null_runs]} {
        set runs [lmap r [dict get $found null_runs] {
            format "FINE %d offset %.1f correction %+.1f ps" [dict get $r fine] [dict get $r offset_ps] [dict get $r correction_ps]
        }]
        lappend lines "  null run: [join $runs {; }]"
        lappend lines [format "  with the nominal beta %s: spe %s then %s ps" [format %.3g $hp::ringil::beta] \
            [apply $show spe_prev_nominal_beta_ps %+.2f] [apply $show spe_nominal_beta_ps %+.2f]]
    }
    set parts [expr {[dict exists $found parts] ? [dict get $found parts] : {}}]
    set cpu [lmap part {calibration band fine capture track null} {
        format "%s %s" $part [expr {[dict exists $parts $part] ? [format %.1f [dict get $parts $part]] : "-"}]
    }]
    lappend lines "  CPU s: [join $cpu {, }], whole sample [apply $show cpu_s %.1f] (of which Tcl [apply $show cpu_tcl_s %.1f])"
    if {[dict exists $found failures] && [llength [dict get $found failures]]} {
        lappend lines "  not settled in [apply $show tracked_periods %d] periods: [join [dict get $found failures] {, }]"
    }
    join $lines \n
}

# Every figure reached, as name = value lines for signoff and the table
proc hp::ringil::figures {found} {
    set lines {}
    foreach {name key format} {
        spacing_err_ps      spacing_lane_ps      abs    spe_ps            spe_ps           abs
        spacing_signed_ps   spacing_lane_ps      %.4g   spe_signed_ps     spe_ps           %.4g
        spacing_ring_ps     spacing_ring_ps      %.4g   spe_prev_ps       spe_prev_ps      %.4g
        early_share         early_share          %.4g   early_share_prev  early_share_prev %.4g
        offset_pct          offset_pct           %.4g   band              band             %d
        fine                fine                 %d     correction_ps     correction_ps    %.4g
        beta                beta                 %.4g   null_ps           null_ps          %.4g
        beta_own            beta_own             %.4g   null_own_ps       null_own_ps      %.4g
        spe_nominal_beta_ps spe_nominal_beta_ps  %.4g   tracked_periods   tracked_periods  %d
        trim_early          trim_early           %d     trim_pol          trim_pol         %d
        cpu_s               cpu_s                %.1f   cpu_tcl_s         cpu_tcl_s        %.1f
    } {
        if {![dict exists $found $key]} continue
        set value [dict get $found $key]
        if {$format eq "abs"} { set value [expr {abs($value)}]; set format %.4g }
        if {![string is double -strict $value]} { error "figure $name has no numeric value ('$value')" }
        lappend lines "$name = [format $format $value]"
    }
    if {[dict exists $found parts]} {
        dict for {part seconds} [dict get $found parts] { lappend lines "cpu_${part}_s = [format %.1f $seconds]" }
    }
    join $lines \n
}

# ---------------------------------------------------------------------------
# several samples
# ---------------------------------------------------------------------------

# Seeds from a list such as 1-20 or 1,4,7
proc hp::ringil::seeds {text} {
    set seeds {}
    foreach part [split $text ,] {
        if {[regexp {^([1-9][0-9]*)-([1-9][0-9]*)$} $part -> first last] && $first <= $last} {
            for {set seed $first} {$seed <= $last} {incr seed} { lappend seeds $seed }
        } elseif {[regexp {^[1-9][0-9]*$} $part]} {
            lappend seeds $part
        } else {
            error "seeds are whole numbers from 1, as 1-20 or 1,4,7, not '$text'"
        }
    }
    lsort -integer -unique $seeds
}

namespace eval hp::ringil {
    variable pool_event 0
    variable pool_found {}
}

proc hp::ringil::Pool_start {seed command} {
    variable pool_found
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    dict set pool_found $seed text ""
    fileevent $pipe readable [list hp::ringil::Pool_read $seed $pipe]
}

proc hp::ringil::Pool_read {seed pipe} {
    variable pool_found
    variable pool_event
    set entry [dict get $pool_found $seed]
    dict append entry text [read $pipe]
    dict set pool_found $seed $entry
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    dict set pool_found $seed status $status
    set pool_event 1
}

# Runs {seed command} pairs, jobs at a time; returns seed to {status text}
proc hp::ringil::pool {runs jobs} {
    variable pool_found
    variable pool_event
    set pool_found [dict create]
    set queue $runs
    set running 0
    set done 0
    set total [expr {[llength $runs] / 2}]
    while {$done < $total} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue seed command]
            Pool_start $seed $command
            incr running
        }
        vwait hp::ringil::pool_event
        set finished [llength [lmap {seed entry} $pool_found { if {![dict exists $entry status]} continue; set seed }]]
        set running [expr {$running - ($finished - $done)}]
        set done $finished
    }
    set results {}
    foreach {seed command} $runs {
        set entry [dict get $pool_found $seed]
        set cpu [lsearch -inline -glob $command *cpu.txt]
        hp::spice::write [file join [file dirname $cpu] run.log] [dict get $entry text]
        dict set entry cpu ""
        if {[file exists $cpu] && ![catch {open $cpu} in]} {
            set line [lindex [split [string trim [read $in]] \n] end]
            close $in
            if {[llength $line] == 2 && [string is double -strict [lindex $line 0]]} {
                dict set entry cpu [expr {[lindex $line 0] + [lindex $line 1]}]
            }
        }
        lappend results $seed $entry
    }
    return $results
}

# The eight spacing errors (ps, PH0-1 to PH7-0) at the ring's crossings and
# at the lane-load inputs, read back from a sample's printed report. A
# sample that ended before its spacing was read gives {}.
proc hp::ringil::spacings {text} {
    set found [dict create]
    foreach where {ring lane} pattern {
        {spacing at the ring's crossings}
        {spacing at the lane-load inputs}
    } {
        set lines [lsearch -all -inline -glob [split $text \n] "*$pattern *"]
        if {[llength $lines] != 1} { error "ringil report: [llength $lines] lines of the $where spacing, 1 expected" }
        if {![regexp {\(PH0\.\.PH7: ([^)]*)\)} [lindex $lines 0] -> values]} {
            error "ringil report: the $where spacing line has no PH0..PH7 list: '[lindex $lines 0]'"
        }
        if {[string trim $values] eq "-"} { return {} }
        if {[llength $values] != 8} { error "ringil report: [llength $values] $where spacings, 8 expected" }
        foreach value $values {
            if {![string is double -strict $value]} { error "ringil report: $where spacing '$value' is no number" }
        }
        dict set found $where $values
    }
    return $found
}

# Mean, sample sigma and the value largest in size of a list
proc hp::ringil::Stats {values} {
    set n [llength $values]
    if {$n == 0} { return {- - -} }
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach v $values { set sum [expr {$sum + ($v - $mean) ** 2}] }
    set sigma [expr {$n > 1 ? sqrt($sum / ($n - 1)) : 0.0}]
    set worst [lindex [lsort -real -decreasing [lmap v $values { expr {abs($v)} }]] 0]
    foreach v $values { if {abs($v) == $worst} { set worst $v; break } }
    list $mean $sigma $worst
}

namespace eval hp::ringil {
    # table columns: figure, heading, width, format, summed over the samples
    variable columns {
        band              band        4  %d     0
        fine              FINE        4  %d     0
        offset_pct        "offset %"  8  %+.3f  1
        spacing_ring_ps   "ring ps"   8  %+.2f  1
        spacing_signed_ps "lane ps"   8  %+.2f  1
        spe_prev_ps       "spe1 ps"   8  %+.2f  0
        spe_signed_ps     "spe ps"    8  %+.2f  1
        spe_nominal_beta_ps "spe0 ps" 8  %+.2f  1
        early_share_prev  EARLY1      6  %.2f   0
        early_share       EARLY       6  %.2f   0
        beta              beta        5  %.3f   1
        null_ps           "null ps"   7  %.1f   0
        tracked_periods   tracked     7  %d     0
        cpu               "CPU s"     7  %.1f   1
    }
}

# The samples' table with the mean, sigma and worst of the summed columns.
# A sample that failed keeps its row, its figures as far as it came and
# its last line as the note; the nominal part is left out of the summary.
proc hp::ringil::table {results} {
    variable columns
    set head [format %-8s sample]
    foreach {name heading width format summed} $columns { append head [format " %${width}s" $heading] }
    set lines [list $head]
    foreach {name heading width format summed} $columns { set column($name) {} }
    foreach {label entry} $results {
        set values [hp::spice::values [dict get $entry text]]
        set row [format %-8s $label]
        foreach {name heading width format summed} $columns {
            set value [expr {$name eq "cpu" ? [dict get $entry cpu] : [dict exists $values $name] ? [dict get $values $name] : ""}]
            if {$value ne "" && $summed && $label ne "nominal"} { lappend column($name) $value }
            if {$value ne ""} { set value [format $format $value] } else { set value - }
            append row [format " %${width}s" $value]
        }
        if {[dict get $entry status] != 0} {
            append row "  failed: [lindex [split [string trim [dict get $entry text]] \n] end]"
        }
        lappend lines $row
    }
    foreach label {mean sigma worst} index {0 1 2} {
        set row [format %-8s $label]
        foreach {name heading width format summed} $columns {
            set value [expr {$summed ? [lindex [Stats $column($name)] $index] : "-"}]
            if {$label eq "worst" && $name eq "cpu" && [llength $column(cpu)]} { set value [tcl::mathfunc::max {*}$column(cpu)] }
            if {[string is double -strict $value]} { set value [format $format $value] }
            append row [format " %${width}s" $value]
        }
        lappend lines $row
    }
    join $lines \n
}
