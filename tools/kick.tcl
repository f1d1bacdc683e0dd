# kick: internal-stability judge from rfout's transient after a kick (an input or supply step).
#
# Design review R8 and its finding: at ff_cold with an extreme code pair, one internal mode may grow with a
# 50 ns time constant while the kick's first 20 mV at rfout is mostly ordinary tank ringing (Q near 5,
# time constant about 0.4 ns); after 50 ns the mode is 2.7 mV, so late over early reads 0.14, good decay,
# for an amplifier that oscillates. So the ringing is let die first: the first window starts a stated time
# after the kick (8 ns, 20 ring time constants); the envelope is taken in successive windows (2 ns each,
# to 60 ns) and must keep falling from window to window down to a numerical floor (10 uV), below which a
# window counts as settled.
#
# Envelope of a window: the window's straight-line fit (its mean and slope) is taken away, so that slow
# bias settling does not count (the mean alone would leave a 2 ns slice of a settling exponential as a
# ramp: 5 mV settling with 0.3 us reads about 13 uV, over the floor), and the rest's RMS times sqrt(2) is the
# amplitude of the equivalent sine. The integrals are exact for straight lines between samples.
#
# Figures: decay = max(last envelope, floor) / max(first envelope, floor), and rising = the number of
# window steps where the envelope rose while above the floor. Stable means rising = 0 and decay <= 1;
# a response already under the floor at the first window is settled and reads decay = 1, rising = 0.

namespace eval kick {}

# A dict: decay, rising, verdict (growing, decaying or settled), envelopes (one a window), windows.
proc kick::judge {ts vs tkick {start 8e-9} {win 2e-9} {stop 60e-9} {floor 10e-6} {maxstep 20e-12}} {
    foreach v [list $tkick $start $win $stop $floor $maxstep] {
        if {![string is double -strict $v]} { error "kick: '$v' is not a number" }
    }
    if {$win <= 0 || $stop <= $start || $floor <= 0 || $maxstep <= 0} {
        error "kick: windows of $win from $start to $stop, floor $floor, step $maxstep do not make sense"
    }
    set nw [expr {round(($stop - $start) / $win)}]
    if {$nw < 2 || abs($nw * $win - ($stop - $start)) > 1e-6 * $win} {
        error "kick: $start to $stop is not a whole number (at least 2) of $win windows"
    }
    pick::rising $ts
    pick::numbers "the signal" $vs
    if {[llength $ts] != [llength $vs]} { error "kick: [llength $ts] time points against [llength $vs] values" }
    set a [expr {$tkick + $start}]
    set b [expr {$tkick + $stop}]
    if {$a < [lindex $ts 0] || $b > [lindex $ts end]} {
        error "kick: the windows $a to $b are not inside the run ([lindex $ts 0] to [lindex $ts end])"
    }
    set envs {}
    for {set k 0} {$k < $nw} {incr k} {
        set w0 [expr {$a + $k * $win}]
        set w1 [expr {$w0 + $win}]
        lappend envs [envelope $ts $vs $w0 $w1 $maxstep]
    }
    set rising 0
    for {set k 1} {$k < $nw} {incr k} {
        if {max([lindex $envs $k], $floor) > max([lindex $envs $k-1], $floor)} { incr rising }
    }
    set decay [expr {max([lindex $envs end], $floor) / max([lindex $envs 0], $floor)}]
    if {$rising > 0} {
        set verdict growing
    } elseif {max([tcl::mathfunc::max {*}$envs], $floor) == $floor} {
        set verdict settled
    } else {
        set verdict decaying
    }
    dict create decay $decay rising $rising verdict $verdict envelopes $envs windows $nw
}

# Amplitude (RMS * sqrt 2) of v over [w0, w1] with its straight-line fit removed.
proc kick::envelope {ts vs w0 w1 maxstep} {
    set pt [list $w0]
    set pv [list [pick::at $ts $vs $w0]]
    foreach t $ts v $vs {
        if {$t > $w0 && $t < $w1} { lappend pt $t; lappend pv $v }
    }
    lappend pt $w1
    lappend pv [pick::at $ts $vs $w1]
    # the run's own steps inside the window (the interpolated ends only shorten them)
    set i0 [lsearch -sorted -real -bisect $ts $w0]
    set i1 [lsearch -sorted -real -bisect $ts $w1]
    for {set i [expr {max($i0, 0)}]} {$i <= $i1 && $i < [llength $ts] - 1} {incr i} {
        set h [expr {[lindex $ts $i+1] - [lindex $ts $i]}]
        if {$h > $maxstep * (1 + 1e-9)} {
            error "kick: the run steps [format %.3g $h] s at [lindex $ts $i], coarser than $maxstep s (set the deck's tran maximum step)"
        }
    }
    set span [expr {$w1 - $w0}]
    set tc [expr {0.5 * ($w0 + $w1)}]
    # mean and slope: integrals of v and of v (t - tc), exact for a straight line between samples
    set s0 0.0
    set s1 0.0
    for {set i 0} {$i < [llength $pt] - 1} {incr i} {
        set ta [lindex $pt $i]; set tb [lindex $pt $i+1]
        set va [lindex $pv $i]; set vb [lindex $pv $i+1]
        set h [expr {$tb - $ta}]
        set s0 [expr {$s0 + 0.5 * $h * ($va + $vb)}]
        set ua [expr {$ta - $tc}]; set ub [expr {$tb - $tc}]
        set s1 [expr {$s1 + $h / 6.0 * ($va * $ua + ($va + $vb) * ($ua + $ub) + $vb * $ub)}]
    }
    set mean [expr {$s0 / $span}]
    set slope [expr {$s1 / ($span * $span * $span / 12.0)}]
    set sq 0.0
    for {set i 0} {$i < [llength $pt] - 1} {incr i} {
        set ta [lindex $pt $i]; set tb [lindex $pt $i+1]
        set ra [expr {[lindex $pv $i] - $mean - $slope * ($ta - $tc)}]
        set rb [expr {[lindex $pv $i+1] - $mean - $slope * ($tb - $tc)}]
        set sq [expr {$sq + ($tb - $ta) / 3.0 * ($ra * $ra + $ra * $rb + $rb * $rb)}]
    }
    expr {sqrt(2.0 * $sq / $span)}
}
