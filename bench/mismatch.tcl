#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# mismatch.tcl  detector offset over seeded mismatch samples
# ---------------------------------------------------------------------------
# usage: tclsh bench/mismatch.tcl --corner tt --samples 30 --dir DIR [--split 0|1] [--window PS]
#                                  [--calibrate 0|1] [--jobs N]

source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib bbpd.tcl]

namespace eval hp::mismatch {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable deck  [file join $root bench cell hp_bbpd.sp]
    variable cell  [file join $root ip hp_bbpd.spice]
    variable width 1
    variable channel stdout

    # devices whose threshold steers the held difference
    variable sampler {xmsp xmsn xmeq}
}

# ---------------------------------------------------------------------------
# options
# ---------------------------------------------------------------------------

proc hp::mismatch::options {argv} {
    set options [dict create corner tt samples 30 dir "" split 0 window 30 calibrate 0 jobs 1]
    if {[llength $argv] % 2} { error "option '[lindex $argv end]' has no value" }
    foreach {key value} $argv {
        switch -- $key {
            --corner  { dict set options corner $value }
            --dir     { dict set options dir $value }
            --samples {
                if {![string is integer -strict $value] || $value < 2} {
                    error "option --samples takes a whole number of 2 or more, not '$value'"
                }
                dict set options samples $value
            }
            --split   {
                if {$value ni {0 1}} { error "option --split takes 0 or 1, not '$value'" }
                dict set options split $value
            }
            --calibrate {
                if {$value ni {0 1}} { error "option --calibrate takes 0 or 1, not '$value'" }
                dict set options calibrate $value
            }
            --jobs    {
                if {![string is integer -strict $value] || $value < 1 || $value > 8} {
                    error "option --jobs takes a whole number from 1 to 8, not '$value'"
                }
                dict set options jobs $value
            }
            --window  {
                if {![string is integer -strict $value] || $value < 30 || $value > 60} {
                    error "option --window takes whole picoseconds from 30 to 60, not '$value'"
                }
                dict set options window $value
            }
            default   { error "unknown option '$key' (known: --corner --samples --dir --split --window --calibrate --jobs)" }
        }
    }
    hp::spice::corner [dict get $options corner]
    if {[dict get $options dir] eq ""} {
        dict set options dir [file join build mismatch [dict get $options corner]]
    }
    dict set options dir [file normalize [dict get $options dir]]
    return $options
}

# ---------------------------------------------------------------------------
# devices
# ---------------------------------------------------------------------------

# The kit's 1.8 V transistors of one subcircuit, as pairs of instance name
# (lower case) and device.
proc hp::mismatch::devices {path subckt} {
    set in [open $path]
    set text [read $in]
    close $in
    set found {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$subckt\\y" $line]} { set inside 1; continue }
        if {$inside && [regexp -nocase {^\s*\.ends\y} $line]} { set inside 0; continue }
        if {$inside && [regexp -nocase {^\s*(x\w+)\s+(?:\S+\s+){4}(sky130_fd_pr__[np]fet_01v8)\s} $line -> name model]} {
            lappend found [string tolower $name] [string tolower $model]
        }
    }
    if {![llength $found]} { error "no 1.8 V transistors found in subcircuit $subckt of $path" }
    return $found
}

# The threshold shift that the kit gave a device, seen from the bench's top.
proc hp::mismatch::handle {name model} {
    return "@m.xdut.$name.m$model\[delvto\]"
}

# Control lines that print every device's delvto as dvt_NAME
proc hp::mismatch::probe_lines {devices} {
    set lines {}
    foreach {name model} $devices {
        lappend lines "let dvt_$name = [handle $name $model]" "echo \"dvt_$name = \$&dvt_$name\""
    }
    return $lines
}

# Control lines that set the named devices' delvto to a sample's values
proc hp::mismatch::alter_lines {devices names shifts} {
    set lines {}
    foreach {name model} $devices {
        if {$name ni $names} continue
        if {![dict exists $shifts $name]} { error "no threshold shift recorded for $name" }
        lappend lines "alter [handle $name $model] = [dict get $shifts $name]"
    }
    return $lines
}

# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------

