#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# balance.tcl  phase spacing of the free-running analog top
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave measure ring start loop null balance} {
    source [file join $here lib $library.tcl]
}

# ---------------------------------------------------------------------------
# options
# ---------------------------------------------------------------------------

set settings [dict create corner tt dir "" seed "" seeds "" jobs 2 cells "" band 2 fine 384 steps $hp::balance::steps]
foreach {key value} $argv {
    switch -- $key {
        --corner { dict set settings corner $value }
        --dir    { dict set settings dir $value }
        --seed   { dict set settings seed $value }
        --seeds  { dict set settings seeds $value }
        --jobs   { dict set settings jobs $value }
        --cells  { dict set settings cells $value }
        --band   { dict set settings band $value }
        --fine   { dict set settings fine $value }
        --steps  { dict set settings steps $value }
        default  { error "unknown option '$key' (known: --corner --dir --seed --seeds --jobs --cells --band --fine --steps)" }
    }
}
if {[llength $argv] % 2} { error "option '[lindex $argv end]' has no value" }
foreach {key low high} {band 0 31 fine 0 511 jobs 1 2 steps 50 1000} {
    set value [dict get $settings $key]
    if {![regexp {^[0-9]+$} $value] || $value < $low || $value > $high} {
        error "option --$key takes a whole number from $low to $high, not '$value'"
    }
}
if {[dict get $settings seed] ne "" && [dict get $settings seeds] ne ""} { error "give --seed or --seeds, not both" }
if {[dict get $settings dir] eq ""} { dict set settings dir [file join build balance [dict get $settings corner]] }
set dir    [file normalize [dict get $settings dir]]
set corner [hp::spice::corner [dict get $settings corner]]
set vdd    [dict get $corner vdd]
set cells  [expr {[dict get $settings cells] eq "" ? "" : [file normalize [dict get $settings cells]]}]
file mkdir $dir

# --seeds takes a range (1-7) or a list (1,4,7); the nominal part runs first
proc samples {text} {
    if {[regexp {^([1-9][0-9]*)-([1-9][0-9]*)$} $text -> first last] && $first <= $last} {
        set found {}
        for {set seed $first} {$seed <= $last} {incr seed} { lappend found $seed }
        return $found
    }
    if {[regexp {^[1-9][0-9]*(,[1-9][0-9]*)*$} $text]} { return [split $text ,] }
    error "option --seeds takes a range such as 1-7 or a list such as 1,4,7, not '$text'"
}

set runs {}
if {[dict get $settings seeds] ne ""} {
    lappend runs nominal [file join $dir nominal] ""
    foreach seed [samples [dict get $settings seeds]] { lappend runs seed$seed [file join $dir seed$seed] $seed }
} else {
    lappend runs [expr {[dict get $settings seed] eq "" ? "nominal" : "seed[dict get $settings seed]"}] $dir \
        [dict get $settings seed]
}

# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------

set release $hp::null::release
set from    [expr {$release + $hp::balance::settle}]
set to      [expr {$from + $hp::balance::window}]
set stop    [expr {$to + $hp::balance::tail}]
set step    [expr {1.0 / ([dict get $settings steps] * $hp::balance::guess)}]

set decks {}
set files {}
foreach {name folder seed} $runs {
    file mkdir $folder
    if {$seed eq ""} {
        lassign [hp::spice::setup $folder [dict get $corner name]] header own
    } else {
        lassign [hp::spice::setup $folder [dict get $corner name] 1 $seed] header own
    }
    set netlist [expr {$cells ne "" ? $cells : $own}]
    if {$cells ne "" || [hp::balance::Defines [hp::balance::Read $own] hp_osc]} {
        set netlist [hp::balance::cells $folder $netlist]
    }
    set rig  [hp::ring::rig $header $netlist $folder $vdd]
    set file [file join $folder balance.dat]
    lappend decks [hp::balance::deck $rig [dict get $settings band] [dict get $settings fine] $stop $step $file balance]
    lappend files $name $file
}
set core [expr {$cells ne "" ? $cells : [file exists $hp::spice::extracted] ? $hp::spice::extracted : "schematic"}]
hp::balance::run_all $decks [dict get $settings jobs]

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

puts [format "balance at %s, band %d FINE %d, injection off, SEG low, %.0f to %.0f ns after START" \
    [dict get $corner name] [dict get $settings band] [dict get $settings fine] \
    [expr {($from - $release) * 1e9}] [expr {($to - $release) * 1e9}]]
puts "core: $core"
set results {}
foreach {name file} $files {
    set found [hp::balance::figures [hp::balance::edges [hp::wave::read $file] $vdd $from $to]]
    dict set results $name $found
    set T [dict get $found period]
    puts ""
    puts [format "%s: %.2f MHz, T %.1f ps" $name [expr {1e-6 / $T}] [expr {$T * 1e12}]]
    puts [hp::balance::report $found]
    set tag [expr {[llength $runs] > 3 ? "balance.$name" : "balance"}]
    hp::spice::figure $tag.f_mhz [expr {1e-6 / $T}] %.2f
    foreach key {crossings lanes} short {cross lane} {
        hp::spice::figure $tag.${short}_worst_ps [dict get $found $key worst_ps] %.2f
        set k 0
        foreach error [dict get $found $key errors_ps] {
            hp::spice::figure $tag.${short}${k}_ps $error %.2f
            incr k
        }
    }
}

# spread of the seeds about the nominal part
if {[llength $runs] > 3} {
    set nominal [dict get $results nominal]
    puts ""
    foreach key {crossings lanes} short {cross lane} {
        set samples [lmap {name found} $results { if {$name eq "nominal"} continue; dict get $found $key errors_ps }]
        set spread [hp::balance::scatter [dict get $nominal $key errors_ps] $samples]
        set worst [lmap {name found} $results { if {$name eq "nominal"} continue; expr {abs([dict get $found $key worst_ps])} }]
        set own [hp::balance::scatter [lrepeat 8 0.0] $samples]
        puts [format "%-9s sigma %.2f ps about the nominal part, %.2f ps about even spacing, over %d seeds, worst a seed %.2f to %.2f ps" \
            $key [dict get $spread sigma_ps] [dict get $own sigma_ps] [dict get $spread count] \
            [tcl::mathfunc::min {*}$worst] [tcl::mathfunc::max {*}$worst]]
        hp::spice::figure balance.${short}_sigma_ps [dict get $spread sigma_ps] %.2f
        hp::spice::figure balance.${short}_sigma_even_ps [dict get $own sigma_ps] %.2f
    }
}
