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

# The parabola through (x0,y0) (x1,y1) (x2,y2), at x.
proc dft::lagrange {x x0 y0 x1 y1 x2 y2} {
    expr {$y0 * double($x - $x1) * ($x - $x2) / (($x0 - $x1) * ($x0 - $x2))
        + $y1 * double($x - $x0) * ($x - $x2) / (($x1 - $x0) * ($x1 - $x2))
        + $y2 * double($x - $x0) * ($x - $x1) / (($x2 - $x0) * ($x2 - $x1))}
}

# Complex amplitude {re im} of frequency f in v(t), over the window [t0, t1] trimmed to whole periods of
# fbase (default f). ts must rise strictly and cover the trimmed window.
proc dft::amplitude {ts vs f t0 t1 {fbase {}}} {
    if {$fbase eq ""} { set fbase $f }
    lassign [window $t0 $t1 $fbase] a b
    pick::rising $ts
    pick::numbers "the signal" $vs
    set n [llength $ts]
    if {$n != [llength $vs]} { error "dft: $n time points against [llength $vs] values" }
    if {$n < 3} { error "dft: $n points are too few" }
    if {$a < [lindex $ts 0] || $b > [lindex $ts end]} {
        error "dft: window $a to $b is not inside the table ([lindex $ts 0] to [lindex $ts end])"
    }
    set inside 0
    set w [expr {2.0 * acos(-1) * $f}]
    set re 0.0
    set im 0.0
    for {set i 0} {$i < $n - 1} {incr i} {
        set ta [lindex $ts $i]; set tb [lindex $ts $i+1]
        if {$tb <= $a || $ta >= $b} continue
        incr inside
        set u [expr {max($ta, $a)}]
        set e [expr {min($tb, $b)}]
        set c [expr {0.5 * ($u + $e)}]
        set d [expr {0.5 * ($e - $u)}]
        # the segment's quadratic at u, c and e
        set q {}
        foreach x [list $u $c $e] {
            set sum 0.0; set k 0
            if {$i > 0} {
                set sum [expr {$sum + [lagrange $x [lindex $ts $i-1] [lindex $vs $i-1] $ta [lindex $vs $i] $tb [lindex $vs $i+1]]}]
                incr k
            }
            if {$i < $n - 2} {
                set sum [expr {$sum + [lagrange $x $ta [lindex $vs $i] $tb [lindex $vs $i+1] [lindex $ts $i+2] [lindex $vs $i+2]]}]
                incr k
            }
            lappend q [expr {$sum / $k}]
        }
        lassign $q qu qc qe
        set alpha $qc
        set beta [expr {($qe - $qu) / (2.0 * $d)}]
        set gamma [expr {($qe - 2.0 * $qc + $qu) / (2.0 * $d * $d)}]
        # moments over [-d, d]: m0 = int exp(-j w tau), int tau exp(-j w tau) = -j m1, m2 = int tau^2 exp(-j w tau)
        set x [expr {$w * $d}]
        if {$x < 1e-3} {
            set m0 [expr {2.0 * $d * (1.0 - $x * $x / 6.0)}]
            set m1 [expr {2.0 * $d * $d * ($x / 3.0 - $x * $x * $x / 30.0)}]
            set m2 [expr {2.0 * $d * $d * $d * (1.0 / 3.0 - $x * $x / 10.0)}]
        } else {
            set m0 [expr {2.0 * sin($x) / $w}]
            set m1 [expr {2.0 * (sin($x) - $x * cos($x)) / ($w * $w)}]
            set m2 [expr {2.0 * (($x * $x - 2.0) * sin($x) + 2.0 * $x * cos($x)) / ($w * $w * $w)}]
        }
        set p [expr {$alpha * $m0 + $gamma * $m2}]
        set s [expr {$beta * $m1}]
        set cr [expr {cos($w * $c)}]
        set sr [expr {sin($w * $c)}]
        # exp(-j w c) (p - j s)
        set re [expr {$re + $cr * $p - $sr * $s}]
        set im [expr {$im - $cr * $s - $sr * $p}]
    }
    set periods [expr {($b - $a) * $f}]
    if {$inside < 4 * $periods} { error "dft: $inside samples for [format %.3g $periods] periods of $f Hz, too coarse" }
    set span [expr {$b - $a}]
    list [expr {2.0 * $re / $span}] [expr {2.0 * $im / $span}]
}
