# ---------------------------------------------------------------------------
# agree.tcl  model against transistors on a reference step
# ---------------------------------------------------------------------------

namespace eval hp::agree {
    variable step     50e-12
    variable settled  20
    variable periods  10
    variable before   3
    variable same     0.01e-12
}

# ---------------------------------------------------------------------------
# measures
# ---------------------------------------------------------------------------

# Phase error of a stepped run against its unstepped twin, one value a
# reference period: e[k] is the mean of step - flat over the flat edges in
# [at + (k - 1) period, at + k period). Edges are paired by index from the
# flat edge nearest at - before periods, and every pair before `from` must
# agree within `same`, else the twins did not start from the same state.
# Times in seconds.
proc hp::agree::errors {flat step at period count {from ""}} {
    variable before
    variable same
    set where hp::agree::errors
    hp::measure::Number $where at $at
    hp::measure::Positive $where period $period
    hp::measure::Integer $where count $count 1
    hp::measure::Numbers $where flat $flat 2
    hp::measure::Numbers $where step $step 2
    hp::measure::Increasing $where flat $flat
    hp::measure::Increasing $where step $step
    if {$from eq ""} { set from $at }
    hp::measure::Number $where from $from

    # pairing
    set first [hp::measure::Nearest $flat [expr {$at - $before * $period}]]
    set match [hp::measure::Nearest $step [lindex $flat $first]]
    set shift [expr {$match - $first}]
    set end [expr {$at + $count * $period}]
    if {[lindex $flat end] < $end} { error "$where: the flat run ends at [lindex $flat end] s, before $end s" }
    if {[lindex $step end] < $end} { error "$where: the stepped run ends at [lindex $step end] s, before $end s" }

    set sums [lrepeat $count 0.0]
    set counts [lrepeat $count 0]
    set compared 0
    for {set index $first} {$index < [llength $flat]} {incr index} {
        set t [lindex $flat $index]
        if {$t >= $end} break
        set other [lindex $step [expr {$index + $shift}]]
        if {$other eq ""} { error "$where: the stepped run has no edge to pair with $t s" }
        set difference [expr {$other - $t}]
        if {$t < $from} {
            if {abs($difference) > $same} {
                error [format "%s: the runs differ by %.4g ps at %.6g s, before the step" $where [expr {$difference * 1e12}] $t]
            }
            incr compared
            continue
        }
        if {$t < $at} continue
        set k [expr {int(floor(($t - $at) / $period))}]
        lset sums $k [expr {[lindex $sums $k] + $difference}]
        lset counts $k [expr {[lindex $counts $k] + 1}]
    }
    if {!$compared} { error "$where: no edge before the step to check that the runs start alike" }
    set errors {}
    for {set k 0} {$k < $count} {incr k} {
        if {![lindex $counts $k]} { error "$where: no flat edge in period [expr {$k + 1}] after the step" }
        lappend errors [expr {[lindex $sums $k] / [lindex $counts $k]}]
    }
    return $errors
}

# Largest model-transistor difference of the step responses, in percent of
# the step.
proc hp::agree::step_err_pct {model transistor step} {
    set where hp::agree::step_err_pct
    hp::measure::Positive $where step $step
    hp::measure::Numbers $where model $model 1
    hp::measure::Numbers $where transistor $transistor 1
    if {[llength $model] != [llength $transistor]} {
        error "$where: [llength $model] model values but [llength $transistor] transistor values"
    }
    set worst 0.0
    foreach m $model t $transistor {
        set worst [expr {max($worst, abs($m - $t))}]
    }
    expr {100.0 * $worst / $step}
}

# Times at which a phase in cycles passes a whole number upwards, the
# model's PH0 rising edges.
proc hp::agree::phase_edges {times phase} {
    set where hp::agree::phase_edges
    hp::measure::Numbers $where times $times 2
    hp::measure::Numbers $where phase $phase 2
    if {[llength $times] != [llength $phase]} {
        error "$where: [llength $times] times but [llength $phase] phase values"
    }
    hp::measure::Increasing $where times $times
    set found {}
    set t0 [lindex $times 0]
    set p0 [lindex $phase 0]
    foreach t1 [lrange $times 1 end] p1 [lrange $phase 1 end] {
        for {set n [expr {floor($p0) + 1}]} {$n <= $p1} {set n [expr {$n + 1}]} {
            if {$n == $p0} continue
            lappend found [expr {$t0 + ($n - $p0) * ($t1 - $t0) / ($p1 - $p0)}]
        }
        set t0 $t1
        set p0 $p1
    }
    return $found
}

