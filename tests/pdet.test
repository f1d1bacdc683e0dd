# tools/post_pdet.tcl and tools/post_cmpaz.tcl as signoff runs them, on tables whose answers are known: a first-order
# detector output (5 mV/dB, tau 4 ns, full; 3 mV/dB, tau 5 ns, listen) settles to 1 % in tau ln(100), 18.42 and
# 23.03 ns; the comparator's output read at 6 and 10 ns after each cmp_clk rise.
source [file join [file dirname [info script]] helpers.tcl]

proc figure {r name} {
    if {[dict get $r rc] != 0} { return "exit [dict get $r rc]: [dict get $r err]" }
    if {![dict exists $r figures $name]} { return "no $name in: [dict get $r out]" }
    dict get $r figures $name
}

# out of one copy: level lo, 2 dB up at 60 ns, down at 130 ns (the bench's steps), first order with tau;
# ripple: a 4.4 GHz term of that amplitude.
proc detector {ts lo mvdb tau {ripple 0}} {
    set d [expr {2e-3 * $mvdb}]
    set w [expr {2 * acos(-1) * 4.4e9}]
    lmap t $ts {
        set v $lo
        if {$t > 60e-9} { set v [expr {$v + $d * (1 - exp(-($t - 60e-9) / $tau))}] }
        if {$t > 130e-9} { set v [expr {$v - $d * (1 - exp(-($t - 130e-9) / $tau))}] }
        expr {$v + $ripple * sin($w * $t)}
    }
}
proc pdet_run {ts full listen} {
    set dir [t::tmpdir]
    t::table [file join $dir pdet.txt] {time v(outf) v(outl)} [list $ts $full $listen]
    t::post post_pdet.tcl [list SIGNOFF_DIR $dir] 60e-9 130e-9 200e-9 20e-9
}
# the run ends at 200 ns exactly, as ngspice's does
proc run_times {t1 steps} {
    set ts [t::times 0 $t1 $steps]
    if {[lindex $ts end] < $t1} { lappend ts $t1 }
    return $ts
}
set ts [run_times 200e-9 {5e-12 7e-12 3e-12}]

tcltest::test pdet-first-order {slopes 5 and 3 mV/dB, settle 23.03 ns (the slower copy, tau ln 100)} -body {
    set r [pdet_run $ts [detector $ts 0.4 5 4e-9] [detector $ts 0.35 3 5e-9]]
    list [t::near [figure $r slope_full_mv_db] 5 0.01] [t::near [figure $r slope_listen_mv_db] 3 0.01] \
        [t::near [figure $r slope_min_mv_db] 3 0.01] [t::near [figure $r settle_ns] [expr {5 * log(100)}] 0.05]
} -result {ok ok ok ok}

tcltest::test pdet-ripple {a 4.4 GHz ripple leaves the levels (whole periods) and narrows the band: listen's 10 uV
    in its 60 uV band settles at 5 ns ln(6 mV / 50 uV) = 23.94 ns} -body {
    set r [pdet_run $ts [detector $ts 0.4 5 4e-9 20e-6] [detector $ts 0.35 3 5e-9 10e-6]]
    list [t::near [figure $r slope_full_mv_db] 5 0.01] [t::near [figure $r settle_ns] [expr {5 * log(6e-3 / 50e-6)}] 0.05]
} -result {ok ok}

tcltest::test pdet-falling {out that falls with power gives a negative slope, which the rows refuse} -body {
    set r [pdet_run $ts [detector $ts 0.4 -5 4e-9] [detector $ts 0.35 3 5e-9]]
    list [t::near [figure $r slope_full_mv_db] -5 0.01] [t::near [figure $r slope_min_mv_db] -5 0.01]
} -result {ok ok}

tcltest::test pdet-never-settles {out that still creeps at the next step reads the whole span, 70 ns} -body {
    set r [pdet_run $ts [detector $ts 0.4 5 40e-9] [detector $ts 0.35 3 5e-9]]
    list [figure $r settle_ns] [string match "*never settled*" [dict get $r err]]
} -result {70 1}

