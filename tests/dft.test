# tools/dft.tcl: complex amplitude of a tone on non-uniform time steps, over windows trimmed to whole periods.
source [file join [file dirname [info script]] helpers.tcl]

set pi [expr {acos(-1)}]
# steps of 1, 4, 7, 10 and 13 ps in turn: up to a fifth of a 4.4 GHz period, as a loose ngspice run gives
set coarse [t::times 0 6e-9 {1e-12 7e-12 13e-12 4e-12 10e-12}]
proc tone {ts a f phase {dc 0.0}} {
    lmap t $ts { expr {$dc + $a * cos(2 * acos(-1) * $f * $t + $phase)} }
}

tcltest::test dft-amplitude {a sine of amplitude 0.37 reads 0.37 (not half), phase 0.3 rad, on steps of 1 to 13 ps} -body {
    set z [dft::amplitude $coarse [tone $coarse 0.37 4.4e9 0.3] 4.4e9 0.1e-9 5.9e-9]
    list [t::near [sparam::abs $z] 0.37 2e-4] [t::near [expr {atan2([lindex $z 1], [lindex $z 0])}] 0.3 1e-3]
} -result {ok ok}

tcltest::test dft-sign {A sin(w t) reads -j A: the sign of the phase} -body {
    set vs [lmap t $coarse { expr {0.2 * sin(2 * $pi * 4.4e9 * $t)} }]
    set z [dft::amplitude $coarse $vs 4.4e9 0 5e-9]
    list [t::near [lindex $z 0] 0.0 1e-4] [t::near [lindex $z 1] -0.2 1e-4]
} -result {ok ok}

tcltest::test dft-fine {on steps of 0.5 to 4.9 ps the amplitude reads within 1e-5} -body {
    set ts [t::times 0 6e-9 {0.5e-12 2.7e-12 4.9e-12 1.6e-12 3.8e-12}]
    t::near [sparam::abs [dft::amplitude $ts [tone $ts 0.37 4.4e9 1.1] 4.4e9 0.3e-9 5.5e-9]] 0.37 4e-6
} -result ok

tcltest::test dft-window-trim {a window of 10.37 periods is cut to 10} -body {
    set t0 0.1e-9
    lassign [dft::window $t0 [expr {$t0 + 10.37 / 4.4e9}] 4.4e9] a b n
    list $n [t::near [expr {($b - $a) * 4.4e9}] 10.0 1e-9]
} -result {10 ok}

tcltest::test dft-window-not-whole {a window that is not a whole number of periods, with a 0.5 V offset: still 0.37} -body {
    set t0 0.1e-9
    set vs [tone $coarse 0.37 4.4e9 -0.7 0.5]
    t::near [sparam::abs [dft::amplitude $coarse $vs 4.4e9 $t0 [expr {$t0 + 10.37 / 4.4e9}]]] 0.37 3e-4
} -result ok

tcltest::test dft-two-tone {tones 20 MHz apart over whole 20 MHz periods: each reads alone, and a 1e-4 product at 4.37 GHz} -body {
    set ts [t::times 0 102e-9 {2e-12 3e-12 5e-12 4e-12}]
    set vs [lmap t $ts { expr {0.1 * cos(2 * $pi * 4.39e9 * $t) + 0.05 * cos(2 * $pi * 4.41e9 * $t + 1)
        + 1e-4 * cos(2 * $pi * 4.37e9 * $t + 2) + 0.02 * cos(2 * $pi * 20e6 * $t)} }]
    list [t::near [sparam::abs [dft::amplitude $ts $vs 4.39e9 1e-9 101e-9 20e6]] 0.1 1e-6] \
        [t::near [sparam::abs [dft::amplitude $ts $vs 4.41e9 1e-9 101e-9 20e6]] 0.05 1e-6] \
        [t::near [sparam::abs [dft::amplitude $ts $vs 4.37e9 1e-9 101e-9 20e6]] 1e-4 1e-7] \
        [t::near [sparam::abs [dft::amplitude $ts $vs 4.43e9 1e-9 101e-9 20e6]] 0.0 1e-7]
} -result {ok ok ok ok}

tcltest::test dft-outside {a window past the end of the run fails} -body {
    dft::amplitude $coarse [tone $coarse 0.37 4.4e9 0] 4.4e9 5e-9 8e-9
} -returnCodes error -match glob -result {*not inside the table*}

tcltest::test dft-short {a window under one period fails} -body {
    dft::amplitude $coarse [tone $coarse 0.37 4.4e9 0] 4.4e9 1e-9 1.2e-9
} -returnCodes error -match glob -result {*no whole period*}

tcltest::test dft-coarse {a run too coarse for the tone fails} -body {
    set ts [t::times 0 6e-9 {100e-12}]
    dft::amplitude $ts [tone $ts 0.37 4.4e9 0] 4.4e9 0 5e-9
} -returnCodes error -match glob -result {*too coarse*}

tcltest::test dft-garbled {a value that is not a number fails} -body {
    dft::amplitude {0 0.5e-9 1e-9 1.5e-9} {0 x 0 1} 1e9 0 1e-9
} -returnCodes error -match glob -result {*not a number*}

t::cleanup
