# tools/pick.tcl: the value at 4.4 GHz (never the largest peak), flatness over a band, the worst pick.
# Case sp_peak.txt: |S21| in dB 12 at 4 GHz, 15 at 4.3, 17 at 4.5, 14 at 5, and a larger 25 dB peak at
# 6 GHz; |S11| -8 at 4.3 GHz and -12 at 4.5 (typed to 9 digits, so read to 1e-6 dB). So S21 reads 16 dB at 4.4 GHz, S11 -10 dB, and the flatness
# over 4 to 5 GHz is 17 - 12 = 5 dB (13 dB if the 6 GHz peak were let in).
source [file join [file dirname [info script]] helpers.tcl]

set t [wrdata::read [file join $::cases sp_peak.txt]]
set f [wrdata::real $t frequency]
set s21 [sparam::dbs [wrdata::complex $t s_2_1]]
set s11 [sparam::dbs [wrdata::complex $t s_1_1]]

tcltest::test pick-at-not-peak {the 4.4 GHz gain is read at 4.4 GHz, not at the larger 6 GHz peak} -body {
    list [t::near [pick::at $f $s21 4.4e9] 16.0 1e-6] [t::near [pick::at $f $s11 4.4e9] -10.0 1e-6]
} -result {ok ok}

tcltest::test pick-at-interp {linear between the two nearest points, at a quarter of the step} -body {
    t::near [pick::at $f $s21 4.35e9] 15.5 1e-6
} -result ok

tcltest::test pick-at-point {at a table point, its value} -body {
    list [t::near [pick::at $f $s21 6e9] 25.0 1e-6] [t::near [pick::at $f $s21 2e9] 5.0 1e-6] [t::near [pick::at $f $s21 7e9] 10.0 1e-6]
} -result {ok ok ok}

tcltest::test pick-at-outside-low {a frequency below the table fails} -body {
    pick::at $f $s21 1.9e9
} -returnCodes error -match glob -result {*outside the table*}

tcltest::test pick-at-outside-high {a frequency above the table fails} -body {
    pick::at $f $s21 7.1e9
} -returnCodes error -match glob -result {*outside the table*}

tcltest::test pick-at-unsorted {a scale that does not rise fails} -body {
    pick::at {1 3 2} {0 0 0} 2.5
} -returnCodes error -match glob -result {*does not rise strictly*}

tcltest::test pick-at-integers {whole-number inputs interpolate in floating point} -body {
    pick::at {1 3} {0 1} 2
} -result 0.5

tcltest::test pick-at-empty {an empty table fails} -body {
    pick::at {} {} 1
} -returnCodes error -match glob -result {*empty*}

tcltest::test pick-at-garbled {a value that is not a number fails} -body {
    pick::at {1 2 3} {0 x 0} 2.5
} -returnCodes error -match glob -result {*not a number*}

tcltest::test pick-flatness {flatness over 4 to 5 GHz leaves the 6 GHz peak out} -body {
    t::near [pick::flatness $f $s21 4e9 5e9] 5.0 1e-6
} -result ok

tcltest::test pick-flatness-edges {the band edges are read by interpolation: 4.1 to 4.9 GHz gives 17 - 13 = 4 dB} -body {
    t::near [pick::flatness $f $s21 4.1e9 4.9e9] 4.0 1e-6
} -result ok

tcltest::test pick-flatness-empty {a band with no table point inside fails} -body {
    pick::flatness $f $s21 4.35e9 4.45e9
} -returnCodes error -match glob -result {*no table point*}

tcltest::test pick-flatness-outside {a band past the table fails} -body {
    pick::flatness $f $s21 6e9 8e9
} -returnCodes error -match glob -result {*outside the table*}

tcltest::test pick-worst-min {the worst for a lower limit, over unequal values, in both orders} -body {
    set pairs {{tt 14.2} {ss_hot 11.7} {ff_cold 19.9} {ss_cold 12.4} {ff_hot 16.0}}
    list [pick::worst $pairs min] [pick::worst [lreverse $pairs] min]
} -result {{ss_hot 11.7} {ss_hot 11.7}}

tcltest::test pick-worst-max {the worst for an upper limit, over unequal values, in both orders} -body {
    set pairs {{tt 3.1} {ss_hot 4.6} {ff_cold 2.2} {ss_cold 3.9} {ff_hot 4.4}}
    list [pick::worst $pairs max] [pick::worst [lreverse $pairs] max]
} -result {{ss_hot 4.6} {ss_hot 4.6}}

tcltest::test pick-worst-negative {signs kept: -12 is the worst for min, -7 for max} -body {
    set pairs {{a -9.5} {b -12} {c -7}}
    list [pick::worst $pairs min] [pick::worst [lreverse $pairs] max]
} -result {{b -12} {c -7}}

tcltest::test pick-worst-empty {an empty selection fails} -body {
    pick::worst {} min
} -returnCodes error -match glob -result {*nothing to pick*}

tcltest::test pick-worst-garbled {a value that is not a number fails} -body {
    pick::worst {{a 1} {b n/a}} max
} -returnCodes error -match glob -result {*not a number*}

tcltest::test pick-worst-sense {a sense other than min or max fails} -body {
    pick::worst {{a 1}} worst
} -returnCodes error -match glob -result {*neither min nor max*}

t::cleanup
