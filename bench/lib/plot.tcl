# ---------------------------------------------------------------------------
# plot.tcl  lock transient and tuning curve pictures through gnuplot
# ---------------------------------------------------------------------------

namespace eval hp::plot {}

proc hp::plot::gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} { error "gnuplot is not installed" }
    exec gnuplot << $script
}

# FINE code, lock flag and PH0 phase error against time.
proc hp::plot::lock {found dir png enable_at} {
    set data [file join $dir lock_plot.dat]
    set out [open $data w]
    foreach state [dict get $found samples] {
        puts $out [format "%.5f %d %d" [expr {[dict get $state time] * 1e6}] [dict get $state fine] [dict get $state locked]]
    }
    puts $out "\n"
    foreach pair [dict get $found offsets] {
        puts $out [format "%.5f %.4f" [expr {[lindex $pair 0] * 1e6}] [lindex $pair 1]]
    }
    close $out
    file mkdir [file dirname $png]
    gnuplot [join [list \
        "set terminal pngcairo size 900,600 font ',10'" "set output '$png'" \
        "set multiplot layout 2,1" "set grid" "set xlabel 'time (us)'" \
        "set arrow from [expr {$enable_at * 1e6}], graph 0 to [expr {$enable_at * 1e6}], graph 1 nohead dt 2" \
        "set ylabel 'FINE code'" "set y2range \[-0.5:1.5\]" "set y2tics 0,1,1" "set y2label 'lock flag'" \
        "plot '$data' index 0 using 1:2 with steps title 'FINE', '' index 0 using 1:3 axes x1y2 with steps title 'lock flag'" \
        "unset y2tics" "unset y2label" "set ylabel 'PH0 - injection null (periods)'" "set yrange \[-0.5:0.5\]" \
        "plot '$data' index 1 using 1:2 with points pt 7 ps 0.4 title 'phase error at each reference edge'" \
        "unset multiplot"] \n]
}

# Frequency of every band at both FINE ends.
proc hp::plot::bands {csv png title} {
    gnuplot [join [list \
        "set terminal pngcairo size 800,500 font ',10' noenhanced" "set output '$png'" "set datafile separator ','" \
        "set grid" "set xlabel 'band'" "set ylabel 'frequency (MHz)'" "set title '$title'" \
        "set object 1 rect from graph 0, first 400 to graph 1, first 800 fc rgb '#e8f0ff' behind" \
        "plot '$csv' every ::1 using 1:(\$2/1e6) with linespoints title 'FINE 0', '' every ::1 using 1:(\$3/1e6) with linespoints title 'FINE 511'"] \n]
}

# FINE code, tracking flag and PH0 less the pulse centre in a tracked window,
# with the null drawn across.
proc hp::plot::track {wave vdd dir png null_ps title} {
    set data [file join $dir track_plot.dat]
    set out [open $data w]
    foreach state [hp::track::samples $wave $vdd] {
        puts $out [format "%.5f %d %d" [expr {([dict get $state edge] + 0.75 / $hp::track::f_ref) * 1e6}] \
            [dict get $state fine] [dict get $state tracking]]
    }
    puts $out "\n"
    set times [dict get $wave time]
    set level [expr {$vdd / 2.0}]
    set cross [hp::measure::crossings $times [dict get $wave v(ph0)] $level rise]
    set centres [hp::null::centres [hp::measure::crossings $times [dict get $wave v(xana.xclock.inj)] $level rise] \
                     [hp::measure::crossings $times [dict get $wave v(xana.xclock.inj)] $level fall]]
    foreach centre $centres {
        set edge [lindex $cross [hp::measure::Nearest $cross $centre]]
        puts $out [format "%.5f %.2f" [expr {$centre * 1e6}] [expr {($edge - $centre) * 1e12}]]
    }
    close $out
    file mkdir [file dirname $png]
    gnuplot [join [list \
        "set terminal pngcairo size 900,600 font ',10' noenhanced" "set output '$png'" \
        "set multiplot layout 2,1 title '$title'" "set grid" "set xlabel 'time (us)'" \
        "set ylabel 'FINE code'" "set y2range \[-0.5:1.5\]" "set y2tics 0,1,1" "set y2label 'tracking'" \
        "plot '$data' index 0 using 1:2 with steps title 'FINE', '' index 0 using 1:3 axes x1y2 with steps title 'tracking'" \
        "unset y2tics" "unset y2label" "set ylabel 'PH0 less pulse centre (ps)'" \
        "plot '$data' index 1 using 1:2 with points pt 7 ps 0.5 title 'after each injection', $null_ps with lines dt 2 title 'null'" \
        "unset multiplot"] \n]
}

# Spacing errors of every mismatch sample, PH0-1 to PH7-0, at the ring's
# differential crossings and at the lane-load inputs; samples is a list of
# label {ring {8 values} lane {8 values}}.
proc hp::plot::ringil {samples dir png limit title} {
    set data [file join $dir ringil_plot.dat]
    set out [open $data w]
    set tics {}
    set x 0
    foreach {label found} $samples {
        foreach where {ring lane} offset {-0.12 0.12} {
            foreach value [dict get $found $where] {
                puts $out [format "%.2f %.3f %s" [expr {$x + $offset}] $value $where]
            }
        }
        lappend tics "\"$label\" $x"
        incr x
    }
    close $out
    file mkdir [file dirname $png]
    gnuplot [join [list \
        "set terminal pngcairo size 900,450 font ',10' noenhanced" "set output '$png'" "set title '$title'" \
        "set grid ytics" "set xrange \[-0.6:[expr {$x - 0.4}]\]" "set xtics rotate by 45 right ([join $tics {, }])" \
        "set ylabel 'spacing error (ps)'" \
        "plot '$data' using 1:(strcol(3) eq 'ring' ? \$2 : 1/0) with points pt 7 ps 0.6 title 'ring crossings', \
              '' using 1:(strcol(3) eq 'lane' ? \$2 : 1/0) with points pt 5 ps 0.6 title 'lane-load inputs', \
              $limit with lines dt 2 lc rgb 'red' title 'limit', -$limit with lines dt 2 lc rgb 'red' notitle"] \n]
}
