# tools/sparam.tcl: Rollett K and |Delta| on known two-ports, in both port orders and column orders.
# Two-ports typed in from textbook examples (D. M. Pozar, Microwave Engineering, transistor amplifier
# design): a GaAs FET found potentially unstable, K = 0.607, |Delta| = 0.696, and one found
# unconditionally stable, K = 1.195, |Delta| = 0.488. A matched pad of voltage ratio a has the closed form
# K = (1 + a^4) / (2 a^2), |Delta| = a^2. The third row of the case files, S11 = S22 = 0, S21 = 2,
# S12 = 0.6, has K = (1 + 1.44) / 2.4 = 1.01667 and |Delta| = 1.2: K over 1 yet not stable. Pads of
# a = 0.5 stand at 0.1 and 20 GHz, the span of the stab bench.
source [file join [file dirname [info script]] helpers.tcl]

proc p {m d} { sparam::polar $m $d }
proc kd {r} { list [format %.3f [dict get $r k]] [format %.3f [dict get $r delta]] }

tcltest::test sparam-unstable {a known potentially unstable two-port} -body {
    kd [sparam::rollett [p 0.894 -60.6] [p 3.122 123.6] [p 0.020 62.4] [p 0.781 -27.6]]
} -result {0.607 0.696}

tcltest::test sparam-unstable-swapped {the same two-port with its ports swapped} -body {
    kd [sparam::rollett [p 0.781 -27.6] [p 0.020 62.4] [p 3.122 123.6] [p 0.894 -60.6]]
} -result {0.607 0.696}

tcltest::test sparam-stable {a known unconditionally stable two-port} -body {
    kd [sparam::rollett [p 0.72 -116] [p 2.60 76] [p 0.03 57] [p 0.73 -54]]
} -result {1.195 0.488}

tcltest::test sparam-stable-swapped {the same two-port with its ports swapped} -body {
    kd [sparam::rollett [p 0.73 -54] [p 0.03 57] [p 2.60 76] [p 0.72 -116]]
} -result {1.195 0.488}

tcltest::test sparam-pad {a matched pad of voltage ratio 0.5: K = 2.125, |Delta| = 0.25} -body {
    set r [sparam::rollett {0 0} {0.5 0} {0.5 0} {0 0}]
    list [t::near [dict get $r k] 2.125 1e-12] [t::near [dict get $r delta] 0.25 1e-12]
} -result {ok ok}

tcltest::test sparam-file {worst K and worst |Delta| of a table, and where} -body {
    set r [sparam::stability [wrdata::read [file join $::cases stab_textbook.txt]]]
    list [format %.4f [dict get $r k_min]] [dict get $r k_freq] [format %.4f [dict get $r delta_max]] [dict get $r delta_freq]
} -result {0.6071 1000000000.0 1.2000 3000000000.0}

tcltest::test sparam-file-swapped {ports swapped and columns in another order: the same K and |Delta|} -body {
    set a [sparam::stability [wrdata::read [file join $::cases stab_textbook.txt]]]
    set b [sparam::stability [wrdata::read [file join $::cases stab_swapped.txt]]]
    list [t::near [dict get $b k_min] [dict get $a k_min] 1e-7] [dict get $b k_freq] \
        [t::near [dict get $b delta_max] [dict get $a delta_max] 1e-7] [dict get $b delta_freq]
} -result {ok 1000000000.0 ok 3000000000.0}

tcltest::test sparam-db {20 log10 |0.5| = -6.0206 dB; the sign stays} -body {
    list [format %.4f [sparam::db {0.3 -0.4}]] [format %.4f [sparam::db {0.5 0}]]
} -result {-6.0206 -6.0206}

tcltest::test sparam-db-zero {|S| of zero has no dB value} -body {
    sparam::db {0 0}
} -returnCodes error -match glob -result {*zero*}

tcltest::test sparam-unilateral {K is undefined when S12 S21 is zero} -body {
    sparam::rollett {0.5 0} {2 0} {0 0} {0.5 0}
} -returnCodes error -match glob -result {*K is not defined*}

tcltest::test sparam-garbled {a value that is not {re im} fails} -body {
    sparam::rollett {0.5 x} {2 0} {0.1 0} {0.5 0}
} -returnCodes error -match glob -result {*not a complex number*}

tcltest::test sparam-arith {complex product and quotient} -body {
    list [sparam::mul {1 2} {3 -1}] [sparam::div {5 5} {1 2}] [sparam::div {1 0} {2 0}]
} -result {{5 5} {3.0 -1.0} {0.5 0.0}}

t::cleanup
