# tools/trimchoice.tcl and tools/trim_table.tcl: the trim search's choice of codes (design review R9, L1),
# the figures of one pair from its tables, and the collector of the five corners (N2).
# Candidate sets are typed in below, each a list of {cin cmid S21 S11 K |Delta|}, chosen so that a
# swapped comparison, a threshold of the wrong sign or twice its size, or a tie rule that looks at the
# list's order picks another pair. Each unequal set is tried in both orders.
source [file join [file dirname [info script]] helpers.tcl]

proc pairs {rows} {
    lmap r $rows { trimchoice::pair {*}$r }
}
# The chosen pair, its rule and status, as one list: cin cmid rule status stable.
proc chosen {result} {
    set p [dict get $result pair]
    list [dict get $p cin] [dict get $p cmid] [dict get $result rule] [dict get $result status] [dict get $result stable]
}
# The result for the rows given and for the same rows reversed, which must agree.
proc both {rule rows} {
    set a [chosen [trimchoice::$rule [pairs $rows]]]
    set b [chosen [trimchoice::$rule [pairs [lreverse $rows]]]]
    if {$a ne $b} { return "order matters: $a, reversed $b" }
    return $a
}

# Full range, S11 <= -10 met: (2,2) has the highest S21 but S11 -9.9; of (1,1) and (5,5), both under -10,
# (1,1) has the higher S21. A rule that read S11 >= -10 would take (2,2); one at -5 dB would take (2,2) too.
tcltest::test trim-full-10db {the highest S21 among S11 <= -10 dB} -body {
    both full {{1 1 20.0 -12.0 3 0.99} {2 2 21.0 -9.9 3 0.99} {5 5 19.0 -15.0 3 0.99}}
} -result {1 1 s11_10db met 3}

# Only S11 <= -8: none reaches -10; (6,6) has the highest S21 at -7.9, (2,5) stands at -8.0 exactly (taken,
# the bound is inclusive) with more S21 than (1,1). A bound at -4 would take (6,6), one at -16 none.
tcltest::test trim-full-8db {else the highest S21 among S11 <= -8 dB, the bound inclusive} -body {
    both full {{1 1 20.0 -9.5 3 0.99} {6 6 22.0 -7.9 3 0.99} {2 5 21.0 -8.0 3 0.99}}
} -result {2 5 s11_8db met 3}

# A miss: no pair reaches -8. The best S11 is (2,0)'s -7.5, so cin = 2; at cin 2 the highest S21 is (2,6).
# Taking the best-S11 pair whole would give (2,0); taking the highest S21 overall, (5,5).
tcltest::test trim-full-miss {else a recorded miss: cin by the best S11, cmid by the highest S21 at that cin} -body {
    both full {{0 3 18.0 -7.0 3 0.99} {2 0 15.0 -7.5 3 0.99} {2 6 17.0 -7.4 3 0.99} {5 5 22.0 -6.0 3 0.99} {2 3 16.0 -7.45 3 0.99}}
} -result {2 6 best_s11 miss 5}

# The miss rule's cmid comes from the stable pairs only: (2,7) has more S21 at cin 2 but K 1.1.
tcltest::test trim-full-miss-stable {the miss rule's cmid is chosen among stable pairs} -body {
    both full {{2 0 15.0 -7.5 3 0.99} {2 6 17.0 -7.4 3 0.99} {2 7 19.0 -7.3 1.1 0.99}}
} -result {2 6 best_s11 miss 2}

# Stability first, |Delta| alone: (4,4) would win on S21 but has |Delta| = 1.0 (the bound is strict);
# (3,3) at |Delta| 0.997, where every real pair stands at 0.1 GHz (review L1), is kept.
tcltest::test trim-delta-only {a pair that fails only on |Delta| is refused; 0.997 is kept} -body {
    both full {{4 4 25.0 -12.0 3.0 1.0} {3 3 20.0 -12.0 3.0 0.997} {6 1 19.0 -12.0 3.0 0.5}}
} -result {3 3 s11_10db met 2}

# K alone: (4,4) has K 1.19 and is refused; (5,2) at K = 1.2 exactly is kept and beats (1,6). A floor of 1
# would take (4,4); one of 2.4 would refuse (5,2) as well.
tcltest::test trim-k-only {a pair that fails only on K (1.19) is refused; K = 1.2 is kept} -body {
    both full {{4 4 25.0 -12.0 1.19 0.5} {5 2 20.0 -12.0 1.2 0.5} {1 6 19.0 -12.0 3.0 0.5}}
} -result {5 2 s11_10db met 2}

