# Runs every tcltest file tests/*.test, each in its own tclsh, and ends with one line alone:
# "N passed, N failed" (test cases). A failing case named in tests/misses.txt (one name a line, then its
# reason) is a listed miss: printed and counted as failed, but the exit code stays 0. Any other failure,
# a skipped case, or a file that stops before its summary, exits 1.
# Use: tclsh tests/all.tcl

set here [file dirname [file normalize [info script]]]
set misses [dict create]
set listed [file join $here misses.txt]
if {[file exists $listed]} {
    set f [open $listed]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set misses [lindex $line 0] [string trim [string range $line [string length [lindex $line 0]] end]]
    }
    close $f
}

set passed 0
set failed {}
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set pipe [open [list | [info nameofexecutable] $file -verbose pe 2>@1] r]
    set out [read $pipe]
    set crashed [catch {close $pipe} why]
    set p [regexp -all -line {^\+\+\+\+ (\S+) PASSED$} $out]
    set fails [lmap {- case} [regexp -all -inline -line {^==== (\S+) FAILED$} $out] {set case}]
    set summary [regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> total np ns nf]
    incr passed $p
    lappend failed {*}$fails
    if {!$summary || $crashed} {
        lappend failed "$name:load"
        puts "$name stopped before its summary: $why"
    } elseif {$ns > 0} {
        lappend failed {*}[lrepeat $ns "$name:skipped"]
        puts "$name skipped $ns cases"
    }
    if {[llength $fails] || !$summary || $crashed} {
        puts [string trimright $out]
    }
    puts [format "%-16s %3d passed, %d failed" $name $p [llength $fails]]
}

set unlisted 0
foreach case $failed {
    if {[dict exists $misses $case]} {
        puts "listed miss: $case ([dict get $misses $case])"
    } else {
        puts "FAILED: $case"
        incr unlisted
    }
}
foreach case [dict keys $misses] {
    if {$case ni $failed} { puts "listed miss now passes: $case (take it out of tests/misses.txt)" }
}
puts "$passed passed, [llength $failed] failed"
exit [expr {$unlisted > 0}]
