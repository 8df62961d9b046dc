#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# phbuf.tcl  phase buffer on the ring's own waveform, and in the ring
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring preset phbuf} {
    source [file join $here lib $library.tcl]
}

set options [hp::phbuf::options $argv $hp::spice::root]
set corner  [hp::spice::corner [dict get $options corner]]
set dir     [dict get $options dir]
set cell    [dict get $options cell]
set seeds   [dict get $options seeds]
set vdd     [dict get $corner vdd]
file mkdir $dir

# nominal first, then one folder a seed
proc samples {seeds} {
    set found [list nominal 1 0]
    for {set seed 1} {$seed <= $seeds} {incr seed} { lappend found [format seed%02d $seed] $seed 1 }
    return $found
}

proc finish {code} {
    flush stdout
    exit $code
}

if {[catch {

if {[dict get $options spread]} {

    # -----------------------------------------------------------------------
    # ring context: free-running core, nominal and seeds
    # -----------------------------------------------------------------------

    # 60 ns lets the buffers' bias settle after START, then 16 periods are
    # measured at 200 steps a cycle of the 764 MHz the review found.
    set guess  764e6
    set count  16
    set from   [expr {1e-9 + 60e-9}]
    set stop   [expr {$from + ($count + 1.5) / $guess}]
    set step   [expr {1.0 / (200 * $guess)}]
    set decks {}
    set files {}
    foreach {name seed mismatch} [samples $seeds] {
        set folder [file join $dir ring_$name]
        lassign [hp::phbuf::setup $folder [dict get $corner name] $mismatch $seed $cell] header cells
        set file [file join $folder ring.dat]
        lappend decks [hp::spice::write [file join $folder ring.sp] [hp::phbuf::ring_deck $header $cells $vdd $stop $step $file]]
        lappend files $name $file
    }
    hp::spice::run_all $decks 2

    puts [format "phase buffers in the free-running core at %s, %s, %.1f mA into VR, band %d" \
        [dict get $corner name] [file tail $cell] [expr {$hp::phbuf::feed * 1e3}] $hp::phbuf::band]
    puts [format "%-8s %9s %12s %12s %12s %12s" sample "f MHz" "cross worst" "cross sigma" "lane worst" "lane sigma"]
    set pooled_cross {}
    set pooled_lane  {}
    set worst_cross  {}
    set worst_lane   {}
    foreach {name file} $files {
        set edges [hp::phbuf::ring_edges $file $vdd $from]
        set T [dict get $edges period]
        set cross [hp::phbuf::spacing [dict get $edges crossings] $T]
        set lane  [hp::phbuf::spacing [dict get $edges lanes] $T]
        puts [format "%-8s %9.2f %+12.2f %12.2f %+12.2f %12.2f" $name [expr {1e-6 / $T}] \
            [dict get $cross worst_ps] [dict get $cross sigma_ps] [dict get $lane worst_ps] [dict get $lane sigma_ps]]
        set tag [expr {$name eq "nominal" ? "nominal" : "seed[scan [string range $name 4 end] %d]"}]
        hp::spice::figure ${tag}_cross_worst_ps [dict get $cross worst_ps] %.2f
        hp::spice::figure ${tag}_cross_sigma_ps [dict get $cross sigma_ps] %.2f
        hp::spice::figure ${tag}_lane_worst_ps  [dict get $lane worst_ps] %.2f
        hp::spice::figure ${tag}_lane_sigma_ps  [dict get $lane sigma_ps] %.2f
        if {$name eq "nominal"} {
            set nominal $edges
            set nominal_cross $cross
            set nominal_lane  $lane
            continue
        }
        lappend pooled_cross {*}[dict get $cross errors_ps]
        lappend pooled_lane  {*}[dict get $lane errors_ps]
        lappend worst_cross  [expr {abs([dict get $cross worst_ps])}]
        lappend worst_lane   [expr {abs([dict get $lane worst_ps])}]
    }

    # every buffer's delay in the nominal part, and its settling after START
    set delays [lmap delay [dict get $nominal delays] { expr {$delay * 1e12} }]
    set middle [lmap delay [dict get $nominal middle_delays] { expr {$delay * 1e12} }]
    puts "nominal spacing errors at the crossings (ps): [join [lmap e [dict get $nominal_cross errors_ps] { format %+.2f $e }]]"
    puts "nominal spacing errors at the lanes (ps):     [join [lmap e [dict get $nominal_lane errors_ps] { format %+.2f $e }]]"
    puts "nominal delays from the crossings (ps):       [join [lmap d $delays { format %.2f $d }]]"
    puts "nominal delays from the node middles (ps):    [join [lmap d $middle { format %.2f $d }]]"
    for {set k 0} {$k < 8} {incr k} { hp::spice::figure nominal_delay${k}_ps [lindex $delays $k] %.2f }
    hp::spice::figure nominal_delay_spread_ps [expr {[tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]}]
    hp::spice::figure nominal_middle_spread_ps [expr {[tcl::mathfunc::max {*}$middle] - [tcl::mathfunc::min {*}$middle]}]
    set settle [hp::phbuf::settled [lindex [dict get $nominal inputs] 0] [lindex [dict get $nominal outputs] 0] 1e-12]
    hp::spice::figure nominal_settle_ns [expr {($settle - 1e-9) * 1e9}]
    if {$seeds >= 2} {
        hp::spice::figure cross_sigma_ps [hp::phbuf::sigma $pooled_cross]
        hp::spice::figure lane_sigma_ps  [hp::phbuf::sigma $pooled_lane]
    }
    hp::spice::figure cross_worst_min_ps [tcl::mathfunc::min {*}$worst_cross]
    hp::spice::figure cross_worst_max_ps [tcl::mathfunc::max {*}$worst_cross]
    hp::spice::figure lane_worst_min_ps  [tcl::mathfunc::min {*}$worst_lane]
    hp::spice::figure lane_worst_max_ps  [tcl::mathfunc::max {*}$worst_lane]

} else {

    # -----------------------------------------------------------------------
    # preset codes on the ring rig
    # -----------------------------------------------------------------------

    set folder [file join $dir rig]
    lassign [hp::phbuf::setup $folder [dict get $corner name] 0 1 $cell] header cells
    set rig [hp::ring::rig $header $cells $folder $vdd]
    set targets {800 800e6 400 400e6}
    set codes [dict create]
    foreach {tag target} $targets {index} {0 2} {
        if {[llength [dict get $options codes]]} {
            lassign [lrange [dict get $options codes] $index $index+1] band fine
            set frequency $target
        } else {
            set preset [hp::preset::search $rig $target]
            lassign [list [dict get $preset band] [dict get $preset fine] [dict get $preset frequency]] band fine frequency
        }
        dict set codes $tag [list $band $fine $frequency]
        puts [format "preset %s MHz: band %d FINE %d (%.2f MHz on the ring rig)" $tag $band $fine [expr {$frequency / 1e6}]]
    }

    # -----------------------------------------------------------------------
    # ring waveforms
    # -----------------------------------------------------------------------

    # 30 cycles after START, then the last 8 whole periods of a0 are folded
    # into one, at 250 steps a cycle.
    set decks {}
    set waves {}
    foreach {tag target} $targets {
        lassign [dict get $codes $tag] band fine frequency
        set stop [expr {$hp::ring::release + 40.0 / $frequency}]
        set run [list $band $fine $stop [expr {1.0 / (250 * $frequency)}]]
        lassign [hp::ring::prepare $rig wave$tag [list $run] {} {a0 b0}] deck found
        lappend decks $deck
        lappend waves $tag [lindex $found 0] [expr {$hp::ring::release + 30.0 / $frequency}]
    }
    hp::spice::run_all $decks 2
    set shapes [dict create]
    foreach {tag file from} $waves {
        set wave  [hp::wave::read $file]
        set times [hp::wave::vector $wave time]
        set first [lsearch -sorted -real -bisect $times $from]
        set shape [hp::phbuf::period [lrange $times $first end] [lrange [hp::wave::vector $wave v(a0)] $first end] \
                       $hp::phbuf::folded $hp::phbuf::samples]
        dict set shapes $tag $shape
        puts [format "a0 at %s MHz: %.2f MHz, %.3f to %.3f V, middle %.3f V" $tag [expr {1e-6 / [dict get $shape period]}] \
            [dict get $shape low] [dict get $shape high] [dict get $shape level]]
    }

    # -----------------------------------------------------------------------
    # buffer runs, nominal and seeds
    # -----------------------------------------------------------------------

    # The coupling bias settles within some 15 ns; 40 periods and at least
    # 60 ns pass before the measured periods.
    set decks {}
    set runs {}
    foreach {tag target} $targets {
        set shape  [dict get $shapes $tag]
        set period [dict get $shape period]
        set settle [expr {max(60e-9, 40 * $period)}]
        set stop   [expr {$settle + ($hp::phbuf::measured + 0.5) * $period}]
        foreach {name seed mismatch} [samples $seeds] {
            set folder [file join $dir f$tag $name]
            lassign [hp::phbuf::setup $folder [dict get $corner name] $mismatch $seed $cell] header cells
            set file [file join $folder buffer.dat]
            lappend decks [hp::spice::write [file join $folder buffer.sp] \
                [hp::phbuf::cell_deck $header $cells $shape $vdd $settle $stop $file]]
            lappend runs $tag $name $file
        }
    }
    hp::spice::run_all $decks 2

    # -----------------------------------------------------------------------
    # figures
    # -----------------------------------------------------------------------

    foreach {tag target} $targets {
        lassign [dict get $codes $tag] band fine frequency
        set shape [dict get $shapes $tag]
        puts [format "hp_phbuf at %s, %s, %s MHz preset (band %d FINE %d)" [dict get $corner name] [file tail $cell] $tag $band $fine]
        puts [format "%-8s %10s %10s" sample "rise ps" "fall ps"]
        set rises {}
        set falls {}
        foreach {run name file} $runs {
            if {$run ne $tag} continue
            set found [hp::phbuf::cell_figures $file $shape $vdd]
            puts [format "%-8s %10.2f %10.2f" $name [dict get $found rise_ps] [dict get $found fall_ps]]
            if {$name eq "nominal"} {
                set nominal $found
                continue
            }
            set seed [scan [string range $name 4 end] %d]
            hp::spice::figure f${tag}_seed${seed}_rise_ps [dict get $found rise_ps] %.2f
            hp::spice::figure f${tag}_seed${seed}_fall_ps [dict get $found fall_ps] %.2f
            lappend rises [dict get $found rise_ps]
            lappend falls [dict get $found fall_ps]
        }
        hp::spice::figure f${tag}_band         $band %d
        hp::spice::figure f${tag}_fine         $fine %d
        hp::spice::figure f${tag}_ring_mhz     [expr {1e-6 / [dict get $shape period]}]
        hp::spice::figure f${tag}_in_low_v     [dict get $shape low]
        hp::spice::figure f${tag}_in_high_v    [dict get $shape high]
        foreach name {rise_ps fall_ps lane_rise_ps lane_fall_ps duty power_mw cin_ff out_low out_high aux_low aux_high} {
            hp::spice::figure f${tag}_$name [dict get $nominal $name]
        }
        if {[llength $rises] >= 2} {
            hp::spice::figure f${tag}_rise_sigma_ps [hp::phbuf::sigma $rises]
            hp::spice::figure f${tag}_fall_sigma_ps [hp::phbuf::sigma $falls]
        }

        # full swing at the lane and the aux load
        foreach {name limit} {out_low 0.05 aux_low 0.05} {
            if {[dict get $nominal $name] > $limit} { error "f$tag: $name [dict get $nominal $name] of VDD, above $limit" }
        }
        foreach {name limit} {out_high 0.95 aux_high 0.95} {
            if {[dict get $nominal $name] < $limit} { error "f$tag: $name [dict get $nominal $name] of VDD, below $limit" }
        }
    }
}

} message]} {
    puts stderr "phbuf: $message"
    finish 1
}
finish 0
