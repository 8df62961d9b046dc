# ---------------------------------------------------------------------------
# agree.test.tcl  step response pairing and model deck edits
# ---------------------------------------------------------------------------

foreach library {wave measure loop model agree} {
    source [file join $hp::test::root bench lib $library.tcl]
}

# Flat ring edges every 1.25 ns; the stepped twin follows a reference step
# of 50 ps at 200 ns whose error shrinks by 0.4 a period.
proc agree_edges {} {
    set flat {}
    set step {}
    for {set i 0} {$i < 340} {incr i} {
        set t [expr {1e-9 + $i * 1.25e-9}]
        set moved 0.0
        if {$t >= 200e-9} {
            set k [expr {int(floor(($t - 200e-9) / 20e-9)) + 1}]
            set moved [expr {50e-12 * (1 - 0.4 ** $k)}]
        }
        lappend flat $t
        lappend step [expr {$t + $moved}]
    }
    list $flat $step
}
lassign [agree_edges] agree_flat agree_step

proc agree_ps {values} { lmap value $values { format %.3f [expr {$value * 1e12}] } }

# ---------------------------------------------------------------------------
# errors
# ---------------------------------------------------------------------------

expect_equal agree.errors.known {
    agree_ps [hp::agree::errors $agree_flat $agree_step 200e-9 20e-9 10]
} {30.000 42.000 46.800 48.720 49.488 49.795 49.918 49.967 49.987 49.995}
expect_near agree.errors.first { lindex [hp::agree::errors $agree_flat $agree_step 200e-9 20e-9 3] 0 } 30e-12 1e-16
expect_near agree.errors.swapped { lindex [hp::agree::errors $agree_step $agree_flat 200e-9 20e-9 3 199e-9] 0 } -30e-12 1e-16
expect_equal agree.errors.none {
    agree_ps [hp::agree::errors $agree_flat $agree_flat 200e-9 20e-9 2]
} {0.000 0.000}

# Pairing starts at the edge nearest three periods before the step, so a
# stepped list cut short at its start is still paired by time.
expect_near agree.errors.cut { lindex [hp::agree::errors $agree_flat [lrange $agree_step 5 end] 200e-9 20e-9 2] 1 } 42e-12 1e-16

expect_error agree.errors.short   { hp::agree::errors $agree_flat [lrange $agree_step 0 250] 200e-9 20e-9 10 } "*stepped run ends at*"
expect_error agree.errors.diverge { hp::agree::errors $agree_flat [lreplace $agree_step 140 140 [expr {[lindex $agree_step 140] + 1e-12}]] 200e-9 20e-9 10 } "*differ by 1 ps*before the step*"
expect_error agree.errors.garbled { hp::agree::errors $agree_flat [lreplace $agree_step 3 3 1.2e-9x] 200e-9 20e-9 10 } "*not a finite number*"
expect_error agree.errors.hole {
    set holed [lmap t $agree_flat { if {$t >= 220e-9 && $t < 240e-9} continue; set t }]
    set paired [lmap t $agree_step { if {$t >= 220e-9 && $t < 240.05e-9} continue; set t }]
    hp::agree::errors $holed $paired 200e-9 20e-9 10
} "*no flat edge in period 2*"
expect_error agree.errors.backwards { hp::agree::errors [lreverse $agree_flat] $agree_step 200e-9 20e-9 10 } "*does not increase*"
expect_error agree.errors.count     { hp::agree::errors $agree_flat $agree_step 200e-9 20e-9 0 } "*count must be at least 1*"
expect_error agree.errors.early     { hp::agree::errors $agree_flat $agree_step 0.5e-9 20e-9 2 } "*no edge before the step*"

# ---------------------------------------------------------------------------
# step_err_pct
# ---------------------------------------------------------------------------