# Stability comes before S11: an unstable pair's S11 <= -10 does not hold the rule at -10 dB.
tcltest::test trim-stability-first {an unstable pair does not make the -10 dB branch} -body {
    both full {{4 4 25.0 -12.0 0.9 0.5} {5 2 20.0 -9.0 3.0 0.5}}
} -result {5 2 s11_8db met 1}

# Ties: (7,7) has the best S21, 20.004; (0,0) at 20.003 and (4,3) at 20.000 are within 0.005 dB and tie
# with it; (3,3) at 19.990 does not. Nearest to (3.5, 3.5) of the three: (4,3). A tolerance five times
# wider would let (3,3) in, equally near, and the lower cin would take it.
tcltest::test trim-tie-mid {a tie within 0.005 dB goes to the pair nearest mid-scale} -body {
    both full {{7 7 20.004 -12 3 0.99} {0 0 20.003 -12 3 0.99} {4 3 20.000 -12 3 0.99} {3 3 19.990 -12 3 0.99}}
} -result {4 3 s11_10db met 4}

# Equally near mid-scale: (3,4) and (4,3) tie at 0.5 from it; the lower cin wins, in either order.
tcltest::test trim-tie-equal {equally near mid-scale: the lower cin} -body {
    both full {{4 3 20.000 -12 3 0.99} {3 4 20.001 -12 3 0.99} {0 7 20.002 -12 3 0.99}}
} -result {3 4 s11_10db met 3}

# Listen: the highest S21 among the stable pairs, whatever its S11: (2,2) at S11 -5 over (3,3) at -12;
# (5,5) has more S21 but K 0.9.
tcltest::test trim-listen {listen: the highest S21 of the stable pairs, S11 not asked} -body {
    both listen {{3 3 10.0 -12.0 3 0.99} {2 2 12.0 -5.0 3 0.99} {5 5 15.0 -11.0 0.9 0.99}}
} -result {2 2 best_s21 met 2}

tcltest::test trim-none-stable-full {no stable pair: an error, never a pick} -body {
    trimchoice::full [pairs {{3 3 20.0 -12.0 1.1 0.5} {4 4 21.0 -12.0 3.0 1.02}}]
} -returnCodes error -match glob -result {*none of the 2 code pairs of the full range is stable*}

tcltest::test trim-none-stable-listen {no stable pair in listen: an error} -body {
    trimchoice::listen [pairs {{3 3 10.0 -12.0 0.5 0.5}}]
} -returnCodes error -match glob -result {*none of the 1 code pairs of the listen range is stable*}

tcltest::test trim-pair-bad-code {a code outside 0 to 7 fails} -body {
    trimchoice::pair 8 3 20 -12 3 0.99
} -returnCodes error -match glob -result {*cin '8' is not a code 0 to 7*}

tcltest::test trim-pair-nan {a figure that is not a number fails} -body {
    trimchoice::pair 3 3 nan -12 3 0.99
} -returnCodes error -match glob -result {*s21 of pair (3,3) is 'nan'*}

# One pair's tables. The sweep is written here: 20 points a decade from 0.1 to 22.4 GHz of a matched pad
# of voltage ratio 0.5 (K = 2.125, |Delta| = 0.25), except at 10 GHz, where S11 = S22 = 0, S21 = 2,
# S12 = 0.6: K = 1.01667, |Delta| = 1.2 (tests/sparam.test). trim_at.txt holds 4.4 GHz alone, with
# S21 = 3 + 4j (13.9794 dB) and S11 = -0.316228j (-10.0000 dB).
proc sweep {path {points {}}} {
    set names {frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2}
    set cols [lrepeat 9 {}]
    for {set k 0} {$k <= 47} {incr k} {
        set f [expr {1e8 * 10 ** ($k / 20.0)}]
        set row [expr {$k == 40 ? [list $f 0 0 2 0 0.6 0 0 0] : [list $f 0 0 0.5 0 0.5 0 0 0]}]
        for {set c 0} {$c < 9} {incr c} { lset cols $c [concat [lindex $cols $c] [lindex $row $c]] }
    }
    if {[llength $points]} {
        set cols [lmap c $cols { lrange $c {*}$points }]
    }
    t::table $path $names $cols
}

tcltest::test trim-measure {S21 and S11 at 4.4 GHz, least K and largest |Delta| over the sweep, and where} -body {
    set dir [t::tmpdir]
    set m [trimchoice::measure [file join $::cases trim_at.txt] [sweep [file join $dir sweep.txt]]]
    list [t::near [dict get $m s21] 13.9794 1e-4] [t::near [dict get $m s11] -10.0 1e-4] \
        [t::near [dict get $m k_min] 1.016667 1e-5] [t::near [dict get $m k_freq] 1e10 1] \
        [t::near [dict get $m delta_max] 1.2 1e-9] [t::near [dict get $m delta_freq] 1e10 1]
} -result {ok ok ok ok ok ok}

