# pick: the value of a response at a stated frequency, flatness over a band, and the worst of a set.
# A response is read at the frequency asked, by linear interpolation between the two points that bracket
# it, never at its largest peak; a frequency outside the table is an error.

namespace eval pick {}

proc pick::numbers {what list} {
    if {[llength $list] == 0} { error "pick: $what is empty" }
    foreach v $list {
        if {![string is double -strict $v]} { error "pick: $what holds '$v', not a number" }
    }
}

# The x values must rise strictly (a repeated or falling point is a garbled table).
proc pick::rising {xs} {
    numbers "the scale" $xs
    set last {}
    foreach x $xs {
        if {$last ne "" && $x <= $last} { error "pick: the scale does not rise strictly ($last then $x)" }
        set last $x
    }
}

# y at x, linear between the two bracketing points.
proc pick::at {xs ys x} {
    rising $xs
    numbers "the response" $ys
    if {[llength $xs] != [llength $ys]} { error "pick: [llength $xs] scale points against [llength $ys] values" }
    if {![string is double -strict $x]} { error "pick: '$x' is not a frequency" }
    set lo [lindex $xs 0]
    set hi [lindex $xs end]
    # the ends are accepted to a relative 1e-9, as a printed sweep end may differ in its last digit
    set tol [expr {1e-9 * max(abs($lo), abs($hi))}]
    if {$x < $lo - $tol || $x > $hi + $tol} { error "pick: $x lies outside the table ($lo to $hi)" }
    if {$x <= $lo} { return [lindex $ys 0] }
    if {$x >= $hi} { return [lindex $ys end] }
    # bisection for the segment xs(i) <= x < xs(i+1)
    set i 0
    set j [expr {[llength $xs] - 1}]
    while {$j - $i > 1} {
        set m [expr {($i + $j) / 2}]
        if {[lindex $xs $m] <= $x} { set i $m } else { set j $m }
    }
    set x0 [lindex $xs $i]; set x1 [lindex $xs $j]
    set y0 [lindex $ys $i]; set y1 [lindex $ys $j]
    expr {$y0 + ($y1 - $y0) * double($x - $x0) / ($x1 - $x0)}
}

# max - min of y over [lo, hi], the band edges read by interpolation; the band must hold a table point.
proc pick::flatness {xs ys lo hi} {
    if {$hi <= $lo} { error "pick: band $lo to $hi is empty" }
    set vals [list [pick::at $xs $ys $lo] [pick::at $xs $ys $hi]]
    set inside 0
    foreach x $xs y $ys {
        if {$x > $lo && $x < $hi} { lappend vals $y; incr inside }
    }
    if {$inside == 0} { error "pick: no table point lies inside the band $lo to $hi" }
    expr {[tcl::mathfunc::max {*}$vals] - [tcl::mathfunc::min {*}$vals]}
}

# The worst of a list of {label value} pairs: sense min gives the smallest value (for a lower limit),
# max the largest (for an upper limit). Returns {label value}; a tie keeps the first.
proc pick::worst {pairs sense} {
    if {$sense ni {min max}} { error "pick: sense '$sense' is neither min nor max" }
    if {[llength $pairs] == 0} { error "pick: nothing to pick the worst of" }
    set best {}
    foreach pair $pairs {
        if {[llength $pair] != 2} { error "pick: '$pair' is not a {label value} pair" }
        lassign $pair label value
        if {![string is double -strict $value]} { error "pick: $label has '$value', not a number" }
        if {$best eq "" || ($sense eq "min" && $value < [lindex $best 1]) || ($sense eq "max" && $value > [lindex $best 1])} {
            set best [list $label $value]
        }
    }
    return $best
}
