# wrdata: read a table written by ngspice's wrdata after `set wr_singlescale` and `set wr_vecnames`.
#
# Form (seen with ngspice 45): one header line of vector names, then one row a point, each row ending in a
# newline. The scale (frequency or time) is one column; a complex vector is two columns (re, im) under the
# same name, so its name stands twice in a row in the header. `read` gives a dict name -> list of values,
# a complex vector's values as {re im} pairs. Every fault is an error: a missing or empty file, a header
# with no rows, a row with another number of fields than the header (cut mid-row), a file that does not end
# in a newline (cut mid-number), a value that is not a finite number, or a name repeated out of place.

namespace eval wrdata {
    namespace export read column real complex
}

# The whole text of a result file, which must exist, hold something and end in a newline (a file that
# does not was cut short). who names the reader in the messages, cut says what a missing newline means.
proc wrdata::whole {path who cut} {
    if {![file isfile $path]} { error "$who: no file $path" }
    set f [open $path r]
    set text [::read $f]
    close $f
    if {[string trim $text] eq ""} { error "$who: $path is empty" }
    if {[string index $text end] ne "\n"} { error "$who: $path does not end in a newline: $cut" }
    return $text
}

proc wrdata::read {path} {
    set text [whole $path wrdata "cut mid-row"]
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    # names and how many columns each takes (1 real, 2 complex)
    set names {}
    set widths {}
    for {set i 0} {$i < [llength $header]} {incr i} {
        set name [lindex $header $i]
        if {[string is double -strict $name]} { error "wrdata: $path has no header of names (its first line is numbers)" }
        if {$name in $names} { error "wrdata: $path names $name in two places of its header" }
        if {[lindex $header $i+1] eq $name} {
            lappend names $name; lappend widths 2; incr i
        } else {
            lappend names $name; lappend widths 1
        }
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] == 0} { error "wrdata: $path has a header and no rows" }
    set ncol [llength $header]
    array set col {}
    for {set k 0} {$k < [llength $names]} {incr k} { set col($k) {} }
    set lineno 1
    foreach row $rows {
        incr lineno
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != $ncol} {
            error "wrdata: $path line $lineno has [llength $fields] fields, the header $ncol: truncated or garbled row"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "wrdata: $path line $lineno: '$field' is not a number"
            }
        }
        set at 0
        set k 0
        foreach w $widths {
            if {$w == 1} {
                lappend col($k) [expr {double([lindex $fields $at])}]
            } else {
                lappend col($k) [list [expr {double([lindex $fields $at])}] [expr {double([lindex $fields $at+1])}]]
            }
            incr at $w
            incr k
        }
    }
    set table [dict create]
    set k 0
    foreach name $names w $widths {
        dict set table $name $col($k)
        incr k
        dict set table @kind $name [expr {$w == 2 ? "complex" : "real"}]
    }
    dict set table @path $path
    return $table
}

# One column by its header name (case as written by ngspice; matched without regard to case).
proc wrdata::column {table name} {
    foreach key [dict keys $table] {
        if {[string index $key 0] ne "@" && [string equal -nocase $key $name]} { return [dict get $table $key] }
    }
    set have [lsearch -all -inline -not -glob [dict keys $table] @*]
    error "wrdata: [dict get $table @path] has no column $name (it has: $have)"
}

proc wrdata::kind {table name} {
    foreach key [dict keys [dict get $table @kind]] {
        if {[string equal -nocase $key $name]} { return [dict get $table @kind $key] }
    }
    wrdata::column $table $name
}

# A real column, as a list of numbers; error when the column is complex.
proc wrdata::real {table name} {
    set values [wrdata::column $table $name]
    if {[wrdata::kind $table $name] ne "real"} { error "wrdata: column $name of [dict get $table @path] is complex, a real one is wanted" }
    return $values
}

# A complex column, as a list of {re im}; error when the column is real.
proc wrdata::complex {table name} {
    set values [wrdata::column $table $name]
    if {[wrdata::kind $table $name] ne "complex"} { error "wrdata: column $name of [dict get $table @path] is real, a complex one is wanted" }
    return $values
}
