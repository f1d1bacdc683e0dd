# settle::after on waveforms with known answers, and the waits read from the logic's parameter list
source [file join [file dirname [info script]] helpers.tcl]

# an exponential of 1 V settling with 0.3 us: within 1 mV after 0.3 us ln(1000) = 2.072 us
proc expo {t0 amp tau final} {
    set ts {}
    set vs {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 2e-9}]
        lappend ts $t
        lappend vs [expr {$t < $t0 ? $final + $amp : $final + $amp * exp(-($t - $t0) / $tau)}]
    }
    list $ts $vs
}

tcltest::test settle-exponential {a 1 V step settling with 0.3 us is within 1 mV after 2.07 us} -body {
    lassign [expo 0.5e-6 1.0 0.3e-6 0.7] ts vs
    t::near [settle::after $ts $vs 0.5e-6 8e-6 1e-3] [expr {0.3e-6 * log(1000)}] 3e-9
} -result ok

tcltest::test settle-tau-doubled {twice the time constant reads twice the time} -body {
    lassign [expo 0.5e-6 1.0 0.6e-6 0.7] ts vs
    t::near [settle::after $ts $vs 0.5e-6 8e-6 1e-3] [expr {0.6e-6 * log(1000)}] 3e-9
} -result ok

tcltest::test settle-falling {a falling step reads the same as a rising one} -body {
    lassign [expo 0.5e-6 -1.0 0.3e-6 0.7] ts vs
    t::near [settle::after $ts $vs 0.5e-6 8e-6 1e-3] [expr {0.3e-6 * log(1000)}] 3e-9
} -result ok

tcltest::test settle-share {a bound of 0.5 % of a 7 mA final: 0.3 us ln(2 / 0.035)} -body {
    lassign [expo 0.5e-6 2e-3 0.3e-6 7e-3] ts vs
    t::near [settle::after $ts $vs 0.5e-6 8e-6 0 0.005] [expr {0.3e-6 * log(2e-3 / 3.5e-5)}] 3e-9
} -result ok

tcltest::test settle-already {a flat line has settled at once} -body {
    lassign [expo 0.5e-6 0.0 0.3e-6 0.7] ts vs
    settle::after $ts $vs 0.5e-6 8e-6 1e-3
} -result 0.0

tcltest::test settle-late-excursion {a late excursion counts: the last exit wins, not the first entry} -body {
    lassign [expo 0.5e-6 1.0 0.1e-6 0.7] ts vs
    set vs [lmap t $ts v $vs { expr {abs($t - 5e-6) < 1e-9 ? $v + 0.01 : $v} }]
    t::near [settle::after $ts $vs 0.5e-6 8e-6 1e-3] 4.5e-6 3e-9
} -result ok

tcltest::test settle-empty-window {a window with no samples fails} -body {
    lassign [expo 0.5e-6 1.0 0.3e-6 0.7] ts vs
    settle::after $ts $vs 9e-6 10e-6 1e-3
} -returnCodes error -match glob -result {fewer than 10 samples*}

tcltest::test settle-waits {the waits are read from the parameter list} -body {
    settle::waits [file join $::cases settle_waits.sv]
} -result {W_EN 250 W_RANGE 150 W_CIN 144 W_CMID 5}

tcltest::test settle-waits-missing {a parameter list without W_CIN fails} -body {
    set dir [t::tmpdir]
    set text [string map {"W_CIN = 144, " ""} [t::slurp [file join $::cases settle_waits.sv]]]
    settle::waits [t::write [file join $dir cut.sv] $text]
} -returnCodes error -match glob -result {no default for W_CIN*}

tcltest::test settle-waits-no-file {a missing file fails} -body {
    settle::waits /nonexistent/lna_cal.sv
} -returnCodes error -match glob -result {no file*}

t::cleanup
