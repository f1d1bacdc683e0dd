# settle: the time a waveform takes to stay within a bound of its final value, and the logic's waits

namespace eval settle {
    variable clock_ns 10.0
    variable waits {W_EN W_RANGE W_CIN W_CMID}
}

# last time after t0 at which |v - final| exceeds bound, less t0 (0 when it never does); final is the
# last sample at or before t1; share > 0 makes the bound share * |final|
proc settle::after {ts vs t0 t1 bound {share 0}} {
    set window {}
    foreach t $ts v $vs {
        if {$t >= $t0 && $t <= $t1} { lappend window $t $v }
    }
    if {[llength $window] < 20} { error "fewer than 10 samples from $t0 to $t1 s" }
    set final [lindex $window end]
    if {$share > 0} { set bound [expr {$share * abs($final)}] }
    if {$bound <= 0} { error "bound $bound is not positive" }
    set last $t0
    foreach {t v} $window {
        if {abs($v - $final) > $bound} { set last $t }
    }
    expr {$last - $t0}
}

# the default of each counted wait, in clocks, from the logic's parameter list
proc settle::waits {path} {
    variable waits
    if {![file isfile $path]} { error "no file $path" }
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp {module\s+lna_cal\s*#\s*\((.*?)\)\s*\(} $text -> params]} { error "no parameter list of lna_cal in $path" }
    set out [dict create]
    foreach name $waits {
        if {![regexp "\\m$name\\s*=\\s*(\\d+)" $params -> n]} { error "no default for $name in $path" }
        if {$n <= 0} { error "$name is $n clocks" }
        dict set out $name $n
    }
    return $out
}
