# ---------------------------------------------------------------------------
# balance.tcl  phase spacing of the free-running analog top
# ---------------------------------------------------------------------------

namespace eval hp::balance {
    # window after START falls, and the time steps a ring cycle
    variable settle  30e-9
    variable window  28e-9
    variable tail    2e-9
    variable steps   100
    variable guess   800e6
}

# ---------------------------------------------------------------------------
# cell netlist
# ---------------------------------------------------------------------------

proc hp::balance::Read {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc hp::balance::Defines {text cell} {
    regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $text
}

# hp_osc with its devices in one order whatever the extraction's, so that a
# seed gives every device the same draw in two layouts. The kit draws in
# the order the devices are read, and Magic numbers them by position.
proc hp::balance::Canonical {text} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+hp_osc\s} $line]} { set inside 1 }
        if {$inside && [string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} { set inside 0 }
        lappend lines $line
    }
    set out {}
    set inside 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+hp_osc\s} $line]} {
            set inside 1
            set devices {}
            set rest {}
            lappend out $line
            continue
        }
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
            foreach pair [lsort -index 0 $devices] { lappend out [lindex $pair 1] }
            lappend out {*}$rest $line
            continue
        }
        if {!$inside} {
            lappend out $line
        } elseif {[regexp -nocase {^\s*x} $line]} {
            lappend devices [list [join [lrange [regexp -all -inline {\S+} $line] 1 end]] $line]
        } else {
            lappend rest $line
        }
    }
    if {$inside} { error "hp::balance::Canonical: hp_osc has no .ends" }
    join $out \n
}

# The cell netlist of a run: a netlist that defines every leaf outside the
# drawn core is taken whole, one that holds only the core is put after the
# leaves from ip/, as hp::spice::setup puts the extracted core. Written to
# dir with the core in canonical order; returns its path.
proc hp::balance::cells {dir file} {
    set where hp::balance::cells
    if {![file isfile $file]} { error "$where: no cell netlist at '$file'" }
    set text [Read $file]
    if {![Defines $text hp_osc]} { error "$where: $file defines no hp_osc" }
    set parts {}
    foreach leaf $hp::spice::leaves {
        if {$leaf in $hp::spice::drawn || [Defines $text $leaf]} continue
        lappend parts [Read [file join $hp::spice::root ip $leaf.spice]]
    }
    lappend parts [Canonical $text]
    hp::spice::write [file join $dir cells.spice] [join $parts \n]\n
}

# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

