# ---------------------------------------------------------------------------
# wave.tcl  reader for ngspice wrdata waveform files
# ---------------------------------------------------------------------------

namespace eval hp::wave {
    # decimal number as ngspice prints it, no hex, nan or inf
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Reads a file written with wr_singlescale and wr_vecnames: one header line of
# vector names, then rows of numbers with the time first. Returns a dict of
# vector name to list of values.
proc hp::wave::read {path} {
    variable number
    set where "hp::wave::read: $path"

    if {![file exists $path]} { error "$where: no such file" }
    if {![file isfile $path]} { error "$where: not a regular file" }
    set in [open $path]
    set text [::read $in]
    close $in
    if {[string trim $text] eq ""} { error "$where: file is empty" }
    set lines [split [string trimright $text] \n]

    # header
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[regexp "^$number\$" [lindex $names 0]]} {
        error "$where: line 1 holds numbers, not vector names (set wr_vecnames before wrdata)"
    }
    if {[llength $names] < 2} { error "$where: the header names no vector besides '[lindex $names 0]'" }
    set seen [dict create]
    foreach name $names {
        if {[dict exists $seen $name]} { error "$where: vector name '$name' appears twice in the header" }
        dict set seen $name 1
    }
    set columns [llength $names]
    set lines [lrange $lines 1 end]
    if {[llength $lines] < 2} { error "$where: [llength $lines] data row(s), at least 2 are needed" }

    # Cheap checks on the whole text first. A field with a leading zero and no
    # point is refused because Tcl 8.6 reads it as octal (010 is 8).
    set data [string range $text [string first \n $text] end]
    if {[regexp {[^-+.0-9eE\s]} $data] || [regexp {(?:^|\s)[-+]?0[0-9]} $data]} {
        error "$where: [Locate $lines $columns]"
    }
    set flat {}
    foreach line $lines {
        if {[llength $line] != $columns} { error "$where: [Locate $lines $columns]" }
        lappend flat {*}$line
    }

    # columns, through a generated loop so that every name is a compiled local
    set variables {}
    set appends {}
    set results {}
    for {set i 0} {$i < $columns} {incr i} {
        lappend variables v$i
        append appends "lappend c$i \$v$i; "
        append results " \$c$i"
    }
    set lists [apply [list flat "foreach [list $variables] \$flat {$appends}; list$results"] $flat]

    # numeric and finite
    foreach name $names values $lists {
        if {[catch {::tcl::mathop::+ {*}$values} sum]} { error "$where: [Locate $lines $columns]" }
        if {$sum == $sum && abs($sum) <= 1.7976931348623157e308} continue
        set line_number 1
        foreach value $values {
            incr line_number
            if {!($value == $value && abs($value) <= 1.7976931348623157e308)} {
                error "$where: line $line_number: $name holds $value, beyond double range"
            }
        }
    }

    # Time must advance. ngspice can write several rows at one printed time
    # where it cuts its step at a breakpoint (a band switch at ss_cold), and
    # the last of them is kept.
    set time [lindex $lists 0]
    set previous [lindex $time 0]
    set line_number 2
    set repeated {}
    set index 0
    foreach value [lrange $time 1 end] {
        incr line_number
        if {$value < $previous} {
            error "$where: line $line_number: [lindex $names 0] $value does not increase on $previous"
        }
        if {$value == $previous} { lappend repeated $index }
        set previous $value
        incr index
    }
    if {[llength $repeated]} {
        set lists [lmap values $lists {
            set kept {}
            set next 0
            foreach drop $repeated {
                lappend kept {*}[lrange $values $next [expr {$drop - 1}]]
                set next [expr {$drop + 1}]
            }
            concat $kept [lrange $values $next end]
        }]
        if {[llength [lindex $lists 0]] < 2} { error "$where: fewer than 2 distinct times" }
    }

    set result [dict create]
    foreach name $names values $lists { dict set result $name $values }
    return $result
}

# The first data line that is not a row of numbers, and why.
proc hp::wave::Locate {lines columns} {
    variable number
    set line_number 1
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { return "line $line_number: blank line inside the data (more than one block?)" }
        set index 0
        foreach field $fields {
            incr index
            if {![regexp "^$number\$" $field] || [regexp {^[-+]?0[0-9]} $field]} {
                return "line $line_number: field $index '$field' is not a decimal number"
            }
        }
        if {[llength $fields] != $columns} {
            return "line $line_number: [llength $fields] fields where the header names $columns"
        }
    }
    return "data is not a table of numbers"
}

# One vector of a read file, with a clear error when it is absent.
proc hp::wave::vector {wave name} {
    if {![dict exists $wave $name]} {
        error "hp::wave::vector: no vector '$name' (have: [join [dict keys $wave] {, }])"
    }
    return [dict get $wave $name]
}