# The cell bench as bench/cell.tcl builds it, with lines added at the start
# and at the end of its control block.
proc hp::mismatch::deck {text header cells lane corner {first {}} {last {}}} {
    set lines [split $text \n]
    set body [lrange $lines 1 end]
    foreach word {control endc} {
        set at($word) [lsearch -all -regexp -nocase $body "^\\.$word\\s*\$"]
        if {[llength $at($word)] != 1} { error "the bench has [llength $at($word)] .$word lines, not one" }
    }
    set body [linsert $body $at(endc) {*}$last]
    set body [linsert $body [expr {$at(control) + 1}] {*}$first]
    set out [list "[lindex $lines 0]  ($corner)" ".include $header" ".include $cells"]
    if {$lane ne ""} { lappend out ".include $lane" }
    lappend out [string map [list {$ROOT} $hp::spice::root] [join $body \n]]
    return [join $out \n]\n
}

# The bench brackets its zero within +-30 ps, its early and late runs. A
# sample whose zero lies further out fails those runs, so the bracket can be
# widened. Beyond +-60 ps the sampler's load on the 2 k sources moves the
# crossing by more than the bench's 3 ps landing check allows.
proc hp::mismatch::widen {text window} {
    foreach {pattern sign} {{(let dt_(?:low|want)\s*=\s*)-30e-12} - {(let dt_(?:high|want)\s*=\s*)30e-12} {}} {
        set count [regsub -all $pattern $text "\\1$sign${window}e-12" text]
        if {$count != 2} { error "the bench has $count bracket lines matching '$pattern', not 2" }
    }
    return $text
}

# ---------------------------------------------------------------------------
# results
# ---------------------------------------------------------------------------

# The offset of one run's log (ps), after the bench's own checks.
proc hp::mismatch::offset {text where} {
    set found [hp::spice::values $text]
    hp::spice::need $found {offset_ps failures out_early out_late} $where
    if {[dict get $found failures] != 0} {
        error "$where: the bench counted [dict get $found failures] failures"
    }
    if {[dict get $found out_early] != 1 || [dict get $found out_late] != 0} {
        error "$where: OUT gave [dict get $found out_early] and [dict get $found out_late] on the early and late sides, not 1 and 0"
    }
    return [dict get $found offset_ps]
}

# Every device's threshold shift printed in one run's log, as a dict.
proc hp::mismatch::shifts {text devices where} {
    set found [hp::spice::values $text]
    set shifts [dict create]
    foreach {name model} $devices {
        hp::spice::need $found [list dvt_$name] $where
        dict set shifts $name [dict get $found dvt_$name]
    }
    return $shifts
}

# A group run must carry the sample's shifts on its group and the nominal
# ones elsewhere.
proc hp::mismatch::check_shifts {seen wanted nominal group where} {
    dict for {name value} $seen {
        if {$name in $group} {
            set expected [dict get $wanted $name]
        } else {
            set expected [dict get $nominal $name]
        }
        if {abs($value - $expected) > 1e-6 + 1e-4 * abs($expected)} {
            error "$where: $name has delvto $value, not $expected"
        }
    }
}

# Mean, sample standard deviation and 3 sigma about the mean
proc hp::mismatch::stats {values} {
    set count [llength $values]
    if {$count < 2} { error "statistics need 2 or more values, not $count" }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "statistics got a value that is not a number: '$value'"
        }
    }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean)**2}] }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create count $count mean $mean sigma $sigma three_sigma [expr {3 * $sigma}]]
}

# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------

# Writes one sample's folder and deck and returns the deck's path. With
# mismatch off and shifts given, only the named devices move. The trim sits
# at code, CAL low; the bench's own code is 32, the middle of the range.
proc hp::mismatch::prepare {dir corner window mismatch {seed 1} {names {}} {shifts {}} {code 32}} {
    variable deck
    variable cell
    lassign [hp::spice::setup $dir $corner $mismatch $seed] header cells
    set in [open $deck]
    set text [read $in]
    close $in
    set devices [devices $cell hp_bbpd]
    set lane [file join $hp::spice::root bench lane_load.spice]
    if {![file exists $lane]} { set lane "" }
    set text [widen [hp::bbpd::trim_text $text $code] $window]
    set first [alter_lines $devices $names $shifts]
    set path [file join $dir deck.sp]
    hp::spice::write $path [deck $text $header $cells $lane $corner $first [probe_lines $devices]]
    return $path
}

