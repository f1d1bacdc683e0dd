# tools/noise.tcl: noise factor from ngspice .noise, proved on a known network (design review R3): a matched
# pad of power loss L = 4 between silent (noisy=0) 50 ohm terminations at 85 C has
# F = 1 + (L - 1) T / 290 with T = 358.15 K, that is 4.70500. With the source resistor left noisy the same
# deck would read 1 + L T / 290 = 5.94000: the source's own 358 K counted as the amplifier's.
source [file join [file dirname [info script]] helpers.tcl]

proc atten {patch} {
    set dir [t::tmpdir]
    t::write [file join $dir atten85.cir] [string map $patch [t::slurp [file join $::cases atten85.cir]]]
    t::ngspice $dir atten85.cir
    noise::read [file join $dir noise.txt]
}

tcltest::test noise-atten85 {the 85 C pad: F = 1 + (L - 1) T / 290 = 4.70500 within 1e-4} -body {
    set t [atten {}]
    set f [noise::factor [noise::value $t inoise_spectrum]]
    list [t::near $f [expr {1 + 3 * 358.15 / 290}] [expr {1e-4 * 4.705}]] [t::near [noise::db $f] 6.7256 1e-4]
} -result {ok ok}

tcltest::test noise-atten85-noisy-source {the same deck with its source resistor noisy reads 5.94, wrong by 1.235} -body {
    set t [atten {"rs emf in {rz} noisy=0" "rs emf in {rz}"}]
    set f [noise::factor [noise::value $t inoise_spectrum]]
    list [t::near $f [expr {1 + 4 * 358.15 / 290}] 5e-4] [expr {abs($f - 4.705) > 1.0}]
} -result {ok 1}

tcltest::test noise-atten85-totals {the pad's three resistors are its whole output noise} -body {
    lsort [dict keys [noise::totals [atten {}]]]
} -result {onoise_r1 onoise_r2 onoise_r3}

tcltest::test noise-atten85-without {taking the pad's shunt arm away leaves the series arms' share} -body {
    set t [atten {}]
    set f [noise::factor [noise::value $t inoise_spectrum]]
    set without [noise::without $t onoise_r2]
    set r2 [noise::value $t onoise_r2]
    set on [noise::value $t onoise_spectrum]
    t::near $without [expr {1 + ($f - 1) * (1 - $r2 * $r2 / ($on * $on))}] 1e-9
} -result ok

tcltest::test noise-factor {inoise^2 = 4 k 290 K 50 ohm gives F = 2 exactly, NF 3.0103 dB} -body {
    set in [expr {sqrt(4 * 1.380649e-23 * 290 * 50)}]
    list [t::near [noise::factor $in] 2.0 1e-12] [t::near [noise::db [noise::factor $in]] 3.0103 1e-4]
} -result {ok ok}

tcltest::test noise-missing {a missing noise file fails} -body {
    noise::read [file join $::cases no_such.txt]
} -returnCodes error -match glob -result {*no file*}

tcltest::test noise-garbled {a garbled value fails} -body {
    set dir [t::tmpdir]
    noise::read [t::write [file join $dir n.txt] "frequency = 4.4e9\ninoise_spectrum = 1.2e-9x\nonoise_spectrum = 1e-9\n"]
} -returnCodes error -match glob -result {*inoise_spectrum has '1.2e-9x', not a number*}

tcltest::test noise-table {a print of several frequencies (a table) fails} -body {
    set dir [t::tmpdir]
    noise::read [t::write [file join $dir n.txt] "Index   frequency       inoise_spectrum\n0\t4.4e9\t1e-9\n"]
} -returnCodes error -match glob -result {*is not 'name = value'*}

tcltest::test noise-no-inoise {output without inoise_spectrum fails} -body {
    set dir [t::tmpdir]
    noise::read [t::write [file join $dir n.txt] "frequency = 4.4e9\nonoise_spectrum = 1e-9\n"]
} -returnCodes error -match glob -result {*no vector inoise_spectrum*}

tcltest::test noise-cut {output cut short (no final newline) fails} -body {
    set dir [t::tmpdir]
    noise::read [t::write [file join $dir n.txt] "frequency = 4.4e9\ninoise_spectrum = 1e-9\nonoise_spectrum = 1e-9"]
} -returnCodes error -match glob -result {*cut short*}

tcltest::test noise-no-devices {output without per-device contributions fails} -body {
    set dir [t::tmpdir]
    noise::totals [noise::read [t::write [file join $dir n.txt] "frequency = 4.4e9\ninoise_spectrum = 1e-9\nonoise_spectrum = 1e-9\n"]]
} -returnCodes error -match glob -result {*no device contributions*}

tcltest::test noise-misread {totals that do not add up to onoise_spectrum fail} -body {
    set dir [t::tmpdir]
    noise::totals [noise::read [t::write [file join $dir n.txt] \
        "frequency = 4.4e9\ninoise_spectrum = 1e-9\nonoise_r1 = 3e-10\nonoise_r1_thermal = 3e-10\nonoise_r1_2 = 4e-10\nonoise_spectrum = 5e-10\n"]]
} -returnCodes error -match glob -result {*names misread*}

t::cleanup
