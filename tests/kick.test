# tools/kick.tcl: the internal-stability judge, from the design review's own numbers (R8): the kick gives
# 20 mV at rfout, 19 mV of it tank ringing at 4.4 GHz with Q near 5 (time constant 0.4 ns) and 1 mV an
# internal mode (here at 2.5 GHz) growing with a 50 ns time constant, 2.7 mV after 50 ns. Late over
# early reads 0.14, yet it grows: the judge must say growing, with the last window e^(50/50) = 2.718 times
# the first and every one of the 25 window steps rising. A plain ring decaying with 10 ns reads
# e^(-50/10) = 0.00674 and no rising step. The Q = 5 ring alone is under 10 uV by 8 ns: settled.
source [file join [file dirname [info script]] helpers.tcl]

set pi [expr {acos(-1)}]
set tk 1e-9
set ts [t::times 0 62e-9 {2e-12 5e-12 8e-12 3e-12 6e-12}]
proc after_kick {ts tk body} {
    lmap t $ts { if {$t < $tk} { expr 0.0 } else { set u [expr {$t - $tk}]; expr $body } }
}
set ring {19e-3 * exp(-$u / 0.4e-9) * cos(2 * $::pi * 4.4e9 * $u)}
set mode {1e-3 * exp($u / 50e-9) * cos(2 * $::pi * 2.5e9 * $u + 0.4)}
set finding [after_kick $ts $tk "$ring + $mode"]

proc peak {ts vs t0 t1} {
    set m 0.0
    foreach t $ts v $vs { if {$t >= $t0 && $t <= $t1} { set m [expr {max($m, abs($v))}] } }
    return $m
}

tcltest::test kick-finding-naive {the finding's trap: late over early reads 0.14} -body {
    t::near [expr {[peak $ts $finding 49e-9 51e-9] / [peak $ts $finding 1e-9 3e-9]}] 0.14 0.01
} -result ok

tcltest::test kick-finding-growing {the finding's signal is judged growing} -body {
    set r [kick::judge $ts $finding $tk]
    list [dict get $r verdict] [dict get $r rising] [t::near [dict get $r decay] [expr {exp(1)}] 0.02] [dict get $r windows]
} -result {growing 25 ok 26}

tcltest::test kick-decaying {a plain decaying ring (10 ns) is judged decaying} -body {
    set vs [after_kick $ts $tk {20e-3 * exp(-$u / 10e-9) * cos(2 * $::pi * 4.4e9 * $u)}]
    set r [kick::judge $ts $vs $tk]
    list [dict get $r verdict] [dict get $r rising] [t::near [dict get $r decay] [expr {exp(-5)}] [expr {0.02 * exp(-5)}]]
} -result {decaying 0 ok}

tcltest::test kick-settled {the Q = 5 ring alone is under the floor from the first window: settled} -body {
    set r [kick::judge $ts [after_kick $ts $tk $ring] $tk]
    list [dict get $r verdict] [dict get $r rising] [dict get $r decay]
} -result {settled 0 1.0}

tcltest::test kick-settling-bias {slow bias settling (5 mV, 0.3 us) under the ring still reads settled} -body {
    set r [kick::judge $ts [after_kick $ts $tk "$ring + 5e-3 * exp(-\$u / 300e-9)"] $tk]
    list [dict get $r verdict] [dict get $r rising] [expr {[tcl::mathfunc::max {*}[dict get $r envelopes]] < 1e-6}]
} -result {settled 0 1}

tcltest::test kick-floor {a ring that decays to the floor over a part growing under it (2 uV to 6.6 uV): no rising step counts under the floor} -body {
    set vs [after_kick $ts $tk {20e-3 * exp(-$u / 3e-9) * cos(2 * $::pi * 4.4e9 * $u) + 2e-6 * cos(2 * $::pi * 3e9 * $u) * exp($u / 50e-9)}]
    set r [kick::judge $ts $vs $tk]
    list [dict get $r verdict] [dict get $r rising] [t::near [dict get $r decay] [expr {10e-6 / [lindex [dict get $r envelopes] 0]}] 1e-9]
} -result {decaying 0 ok}

tcltest::test kick-short-run {a run that ends before the last window fails} -body {
    kick::judge $ts $finding 5e-9
} -returnCodes error -match glob -result {*not inside the run*}

tcltest::test kick-coarse {a run stepping coarser than 20 ps fails} -body {
    set coarse [t::times 0 62e-9 {5e-12 50e-12}]
    kick::judge $coarse [after_kick $coarse $tk $mode] $tk
} -returnCodes error -match glob -result {*coarser than*}

tcltest::test kick-windows {windows that do not tile the span fail} -body {
    kick::judge $ts $finding $tk 8e-9 3e-9 60e-9
} -returnCodes error -match glob -result {*not a whole number*}

tcltest::test kick-garbled {a value that is not a number fails} -body {
    kick::judge $ts [lreplace $finding 100 100 x] $tk
} -returnCodes error -match glob -result {*not a number*}

t::cleanup