tcltest::test trim-measure-unstable {the measured pair with K 1.017 and |Delta| 1.2 is not stable} -body {
    set dir [t::tmpdir]
    set m [trimchoice::measure [file join $::cases trim_at.txt] [sweep [file join $dir sweep.txt]]]
    trimchoice::is_stable [trimchoice::pair 3 3 [dict get $m s21] [dict get $m s11] [dict get $m k_min] [dict get $m delta_max]]
} -result 0

tcltest::test trim-sweep-truncated {a sweep cut mid-row fails} -body {
    set dir [t::tmpdir]
    set text [t::slurp [sweep [file join $dir sweep.txt]]]
    t::write [file join $dir cut.txt] [string range $text 0 end-40]
    trimchoice::measure [file join $::cases trim_at.txt] [file join $dir cut.txt]
} -returnCodes error -match glob -result {*cut mid-row*}

tcltest::test trim-sweep-garbled {a sweep with a field that is not a number fails} -body {
    set dir [t::tmpdir]
    set text [t::slurp [sweep [file join $dir sweep.txt]]]
    t::write [file join $dir bad.txt] [regsub {5\.000000000000e-01} $text {5.0000000000O0e-01}]
    trimchoice::measure [file join $::cases trim_at.txt] [file join $dir bad.txt]
} -returnCodes error -match glob -result {*is not a number*}

tcltest::test trim-sweep-short {a sweep that stops at 10 GHz (whole rows) fails} -body {
    set dir [t::tmpdir]
    trimchoice::measure [file join $::cases trim_at.txt] [sweep [file join $dir short.txt] {0 40}]
} -returnCodes error -match glob -result {*not 1e8 to 2e10*}

tcltest::test trim-sweep-sparse {a sweep of fewer than 20 points a decade fails} -body {
    set dir [t::tmpdir]
    set path [sweep [file join $dir sweep.txt]]
    set lines [split [string trimright [t::slurp $path] \n] \n]
    set keep [list [lindex $lines 0]]
    foreach i {1 10 20 30 40 47 48} { lappend keep [lindex $lines $i] }
    t::write [file join $dir sparse.txt] "[join $keep \n]\n"
    trimchoice::measure [file join $::cases trim_at.txt] [file join $dir sparse.txt]
} -returnCodes error -match glob -result {*fewer than 20 a decade*}

tcltest::test trim-sweep-missing {a pair whose sweep was never written fails} -body {
    trimchoice::measure [file join $::cases trim_at.txt] [file join [t::tmpdir] sweep_r0_3_3.txt]
} -returnCodes error -match glob -result {*no file*}

# NF: trim_noise.txt holds inoise^2 = 4 k 290 K 50 ohm, so F = 2, NF = 3.0103 dB; a factor of 2 in
# 4 k T R would read 4.77 or 1.76 dB.
tcltest::test trim-nf {NF from a one-point .noise at 4.4 GHz} -body {
    t::near [trimchoice::nf [file join $::cases trim_noise.txt]] 3.0103 1e-4
} -result ok

tcltest::test trim-nf-frequency {a noise output at another frequency fails} -body {
    set dir [t::tmpdir]
    t::write [file join $dir n.txt] [string map {4.400000000000e+09 4.300000000000e+09} [t::slurp [file join $::cases trim_noise.txt]]]
    trimchoice::nf [file join $dir n.txt]
} -returnCodes error -match glob -result {*not 4.4e9*}

# The collector, on a run folder built from tests/cases/trim_corner_*.csv (each corner's codes differ, so a
# row in the wrong place shows), with the first rows' figures taken from the schematic's tt run.
proc run_dir {{corners {tt ss_cold ss_hot ff_cold ff_hot}} {edit {}}} {
    set run [t::tmpdir]
    file mkdir [file join $run netlists]
    t::write [file join $run netlists lna_core.schematic.spice] "* lna_core\n"
    foreach corner $corners {
        file mkdir [file join $run spec trim $corner]
        set text [t::slurp [file join $::cases trim_corner_$corner.csv]]
        if {[dict exists $edit $corner]} { set text [string map [dict get $edit $corner] $text] }
        t::write [file join $run spec trim $corner trim.csv] $text
    }
    return $run
}
proc collect {run} {
    set out [file join $run out]
    set r [t::post trim_table.tcl {} $run $out]
    dict set r dir $out
    return $r
}