tcltest::test pdet-dead {out that does not move: slope 0, never settled} -body {
    set flat [lmap t $ts {expr 0.3}]
    set r [pdet_run $ts $flat $flat]
    list [figure $r slope_full_mv_db] [figure $r settle_ns]
} -result {0 70}

tcltest::test pdet-short-run {a run that ends before the last window fails} -body {
    set short [run_times 150e-9 {5e-12}]
    set r [pdet_run $short [detector $short 0.4 5 4e-9] [detector $short 0.35 3 5e-9]]
    list [dict get $r rc] [string match "*not inside the run*" [dict get $r err]]
} -result {1 1}

tcltest::test pdet-no-table {no pdet.txt: exit 1, no figure} -body {
    set r [t::post post_pdet.tcl [list SIGNOFF_DIR [t::tmpdir]] 60e-9 130e-9 200e-9 20e-9]
    list [dict get $r rc] [dict size [dict get $r figures]]
} -result {1 0}

# ---- post_cmpaz
proc cmpaz_run {table vdd args} {
    set dir [t::tmpdir]
    file copy [file join $::cases $table] [file join $dir cmpaz.txt]
    t::post post_cmpaz.tcl [list SIGNOFF_DIR $dir SIGNOFF_VDD $vdd] {*}$args
}
# tests/cases/cmpaz_out.txt: out at 1.2 V: high 103-112 ns (pulse at 100 ns), low at 200 ns, a level of 0.6 V
# (no decision) 300-312 ns, high only from 108 ns on after the pulse at 400 ns (late).
tcltest::test cmpaz-right {the right decisions at 100 (1) and 200 ns (0): none wrong} -body {
    figure [cmpaz_run cmpaz_out.txt 1.2 100e-9:1 200e-9:0] wrong_decisions
} -result 0

tcltest::test cmpaz-wrong {the same readings against the opposite expectations: both wrong} -body {
    figure [cmpaz_run cmpaz_out.txt 1.2 100e-9:0 200e-9:1] wrong_decisions
} -result 2

tcltest::test cmpaz-no-decision {0.6 V at 1.2 V is neither level: wrong for either expectation} -body {
    list [figure [cmpaz_run cmpaz_out.txt 1.2 300e-9:1] wrong_decisions] [figure [cmpaz_run cmpaz_out.txt 1.2 300e-9:0] wrong_decisions]
} -result {1 1}

tcltest::test cmpaz-late {a decision that arrives after 6 ns is wrong} -body {
    figure [cmpaz_run cmpaz_out.txt 1.2 400e-9:1] wrong_decisions
} -result 1

tcltest::test cmpaz-low-supply {at 1.08 V the same high level (1.2 V) still reads 1} -body {
    figure [cmpaz_run cmpaz_out.txt 1.08 100e-9:1 200e-9:0] wrong_decisions
} -result 0

tcltest::test cmpaz-outside {a pulse after the run's end fails} -body {
    set r [cmpaz_run cmpaz_out.txt 1.2 100e-9:1 900e-9:0]
    list [dict get $r rc] [string match "*not inside the run*" [dict get $r err]]
} -result {1 1}

tcltest::test cmpaz-bad-argument {an expectation other than 0 or 1 fails} -body {
    set r [cmpaz_run cmpaz_out.txt 1.2 100e-9:2]
    list [dict get $r rc] [string match "*not RISE:EXPECTED*" [dict get $r err]]
} -result {1 1}

tcltest::test cmpaz-no-pulses {no pulse to judge fails} -body {
    dict get [cmpaz_run cmpaz_out.txt 1.2] rc
} -result 1

tcltest::test cmpaz-no-vdd {SIGNOFF_VDD unset fails} -body {
    set dir [t::tmpdir]
    file copy [file join $::cases cmpaz_out.txt] [file join $dir cmpaz.txt]
    set r [t::post post_cmpaz.tcl [list SIGNOFF_DIR $dir] 100e-9:1]
    list [dict get $r rc] [string match "*SIGNOFF_VDD*" [dict get $r err]]
} -result {1 1}

t::cleanup
