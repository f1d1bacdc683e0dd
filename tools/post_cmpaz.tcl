# post_cmpaz: wrong decisions of the comparator bench (bench/cmpaz.sp), from $SIGNOFF_DIR/cmpaz.txt (time, v(out)).
# Run: tclsh tools/post_cmpaz.tcl RISE:EXPECTED ...   (seconds, 1 or 0; SIGNOFF_VDD set)
#   each cmp_clk pulse starts rising at RISE and falls 10 ns later; out is read 6 ns after RISE (valid 5 ns after
#   the 1 ns edge) and at RISE + 10 ns (when lna_cal samples it). A reading above 0.7 vdd is 1, under 0.3 vdd 0,
#   between them no decision.
# Prints wrong_decisions: the count of pulses where either reading is not EXPECTED; stderr gives each reading.
source [file join [file dirname [info script]] lib.tcl]

namespace eval cmpaz {}

# v at time t, linear between the samples; t must lie inside the run.
proc cmpaz::at {ts vs t} {
    if {$t < [lindex $ts 0] || $t > [lindex $ts end]} {
        error "time $t s is not inside the run ([lindex $ts 0] to [lindex $ts end] s)"
    }
    set tp [lindex $ts 0]
    set vp [lindex $vs 0]
    foreach tn $ts vn $vs {
        if {$tn >= $t} {
            if {$tn == $tp} { return $vn }
            return [expr {$vp + ($vn - $vp) * ($t - $tp) / ($tn - $tp)}]
        }
        set tp $tn
        set vp $vn
    }
}

# 1, 0 or x (neither level) for a reading v at supply vdd.
proc cmpaz::level {v vdd} {
    if {$v > 0.7 * $vdd} { return 1 }
    if {$v < 0.3 * $vdd} { return 0 }
    return x
}

# The count of wrong pulses; checks lists {rise expected} pairs.
proc cmpaz::wrong {ts vs vdd checks} {
    if {[llength $checks] == 0} { error "no pulses to judge" }
    set n 0
    foreach c $checks {
        lassign $c rise want
        if {$want ni {0 1}} { error "expected decision '$want' is not 0 or 1" }
        set got {}
        foreach dt {6e-9 10e-9} {
            lappend got [level [at $ts $vs [expr {$rise + $dt}]] $vdd]
        }
        set ok [expr {[lindex $got 0] eq $want && [lindex $got 1] eq $want}]
        puts stderr [format "pulse at %.4g s: read %s, expected %s: %s" $rise [join $got /] $want [expr {$ok ? "right" : "wrong"}]]
        if {!$ok} { incr n }
    }
    return $n
}

proc cmpaz::args {argv} {
    set checks {}
    foreach a $argv {
        if {![regexp {^([-+0-9.eE]+):([01])$} $a -> t want] || ![string is double -strict $t]} {
            error "argument '$a' is not RISE:EXPECTED"
        }
        lappend checks [list $t $want]
    }
    return $checks
}

if {[info script] eq $::argv0} {
    ::provant::main [info script] {
        set checks [cmpaz::args $::argv]
        set vdd [::provant::env SIGNOFF_VDD]
        if {![string is double -strict $vdd] || $vdd <= 0} { error "SIGNOFF_VDD '$vdd' is not a supply" }
        set table [wrdata::read [file join [::provant::env SIGNOFF_DIR] cmpaz.txt]]
        ::provant::figure wrong_decisions [cmpaz::wrong [wrdata::real $table time] [wrdata::real $table v(out)] $vdd $checks]
    }
}