# Runs decks `width` at a time like hp::spice::run_all, but goes on past a
# failed deck. Returns each deck's log text and failure ("" when it passed).
# The width is --jobs, 1 unless given.
proc hp::mismatch::run_samples {decks width} {
    set results {}
    for {set first 0} {$first < [llength $decks]} {incr first $width} {
        set running {}
        foreach deck [lrange $decks $first [expr {$first + $width - 1}]] {
            set log [file rootname $deck].log
            set pipe [open |[list sh -c "cd \"\$1\" && exec ngspice -b \"\$2\" > \"\$3\" 2>&1" sh \
                [file dirname $deck] [file tail $deck] [file tail $log]] r]
            lappend running $deck $log $pipe
        }
        foreach {deck log pipe} $running {
            set status [catch {close $pipe} message]
            set text ""
            if {[file exists $log]} {
                set in [open $log]
                set text [read $in]
                close $in
            }
            set failure ""
            if {$status} {
                set failure "ngspice stopped on $deck ($message)"
            } elseif {[catch {hp::spice::check_log $text $deck} message]} {
                set failure [lindex [split $message \n] 0]
            }
            lappend results $text $failure
        }
    }
    return $results
}

# Offsets of a set of runs in seed order. A failed run is reported in its
# place and then fails the set, so no statistics leave out a sample.
proc hp::mismatch::collect {decks results label} {
    variable channel
    set offsets {}
    set failed {}
    set seed 0
    foreach deck $decks {text failure} $results {
        incr seed
        if {$failure eq "" && [catch {offset $text $deck} value]} {
            set failure $value
        }
        if {$failure ne ""} {
            lappend failed $seed
            puts $channel [format "sample %2d  failed: %s" $seed $failure]
            continue
        }
        lappend offsets $value
        puts $channel [format "sample %2d  %s = %8.3f" $seed $label $value]
    }
    if {[llength $failed]} {
        error "$label: [llength $failed] of [llength $decks] samples failed (seeds [join $failed {, }]), so no statistics are given"
    }
    return $offsets
}

proc hp::mismatch::report {label offsets} {
    set result [stats $offsets]
    hp::spice::figure ${label}_mean_ps   [dict get $result mean]
    hp::spice::figure ${label}_sigma_ps  [dict get $result sigma]
    hp::spice::figure ${label}_3sigma_ps [dict get $result three_sigma]
    return $result
}

# The zero of a run whose OUT read the same at both ends of the bracket,
# placed at that end: the least distance that it can lie from the centre.
proc hp::mismatch::bound {text window where} {
    set found [hp::spice::values $text]
    hp::spice::need $found {out_early out_late} $where
    set early [dict get $found out_early]
    set late  [dict get $found out_late]
    if {$early == 1 && $late == 1} { return $window }
    if {$early == 0 && $late == 0} { return -$window }
    error "$where: OUT gave $early and $late at the bracket's ends, no bound follows"
}

# Offsets before calibration at the middle code, where a sample beyond the
# bracket counts at the bracket's end, so the spread is a lower bound.
proc hp::mismatch::bounded {decks results window} {
    variable channel
    set values {}
    set beyond 0
    set seed 0
    foreach deck $decks {text failure} $results {
        incr seed
        if {$failure eq "" && ![catch {offset $text $deck} value]} {
            lappend values $value
            puts $channel [format "sample %2d  offset_mid_ps = %8.3f" $seed $value]
            continue
        }
        set value [bound $text $window $deck]
        incr beyond
        lappend values $value
        puts $channel [format "sample %2d  offset_mid_ps beyond %+d" $seed $value]
    }
    set result [stats $values]
    set label [expr {$beyond ? "offset_mid_least" : "offset_mid"}]
    hp::spice::figure ${label}_sigma_ps  [dict get $result sigma]
    hp::spice::figure ${label}_3sigma_ps [dict get $result three_sigma]
    hp::spice::figure offset_mid_beyond  $beyond %d
    return $result
}

