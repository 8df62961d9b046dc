# ---------------------------------------------------------------------------
# spice.tcl  corner headers and batch ngspice runs
# ---------------------------------------------------------------------------

namespace eval hp::spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # leaf cells, the ones signoff lists; hp_osc, hp_clockgen and hp_analog are included by the benches
    variable leaves {hp_bias hp_fdac hp_ring hp_capbank hp_injsw hp_refrx hp_pulsegen
                     hp_pdclk hp_bbpd hp_counter hp_phbuf}

    # the drawn core, its fingers joined as signoff/holdphase.toml takes it,
    # and the schematic cells its extracted netlist replaces
    variable extracted [file join $root build extracted hp_osc_fingers.spice]
    variable drawn     {hp_ring hp_capbank hp_injsw}

    # name           process  vdd   temp  res      cap
    variable corners {
        tt             tt       1.80   27   typical  typical
        ss_hot         ss       1.71  125   high     high
        ff_cold        ff       1.89  -40   low      low
        ss_cold        ss       1.71  -40   high     high
        ff_hot         ff       1.71  125   low      low
        ff_hot_hv      ff       1.89  125   low      low
        ss_cold_lowrc  ss       1.71  -40   low      low
        ff_cold_highrc ff       1.89  -40   high     high
    }
}

# ---------------------------------------------------------------------------
# corners
# ---------------------------------------------------------------------------

proc hp::spice::corner {name} {
    variable corners
    foreach {corner process vdd temp res cap} $corners {
        if {$corner eq $name} {
            return [dict create name $corner process $process vdd $vdd temp $temp res $res cap $cap]
        }
    }
    error "unknown corner '$name' (known: [join [lmap {corner process vdd temp res cap} $corners {set corner}] {, }])"
}

# The corner in force: signoff's variables when it runs us, else the one named.
proc hp::spice::current {{fallback tt}} {
    if {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) ne ""} {
        set known [expr {![catch {corner $::env(SIGNOFF_CORNER)} c]}]
        if {!$known} {
            set c [dict create name $::env(SIGNOFF_CORNER) process $::env(SIGNOFF_PROCESS) \
                       res $::env(SIGNOFF_RES) cap $::env(SIGNOFF_CAP)]
        }
        dict set c vdd  $::env(SIGNOFF_VDD)
        dict set c temp $::env(SIGNOFF_TEMP)
        return $c
    }
    return [corner $fallback]
}