# The pulse of a deck's Vref line as {v1 v2 delay rise fall width period},
# with {vdd} replaced by its value.
proc hp::agree::pulse {text vdd} {
    set where hp::agree::pulse
    if {![regexp -line {^Vref\s+\S+\s+0\s+pulse\(([^)]*)\)\s*$} $text -> fields]} {
        error "$where: the deck has no Vref pulse line"
    }
    set values [lmap field [string map [list "{vdd}" $vdd] $fields] { Value $where $field }]
    if {[llength $values] != 7} { error "$where: the Vref pulse has [llength $values] fields, not 7" }
    return $values
}

# A SPICE number with an optional scale suffix, as a plain number.
proc hp::agree::Value {where text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> number suffix]} {
        error "$where: '$text' is not a number"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $suffix]]
    expr {$number * $scale}
}

# ngspice command that delays every later edge of the reference by shift.
proc hp::agree::alter {pulse shift} {
    lassign $pulse v1 v2 delay rise fall width period
    format "alter @vref\[pulse\] = \[ %.10g %.10g %.10g %.10g %.10g %.10g %.10g \]" $v1 $v2 [expr {$delay + $shift}] $rise $fall $width $period
}

# Midpoint of the first rising reference edge at or after a time.
proc hp::agree::next_edge {pulse after} {
    lassign $pulse v1 v2 delay rise fall width period
    set first [expr {$delay + $rise / 2.0}]
    set n [expr {max(0, ceil(($after - $first) / $period))}]
    expr {$first + $n * $period}
}

# Transient analysis CPU seconds as ngspice reports them.
proc hp::agree::cpu {text} {
    if {![regexp {Transient analysis time\s*=\s*([-+0-9.eE]+)} $text -> seconds]} {
        error "hp::agree::cpu: no transient analysis time in the log"
    }
    return $seconds
}

# ---------------------------------------------------------------------------
# transistor twins
# ---------------------------------------------------------------------------

# The second twin is a plain ngspice in pipe mode whose answers go to its
# log. While a mirror is set, every command sent to the first twin through
# hp::spice::send goes to it as well, with the first twin's file names
# changed to its own. Under signoff, which runs one ngspice a job, the
# commands are queued and the second twin runs after the first.
namespace eval hp::agree {
    variable mirror {}
    variable queue  {}
}

proc hp::agree::Mirror {command operation} {
    variable mirror
    if {![llength $mirror]} return
    lassign $mirror pipe names
    Forward $pipe [string map $names [lindex $command 2]]
}

proc hp::agree::Forward {pipe line} {
    variable queue
    if {$pipe eq ""} { lappend queue $line } else { puts $pipe $line }
}

proc hp::agree::Twin {deck} {
    set pipe [open |[list sh -c "cd \"\$1\" && exec ngspice -p \"\$2\" > \"\$3\" 2>&1" sh \
        [file dirname $deck] [file tail $deck] [file rootname [file tail $deck]].log] w]
    fconfigure $pipe -buffering line -translation lf
    return $pipe
}

# Checks the second twin's log as hp::spice::send checks each answer.
proc hp::agree::Twin_log {deck} {
    set in [open [file rootname $deck].log]
    set text [read $in]
    close $in
    set checked [regsub -all -line {^.*(doAnalyses: pause requested|simulation interrupted|condition met: stop|doAnalyses: Too many iterations without convergence).*$} $text ""]
    hp::spice::check_log $checked $deck
    return $text
}

