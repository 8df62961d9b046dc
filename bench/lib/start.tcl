# ---------------------------------------------------------------------------
# start.tcl  reference source and injection delay for the loop benches
# ---------------------------------------------------------------------------

namespace eval hp::start {
    variable f_ref     50e6
    variable ref_first 10e-9
    variable ref_edge  0.5e-9
}

# The pad source: 50 % duty, first rising midpoint at ref_first.
proc hp::start::reference_source {} {
    variable f_ref
    variable ref_first
    variable ref_edge
    set period [expr {1.0 / $f_ref}]
    format "pulse(0 {vdd} %.4g %.4g %.4g %.4g %.4g)" [expr {$ref_first - $ref_edge / 2}] \
        $ref_edge $ref_edge [expr {$period / 2 - $ref_edge}] $period
}

# Where a START release lands the phase-0 edge, given where an earlier trial
# release landed it: the ring after release is the same waveform shifted, so
# the release moves by the missing share of a period, wrapped forward.
proc hp::start::shift {release error share period} {
    set missing [expr {$share - $error}]
    set missing [expr {$missing - floor($missing)}]
    expr {$release + $missing * $period}
}

# CKR rising edge to the INJ pulse centre, with the switch as the pulse's
# load: the target of the start phase before the first injection exists.
proc hp::start::inj_delay {rig} {
    set dir  [dict get $rig dir]
    set deck [file join $dir refpath.sp]
    set file [file join $dir refpath.dat]
    hp::spice::write $deck [join [list "holdphase reference path to the injection pulse" \
        ".include [dict get $rig header]" ".include [dict get $rig cells]" ".options method=trap" \
        "Vdd  vdd 0 {vdd}" "Vref refsrc 0 [reference_source]" "Rref refsrc ref 50" "Cpad ref 0 0.5p" \
        "Vinjen injen 0 {vdd}" "Vseg seg 0 {vdd}" \
        "Xrx  vdd 0 ref ckr hp_refrx" "Xpg vdd 0 ckr injen inj smp hp_pulsegen" \
        "Vnode node 0 0.7" "Xsw node node node node node node node node inj seg 0 hp_injsw" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran 1p 60n 0 2p" "wrdata $file v(ckr) v(inj)" "quit" ".endc" ".end"] \n]
    hp::spice::run $deck
    set wave  [hp::wave::read $file]
    set times [dict get $wave time]
    set level [expr {[dict get $rig vdd] / 2.0}]
    set clock [hp::measure::crossings $times [dict get $wave v(ckr)] $level rise]
    set rise  [lindex [hp::measure::crossings $times [dict get $wave v(inj)] $level rise] end]
    set fall  [lindex [hp::measure::crossings $times [dict get $wave v(inj)] $level fall] end]
    if {$rise eq "" || $fall eq "" || $fall < $rise} { error "refpath: no whole INJ pulse at the end of the run" }
    set centre [expr {($rise + $fall) / 2}]
    set edge [lindex $clock [expr {[lsearch -real -sorted -bisect $clock $centre]}]]
    if {$edge eq ""} { error "refpath: no CKR edge before the last INJ pulse" }
    expr {$centre - $edge}
}