# Same model set as signoff's own header, written for runs outside signoff.
# With mismatch set, the kit draws every device's own threshold (and MIM
# area) from the seed, so the same seed gives the same sample.
proc hp::spice::write_header {corner path {seed 1} {mismatch 0}} {
    if {$mismatch ni {0 1}} { error "mismatch takes 0 or 1, not '$mismatch'" }
    if {![string is integer -strict $seed] || $seed < 1} {
        error "seed must be a positive integer, not '$seed'"
    }
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set process [dict get $corner process]
    set rc res_[dict get $corner res]__cap_[dict get $corner cap]
    set resp [string map {typical nom} [dict get $corner res]]
    set capp [string map {typical nom} [dict get $corner cap]]
    set lines [list "* [dict get $corner name]" \
        ".param MC_MM_SWITCH=$mismatch" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach part [list continuous/parameters_fet_$process.spice continuous/parameters_res_$resp.spice \
                      continuous/parameters_cap_$capp.spice continuous/models_global.spice \
                      continuous/models_fet.spice continuous/models_bjt.spice \
                      continuous/models_diodes.spice continuous/models_resistors.spice \
                      continuous/models_capacitors.spice corners/$process.spice \
                      corners/$process/specialized_cells.spice rescap/$rc.spice rescap/${rc}__lin.spice] {
        lappend lines ".include [file join $kit $part]"
    }
    lappend lines ".option seed=$seed" ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return $path
}

# Header and cell netlist: signoff's when it runs us, else our own from ip/.
# Mismatch is for runs outside signoff, whose header sets its own samples.
proc hp::spice::setup {dir {fallback tt} {mismatch 0} {seed 1}} {
    variable root
    file mkdir $dir
    if {[info exists ::env(SIGNOFF_HEADER)] && $::env(SIGNOFF_HEADER) ne ""} {
        if {$mismatch} { error "mismatch is set by signoff's own header, not by setup" }
        foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST} {
            if {![file exists $::env($key)]} { error "$key names a missing file: $::env($key)" }
        }
        return [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    }
    # The kit's models expect ngspice's HSPICE-compatible mode, as its own
    # start-up file and signoff's both set it; without it w, l and the
    # junction areas scale differently and a ring runs about 3 % fast.
    write $dir/.spiceinit [join {
        "set ngbehavior=hsa" "set ng_nomodcheck" "set num_threads=1" "set norefvalue" "set numdgt=10"
    } \n]\n
    set ::env(SPICE_USERINIT_DIR) $dir
    set header [write_header [corner $fallback] [file join $dir header.spice] $seed $mismatch]
    # Once the core is extracted (make extract), runs outside signoff take
    # its netlist in place of the drawn cells' schematics, as signoff does.
    variable leaves
    variable extracted
    variable drawn
    set files {}
    foreach leaf $leaves {
        if {[file exists $extracted] && $leaf in $drawn} continue
        lappend files [file join $root ip $leaf.spice]
    }
    if {[file exists $extracted]} { lappend files $extracted }
    set cells [file join $dir cells.spice]
    set out [open $cells w]
    foreach file $files {
        if {![file exists $file]} continue
        set in [open $file]
        puts $out [read $in]
        close $in
    }
    close $out
    return [list $header $cells]
}

# The include line for hp_osc: none where the cell netlist already holds the
# extracted core, the schematic level otherwise. A cell netlist that is not
# written yet fails later, at the deck's own include of it.
proc hp::spice::osc_include {cells root} {
    if {![file exists $cells]} { return ".include $root/ip/hp_osc.spice" }
    set in [open $cells]
    set text [read $in]
    close $in
    if {[regexp -nocase -line {^\s*\.subckt\s+hp_osc\s} $text]} { return "* hp_osc: extracted, from the cell netlist" }
    return ".include $root/ip/hp_osc.spice"
}

# ---------------------------------------------------------------------------
# batch run
# ---------------------------------------------------------------------------

# Runs one deck in batch mode and returns its log. Fails on any ngspice error
# and on any failed measure, because a failed measure keeps its old value.
proc hp::spice::run {deck {log ""}} {
    if {$log eq ""} { set log [file rootname $deck].log }
    set dir [file dirname $deck]
    set status [catch {exec sh -c "cd [list $dir] && ngspice -b [list [file tail $deck]] > [list [file tail $log]] 2>&1"} message]
    set in [open $log]
    set text [read $in]
    close $in
    if {$status} {
        error "ngspice failed on $deck: $message\n[tail $text 20]"
    }
    check_log $text $deck
    return $text
}

# Runs decks side by side, a few at a time, one thread each; returns their
# logs. Under signoff, which runs the bench jobs side by side, one at a time.
proc hp::spice::run_all {decks {width ""}} {
    set signoff [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""}]
    if {$signoff} {
        set width 1
    } elseif {$width eq ""} {
        set width 4
    }
    set logs {}
    for {set first 0} {$first < [llength $decks]} {incr first $width} {
        set running {}
        foreach deck [lrange $decks $first [expr {$first + $width - 1}]] {
            set dir [file dirname $deck]
            set log [file rootname $deck].log
            set pipe [open |[list sh -c "cd \"\$1\" && exec ngspice -b \"\$2\" > \"\$3\" 2>&1" sh \
                $dir [file tail $deck] [file tail $log]] r]
            lappend running $deck $log $pipe
        }
        foreach {deck log pipe} $running {
            set status [catch {close $pipe} message]
            set in [open $log]
            set text [read $in]
            close $in
            if {$status} { error "ngspice failed on $deck: $message\n[tail $text 20]" }
            check_log $text $deck
            lappend logs $text
        }
    }
    return $logs
}