expect_near  agree.pct.known   { hp::agree::step_err_pct {28e-12 40e-12 46e-12} {30e-12 37e-12 46.5e-12} 50e-12 } 6.0 1e-9
expect_near  agree.pct.swapped { hp::agree::step_err_pct {28e-12 40e-12} {-28e-12 -40e-12} 50e-12 } 160.0 1e-9
expect_near  agree.pct.same    { hp::agree::step_err_pct {28e-12 40e-12} {28e-12 40e-12} 50e-12 } 0.0 1e-12
expect_error agree.pct.lengths { hp::agree::step_err_pct {28e-12 40e-12} {30e-12} 50e-12 } "*2 model values but 1 transistor*"
expect_error agree.pct.garbled { hp::agree::step_err_pct {28e-12 nan} {30e-12 37e-12} 50e-12 } "*not a finite number*"
expect_error agree.pct.empty   { hp::agree::step_err_pct {} {} 50e-12 } "*at least 1*"
expect_error agree.pct.step    { hp::agree::step_err_pct {1e-12} {1e-12} 0 } "*must be positive*"

# ---------------------------------------------------------------------------
# model edges from the phase node
# ---------------------------------------------------------------------------

proc agree_phase {} {
    set times {}
    set phase {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 10e-12}]
        lappend times $t
        lappend phase [expr {2.3 + 0.8e9 * $t}]
    }
    list $times $phase
}
lassign [agree_phase] agree_times agree_cycles

expect_equal agree.phase.count { llength [hp::agree::phase_edges $agree_times $agree_cycles] } 8
expect_near  agree.phase.first { lindex [hp::agree::phase_edges $agree_times $agree_cycles] 0 } 0.875e-9 1e-18
expect_near  agree.phase.last  { lindex [hp::agree::phase_edges $agree_times $agree_cycles] end } 9.625e-9 1e-18
expect_equal agree.phase.whole { hp::agree::phase_edges {0 1e-9 2e-9} {0.5 1.0 1.5} } 1e-9
expect_equal agree.phase.fast  { llength [hp::agree::phase_edges {0 1e-9} {0.5 3.5}] } 3
expect_error agree.phase.lengths { hp::agree::phase_edges {0 1e-9 2e-9} {0.5 1.0} } "*3 times but 2 phase values*"
expect_error agree.phase.garbled { hp::agree::phase_edges {0 1e-9 2e-9} {0.5 x 1.5} } "*not a finite number*"

# ---------------------------------------------------------------------------
# reference pulse, step command and CPU report
# ---------------------------------------------------------------------------

set agree_deck "title\nVref   ref    0 pulse(0 1.8 20n 10p 10p 9.99e-09 2e-08)\n.end\n"
set agree_pad  "title\nVref   refsrc 0 pulse(0 {vdd} 9.75e-09 5e-10 5e-10 9.5e-09 2e-08)\n.end\n"

expect_equal agree.pulse.suffix { lmap v [hp::agree::pulse $agree_deck 1.8] { format %.4g $v } } {0 1.8 2e-08 1e-11 1e-11 9.99e-09 2e-08}
expect_equal agree.pulse.vdd    { lmap v [hp::agree::pulse $agree_pad 1.71] { format %.4g $v } } {0 1.71 9.75e-09 5e-10 5e-10 9.5e-09 2e-08}
expect_error agree.pulse.none   { hp::agree::pulse "title\nVref ref 0 dc 0\n" 1.8 } "*no Vref pulse line*"
expect_error agree.pulse.garbled { hp::agree::pulse [string map {20n 20x} $agree_deck] 1.8 } "*'20x' is not a number*"
expect_error agree.pulse.short  { hp::agree::pulse [string map {" 2e-08)" ")"} $agree_deck] 1.8 } "*6 fields, not 7*"

expect_equal agree.alter.step {
    hp::agree::alter [hp::agree::pulse $agree_pad 1.8] 50e-12
} "alter @vref\[pulse\] = \[ 0 1.8 9.8e-09 5e-10 5e-10 9.5e-09 2e-08 \]"

expect_near agree.edge.after { hp::agree::next_edge [hp::agree::pulse $agree_pad 1.8] 500e-9 } 510e-9 1e-18
expect_near agree.edge.on    { hp::agree::next_edge [hp::agree::pulse $agree_pad 1.8] 510e-9 } 510e-9 1e-18
expect_near agree.edge.start { hp::agree::next_edge [hp::agree::pulse $agree_deck 1.8] 0 } 20.005e-9 1e-18

expect_near  agree.cpu.known { hp::agree::cpu "rusage trantime\nTransient analysis time = 12.5\n" } 12.5 1e-12
expect_error agree.cpu.none  { hp::agree::cpu "Total analysis time (seconds) = 3\n" } "*no transient analysis time*"