# Every sample calibrated as the product is: the search through d_cosim on
# the cell bench's own devices, then the zero measured with the trim at the
# code found and CAL low. The calibration deck draws the same devices as the
# measuring deck, which the printed thresholds confirm.
proc hp::mismatch::calibrated {dir corner window width devices samples} {
    variable channel
    set decks {}
    foreach {seed shifts} $samples {
        set sub [file join $dir [format seed%02d $seed] cal]
        lassign [hp::spice::setup $sub $corner 1 $seed] header cells
        lappend decks [hp::bbpd::cal_deck $sub $header $cells $corner [probe_lines $devices]]
    }
    set codes {}
    set problems {}
    foreach deck $decks {text failure} [run_samples $decks $width] {seed shifts} $samples {
        if {$failure eq "" && [catch {
            set found [hp::bbpd::codes $text $deck]
            check_shifts [shifts $text $devices $deck] $shifts $shifts {} $deck
        } message]} {
            set failure $message
        }
        if {$failure ne ""} {
            lappend problems "seed $seed: $failure"
            lappend codes $seed ""
            continue
        }
        lappend codes $seed [dict get $found code]
        puts $channel [format "sample %2d  trim code %2d" $seed [dict get $found code]]
    }
    if {[llength $problems]} { error "calibration failed:\n[join $problems \n]" }

    set decks {}
    foreach {seed code} $codes {
        lappend decks [prepare [file join $dir [format seed%02d $seed] trimmed] $corner $window 1 $seed {} {} $code]
    }
    set results [run_samples $decks $width]
    foreach deck $decks {text failure} $results {seed shifts} $samples {
        if {$failure eq ""} { check_shifts [shifts $text $devices $deck] $shifts $shifts {} $deck }
    }
    set offsets [collect $decks $results offset_cal_ps]
    set result [report offset_cal $offsets]
    set values [lmap {seed code} $codes { set code }]
    hp::spice::figure code_least [tcl::mathfunc::min {*}$values] %d
    hp::spice::figure code_most  [tcl::mathfunc::max {*}$values] %d
    return $result
}

proc hp::mismatch::main {argv} {
    variable cell
    variable width
    variable sampler
    set options [options $argv]
    set corner [dict get $options corner]
    set dir    [dict get $options dir]
    set count  [dict get $options samples]
    set window [dict get $options window]
    set width  [dict get $options jobs]
    set devices [devices $cell hp_bbpd]
    set names {}
    foreach {name model} $devices { lappend names $name }

    # nominal, mismatch off
    set nominal [prepare [file join $dir nominal] $corner $window 0]
    set text [lindex [hp::spice::run_all [list $nominal] 1] 0]
    hp::spice::figure offset_nominal_ps [offset $text $nominal]
    set centre [shifts $text $devices $nominal]

    # samples, seeds 1 to N
    set decks {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend decks [prepare [file join $dir [format seed%02d $seed]] $corner $window 1 $seed]
    }
    set results [run_samples $decks $width]
    set problems {}
    if {[dict get $options calibrate]} {
        if {[catch {bounded $decks $results $window} message]} { lappend problems $message }
    } elseif {[catch {report offset [collect $decks $results offset_ps]} message]} {
        lappend problems $message
    }
    set samples {}
    set seed 0
    foreach deck $decks {text failure} $results {
        lappend samples [incr seed] [shifts $text $devices $deck]
    }

    # each sample calibrated by the logic's search, then measured at its code
    if {[dict get $options calibrate]} {
        if {[catch {calibrated $dir $corner $window $width $devices $samples} message]} {
            lappend problems $message
        }
    }

    # same draws, one group of devices at a time
    if {[dict get $options split]} {
        set comparator [lmap name $names { expr {$name in $sampler ? [continue] : $name} }]
        foreach {label group} [list sampler $sampler comparator $comparator] {
            set decks {}
            foreach {seed shifts} $samples {
                lappend decks [prepare [file join $dir [format ${label}%02d $seed]] $corner $window 0 1 $group $shifts]
            }
            set results [run_samples $decks $width]
            foreach deck $decks {text failure} $results {seed shifts} $samples {
                check_shifts [shifts $text $devices $deck] $shifts $centre $group $deck
            }
            if {[catch {report offset_$label [collect $decks $results offset_${label}_ps]} message]} {
                lappend problems $message
            }
        }
    }
    if {[llength $problems]} { error [join $problems \n] }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {hp::mismatch::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