# The analog top held at FINE code with injection on, as the held run: two
# sessions of the same deck, fed the same commands, aimed and captured as
# the null run does, then settled. The second twin's reference then moves
# by step from the edge that follows, a quarter period after the source
# changed. Returns both runs' PH0 and INJ pulse times, the step edge and
# the sessions' CPU and simulated seconds.
proc hp::agree::transistor {rig preset code null} {
    variable mirror
    variable queue
    variable step
    variable settled
    variable periods
    set vdd   [dict get $rig vdd]
    set dir   [dict get $rig dir]
    set N     [hp::null::ratio $preset]
    set t_ref [expr {1.0 / $hp::loop::f_ref}]
    set tick  [expr {1.0 / (50 * [dict get $preset frequency])}]
    set free  [dict get $null free]
    set slip  [expr {[llength $free] == 4 ? 32.0 * ([lindex $free 3] - [lindex $free 1]) / ([lindex $free 2] - [lindex $free 0])
                     : 0.0128 * [dict get $preset frequency]}]
    set horizon [expr {($hp::null::capture + $settled + $periods + 40) * $t_ref}]

    set files {}
    set decks {}
    foreach twin {flat step} {
        lappend decks [hp::null::deck $rig $preset $code [dict create inj_en 0] agree_$twin]
        lappend files [file join $dir agree_$twin.dat]
    }
    lassign $decks flat_deck step_deck
    lassign $files flat_file step_file
    set in [open $flat_deck]
    set pulse [pulse [read $in] $vdd]
    close $in

    set queue {}
    set serial [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""}]
    set session [hp::spice::session $flat_deck]
    set twin [expr {$serial ? "" : [Twin $step_deck]}]
    set mirror [list $twin [list $flat_file $step_file]]
    trace add execution hp::spice::send enter hp::agree::Mirror
    try {
        foreach command {"set num_threads=1" "set wr_singlescale" "set wr_vecnames"} {
            hp::spice::send session $command
        }

        # aim, capture, settle
        set enable [hp::null::Aim session $rig $flat_file $code $tick $horizon $slip $hp::null::release]
        set seg_end [expr {$enable + $hp::null::capture * $t_ref}]
        hp::spice::send session "delete all"
        hp::spice::send session "stop when time > [format %.10g $seg_end]"
        hp::spice::run_to session resume $seg_end
        if {![hp::null::seg $preset {}]} { hp::spice::send session "alter vseg = 0" }
        set at [next_edge $pulse [expr {$seg_end + $settled * $t_ref}]]
        set change [expr {$at - $t_ref / 4}]
        hp::spice::send session "delete all"
        hp::spice::send session "stop when time > [format %.10g $change]"
        hp::spice::run_to session resume $change

        # step in the second twin only
        Forward $twin [alter $pulse $step]
        set end [expr {$at + ($periods + 1) * $t_ref}]
        hp::spice::send session "delete all"
        hp::spice::send session "stop when time > [format %.10g $end]"
        hp::spice::run_to session resume $end
        hp::spice::send session "wrdata $flat_file v(ph0) v(xana.inj) v(ref)"
        set cpu [cpu [hp::spice::send session "rusage trantime"]]
        set mirror {}
        hp::spice::finish session
        if {$serial} {
            set twin [Twin $step_deck]
            foreach line $queue { puts $twin $line }
        }
        puts $twin quit
        close $twin
    } on error {message options} {
        set mirror {}
        if {$twin ne ""} {
            catch {exec kill [pid $twin]}
            catch {close $twin}
        }
        catch {hp::spice::finish session}
        return -options $options $message
    } finally {
        trace remove execution hp::spice::send enter hp::agree::Mirror
    }
    set step_cpu [cpu [Twin_log $step_deck]]

    # edges
    set level [expr {$vdd / 2.0}]
    set found [dict create at $at change $change enable $enable seg_end $seg_end end $end \
        cpu [expr {$cpu + $step_cpu}] simulated [expr {2 * $end}]]
    foreach twin {flat step} file $files {
        set wave  [hp::wave::read $file]
        set times [hp::wave::vector $wave time]
        if {[lindex $times end] < $end - $tick} { error "agree: the $twin twin ended at [lindex $times end] s, before $end s" }
        dict set found $twin [hp::measure::debounce [hp::measure::crossings $times [hp::wave::vector $wave v(ph0)] $level rise] \
            [expr {0.5 * $t_ref / $N}]]
        dict set found ${twin}_inj [hp::null::centres [hp::measure::crossings $times [hp::wave::vector $wave v(xana.inj)] $level rise] \
            [hp::measure::crossings $times [hp::wave::vector $wave v(xana.inj)] $level fall]]
        dict set found ${twin}_ref [hp::measure::crossings $times [hp::wave::vector $wave v(ref)] $level rise]
    }
    return $found
}

# ---------------------------------------------------------------------------
# model twins
# ---------------------------------------------------------------------------

