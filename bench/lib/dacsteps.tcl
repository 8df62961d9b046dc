# ---------------------------------------------------------------------------
# dacsteps.tcl  FINE DAC steps at every code under kit mismatch
# ---------------------------------------------------------------------------

namespace eval hp::dacsteps {
    variable iref 23.65e-6
    variable vr   1.3
}

# ---------------------------------------------------------------------------
# options
# ---------------------------------------------------------------------------

# --corner NAME --dir DIR --seeds N --cell FILE
proc hp::dacsteps::options {argv root} {
    if {[llength $argv] % 2} { error "option '[lindex $argv end]' has no value" }
    set options [dict create corner tt dir "" seeds 20 cell [file join $root ip hp_fdac.spice]]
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
            default  { error "unknown option '$key' (known: --corner --dir --seeds --cell)" }
        }
    }
    hp::spice::corner [dict get $options corner]
    if {![file exists [dict get $options cell]]} { error "no cell file [dict get $options cell]" }
    if {[dict get $options dir] eq ""} {
        dict set options dir [file join build dacsteps [dict get $options corner]]
    }
    dict set options dir [file normalize [dict get $options dir]]
    dict set options cell [file normalize [dict get $options cell]]
    return $options
}

# ---------------------------------------------------------------------------
# cell and its drive
# ---------------------------------------------------------------------------

# Ports of hp_fdac in a netlist, continuation lines joined.
proc hp::dacsteps::ports {text} {
    set joined [regsub -all {\n\+} $text " "]
    if {![regexp -nocase -line {^\s*\.subckt\s+hp_fdac\s+(.*)$} $joined -> ports]} {
        error "no .subckt hp_fdac in the cell file"
    }
    return [string toupper [regexp -all -inline {\S+} $ports]]
}

# Level of every code port for a FINE code. The segmented cell takes the
# decoded levels of hp::ring::fine_levels, and the binary one its FINE bits.
proc hp::dacsteps::levels {ports code vdd} {
    if {[lrange $ports 0 2] ne {VDD VSS IREF} || [lindex $ports end] ne "VR"} {
        error "hp_fdac ports must start VDD VSS IREF and end VR, not '$ports'"
    }
    set inner [lrange $ports 3 end-1]
    set binary [lmap bit {0 1 2 3 4 5 6 7 8} { string cat FINE $bit }]
    set decoded [lmap node [hp::ring::fine_nodes] { string toupper [string map {fub TB fu T flb FB fl F} $node] }]
    set found [hp::ring::fine_levels $code $vdd]
    if {$inner eq $binary} {
        return [concat {*}[lmap port $inner bit {0 1 2 3 4 5 6 7 8} {
            list $port [expr {(($code >> $bit) & 1) ? $vdd : 0}]
        }]]
    }
    if {$inner eq $decoded} {
        return [concat {*}[lmap port $inner {node level} $found { list $port $level }]]
    }
    error "hp_fdac has neither the binary nor the decoded code ports: '$inner'"
}

# Deck for one sample: ideal IREF, VR held, every code an operating point.
# The currents go to their own file, because ngspice's notes on stderr can
# break into a printed line of the log.
proc hp::dacsteps::deck {header cell vdd output} {
    variable iref
    variable vr
    set in [open $cell]
    set ports [ports [read $in]]
    close $in
    set first [levels $ports 0 $vdd]
    set lines [list "hp_fdac steps at every code" ".include $header" ".include $cell" "" \
        "vdd    vdd  0    {vdd}" "iref   vdd  iref [format %g $iref]" "vvr    vr   0    $vr"]
    foreach {port level} $first { lappend lines "v[string tolower $port] c_[string tolower $port] 0 dc $level" }
    lappend lines "xdac vdd 0 iref [join [lmap {port level} $first { string cat c_ [string tolower $port] }]] vr hp_fdac" \
        "" ".control" "set num_threads=1"
    set previous $first
    for {set code 0} {$code < 512} {incr code} {
        set now [levels $ports $code $vdd]
        foreach {port level} $now {
            if {[dict get $previous $port] != $level} { lappend lines "alter v[string tolower $port] = $level" }
        }
        lappend lines "op" "let header = i(vvr)" "echo code $code >> $output" "print header >> $output" "destroy all"
        set previous $now
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# ---------------------------------------------------------------------------
# measures
# ---------------------------------------------------------------------------

# Header current of every code from the deck's output, in code order.
proc hp::dacsteps::currents {text} {
    set found {}
    set code ""
    foreach line [split $text \n] {
        if {[regexp {^\s*code\s+(\S+)\s*$} $line -> code]} {
            if {$code ne [llength $found]} { error "currents file gives code '$code' where code [llength $found] was due" }
            continue
        }
        if {[regexp {^\s*header\s*=\s*(\S+)\s*$} $line -> value]} {
            if {$code ne [llength $found]} { error "currents file gives a current with no code before it" }
            if {![Finite $value]} { error "currents file gives code $code a current of '$value'" }
            lappend found $value
            set code ""
        }
    }
    if {[llength $found] != 512} { error "currents file gives [llength $found] currents, 512 needed" }
    return $found
}

# LSB and every step in LSB from 512 currents; step k is code k to k + 1.
proc hp::dacsteps::steps {currents} {
    if {[llength $currents] != 512} { error "[llength $currents] currents, 512 needed" }
    foreach value $currents {
        if {![Finite $value]} { error "current '$value' is not a number" }
    }
    set lsb [expr {([lindex $currents end] - [lindex $currents 0]) / 511.0}]
    if {!($lsb > 0)} { error "full scale is not above code 0 (LSB $lsb)" }
    set steps {}
    for {set code 0} {$code < 511} {incr code} {
        lappend steps [expr {([lindex $currents $code+1] - [lindex $currents $code]) / $lsb}]
    }
    list $lsb $steps
}

# Largest and least step with the code each one lands on (the first on a tie).
proc hp::dacsteps::extremes {steps} {
    if {![llength $steps]} { error "no steps" }
    set worst ""
    set least ""
    set code 0
    foreach step $steps {
        if {![Finite $step]} { error "step '$step' is not a number" }
        incr code
        if {$worst eq "" || $step > $worst} { set worst $step; set worst_code $code }
        if {$least eq "" || $step < $least} { set least $step; set least_code $code }
    }
    dict create worst $worst worst_code $worst_code least $least least_code $least_code
}

proc hp::dacsteps::Finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}
