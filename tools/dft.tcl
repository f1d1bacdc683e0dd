# dft: the complex amplitude of one frequency in a transient table, over a window of whole periods.
#
# Method: no resampling. Each segment between two samples carries a quadratic (the mean of the parabolas
# through the segment's ends and the sample before, and through its ends and the sample after), and that
# piecewise-quadratic signal is integrated against exp(-j w t) exactly: a Filon rule, the trapezoid rule's
# kin with the exponential kept exact. Why: ngspice's time step is non-uniform and may be a sizeable
# part of a period. Straight lines between samples (plain trapezoid) read a sine low by about (w h)^2/12:
# 0.65 % for steps of 1 to 13 ps at 4.4 GHz, where the quadratics read 6e-5 low (1e-6 for 0.5 to 5 ps).
# X(f) = (2/T) * integral over [t0, t0+T] of v(t) exp(-j 2 pi f t) dt, so A cos(2 pi f t + phi) reads
# A exp(j phi): amplitude A. The window is trimmed to a whole number of periods of fbase (f by default;
# for two tones 20 MHz apart, 20 MHz), so other tones on that grid and the tone's image at -f drop out.

namespace eval dft {}

# {t0 t1' n}: [t0, t1] cut down to the largest whole number n of periods of fbase; error under one period.
proc dft::window {t0 t1 fbase} {
    foreach v [list $t0 $t1 $fbase] {
        if {![string is double -strict $v]} { error "dft: '$v' is not a number" }
    }
    if {$fbase <= 0} { error "dft: frequency $fbase is not positive" }
    if {$t1 <= $t0} { error "dft: window $t0 to $t1 is empty" }
    set n [expr {int(floor(($t1 - $t0) * $fbase + 1e-9))}]
    if {$n < 1} { error "dft: window $t0 to $t1 holds no whole period of $fbase Hz" }
    list $t0 [expr {$t0 + $n / double($fbase)}] $n
}

# Complex amplitude {re im} of frequency f in v(t), over the window [t0, t1] trimmed to whole periods of
# fbase (default f). ts must rise strictly and cover the trimmed window.
proc dft::amplitude {ts vs f t0 t1 {fbase {}}} {
    if {$fbase eq ""} { set fbase $f }
    lindex [amplitudes $ts $vs [list $f] $t0 $t1 $fbase] 0
}

# The same for several frequencies over one window (trimmed to whole periods of fbase): a list of {re im}.
proc dft::amplitudes {ts vs freqs t0 t1 fbase} {
    lassign [window $t0 $t1 $fbase] a b
    pick::rising $ts
    pick::numbers "the signal" $vs
    set n [llength $ts]
    if {$n != [llength $vs]} { error "dft: $n time points against [llength $vs] values" }
    if {$n < 3} { error "dft: $n points are too few" }
    if {$a < [lindex $ts 0] || $b > [lindex $ts end]} {
        error "dft: window $a to $b is not inside the table ([lindex $ts 0] to [lindex $ts end])"
    }
    # each segment within the window as {c d alpha beta gamma}: centre, half-width, and its quadratic
    # alpha + beta (t - c) + gamma (t - c)^2
    set segs {}
    set i [expr {max(0, [lsearch -sorted -real -bisect $ts $a])}]
    for {} {$i < $n - 1} {incr i} {
        set ta [lindex $ts $i]; set tb [lindex $ts $i+1]
        if {$ta >= $b} break
        if {$tb <= $a} continue
        set va [lindex $vs $i]; set vb [lindex $vs $i+1]
        set u [expr {max($ta, $a)}]
        set e [expr {min($tb, $b)}]
        set c [expr {0.5 * ($u + $e)}]
        set d [expr {0.5 * ($e - $u)}]
        set points [list $c]
        if {$u > $ta} { lappend points $u }
        if {$e < $tb} { lappend points $e }
        set q [dict create]
        foreach x $points {
            set sum 0.0; set k 0
            if {$i > 0} {
                set tp [lindex $ts $i-1]; set vp [lindex $vs $i-1]
                set sum [expr {$sum + $vp * double($x - $ta) * ($x - $tb) / (($tp - $ta) * ($tp - $tb))
                    + $va * double($x - $tp) * ($x - $tb) / (($ta - $tp) * ($ta - $tb))
                    + $vb * double($x - $tp) * ($x - $ta) / (($tb - $tp) * ($tb - $ta))}]
                incr k
            }
            if {$i < $n - 2} {
                set tn [lindex $ts $i+2]; set vn [lindex $vs $i+2]
                set sum [expr {$sum + $va * double($x - $tb) * ($x - $tn) / (($ta - $tb) * ($ta - $tn))
                    + $vb * double($x - $ta) * ($x - $tn) / (($tb - $ta) * ($tb - $tn))
                    + $vn * double($x - $ta) * ($x - $tb) / (($tn - $ta) * ($tn - $tb))}]
                incr k
            }
            dict set q $x [expr {$sum / $k}]
        }
        # both parabolas pass through the segment's own samples
        set qu [expr {$u > $ta ? [dict get $q $u] : $va}]
        set qe [expr {$e < $tb ? [dict get $q $e] : $vb}]
        set qc [dict get $q $c]
        lappend segs [list $c $d $qc [expr {($qe - $qu) / (2.0 * $d)}] [expr {($qe - 2.0 * $qc + $qu) / (2.0 * $d * $d)}]]
    }
    set span [expr {$b - $a}]
    set out {}
    foreach f $freqs {
        set periods [expr {$span * $f}]
        if {[llength $segs] < 4 * $periods} { error "dft: [llength $segs] samples for [format %.3g $periods] periods of $f Hz, too coarse" }
        set w [expr {2.0 * acos(-1) * $f}]
        set re 0.0
        set im 0.0
        foreach seg $segs {
            lassign $seg c d alpha beta gamma
            # moments over [-d, d]: m0 = int exp(-j w tau), int tau exp(-j w tau) = -j m1, m2 = int tau^2 exp(-j w tau)
            set x [expr {$w * $d}]
            if {$x < 1e-3} {
                set m0 [expr {2.0 * $d * (1.0 - $x * $x / 6.0)}]
                set m1 [expr {2.0 * $d * $d * ($x / 3.0 - $x * $x * $x / 30.0)}]
                set m2 [expr {2.0 * $d * $d * $d * (1.0 / 3.0 - $x * $x / 10.0)}]
            } else {
                set sx [expr {sin($x)}]
                set cx [expr {cos($x)}]
                set m0 [expr {2.0 * $sx / $w}]
                set m1 [expr {2.0 * ($sx - $x * $cx) / ($w * $w)}]
                set m2 [expr {2.0 * (($x * $x - 2.0) * $sx + 2.0 * $x * $cx) / ($w * $w * $w)}]
            }
            set p [expr {$alpha * $m0 + $gamma * $m2}]
            set s [expr {$beta * $m1}]
            set cr [expr {cos($w * $c)}]
            set sr [expr {sin($w * $c)}]
            # exp(-j w c) (p - j s)
            set re [expr {$re + $cr * $p - $sr * $s}]
            set im [expr {$im - $cr * $s - $sr * $p}]
        }
        lappend out [list [expr {2.0 * $re / $span}] [expr {2.0 * $im / $span}]]
    }
    return $out
}