# The analog top as hp::null::deck writes it, free-running with SEG low,
# run in batch to stop (s) at step (s) with every ring node and phase written.
proc hp::balance::deck {rig band fine stop step file name} {
    set preset [dict create band $band fine $fine frequency $hp::balance::guess]
    set deck [hp::null::deck $rig $preset $fine [dict create inj_en 0] $name]
    set text [Read $deck]
    if {[regsub -line {^(Vseg\s+sg_in\s+0\s+dc\s+)\S+$} $text {\10} text] != 1} {
        error "hp::balance::deck: the null deck has no SEG source line"
    }
    set vectors {}
    foreach node {a0 a1 a2 a3 b0 b1 b2 b3} { lappend vectors v(xana.$node) }
    for {set k 0} {$k < 8} {incr k} { lappend vectors v(ph$k) }
    set control [join [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran [format %.4g [expr {$step / 4}]] [format %.6g $stop] 0 [format %.4g $step]" \
        "wrdata $file [join $vectors]" "quit" ".endc" ".end"] \n]
    if {[regsub -line {^\.end$} $text $control text] != 1} {
        error "hp::balance::deck: the null deck has no .end line"
    }
    hp::spice::write $deck $text
}

# ---------------------------------------------------------------------------
# batch runs
# ---------------------------------------------------------------------------

# Under mismatch the kit's behavioural body of the detectors' trim ladder
# resistors can overflow its square once, while the operating point is
# searched ("Error: -1.4e+158, 2 out of range for ^ in line
# b.xana.xearly.xrs2.x0.brbody" at seed 1), and the run goes on. That
# message alone is taken out before the log is checked; the waveform must
# still reach the stop time.
proc hp::balance::Quiet {text} {
    regsub -all -line {^Error: [-+0-9.eE]+, 2 out of range for \^\n\s*in line b\.xana\.x(early|pol)\.xr[a-z0-9]+\.x0\.brbody$} \
        $text "" text
    return $text
}

# Runs decks side by side, at most jobs at a time, one thread each.
proc hp::balance::run_all {decks jobs} {
    for {set first 0} {$first < [llength $decks]} {incr first $jobs} {
        set running {}
        foreach deck [lrange $decks $first [expr {$first + $jobs - 1}]] {
            set log [file rootname $deck].log
            set pipe [open |[list sh -c "cd \"\$1\" && exec ngspice -b \"\$2\" > \"\$3\" 2>&1" sh \
                [file dirname $deck] [file tail $deck] [file tail $log]] r]
            lappend running $deck $log $pipe
        }
        foreach {deck log pipe} $running {
            set status [catch {close $pipe} message]
            set text [Read $log]
            if {$status} { error "ngspice failed on $deck: $message\n[hp::spice::tail $text 20]" }
            hp::spice::check_log [Quiet $text] $deck
        }
    }
}

# ---------------------------------------------------------------------------
# edges
# ---------------------------------------------------------------------------

proc hp::balance::Complement {node} {
    string map {a b b a} $node
}

proc hp::balance::Between {edges from to} {
    lmap edge $edges { if {$edge < $from || $edge > $to} continue; set edge }
}

# PH0 .. PH7 rising edges from `from` to `to` (s): at the ring's
# differential crossings and at the lane-load inputs, with the period.
proc hp::balance::edges {wave vdd from to} {
    set times [hp::wave::vector $wave time]
    if {[lindex $times end] < $to} {
        error "hp::balance::edges: the waveform ends at [lindex $times end] s, before the window's end at $to s"
    }
    set gap [expr {0.5 / $hp::balance::guess}]
    set crossings {}
    set lanes {}
    for {set k 0} {$k < 8} {incr k} {
        set node [lindex $hp::ring::phases $k]
        set difference [hp::measure::difference [hp::wave::vector $wave v(xana.$node)] \
                            [hp::wave::vector $wave v(xana.[Complement $node])]]
        set cross [hp::measure::debounce [hp::measure::crossings $times $difference 0 rise] $gap]
        set lane  [hp::measure::debounce [hp::measure::crossings $times [hp::wave::vector $wave v(ph$k)] \
                       [expr {$vdd / 2.0}] rise] $gap]
        lappend crossings [Between $cross $from $to]
        lappend lanes [Between $lane $from $to]
    }
    set period [expr {1.0 / [hp::measure::frequency [lindex $crossings 0]]}]
    dict create period $period crossings $crossings lanes $lanes
}

# ---------------------------------------------------------------------------
# spread over samples
# ---------------------------------------------------------------------------

# Spread of the samples' spacing errors about the nominal part's, each
# spacing against the same spacing of the nominal part, all pooled. The
# errors of one part sum to zero, so the sigma takes no mean out. Returns
# sigma_ps, the worst deviation with its sign and where it lies.
proc hp::balance::scatter {nominal samples} {
    set where hp::balance::scatter
    hp::measure::Numbers $where nominal $nominal 8
    if {[llength $nominal] != 8} { error "$where: nominal holds [llength $nominal] errors, not 8" }
    if {[catch {llength $samples} count] || $count < 1} { error "$where: samples must be a list of error lists" }
    set sum 0.0
    set worst ""
    set index 0
    foreach errors $samples {
        hp::measure::Numbers $where "sample $index" $errors 8
        if {[llength $errors] != 8} { error "$where: sample $index holds [llength $errors] errors, not 8" }
        foreach error $errors base $nominal k {0 1 2 3 4 5 6 7} {
            set deviation [expr {$error - $base}]
            set sum [expr {$sum + $deviation ** 2}]
            if {$worst eq "" || abs($deviation) > abs($worst)} {
                set worst $deviation
                set worst_at [list $index $k]
            }
        }
        incr index
    }
    dict create sigma_ps [expr {sqrt($sum / (8 * $count))}] worst_ps $worst worst_at $worst_at count $count
}

# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

proc hp::balance::Row {label errors} {
    format "%-12s %s" $label [join [lmap error $errors { format %+7.2f $error }]]
}

proc hp::balance::Header {} {
    set names {}
    for {set k 0} {$k < 8} {incr k} { lappend names [format %7s PH$k-[expr {($k + 1) % 8}]] }
    format "%-12s %s" "" [join $names]
}

# Spacing of one run as hp::measure::spacing gives it, at the crossings
# and at the lanes.
proc hp::balance::figures {edges} {
    set T [dict get $edges period]
    dict create period $T \
        crossings [hp::measure::spacing [dict get $edges crossings] $T] \
        lanes     [hp::measure::spacing [dict get $edges lanes] $T]
}

proc hp::balance::report {found} {
    set lines [list [Header]]
    foreach key {crossings lanes} {
        lappend lines [Row $key [dict get $found $key errors_ps]]
    }
    foreach key {crossings lanes} {
        set worst_k [dict get $found $key worst_k]
        lappend lines [format "worst at the %-9s %+.2f ps (PH%d to PH%d)" $key \
            [dict get $found $key worst_ps] $worst_k [expr {($worst_k + 1) % 8}]]
    }
    join $lines \n
}
