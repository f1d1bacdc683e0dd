# post_pdet: the detector bench's slope and settling (bench/pdet.sp), from $SIGNOFF_DIR/pdet.txt (time, out of
# the full-range copy, out of the listen-range copy).
# Run: tclsh tools/post_pdet.tcl T_UP T_DOWN T_END WINDOW
#   the tone is 1 dB under -45 dBm until T_UP, 1 dB over it until T_DOWN, under again until T_END; each level is
#   the time-weighted mean of out over the WINDOW before the next step (or T_END).
# Prints slope_full_mv_db and slope_listen_mv_db (half the change between the levels: mV a dB, positive when out
# rises with power), slope_min_mv_db (the lesser, signed), settle_ns (the latest, both steps and both ranges,
# of the time from a step until out stays within 1 % of the change of its final level; an out that never does
# reads the whole span to the next step).
source [file join [file dirname [info script]] lib.tcl]

namespace eval pdet {}

# Time-weighted (trapezoidal) mean of vs over [t0, t1]; the samples must span the window.
proc pdet::mean {ts vs t0 t1} {
    if {$t0 < [lindex $ts 0] || $t1 > [lindex $ts end]} {
        error "window $t0 to $t1 s is not inside the run ([lindex $ts 0] to [lindex $ts end] s)"
    }
    set area 0.0
    set tp {}
    foreach t $ts v $vs {
        if {$tp ne "" && $t > $t0 && $tp < $t1} {
            set a [expr {max($tp, $t0)}]
            set b [expr {min($t, $t1)}]
            set va [expr {$vp + ($v - $vp) * ($a - $tp) / ($t - $tp)}]
            set vb [expr {$vp + ($v - $vp) * ($b - $tp) / ($t - $tp)}]
            set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set tp $t
        set vp $v
    }
    return [expr {$area / ($t1 - $t0)}]
}

# Time from tstep until vs stays within band of final, judged on the samples in [tstep, tend]. An output that is
# outside the band at tend (or a band of zero: out did not move) never settled: the whole span tend - tstep.
proc pdet::settle {ts vs tstep tend final band} {
    set last $tstep
    set n 0
    set inside 0
    foreach t $ts v $vs {
        if {$t < $tstep || $t > $tend} continue
        incr n
        set inside [expr {abs($v - $final) <= $band && $band > 0}]
        if {!$inside} { set last $t }
    }
    if {$n < 2} { error "no samples between $tstep and $tend s" }
    if {!$inside} {
        puts stderr [format "out never settled between %.4g and %.4g s" $tstep $tend]
        return [expr {$tend - $tstep}]
    }
    return [expr {$last - $tstep}]
}

proc pdet::post {path tup tdown tend win} {
    set table [wrdata::read $path]
    set ts [wrdata::real $table time]
    set slopes {}
    set settle 0
    foreach range {full listen} node {v(outf) v(outl)} {
        set vs [wrdata::real $table $node]
        set lo1 [mean $ts $vs [expr {$tup - $win}] $tup]
        set hi [mean $ts $vs [expr {$tdown - $win}] $tdown]
        set lo2 [mean $ts $vs [expr {$tend - $win}] $tend]
        set band [expr {0.01 * abs($hi - $lo1)}]
        set up [settle $ts $vs $tup $tdown $hi $band]
        set down [settle $ts $vs $tdown $tend $lo2 $band]
        puts stderr [format "%s: levels %.6g %.6g %.6g V, settle up %.3g ns, down %.3g ns" $range $lo1 $hi $lo2 [expr {1e9 * $up}] [expr {1e9 * $down}]]
        set settle [expr {max($settle, $up, $down)}]
        set s [expr {1e3 * ($hi - $lo1) / 2.0}]
        lappend slopes $s
        ::provant::figure slope_${range}_mv_db $s
    }
    ::provant::figure slope_min_mv_db [tcl::mathfunc::min {*}$slopes]
    ::provant::figure settle_ns [expr {1e9 * $settle}]
}

if {[info script] eq $::argv0} {
    ::provant::main [info script] {
        if {[llength $::argv] != 4} { error "use: tclsh tools/post_pdet.tcl T_UP T_DOWN T_END WINDOW" }
        pdet::post [file join [::provant::env SIGNOFF_DIR] pdet.txt] {*}$::argv
    }
}