# ---------------------------------------------------------------------------
# interactive run
# ---------------------------------------------------------------------------

# An ngspice process in pipe mode on one deck, so that a bench can look at a
# transient between its steps and decide whether to go on. The deck's own
# folder is the working folder, as in a batch run. Returns a handle.
proc hp::spice::session {deck} {
    set dir [file dirname $deck]
    set log [file rootname $deck].log
    set pipe [open |[list sh -c "cd \"\$1\" && exec ngspice -p \"\$2\" 2>&1" sh $dir [file tail $deck]] r+]
    fconfigure $pipe -buffering line -translation lf
    set handle [dict create pipe $pipe deck $deck log $log count 0]
    set out [open $log w]
    close $out
    send handle "echo session started"
    return $handle
}

# Sends one command and returns what ngspice printed for it. Every answer is
# closed by an echoed marker, so a command that hangs shows as a stalled pipe
# and one that kills ngspice as an early end of file, both of which fail.
proc hp::spice::send {handleName command {allowed {}}} {
    upvar 1 $handleName handle
    set pipe [dict get $handle pipe]
    dict incr handle count
    set marker "@@hp_done_[dict get $handle count]@@"
    puts $pipe $command
    puts $pipe "echo $marker"
    set text {}
    while {1} {
        if {[gets $pipe line] < 0} {
            set log [open [dict get $handle log] a]
            puts $log [join $text \n]
            close $log
            catch {close $pipe}
            error "ngspice ended during '$command' on [dict get $handle deck]\n[tail [join $text \n] 20]"
        }
        if {[string match "*echo $marker*" $line]} continue
        if {[string first $marker $line] >= 0} break
        lappend text [regsub {^ngspice [0-9]+ -> } $line ""]
    }
    set text [join $text \n]
    set log [open [dict get $handle log] a]
    puts $log $text
    close $log

    # a transient stopped at a breakpoint says so, and that is no failure
    set checked [regsub -all -line {^.*(doAnalyses: pause requested|simulation interrupted|condition met: stop).*$} $text ""]
    foreach line $allowed {
        set checked [string map [list $line ""] $checked]
    }
    check_log $checked [dict get $handle deck]
    return $text
}

# Runs a transient (tran or resume) on to a breakpoint at time stop (s).
# After an operating point that needed gmin stepping, ngspice's pipe mode
# reports a pause at the breakpoint as "Too many iterations without
# convergence" (band 2 FINE 256 at tt: the run was at the breakpoint and
# went on to the same waveform as batch mode). That report counts only
# when the run has reached stop.
proc hp::spice::run_to {handleName command stop} {
    upvar 1 $handleName handle
    set misreport "doAnalyses: Too many iterations without convergence"
    set text [send handle $command [list $misreport]]
    if {[string first $misreport $text] >= 0} {
        set answer [send handle "print time\[length(time)-1\]"]
        # The benches write their stops with six digits, so a run that has
        # reached its stop may end up to a part in 1e5 short of the value.
        if {![regexp {=\s*([-+0-9.eE]+)} $answer -> now] || $now < $stop * (1 - 1e-5)} {
            error "ngspice gave up before the breakpoint at $stop s on [dict get $handle deck]: $misreport\n[tail $text 20]"
        }
    }
    return $text
}

proc hp::spice::finish {handleName} {
    upvar 1 $handleName handle
    set pipe [dict get $handle pipe]
    puts $pipe quit
    set rest [read $pipe]
    set log [open [dict get $handle log] a]
    puts $log $rest
    close $log
    if {[catch {close $pipe} message]} { error "ngspice failed at quit on [dict get $handle deck]: $message" }
}

