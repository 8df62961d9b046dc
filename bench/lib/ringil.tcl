# ---------------------------------------------------------------------------
# ringil.tcl  injection-locked ring under mismatch, calibrated and tracked
# ---------------------------------------------------------------------------

namespace eval hp::ringil {
    variable f_ref 50e6

    # START falls at release; hp_ctrl leaves reset at logic and holds the
    # preset registers from the third reference edge on
    variable release 1e-9
    variable logic   5e-9

    # The first free-running window starts on the first reference edge after
    # settle, and each window is one reference period long.
    variable settle  9e-9

    # FINE nominal step (share of f a code), for the second search point
    variable gain    4.5e-4

    # aim: pulse to rising crossing within aim_window of a cycle, else one
    # slide of slide codes
    variable aim_window   0.2
    variable slide        64

    # VR's lag after a FINE step, from the step response at tt (schematic)
    variable dac_tau      3.5e-9

    # Injection starts with SEG high for capture periods. Tracking runs
    # track periods, then measured ones, and goes on by extend periods while
    # the correction is over one LSB of drift, up to most periods in all.
    # FINE then returns to the preset with injection on for held_settle and
    # held_count periods, unless the preset's offset is over held_limit (a
    # share), twice the +-0.8 % lock range.
    variable capture      1
    variable track        0
    variable measured     2
    variable extend       1
    variable most         6
    variable held_settle  1
    variable held_count   1
    variable held_limit   0.016

    # The injection strength of the nominal part at tt, SEG low (loop bench
    # at tt on the extracted core of the lvt ring). A null run of its own at
    # three FINE codes would cost each sample some 24 settled periods, more
    # than its budget, so the null comes from the tracked window's correction
    # through this slope.
    variable beta         0.710