# Proposed as hp::settle::fit, split out of hp::settle::run unchanged: the
# preset search's tuning fit, scaled to the analog top's free-running
# frequency from the null run's trim.
proc hp::agree::Settle_fit {preset null} {
    set fit [hp::model::fit [dict get $preset points] 0]
    if {[dict get $fit error_pct] > 2.0} {
        error [format "settle: the tuning fit is %.2f %% off the ring at its worst point" [dict get $fit error_pct]]
    }
    set scale 1.0
    if {[llength [dict get $null free]] == 4} {
        lassign [dict get $null free] fine_free measured
        set scale [expr {$measured / [hp::model::frequency $fit [dict get $preset band] $fine_free]}]
        dict set fit f_zero [expr {$scale * [dict get $fit f_zero]}]
        dict set fit f_lsb  [expr {$scale * [dict get $fit f_lsb]}]
    }
    dict set fit scale $scale
    return $fit
}

# A model deck whose run pauses at `change`, alters the reference when
# shift is not 0, and runs on to stop, keeping rows from `keep` on. The host's stop
# conditions are dropped, because the lock flag is checked on the rows.
proc hp::agree::Model_deck {text change shift stop keep wave pulse} {
    set where hp::agree::Model_deck
    if {![regexp -line -indices {^tran 5n \S+ 0 (\S+) uic$} $text tran largest]} {
        error "$where: the model deck has no 'tran 5n STOP 0 STEP uic' line"
    }
    set largest [string range $text {*}$largest]
    set head [regsub -all -line {^stop when v\(hs[0-9]_late_a\).*\n} [string range $text 0 [expr {[lindex $tran 0] - 1}]] ""]
    set vectors "v(phi) v(locked_a) v(inj_en_a) [join [lmap bit {0 1 2 3 4 5 6 7 8} { set bit v(fn$bit) }]]"
    set lines [list "set numdgt=10" "stop when time > [format %.10g $change]" \
        [format "tran 5n %.10g %.10g %s uic" $stop $keep $largest]]
    if {$shift != 0} { lappend lines [alter $pulse $shift] }
    lappend lines "delete all" "resume" "rusage trantime" \
        "set wr_singlescale" "set wr_vecnames" "wrdata $wave $vectors" "quit" ".endc" ".end"
    return "$head[join $lines \n]"
}

# The model deck with the ring's codes, START and INJ_EN static, so that
# the logic still runs but no longer reaches the oscillator: START low and
# the codes fixed from the first step, and every reference edge injects.
proc hp::agree::Static_deck {text band fine vdd} {
    set where hp::agree::Static_deck
    set swaps [list \
        "\[start_a inj_a bd4 bd3 bd2 bd1 bd0 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0\] hp_out" \
        "\[start_l inj_a bd4_l bd3_l bd2_l bd1_l bd0_l fn8_l fn7_l fn6_l fn5_l fn4_l fn3_l fn2_l fn1_l fn0_l\] hp_out" \
        "\[inj_lead inj_tail_n inj_en\] inj hp_and" "\[inj_lead inj_tail_n one\] inj hp_and"]
    foreach {old new} $swaps {
        set at [string first $old $text]
        if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} { error "$where: the model deck does not hold '$old' once" }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    set lines [list "" "* static codes, START and INJ_EN for the agreement runs" "Vstart start_a 0 0"]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines [format "Vbd%d    bd%d 0 %s" $bit $bit [expr {(($band >> $bit) & 1) ? $vdd : 0}]]
    }
    for {set bit 0} {$bit < 9} {incr bit} {
        lappend lines [format "Vfn%d    fn%d 0 %s" $bit $bit [expr {(($fine >> $bit) & 1) ? $vdd : 0}]]
    }
    if {![regexp -line -indices {^\.control$} $text control]} { error "$where: the model deck has no .control line" }
    set at [lindex $control 0]
    return "[string range $text 0 [expr {$at - 1}]][join $lines \n]\n\n[string range $text $at end]"
}

# FINE codes of the model's rows as {time code} at each change, from the
# first row on.
proc hp::agree::fine_changes {wave vdd} {
    set times [hp::wave::vector $wave time]
    set columns [lmap bit {0 1 2 3 4 5 6 7 8} {
        hp::measure::Numbers hp::agree::fine_changes v(fn$bit) [hp::wave::vector $wave v(fn$bit)] [llength $times]
    }]
    set changes {}
    set last ""
    set index 0
    foreach t $times {
        set code 0
        foreach column $columns weight {1 2 4 8 16 32 64 128 256} {
            if {[lindex $column $index] > $vdd / 2.0} { incr code $weight }
        }
        if {$code ne $last} { lappend changes [list $t $code]; set last $code }
        incr index
    }
    return $changes
}

