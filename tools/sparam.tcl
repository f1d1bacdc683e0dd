# sparam: complex arithmetic on {re im} pairs, S-parameters in dB, and Rollett stability.
#   K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|),  D = S11 S22 - S12 S21,  |Delta| = |D|.
# A two-port is unconditionally stable when K > 1 and |Delta| < 1 (both together).

namespace eval sparam {}

proc sparam::check {z} {
    if {[llength $z] != 2 || ![string is double -strict [lindex $z 0]] || ![string is double -strict [lindex $z 1]]} {
        error "sparam: '$z' is not a complex number {re im}"
    }
    return $z
}
proc sparam::polar {mag deg} {
    set a [expr {$deg * acos(-1) / 180.0}]
    list [expr {$mag * cos($a)}] [expr {$mag * sin($a)}]
}
proc sparam::add {a b} {
    lassign [check $a] ar ai; lassign [check $b] br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}
proc sparam::sub {a b} {
    lassign [check $a] ar ai; lassign [check $b] br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}
proc sparam::mul {a b} {
    lassign [check $a] ar ai; lassign [check $b] br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc sparam::div {a b} {
    lassign [check $a] ar ai; lassign [check $b] br bi
    set d [expr {double($br * $br + $bi * $bi)}]
    if {$d == 0.0} { error "sparam: division by a complex zero" }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc sparam::abs {a} {
    lassign [check $a] ar ai
    expr {hypot($ar, $ai)}
}
proc sparam::abs2 {a} {
    lassign [check $a] ar ai
    expr {$ar * $ar + $ai * $ai}
}
# 20 log10 |s|; an exact zero has no dB value and is an error.
proc sparam::db {a} {
    set m [sparam::abs $a]
    if {$m <= 0.0} { error "sparam: |S| is zero, no dB value" }
    expr {20.0 * log10($m)}
}
proc sparam::dbs {list} {
    set out {}
    foreach z $list { lappend out [sparam::db $z] }
    return $out
}

# K and |Delta| of one two-port: a dict with k and delta.
proc sparam::rollett {s11 s21 s12 s22} {
    set d [sub [mul $s11 $s22] [mul $s12 $s21]]
    set loop [abs [mul $s12 $s21]]
    if {$loop == 0.0} { error "sparam: S12 S21 is zero, K is not defined" }
    set k [expr {(1.0 - [abs2 $s11] - [abs2 $s22] + [abs2 $d]) / (2.0 * $loop)}]
    dict create k $k delta [abs $d]
}

# K and |Delta| over a wrdata table with columns frequency, s_1_1, s_2_1, s_1_2, s_2_2 (read by name):
# a dict with k_min, k_freq (where K is least), delta_max, delta_freq (where |Delta| is largest), points.
proc sparam::stability {table} {
    set f [wrdata::real $table frequency]
    set s11 [wrdata::complex $table s_1_1]
    set s21 [wrdata::complex $table s_2_1]
    set s12 [wrdata::complex $table s_1_2]
    set s22 [wrdata::complex $table s_2_2]
    set ks {}
    set ds {}
    foreach fi $f a $s11 b $s21 c $s12 e $s22 {
        set r [rollett $a $b $c $e]
        lappend ks [list $fi [dict get $r k]]
        lappend ds [list $fi [dict get $r delta]]
    }
    lassign [pick::worst $ks min] kf k
    lassign [pick::worst $ds max] df d
    dict create k_min $k k_freq $kf delta_max $d delta_freq $df points [llength $f]
}

# Least K and largest |Delta| over several wrdata tables (as sparam::stability reads them), each of which
# must span 0.1 to 20 GHz: a dict with k_min, k_file, k_freq, delta_max, delta_file, delta_freq and each
# (a list of {file k_min k_freq delta_max delta_freq}, one a table). No table at all is an error.
proc sparam::worst {files} {
    if {[llength $files] == 0} { error "sparam: no stability table" }
    set ks {}
    set ds {}
    set each {}
    foreach file $files {
        set table [wrdata::read $file]
        set f [wrdata::real $table frequency]
        if {[lindex $f 0] > 1e8 * (1 + 1e-6) || [lindex $f end] < 2e10 * (1 - 1e-6)} {
            error "$file spans [lindex $f 0] to [lindex $f end] Hz, not 0.1 to 20 GHz"
        }
        set r [stability $table]
        set name [file tail $file]
        lappend each [list $name [dict get $r k_min] [dict get $r k_freq] [dict get $r delta_max] [dict get $r delta_freq]]
        lappend ks [list [list $name [dict get $r k_freq]] [dict get $r k_min]]
        lappend ds [list [list $name [dict get $r delta_freq]] [dict get $r delta_max]]
    }
    lassign [pick::worst $ks min] kwhere k
    lassign [pick::worst $ds max] dwhere d
    dict create k_min $k k_file [lindex $kwhere 0] k_freq [lindex $kwhere 1] \
        delta_max $d delta_file [lindex $dwhere 0] delta_freq [lindex $dwhere 1] each $each
}