    # calibration deck time step (s), and the periods CAL stays high with
    # one vote a bit (three reads for each of six bits)
    variable cal_step     500e-12
    variable cal_periods  18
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
# point, and Wells checks them.
proc hp::ringil::Nodesets {} {
    set nodes {}
    foreach detector {xearly xpol} {
        foreach well {wn wp} { lappend nodes "v(xana.$detector.$well)=1.7" }
    }
    list ".nodeset [join $nodes]"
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
# both (checked by Draws).
proc hp::ringil::Analog {rig band} {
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
    lappend lines "Cearly   early 0 5f" "Cpol     pol 0 5f" "" {*}[Nodesets] "" \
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

# The sample deck: hp_ctrl through d_cosim drives FINE from reset on, the
# detectors hold the codes that the calibration found, and INJ_EN and SEG
# are the logic's or the bench's, whichever is high.
proc hp::ringil::deck {rig preset N trim path} {
    set vdd [dict get $rig vdd]
    lassign $trim early pol
    set lines [list "holdphase ringil sample at N = $N" {*}[Analog $rig [dict get $preset band]]]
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
    lappend lines ".options method=trap xtrtol=7 rshunt=1e12" ".end"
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

# The code at which a line through two measured codes meets the target
proc hp::ringil::secant {code0 f0 code1 f1 target} {
    set where hp::ringil::secant
    foreach name {code0 f0 code1 f1 target} { hp::measure::Number $where $name [set $name] }
    if {$f1 == $f0} { error "$where: FINE $code0 and $code1 give the same frequency" }
    expr {$code0 + ($target - $f0) * ($code1 - $code0) / double($f1 - $f0)}
}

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

# ---------------------------------------------------------------------------
# sample run
# ---------------------------------------------------------------------------

proc hp::ringil::Vectors {} {
    set vectors {v(ckr) v(xana.inj) v(xana.a0) v(xana.b0) v(early) v(pol) v(early_q) v(pol_q) v(tracking) v(inj_en)
                 v(seg) v(locked)}
    for {set k 0} {$k < 8} {incr k} { lappend vectors v(ph$k) }
    for {set bit 0} {$bit < 9} {incr bit} { lappend vectors v(fine$bit) }
    return $vectors
}

# Runs the session on to time stop and returns its waveform so far
proc hp::ringil::Look {sessionName stop file} {
    upvar 1 $sessionName session
    hp::spice::send session "delete all"
    hp::spice::send session "stop when time > [format %.6g $stop]"
    hp::spice::run_to session resume $stop
    hp::spice::send session "wrdata $file [join [Vectors]]"
    set wave [hp::wave::read $file]
    if {[lindex [dict get $wave time] end] < $stop - 1e-12} {
        error "ringil: the transient ended at [lindex [dict get $wave time] end] s, before $stop s ($file)"
    }
    return $wave
}

# Edges of a waveform: reference clock, pulse centres, PH0 .. PH7 rising
proc hp::ringil::Edges {wave vdd T} {
    set times [dict get $wave time]
    set level [expr {$vdd / 2.0}]
    set phases {}
    for {set k 0} {$k < 8} {incr k} {
        lappend phases [hp::measure::debounce [hp::measure::crossings $times [dict get $wave v(ph$k)] $level rise] [expr {$T / 2}]]
    }
    set inj [dict get $wave v(xana.inj)]
    dict create \
        ckr     [hp::measure::crossings $times [dict get $wave v(ckr)] $level rise] \
        centres [hp::null::centres [hp::measure::crossings $times $inj $level rise] [hp::measure::crossings $times $inj $level fall]] \
        phases  $phases \
        ring    [hp::measure::debounce [hp::measure::crossings $times [hp::measure::difference \
                     [dict get $wave v(xana.a0)] [dict get $wave v(xana.b0)]] 0 rise] [expr {$T / 2}]]
}

# The first reference edge at or after time t
proc hp::ringil::Edge_after {ckr t} {
    foreach edge $ckr { if {$edge >= $t} { return $edge } }
    error "ringil: no reference edge after [format %.4g $t] s"
}

# Sets FINE on the preset inputs, which drive the DAC until tracking starts
proc hp::ringil::Fine {sessionName code vdd} {
    upvar 1 $sessionName session
    if {$code < 0 || $code > 511} { error "ringil: FINE $code lies outside 0 to 511" }
    for {set bit 0} {$bit < 9} {incr bit} {
        hp::spice::send session "alter vfp$bit = [expr {(($code >> $bit) & 1) ? $vdd : 0}]"
    }
}

# Phase of the ring's rising a0 - b0 crossing against a pulse centre, in
# cycles from -0.5 to 0.5, forecast from its last edges at frequency f
proc hp::ringil::Phase {ring centre f} {
    set offset [expr {($centre - [lindex $ring end]) * $f}]
    expr {$offset - round($offset)}
}

# Injection points (undisturbed offset, correction) between two times whose
# injections follow each other by exactly N PH0 edges
proc hp::ringil::Points {edges N from to} {
    set centres [lmap c [dict get $edges centres] { if {$c < $from || $c > $to} continue; set c }]
    if {![llength $centres]} { return {} }
    hp::null::points [lindex [dict get $edges phases] 0] $centres $N
}

# Reference periods in a window whose two pulses hold other than N PH0 edges
proc hp::ringil::Slips {edges N from to} {
    set centres [lmap c [dict get $edges centres] { if {$c < $from || $c > $to} continue; set c }]
    if {[llength $centres] < 2} { error "ringil: [llength $centres] pulse(s) between [format %.4g $from] and [format %.4g $to] s, 2 needed" }
    set wrong 0
    foreach count [hp::track::counts [lindex [dict get $edges phases] 0] $centres] {
        if {$count != $N} { incr wrong }
    }
    return $wrong
}

# One mismatch sample at ratio N from the preset codes (band, fine), in the
# run folder dir. Every figure found is put in the variable foundName as it
# is measured, so that a run that stops early still shows how far it came.
# Fails when a simulation fails, a measure is missing or the sample does not
# lock; failure names the rule when the run itself went through.
proc hp::ringil::sample {rig preset N dir foundName} {
    upvar 1 $foundName found
    variable f_ref
    variable settle
    variable gain
    variable aim_window
    variable slide
    variable capture
    variable track
    variable measured
    variable extend
    variable most
    variable held_settle
    variable held_count
    variable held_limit
    variable beta
    variable cal_step
    variable cal_periods
    set vdd    [dict get $rig vdd]
    set T_ref  [expr {1.0 / $f_ref}]
    set T      [expr {$T_ref / $N}]
    set target [expr {$N * $f_ref}]
    set preset_fine [dict get $preset fine]
    set file   [file join $dir sample.dat]
    set found  [dict create netlist [netlist_kind [dict get $rig cells]] band [dict get $preset band] preset_fine $preset_fine]
    set clock0 [clock milliseconds]

    # detector calibration on the sample's own detector devices
    set deck [deck $rig $preset $N {32 32} [file join $dir sample.sp]]
    set session [hp::spice::session $deck]
    foreach command {"set num_threads=1" "set wr_singlescale" "set wr_vecnames"} { hp::spice::send session $command }
    try {
        set copied [mismatch session {xana.xearly. xana.xpol.}]
        set text [hp::spice::run [cal_deck $rig [file join $dir cal.sp] $cal_step $copied]]
        dict set found copied [check_copy $copied $text]
        check_wells $text $vdd
        set values [hp::spice::values $text]
        hp::spice::need $values {trim_early trim_pol cal_periods failures} "ringil calibration"
        if {[dict get $values failures] != 0 || abs([dict get $values cal_periods] - $cal_periods) > 0.5} {
            error "ringil: the detector calibration failed ([dict get $values failures] failures, CAL high [dict get $values cal_periods] periods)"
        }
        set trim [list [expr {round([dict get $values trim_early])}] [expr {round([dict get $values trim_pol])}]]
        dict set found cal_s [expr {([clock milliseconds] - $clock0) / 1000.0}]
        dict set found trim_early [lindex $trim 0]
        dict set found trim_pol   [lindex $trim 1]
        foreach prefix {vvte vtpe} code [list [lindex $trim 0] [lindex $trim 0]] {
            for {set bit 0} {$bit < 6} {incr bit} { hp::spice::send session "alter $prefix$bit = [expr {(($code >> $bit) & 1) ? $vdd : 0}]" }
        }
        foreach prefix {vvtp vtpp} code [list [lindex $trim 1] [lindex $trim 1]] {
            for {set bit 0} {$bit < 6} {incr bit} { hp::spice::send session "alter $prefix$bit = [expr {(($code >> $bit) & 1) ? $vdd : 0}]" }
        }

        # free-running at the preset: window A, one reference period
        set step [expr {$T / 50}]
        set stop [expr {$settle + $T_ref + 3e-9}]
        hp::spice::send session "stop when time > [format %.6g $stop]"
        hp::spice::run_to session "tran [format %.3g [expr {$step / 4}]] 4u 0 [format %.3g $step]" $stop
        Wells session $vdd
        hp::spice::send session "wrdata $file [join [Vectors]]"
        set edges [Edges [hp::wave::read $file] $vdd $T]
        set ckr [dict get $edges ckr]
        set a0 [Edge_after $ckr $settle]
        set a1 [Edge_after $ckr [expr {$a0 + $T_ref / 2}]]
        set f_preset [frequency [lindex [dict get $edges phases] 0] $a0 $a1]
        dict set found offset_pct [expr {($f_preset / $target - 1) * 100}]

        # second point: the code that the nominal step puts on target, moved
        # so that the ring slides onto the pulse over window B
        set now  $stop
        set b1   [expr {$a1 + 2 * $T_ref}]
        set aim  [Phase [dict get $edges ring] [expr {$a1 + $T_ref + $hp::null::pulse_delay}] $f_preset]
        set aim  [expr {$aim + ($f_preset - $target) * ($now - $a1 - $T_ref)}]
        set aim  [expr {$aim - round($aim)}]
        set guess [expr {$preset_fine - ($f_preset / $target - 1) / $gain}]
        set move  [expr {-$aim / ($gain * $target * ($b1 - $now))}]
        set second [expr {max(0, min(511, round($guess + $move)))}]
        if {abs($second - $preset_fine) < 8} { set second [expr {$preset_fine + ($second >= $preset_fine ? 8 : -8)}] }
        Fine session $second $vdd
        set stop [expr {$b1 + 2e-9}]
        hp::spice::send session "delete all"
        hp::spice::send session "stop when time > [format %.6g $stop]"
        hp::spice::run_to session resume $stop
        hp::spice::send session "wrdata $file [join [Vectors]]"
        set edges [Edges [hp::wave::read $file] $vdd $T]
        set ckr [dict get $edges ckr]
        set b0 [Edge_after $ckr [expr {$b1 - 1.5 * $T_ref}]]
        set b1 [Edge_after $ckr [expr {$b0 + $T_ref / 2}]]
        set f_second [frequency [lindex [dict get $edges phases] 0] $b0 $b1]
        set exact [secant $preset_fine $f_preset $second $f_second $target]
        set share [expr {($f_second - $f_preset) / ($second - $preset_fine) / $target}]
        set start [expr {round($exact)}]
        if {$start < 0 || $start > 511} { error "ringil: the fine search puts N x fREF at FINE [format %.1f $exact], outside 0 to 511" }
        dict set found second_fine $second
        dict set found search_fine $exact
        dict set found step_pct [expr {$share * 100}]
        Fine session $start $vdd
        set now $stop

        # Aim: the rising crossing's phase at the coming pulses, forecast
        # from window B at the new code's frequency, which VR reaches about
        # dac_tau after a code change. When no pulse within two periods is
        # near enough, FINE is moved by slide codes for the time that closes
        # the gap, whose two code changes cancel in VR's lag.
        set ring  [dict get $edges ring]
        set f_start [expr {$f_preset + ($start - $preset_fine) * ($f_second - $f_preset) / double($second - $preset_fine)}]
        set last  [lindex $ckr end]
        set forecast {{centre} {
            upvar 1 ring ring f_second f_second f_start f_start now now
            set offset [expr {[hp::ringil::Phase $ring $centre $f_second]
                              - ($f_second - $f_start) * ($centre - $now - $hp::ringil::dac_tau)}]
            expr {$offset - round($offset)}
        }}
        set chosen ""
        for {set k 1} {$k <= 3} {incr k} {
            set centre [expr {$last + $k * $T_ref + $hp::null::pulse_delay}]
            if {$centre - 0.45 * $T_ref < $now + 1e-9 || $k > 2} continue
            if {abs([apply $forecast $centre]) <= $aim_window} { set chosen $centre; break }
        }
        if {$chosen eq ""} {
            set gap  [apply $forecast [expr {$last + 2 * $T_ref + $hp::null::pulse_delay}]]
            set code [expr {max(0, min(511, $gap > 0 ? $start - $slide : $start + $slide))}]
            set hold [expr {abs($gap) / abs(($f_second - $f_preset) / double($second - $preset_fine) * ($code - $start))}]
            Fine session $code $vdd
            hp::spice::send session "delete all"
            hp::spice::send session "stop when time > [format %.6g [expr {$now + $hold}]]"
            hp::spice::run_to session resume [expr {$now + $hold}]
            Fine session $start $vdd
            set slid [expr {$gap > 0 ? -abs($gap) : abs($gap)}]
            for {set k 1} {$k <= 4} {incr k} {
                set centre [expr {$last + $k * $T_ref + $hp::null::pulse_delay}]
                if {$centre - 0.45 * $T_ref < $now + $hold + 4 * $hp::ringil::dac_tau} continue
                set offset [expr {[apply $forecast $centre] + $slid}]
                set offset [expr {$offset - round($offset)}]
                if {abs($offset) <= $aim_window} { set chosen $centre; break }
            }
            if {$chosen eq ""} { error "ringil: no pulse within four periods meets the ring after one slide" }
            dict set found slides 1
        }
        dict set found aim_cycles [apply $forecast $chosen]

        # injection from the aimed pulse, SEG high for the capture, and
        # hp_ctrl tracking from its first capture edge
        set raise [expr {$chosen - 0.45 * $T_ref}]
        hp::spice::send session "delete all"
        hp::spice::send session "stop when time > [format %.6g $raise]"
        hp::spice::run_to session resume $raise
        foreach source {vbinj vbseg} { hp::spice::send session "alter $source = $vdd" }
        set injected $chosen
        dict set found free_s [expr {([clock milliseconds] - $clock0) / 1000.0 - [dict get $found cal_s]}]
        dict set found injection_ns [expr {$injected * 1e9}]
        set stop [expr {$injected + ($capture - 0.45) * $T_ref}]
        hp::spice::send session "delete all"
        hp::spice::send session "stop when time > [format %.6g $stop]"
        hp::spice::run_to session resume $stop
        hp::spice::send session "alter vbseg = 0"
        hp::spice::send session "alter vtgo = $vdd"

        # tracked periods, counted from the edge at which the logic took over
        set lsb_ps [expr {$N * $T * abs($share) * 1e12}]
        dict set found lsb_ps $lsb_ps
        # The logic takes over on the edge after TRACK_GO, and the run goes
        # on just past the last measured period, far enough for the edges
        # that close it.
        set stop [expr {$injected - $hp::null::pulse_delay + ($track + $measured + 1) * $T_ref + 3e-9}]
        while {1} {
            set wave  [Look session $stop $file]
            set edges [Edges $wave $vdd $T]
            set samples [hp::track::samples $wave $vdd]
            set go [lsearch -exact [lmap s $samples { dict get $s inj_en }] 1]
            if {$go < 0} { error "ringil: hp_ctrl did not start tracking by [format %.1f [expr {$stop * 1e9}]] ns" }
            set go_edge [dict get [lindex $samples $go] edge]
            set tracked [expr {[llength $samples] - $go}]
            if {$tracked >= $track + $measured} {
                set window [lrange $samples end-[expr {$measured - 1}] end]
                set from [dict get [lindex $window 0] edge]
                set to   [expr {[dict get [lindex $window end] edge] + $T_ref}]
                set points [Points $edges $N [expr {$from - 0.1 * $T_ref}] [expr {$to - 0.1 * $T_ref}]]
                if {[llength $points] < $measured} { error "ringil: [llength $points] injection point(s) in the tracked window, $measured needed" }
                set correction [expr {[::tcl::mathop::+ {*}[lmap p $points { dict get $p correction }]] / [llength $points] * 1e12}]
                if {abs($correction) <= $lsb_ps || $tracked >= $most} break
            }
            set stop [expr {$stop + $extend * $T_ref}]
        }
        dict set found tracked_periods $tracked
        dict set found go_ns [expr {$go_edge * 1e9}]
        dict set found correction_ps $correction
        dict set found fine_tracked [lmap s $window { dict get $s fine }]
        dict set found early_tracked [lmap s $window { dict get $s early_q }]
        dict set found pol_wrong [llength [lsearch -all -exact [lmap s [lrange $samples $go end] { dict get $s pol_q }] 0]]
        dict set found slips [Slips $edges $N [expr {$from - 0.1 * $T_ref}] [expr {$to - 0.1 * $T_ref}]]
        set tracked_window [list $from $to]
        set tracked_points $points
        set tracked_spacing [spacing [dict get $edges phases] $from $to $T]
        dict set found spacing_tracked_ps [dict get $tracked_spacing worst_ps]
        dict set found spacing_tracked_all [dict get $tracked_spacing errors_ps]

        # FINE back to the preset with injection on and no tracking
        if {abs([dict get $found offset_pct]) <= $held_limit * 100} {
            set back $stop
            Fine session $preset_fine $vdd
            hp::spice::send session "alter vtgo = 0"
            set last [lindex [dict get $edges ckr] end]
            set held_from [expr {$last + ceil(($back + ($held_settle - 0.1) * $T_ref - $last) / $T_ref) * $T_ref}]
            set stop [expr {$held_from + $held_count * $T_ref + 3e-9}]
            set wave  [Look session $stop $file]
            set edges [Edges $wave $vdd $T]
            set held_from [Edge_after [dict get $edges ckr] [expr {$held_from - 0.1 * $T_ref}]]
            set held_to   [expr {$held_from + $held_count * $T_ref}]
            set slipped [Slips $edges $N [expr {$held_from - 0.1 * $T_ref}] [expr {$held_to + 0.1 * $T_ref}]]
            dict set found held_slips $slipped
            if {$slipped == 0} {
                dict set found spacing_held_ps [dict get [spacing [dict get $edges phases] $held_from $held_to $T] worst_ps]
            }
        }
        hp::spice::finish session
        dict set found run_s [expr {([clock milliseconds] - $clock0) / 1000.0}]
    } on error {message options} {
        catch {hp::spice::finish session}
        return -options $options $message
    }

    # The null lies where the injection would make no correction, on a line
    # of slope -beta through the tracked window's mean offset and correction.
    set offset [expr {[::tcl::mathop::+ {*}[lmap p $tracked_points { dict get $p offset }]] / [llength $tracked_points]}]
    dict set found beta $beta
    dict set found null_ps [expr {$offset * 1e12 + [dict get $found correction_ps] / $beta}]
    dict set found spe_ps [expr {-[dict get $found correction_ps] / $beta}]

    # lock over the tracked window
    set failures {}
    if {[dict get $found slips] != 0} { lappend failures slips }
    if {[dict get $found pol_wrong] != 0} { lappend failures pol_wrong }
    if {abs([dict get $found correction_ps]) > $lsb_ps} { lappend failures correction_over_lsb }
    dict set found failures $failures
    return $found
}

# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

# One line of every figure a sample has reached, "-" for the rest
proc hp::ringil::report {seed found} {
    set show {{key format} {
        upvar 1 found found
        if {![dict exists $found $key]} { return - }
        set value [dict get $found $key]
        if {[llength $value] > 1} { return [join [lmap v $value { format $format $v }] " "] }
        format $format $value
    }}
    set lines [list [format "seed %s (%s, tt): trims EARLY %s POL %s from %s copied elements" $seed \
        [apply $show netlist %s] [apply $show trim_early %d] [apply $show trim_pol %d] [apply $show copied %d]]]
    lappend lines [format "  free-running at band %s FINE %s: offset %s %%; second point FINE %s, N x fREF at FINE %s, step %s %% a code" \
        [apply $show band %d] [apply $show preset_fine %d] [apply $show offset_pct %+.3f] [apply $show second_fine %d] \
        [apply $show search_fine %.2f] [apply $show step_pct %.4f]]
    lappend lines [format "  injection at %s ns after %s slide(s), tracking from %s ns for %s periods, FINE %s, EARLY %s" \
        [apply $show injection_ns %.1f] [expr {[dict exists $found slides] ? [dict get $found slides] : 0}] \
        [apply $show go_ns %.1f] [apply $show tracked_periods %d] [apply $show fine_tracked %d] [apply $show early_tracked %d]]
    lappend lines [format "  tracked: spacing %s ps (PH0..PH7: %s), spe %s ps, correction %s ps (one LSB %s ps), null %s ps (beta %s), slips %s, POL wrong %s" \
        [apply $show spacing_tracked_ps %+.2f] [apply $show spacing_tracked_all %+.1f] [apply $show spe_ps %+.2f] \
        [apply $show correction_ps %+.2f] [apply $show lsb_ps %.1f] [apply $show null_ps %.1f] [apply $show beta %.3f] \
        [apply $show slips %d] [apply $show pol_wrong %d]]
    set held [expr {![dict exists $found held_slips] ? ([dict exists $found run_s] ? "not run, the preset's offset is over twice the lock range" : "-") : [dict get $found held_slips] == 0
        ? "[apply $show spacing_held_ps %+.2f] ps" : "no lock ([dict get $found held_slips] periods without N edges)"}]
    lappend lines "  held at the preset FINE, no tracking: spacing $held"
    lappend lines [format "  wall time: calibration %s s, free-running search %s s, whole run %s s" \
        [apply $show cal_s %.1f] [apply $show free_s %.1f] [apply $show run_s %.1f]]
    if {[dict exists $found failures] && [llength [dict get $found failures]]} {
        lappend lines "  failed: [join [dict get $found failures] {, }]"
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

# The samples' table with the mean, sigma and worst of every column
proc hp::ringil::table {results} {
    set rows {}
    set columns {offset_preset_pct spacing_held_ps spacing_signed_ps spe_signed_ps cpu}
    foreach name $columns { set column($name) {} }
    foreach {seed entry} $results {
        set values [hp::spice::values [dict get $entry text]]
        set cells {}
        foreach name $columns {
            if {$name eq "cpu"} {
                set value [dict get $entry cpu]
            } else {
                set value [expr {[dict exists $values [string tolower $name]] ? [dict get $values [string tolower $name]] : ""}]
            }
            if {$value ne ""} { lappend column($name) $value }
            lappend cells $value
        }
        lassign $cells offset held spacing spe cpu
        if {$held eq ""} {
            set held [expr {[string match "*not run*" [dict get $entry text]] ? "not run" :
                            [string match "*spacing no lock*" [dict get $entry text]] ? "no lock" : "-"}]
        }
        set note [expr {[dict get $entry status] == 0 ? "" : [lindex [split [string trim [dict get $entry text]] \n] end]}]
        lappend rows [format "%-6s %10s %12s %12s %9s %8s  %s" $seed \
            [Cell $offset %+.3f] [Cell $held %+.2f] [Cell $spacing %+.2f] [Cell $spe %+.2f] [Cell $cpu %.1f] $note]
    }
    set lines [list [format "%-6s %10s %12s %12s %9s %8s" seed "offset %" "held ps" "spacing ps" "spe ps" "CPU s"]]
    lappend lines {*}$rows
    foreach label {mean sigma worst} index {0 1 2} {
        set cells [lmap name $columns { lindex [Stats $column($name)] $index }]
        lassign $cells offset held spacing spe cpu
        if {$label eq "worst"} { set cpu [expr {[llength $column(cpu)] ? [tcl::mathfunc::max {*}$column(cpu)] : "-"}] }
        lappend lines [format "%-6s %10s %12s %12s %9s %8s" $label \
            [Cell $offset %+.3f] [Cell $held %+.2f] [Cell $spacing %+.2f] [Cell $spe %+.2f] [Cell $cpu %.1f]]
    }
    join $lines \n
}

proc hp::ringil::Cell {value format} {
    if {![string is double -strict $value]} { return $value }
    format $format $value
}