# Twins of one model deck stepped at `at`, paused a quarter period before
# it, with rows kept from `keep` on. Returns their PH0 edges, FINE changes
# and transient CPU seconds.
proc hp::agree::Model_twins {rig name text pulse at keep program} {
    variable step
    variable periods
    set dir [dict get $rig dir]
    set vdd [dict get $rig vdd]
    set t_ref [expr {1.0 / $hp::loop::f_ref}]
    set change [expr {$at - $t_ref / 4}]
    set end [expr {$at + ($periods + 1) * $t_ref}]
    set jobs {}
    foreach twin {flat step} shift [list 0 $step] {
        set wave [file join $dir ${name}_$twin.dat]
        set deck [hp::spice::write [file join $dir ${name}_$twin.sp] [Model_deck $text $change $shift $end $keep $wave $pulse]\n]
        lappend jobs [list $deck $program]
    }
    set logs [hp::model::run_all $jobs]
    set found [dict create at $at change $change end $end cpu 0.0 simulated [expr {2 * $end}]]
    foreach twin {flat step} log $logs {
        dict set found cpu [expr {[dict get $found cpu] + [cpu $log]}]
        set wave [hp::wave::read [file join $dir ${name}_$twin.dat]]
        set times [hp::wave::vector $wave time]
        if {[lindex $times end] < $end - 1e-12} { error "agree: the model's $name $twin twin ended at [lindex $times end] s, before $end s" }
        dict set found $twin [phase_edges $times [hp::wave::vector $wave v(phi)]]
        dict set found ${twin}_fine [fine_changes $wave $vdd]
        dict set found ${twin}_locked [expr {[tcl::mathfunc::min {*}[hp::wave::vector $wave v(locked_a)]] > $vdd / 2.0}]
    }
    return $found
}

# The fitted model with the transistor beta, null and detector zero, twice:
# at the static codes of the transistor twins, injecting from the first
# reference edge and stepped after the same capture and settled periods
# (static), and as the preset capture at those codes with the logic moving
# FINE, stepped `settled` periods after the lock flag (logic).
proc hp::agree::model {rig preset null code lib} {
    variable settled
    set dir [dict get $rig dir]
    set vdd [dict get $rig vdd]
    set t_ref [expr {1.0 / $hp::loop::f_ref}]
    set fit [Settle_fit $preset $null]
    set band [dict get $preset band]
    set injection [hp::model::injection [dict create beta [dict get $null beta] null_ps [dict get $null null_ps] \
        zero_ps [dict get $null zero_ps]]]
    set program [format "preset %d %d %d" [hp::null::ratio $preset] $band $code]
    set base [dict create lib $lib vdd $vdd fit $fit injection $injection stop_ref 0 start 0.01 stop 40e-6]
    set pulse [pulse [hp::model::deck [dict merge $base [dict create wave {}]]] $vdd]

    # static codes, the first PH0 edge placed at the null of the first pulse
    set first [next_edge $pulse 0]
    set centre [expr {$first + [dict get $hp::model::delays inject] + [dict get $hp::model::delays width] / 2}]
    set cycles [expr {-[hp::model::frequency $fit $band $code] * ($centre + [dict get $null null_ps] * 1e-12)}]
    set start [expr {$cycles - floor($cycles)}]
    set text [Static_deck [hp::model::deck [dict merge $base [dict create wave {} start $start]]] $band $code $vdd]
    set at [next_edge $pulse [expr {$first + ($hp::null::capture + $settled) * $t_ref}]]
    set static [Model_twins $rig agree_static $text $pulse $at [expr {$at - $settled * $t_ref}] $program]
    dict set static start $start

    # with the logic, to the lock flag and then twins
    set wave [file join $dir agree_logic_lock.dat]
    set deck [hp::spice::write [file join $dir agree_logic_lock.sp] [hp::model::deck [dict merge $base [dict create wave $wave]]]\n]
    set log [lindex [hp::model::run_all [list [list $deck $program]]] 0]
    set events [hp::model::events $wave [hp::model::end_time $log] $vdd]
    if {[hp::model::host_state $events] != 1} { error "agree: the model's preset capture ended in host state [hp::model::host_state $events]" }
    set lock [hp::model::first_after [dict get $events locked_a rise] $hp::model::reset_at]
    if {$lock eq ""} { error "agree: the model never raised the lock flag" }
    set at [next_edge $pulse [expr {$lock + $settled * $t_ref}]]
    set logic [Model_twins $rig agree_logic [hp::model::deck [dict merge $base [dict create wave {}]]] $pulse $at \
        [expr {$at - $settled * $t_ref}] $program]
    dict set logic lock $lock
    dict create fit $fit static $static logic $logic
}