# ngspice keeps going after many failures; these lines in its log void a run.
proc hp::spice::check_log {text deck} {
    foreach pattern {{(?mi)^\s*error\y.*$} {(?i)\yerror:[^\n]*} {(?mi)^.*\ymeas\w*\y.*failed.*$} {(?mi)^.*meas.*out of interval.*$}
                     {(?m)^.*simulation\(s\) aborted.*$} {(?m)^.*doAnalyses:.*$} {(?mi)^.*timestep too small.*$}
                     {(?mi)^.*is not available or has zero length.*$} {(?mi)^.*no such vector.*$}
                     {(?mi)^.*cannot open.*$} {(?mi)^.*could not find.*$}} {
        if {[regexp $pattern $text line]} {
            error "ngspice reported a failure in $deck: [string trim $line]\n[tail $text 20]"
        }
    }
}

proc hp::spice::tail {text count} {
    join [lrange [split [string trimright $text] \n] end-[expr {$count - 1}] end] \n
}

# Values printed as "name = number" in a log, as a dict.
proc hp::spice::values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

proc hp::spice::need {found names where} {
    foreach name $names {
        if {![dict exists $found $name]} { error "$where: no value for '$name' was printed" }
    }
}

# ---------------------------------------------------------------------------
# bench options
# ---------------------------------------------------------------------------

# --corner NAME --dir DIR [--plot PNG] [--full 0|1] [--ratio N]; signoff's
# SIGNOFF_DIR and corner win when set.
proc hp::spice::options {argv} {
    set options [dict create corner tt dir "" plot "" full 0 ratio 16]
    foreach {key value} $argv {
        switch -- $key {
            --corner { dict set options corner $value }
            --dir    { dict set options dir $value }
            --plot   { dict set options plot $value }
            --full   {
                if {$value ni {0 1}} { error "option --full takes 0 or 1, not '$value'" }
                dict set options full $value
            }
            --ratio  {
                if {![string is integer -strict $value] || $value < 8 || $value > 16} {
                    error "option --ratio takes a whole N from 8 to 16, not '$value'"
                }
                dict set options ratio [expr {int($value)}]
            }
            default  { error "unknown option '$key' (known: --corner --dir --plot --full --ratio)" }
        }
    }
    if {[llength $argv] % 2} { error "option '[lindex $argv end]' has no value" }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        dict set options dir $::env(SIGNOFF_DIR)
    }
    if {[dict get $options dir] eq ""} {
        dict set options dir [file join build bench [dict get $options corner]]
    }
    dict set options dir [file normalize [dict get $options dir]]
    file mkdir [dict get $options dir]
    return $options
}

# CPU seconds (user plus system) of this process and of every child it
# has waited for, ngspice runs included, from a /proc stat line.
proc hp::spice::cpu_seconds {{stat ""} {ticks 100}} {
    if {$stat eq ""} {
        set in [open /proc/[pid]/stat]
        set stat [read $in]
        close $in
    }
    set close [string last ")" $stat]
    if {$close < 0} { error "cpu_seconds: '$stat' is no process stat line" }
    set fields [regexp -all -inline {\S+} [string range $stat [expr {$close + 1}] end]]
    if {[llength $fields] < 15} { error "cpu_seconds: the stat line has [llength $fields] fields after the name, 15 needed" }
    set times [lrange $fields 11 14]
    foreach value $times {
        if {![string is wide -strict $value] || $value < 0} { error "cpu_seconds: '$value' is no tick count" }
    }
    expr {double([tcl::mathop::+ {*}$times]) / $ticks}
}

proc hp::spice::write {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# Prints a figure the way signoff reads it, after checking it is a number.
proc hp::spice::figure {name value {format %.4g}} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "figure $name has no numeric value ('$value')"
    }
    puts "$name = [format $format $value]"
}
