# trimchoice: the trim search's figures of one code pair, and its choice of codes (architecture.md, Trim;
# design review R9, L1).
#
# A pair is a dict: cin cmid (codes 0 to 7), s21 s11 (dB at 4.4 GHz), k_min and delta_max (least Rollett K
# and largest |Delta| over the stability sweep). The rule, for each range:
#   1. Stability first: keep the pairs with K >= 1.2 and |Delta| < 1 over the whole sweep (0.1 to 20 GHz or
#      more). K keeps a margin of 0.2 over the row's K > 1; |Delta| gets none, since far below the band both
#      ports are reactive and |Delta| reaches 0.995-0.997 at 0.1 GHz at every pair (review L1). No stable
#      pair at all is an error, never a silent pick.
#   2. Full range: the highest S21 among the stable pairs with S11 <= -10 dB (rule s11_10db, met); else among
#      those with S11 <= -8 dB (rule s11_8db, met); else a recorded miss (rule best_s11, miss): cin of the
#      pair with the best (lowest) S11, then cmid by the highest S21 among the stable pairs at that cin.
#      Listen range: the highest S21 among the stable pairs (rule best_s21, met); its S11 is recorded only.
#   3. Ties: every pair within 0.005 dB of the best value ties with it; of those, the pair nearest to
#      mid-scale (3.5, 3.5) wins, then the lower cin, then the lower cmid (so that the result never depends
#      on the order of the list).

namespace eval trimchoice {
    variable k_floor 1.2
    variable delta_ceiling 1.0
    variable tie_db 0.005
    variable mid 3.5
    variable f0 4.4e9
    # the stability sweep must reach both ends of the stab row's span, at no fewer than 20 points a decade
    variable f_lo 1e8
    variable f_hi 2e10
    variable per_decade 20
}

# One pair's dict, checked: codes are whole numbers 0 to 7, figures finite numbers.
proc trimchoice::pair {cin cmid s21 s11 k_min delta_max} {
    foreach {name v} [list cin $cin cmid $cmid] {
        if {![string is integer -strict $v] || $v < 0 || $v > 7} { error "trimchoice: $name '$v' is not a code 0 to 7" }
    }
    foreach {name v} [list s21 $s21 s11 $s11 k_min $k_min delta_max $delta_max] {
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            error "trimchoice: $name of pair ($cin,$cmid) is '$v', not a number"
        }
    }
    dict create cin [expr {int($cin)}] cmid [expr {int($cmid)}] s21 [expr {double($s21)}] s11 [expr {double($s11)}] \
        k_min [expr {double($k_min)}] delta_max [expr {double($delta_max)}]
}

# Figures of one pair from its two wrdata tables (columns frequency s_1_1 s_2_1 s_1_2 s_2_2): at, which
# holds 4.4 GHz, and sweep, the stability sweep. A dict: s21 s11 (dB at 4.4 GHz), k_min k_freq delta_max
# delta_freq. A missing, truncated or garbled table fails (tools/wrdata.tcl), and so does a sweep that
# does not span 0.1 to 20 GHz or holds fewer than 20 points a decade.
proc trimchoice::measure {at sweep} {
    variable f0
    variable f_lo
    variable f_hi
    variable per_decade
    set t [wrdata::read $at]
    set f [wrdata::real $t frequency]
    set s21 [pick::at $f [sparam::dbs [wrdata::complex $t s_2_1]] $f0]
    set s11 [pick::at $f [sparam::dbs [wrdata::complex $t s_1_1]] $f0]
    set t [wrdata::read $sweep]
    set f [wrdata::real $t frequency]
    pick::rising $f
    if {[lindex $f 0] > $f_lo * (1 + 1e-6) || [lindex $f end] < $f_hi * (1 - 1e-6)} {
        error "trimchoice: $sweep spans [lindex $f 0] to [lindex $f end] Hz, not $f_lo to $f_hi"
    }
    set need [expr {int(floor($per_decade * log10($f_hi / $f_lo)))}]
    if {[llength $f] < $need} {
        error "trimchoice: $sweep holds [llength $f] points, fewer than $per_decade a decade ($need)"
    }
    set r [sparam::stability $t]
    dict create s21 $s21 s11 $s11 k_min [dict get $r k_min] k_freq [dict get $r k_freq] \
        delta_max [dict get $r delta_max] delta_freq [dict get $r delta_freq]
}

proc trimchoice::is_stable {p} {
    variable k_floor
    variable delta_ceiling
    expr {[dict get $p k_min] >= $k_floor && [dict get $p delta_max] < $delta_ceiling}
}

proc trimchoice::stable {pairs} {
    set out {}
    foreach p $pairs {
        if {[is_stable $p]} { lappend out $p }
    }
    return $out
}

# The best pair by key (s21 or s11) and sense (max or min), ties as in the header.
proc trimchoice::best {pairs key sense} {
    variable tie_db
    variable mid
    if {[llength $pairs] == 0} { error "trimchoice: no pair to choose from" }
    if {$sense ni {min max}} { error "trimchoice: sense '$sense' is neither min nor max" }
    set values [lmap p $pairs { dict get $p $key }]
    set top [expr {$sense eq "max" ? [tcl::mathfunc::max {*}$values] : [tcl::mathfunc::min {*}$values]}]
    set tied {}
    foreach p $pairs v $values {
        if {abs($v - $top) <= $tie_db} {
            set d [expr {([dict get $p cin] - $mid) ** 2 + ([dict get $p cmid] - $mid) ** 2}]
            lappend tied [list $d [dict get $p cin] [dict get $p cmid] $p]
        }
    }
    lindex [lsort -real -index 0 [lsort -integer -index 1 [lsort -integer -index 2 $tied]]] 0 3
}

# The stable pairs, or an error naming the range when there is none.
proc trimchoice::candidates {pairs range} {
    if {[llength $pairs] == 0} { error "trimchoice: no code pair measured for the $range range" }
    set ok [stable $pairs]
    if {[llength $ok] == 0} {
        variable k_floor
        error "trimchoice: none of the [llength $pairs] code pairs of the $range range is stable (K >= $k_floor and |Delta| < 1)"
    }
    return $ok
}

# Full range: a dict with pair (the chosen pair's dict), rule, status and stable (how many pairs passed).
proc trimchoice::full {pairs} {
    set ok [candidates $pairs full]
    foreach {limit rule} {-10.0 s11_10db -8.0 s11_8db} {
        set matched [lmap p $ok { if {[dict get $p s11] > $limit} continue; set p }]
        if {[llength $matched]} {
            return [dict create pair [best $matched s21 max] rule $rule status met stable [llength $ok]]
        }
    }
    set cin [dict get [best $ok s11 min] cin]
    set row [lmap p $ok { if {[dict get $p cin] != $cin} continue; set p }]
    dict create pair [best $row s21 max] rule best_s11 status miss stable [llength $ok]
}

# Listen range: the highest S21 among the stable pairs.
proc trimchoice::listen {pairs} {
    set ok [candidates $pairs listen]
    dict create pair [best $ok s21 max] rule best_s21 status met stable [llength $ok]
}

# Noise figure in dB from a `print all` of a one-point .noise at 4.4 GHz (as bench/nf.sp writes it):
# F = 1 + inoise^2 / (4 k 290 K 50 ohm), tools/noise.tcl.
proc trimchoice::nf {path} {
    variable f0
    set t [noise::read $path]
    set freq [noise::value $t frequency]
    if {abs($freq - $f0) > 1.0} { error "trimchoice: $path is at $freq Hz, not $f0" }
    noise::db [noise::factor [noise::value $t inoise_spectrum]]
}