# ---------------------------------------------------------------------------
# summary
# ---------------------------------------------------------------------------

# Step responses of both sides, the check of the pad step, the model's
# tracking over the measured periods and the cost of each side; prints the
# table and returns the figures.
proc hp::agree::summary {transistor model} {
    variable step
    variable periods
    set t_ref [expr {1.0 / $hp::loop::f_ref}]
    set static [dict get $model static]
    set logic  [dict get $model logic]
    set e_transistor [errors [dict get $transistor flat] [dict get $transistor step] [dict get $transistor at] \
        $t_ref $periods [dict get $transistor change]]
    set e_model [errors [dict get $static flat] [dict get $static step] [dict get $static at] \
        $t_ref $periods [dict get $static change]]
    set e_logic [errors [dict get $logic flat] [dict get $logic step] [dict get $logic at] \
        $t_ref $periods [dict get $logic change]]

    # pad step and pulse centre on transistors
    set at [dict get $transistor at]
    set pad_flat [lindex [dict get $transistor flat_ref] [hp::measure::Nearest [dict get $transistor flat_ref] $at]]
    set pad_step [lindex [dict get $transistor step_ref] [hp::measure::Nearest [dict get $transistor step_ref] $at]]
    set centres [dict get $transistor flat_inj]
    set centre [lindex $centres [expr {[lsearch -real -sorted -bisect $centres $at] + 1}]]
    puts [format "reference step at the pad %.2f ps; INJ pulse centre %.1f ps after the source edge" \
        [expr {($pad_step - $pad_flat) * 1e12}] [expr {($centre - $at) * 1e12}]]
    if {abs($pad_step - $pad_flat - $step) > 1e-12} { error "agree: the reference at the pad did not move by the step" }

    # model tracking after the step
    set moves {}
    foreach twin {flat step} {
        set changes [lmap change [dict get $logic ${twin}_fine] {
            if {[lindex $change 0] <= [dict get $logic at]} continue
            set change
        }]
        lappend moves [llength $changes]
        set before [lsearch -inline -real -index 0 -bisect [dict get $logic ${twin}_fine] [dict get $logic at]]
        puts [format "model with the logic, %s twin: FINE %d at the step, %d change(s) in the %d periods after it" \
            $twin [lindex $before 1] [llength $changes] $periods]
    }

    puts [format "%3s  %14s  %14s  %14s" k e_transistor e_model e_model_logic]
    for {set k 0} {$k < $periods} {incr k} {
        puts [format "%3d  %11.2f ps  %11.2f ps  %11.2f ps" [expr {$k + 1}] [expr {[lindex $e_transistor $k] * 1e12}] \
            [expr {[lindex $e_model $k] * 1e12}] [expr {[lindex $e_logic $k] * 1e12}]]
    }
    puts [format "transient CPU: transistors %.1f s for %.3f us, model %.2f s for %.3f us" \
        [dict get $transistor cpu] [expr {[dict get $transistor simulated] * 1e6}] \
        [dict get $static cpu] [expr {[dict get $static simulated] * 1e6}]]

    set rate_transistor [expr {[dict get $transistor cpu] / [dict get $transistor simulated]}]
    set rate_model      [expr {[dict get $static cpu] / [dict get $static simulated]}]
    dict create step_err_pct [step_err_pct $e_model $e_transistor $step] \
        logic_err_pct [step_err_pct $e_logic $e_transistor $step] tracking_moves [tcl::mathfunc::max {*}$moves] \
        model_speedup [expr {$rate_transistor / $rate_model}] transistor_cpu_s [dict get $transistor cpu] \
        model_cpu_s [dict get $static cpu] e_transistor $e_transistor e_model $e_model e_logic $e_logic
}