tcltest::test trim-table-codes {the codes file of five corners, in the form of trim/codes.spice} -body {
    set r [collect [run_dir]]
    list [dict get $r rc] [string equal [t::slurp [file join [dict get $r dir] codes.spice]] \
        [t::slurp [file join $::cases trim_codes_expected.spice]]]
} -result {0 1}

tcltest::test trim-table-rows {the table: rounded to 0.01, the fixed pair beside the chosen one, in row order} -body {
    set r [collect [run_dir]]
    set lines [split [string trim [t::slurp [file join [dict get $r dir] table.csv]]] \n]
    list [llength $lines] [string match "# Trim table, generated by make trim*" [lindex $lines 0]] [lindex $lines 3] [lindex $lines 8] \
        [lmap l [lrange $lines 3 end] { lindex [split $l ,] 0 }]
} -result {13 1 tt,full,0,3,20.69,-12.69,3.22,4.28,met,s11_10db,64,3,3,20.22,-12.80,3.12,4.78 ss_hot,listen,2,6,9.12,-5.90,4.32,2.13,met,best_s21,55,3,3,8.60,-5.50,4.40,2.20 {tt tt ss_cold ss_cold ss_hot ss_hot ff_cold ff_cold ff_hot ff_hot}}

# The view of the netlist under test: signoff names the extraction lna_core.spice, its first line saying so.
proc extracted_run {first} {
    set run [run_dir]
    file delete [file join $run netlists lna_core.schematic.spice]
    t::write [file join $run netlists lna_core.spice] "$first\n.subckt lna_core\n"
    return $run
}
tcltest::test trim-table-extracted {an extraction of the layout is named as such in the table} -body {
    set r [collect [extracted_run "* lna_core, extracted by Magic"]]
    list [dict get $r rc] [string match "*netlist: lna_core extracted)*" [t::slurp [file join [dict get $r dir] table.csv]]]
} -result {0 1}
tcltest::test trim-table-unnamed-view {a lna_core.spice that does not say it is an extraction fails} -body {
    set r [collect [extracted_run "* lna_core"]]
    list [dict get $r rc] [string match "*not an extraction*" [dict get $r err]]
} -result {1 1}

tcltest::test trim-table-missing-corner {a missing corner fails, and writes no codes} -body {
    set r [collect [run_dir {tt ss_cold ss_hot ff_cold}]]
    list [dict get $r rc] [string match "*corner ff_hot: no *trim.csv*" [dict get $r err]] [file exists [file join [dict get $r dir] codes.spice]]
} -result {1 1 0}

tcltest::test trim-table-garbled {a garbled figure in one corner's file fails} -body {
    set r [collect [run_dir {tt ss_cold ss_hot ff_cold ff_hot} {ff_cold {24.118000 24.1l8000}}]]
    list [dict get $r rc] [string match "*s21_db '24.1l8000' is not a number*" [dict get $r err]]
} -result {1 1}

tcltest::test trim-table-truncated {a corner's file cut after its first row fails} -body {
    set run [run_dir]
    set path [file join $run spec trim ss_hot trim.csv]
    set lines [split [t::slurp $path] \n]
    t::write $path "[join [lrange $lines 0 1] \n]\n"
    set r [collect $run]
    list [dict get $r rc] [string match "*no row of the listen range*" [dict get $r err]]
} -result {1 1}

tcltest::test trim-table-cut-mid-row {a corner's file cut mid-row fails} -body {
    set run [run_dir]
    set path [file join $run spec trim tt trim.csv]
    t::write $path [string range [t::slurp $path] 0 end-30]
    set r [collect $run]
    list [dict get $r rc] [string match "*cut short*" [dict get $r err]]
} -result {1 1}

tcltest::test trim-table-wrong-row {a file whose trim_row is not its corner's fails} -body {
    set r [collect [run_dir {tt ss_cold ss_hot ff_cold ff_hot} {ss_cold {ss_cold,2, ss_cold,3,}}]]
    list [dict get $r rc] [string match "*trim_row '3', corner ss_cold is row 2*" [dict get $r err]]
} -result {1 1}

tcltest::test trim-table-status {a status that does not follow from its rule fails} -body {
    set r [collect [run_dir {tt ss_cold ss_hot ff_cold ff_hot} {ss_hot {best_s11,miss best_s11,met}}]]
    list [dict get $r rc] [string match "*status 'met' does not follow from rule best_s11*" [dict get $r err]]
} -result {1 1}

t::cleanup
