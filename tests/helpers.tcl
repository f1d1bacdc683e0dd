# Shared by the tests: the library, the cases folder, temporary folders, ngspice runs and the post scripts.
package require tcltest
tcltest::configure {*}$argv
set ::root [file dirname [file dirname [file normalize [info script]]]]
set ::cases [file join $::root tests cases]
source [file join $::root tools lib.tcl]

namespace eval t {}

# A fresh folder under the system's temporary folder, removed at the end of the test file.
proc t::tmpdir {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $base provant-test-[pid]-[incr ::t::n]]
    file delete -force $dir
    file mkdir $dir
    lappend ::t::made $dir
    return $dir
}
set ::t::n 0
set ::t::made {}
proc t::cleanup {} {
    foreach dir $::t::made { file delete -force $dir }
    tcltest::cleanupTests
}

proc t::write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}
proc t::slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Runs ngspice -b on deck in dir, one thread; kit 1 puts the kit's start-up file beside it (osdi models)
# and sets PDK_ROOT and PDK. Errors on a non-zero exit or an "Error" line in the log.
proc t::ngspice {dir deck {kit 0}} {
    set init "set num_threads=1\n"
    if {$kit} {
        set ::env(PDK_ROOT) /opt/pdk
        set ::env(PDK) ihp-sg13g2
        set init "[t::slurp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit]\n$init"
    }
    t::write [file join $dir .spiceinit] $init
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $deck >& run.log} why]
    cd $here
    set log [t::slurp [file join $dir run.log]]
    if {$rc} { error "ngspice failed on $deck: $why\n$log" }
    if {[regexp -line {^.*[Ee]rror.*$} $log line]} { error "ngspice on $deck: $line" }
    return $log
}

# Runs tools/SCRIPT with argv from the project's root, with the environment given (name value ...):
# a dict rc, out (stdout), err (stderr), figures (name -> value from the "name = number" lines).
proc t::post {script env args} {
    set saved [array get ::env]
    foreach {k v} $env { set ::env($k) $v }
    set here [pwd]
    cd $::root
    set errfile [file join [t::tmpdir] stderr]
    set rc [catch {exec [info nameofexecutable] [file join tools $script] {*}$args 2> $errfile} out]
    cd $here
    foreach k [array names ::env] {
        if {![dict exists $saved $k]} { unset ::env($k) }
    }
    dict for {k v} $saved { set ::env($k) $v }
    set figures [dict create]
    foreach line [split $out \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    dict create rc $rc out $out err [t::slurp $errfile] figures $figures
}

# "ok" when got lies within tol of want, else a message saying both.
proc t::near {got want tol} {
    if {![string is double -strict $got]} { return "got '$got', not a number" }
    if {abs($got - $want) <= $tol} { return ok }
    return "got $got, want $want within $tol"
}

# Writes a wrdata-style table (real columns only): names and one list of values a column.
proc t::table {path names columns} {
    set text ""
    foreach n $names { append text [format " %-15s" $n] }
    append text \n
    set rows [llength [lindex $columns 0]]
    for {set i 0} {$i < $rows} {incr i} {
        foreach c $columns { append text [format " %.12e" [lindex $c $i]] }
        append text " \n"
    }
    t::write $path $text
}

# Non-uniform time points from t0 to t1: steps cycling through the list given (seconds).
proc t::times {t0 t1 steps} {
    set ts {}
    set t $t0
    set k 0
    while {$t <= $t1} {
        lappend ts $t
        set t [expr {$t + [lindex $steps [expr {$k % [llength $steps]}]]}]
        incr k
    }
    return $ts
}