# ---------------------------------------------------------------------------
# model deck edits
# ---------------------------------------------------------------------------

set agree_model [hp::model::deck [dict create lib /none vdd 1.8 wave out.dat stop_ref 0 start 0.25 stop 4e-6 \
    fit {f_zero 1.3e9 f_lsb 6e5 c_b0 0.05 c_b1 0.1 c_b2 0.2 c_b3 0.4 c_b4 0.8 q_band 0} \
    injection {beta 0.57 null_ps 200 zero_ps 200}]]
set agree_static [hp::agree::Static_deck $agree_model 12 300 1.8]

expect_equal agree.static.gate  { regexp -line {^apg4 +\[inj_lead inj_tail_n one\] inj hp_and$} $agree_static } 1
expect_equal agree.static.fine  { regexp -all -line {^Vfn[0-9] +fn[0-9] 0 1.8$} $agree_static } 4
expect_equal agree.static.codes { regexp -line {^Vfn2 +fn2 0 1.8$} $agree_static } 1
expect_equal agree.static.band  { regexp -all -line {^Vbd[23] +bd[23] 0 1.8$} $agree_static } 2
expect_equal agree.static.bridge { string first "\[start_a inj_a bd4" $agree_static } -1
expect_equal agree.static.unused { expr {[string first "\[start_l inj_a bd4_l" $agree_static] > 0} } 1
expect_error agree.static.garbled { hp::agree::Static_deck [string map {inj_en\] inj_on\]} $agree_model] 12 300 1.8 } "*does not hold*"

set agree_twin [hp::agree::Model_deck $agree_model 3e-6 50e-12 3.5e-6 2.6e-6 twin.dat [hp::agree::pulse $agree_model 1.8]]
expect_equal agree.twin.stops { regexp -all -line {^stop when} $agree_twin } 1
expect_equal agree.twin.tran  { regexp -line {^tran 5n 3.5e-06 2.6e-06 20p uic$} $agree_twin } 1
expect_equal agree.twin.alter { regexp -line {^alter @vref\[pulse\] = \[ 0 1.8 2.005e-08 } $agree_twin } 1
expect_equal agree.twin.flat  {
    regexp -line {^alter} [hp::agree::Model_deck $agree_model 3e-6 0 3.5e-6 2.6e-6 twin.dat [hp::agree::pulse $agree_model 1.8]]
} 0
expect_equal agree.twin.step {
    regexp -line {^tran 5n 3.5e-06 2.6e-06 5p uic$} [hp::agree::Model_deck [string map {"20p uic" "5p uic"} $agree_model] \
        3e-6 0 3.5e-6 2.6e-6 twin.dat [hp::agree::pulse $agree_model 1.8]]
} 1
expect_error agree.twin.garbled {
    hp::agree::Model_deck [string map {"20p uic" "20p"} $agree_model] 3e-6 0 3.5e-6 2.6e-6 twin.dat {}
} "*no 'tran 5n STOP 0 STEP uic' line*"

# ---------------------------------------------------------------------------
# model FINE from its bridge outputs
# ---------------------------------------------------------------------------

proc agree_fine_wave {codes} {
    set wave [dict create time {}]
    set t 0.0
    foreach code $codes {
        dict lappend wave time $t
        for {set bit 0} {$bit < 9} {incr bit} { dict lappend wave v(fn$bit) [expr {(($code >> $bit) & 1) ? 1.8 : 0.0}] }
        set t [expr {$t + 20e-9}]
    }
    return $wave
}

expect_equal agree.fine.known  { hp::agree::fine_changes [agree_fine_wave {347 347 350 350 349}] 1.8 } {{0.0 347} {4e-8 350} {8e-8 349}}
expect_equal agree.fine.steady { hp::agree::fine_changes [agree_fine_wave {256 256 256}] 1.8 } {{0.0 256}}
expect_error agree.fine.missing { hp::agree::fine_changes [dict remove [agree_fine_wave {1 2}] v(fn8)] 1.8 } "*v(fn8)*"
expect_error agree.fine.garbled { hp::agree::fine_changes [dict replace [agree_fine_wave {1 2}] v(fn3) {0.0 x}] 1.8 } "*v(fn3) element 1 'x'*"
