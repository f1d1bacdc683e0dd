# post_settle: after the settle deck, the time until g1, d1 and the stack current stay within their bounds
# after each step, and each against the logic's counted wait for it
#
# deck side: wrdata settle.txt g1 d1 istack (time in the first column)
# run: SIGNOFF_DIR=folder tclsh tools/post_settle.tcl T_EN T_CIN T_CMID T_LISTEN_ON T_LISTEN_OFF T_END
# bounds: g1 1 mV, d1 2 mV, stack current 0.5 % of its final value (about 0.05 dB of gain). Each settling
# time gets the detector's 30 ns budget added, since an az or a compare follows every wait, and is printed
# as a share of its wait (rtl/lna_cal.sv's default, 10 ns clocks): settle_share is the largest.

source [file join [file dirname [info script]] lib.tcl]

provant::main [info script] {
    if {[llength $argv] != 6} { error "usage: post_settle.tcl T_EN T_CIN T_CMID T_LISTEN_ON T_LISTEN_OFF T_END" }
    pick::numbers "event times" $argv
    set times $argv
    if {$times ne [lsort -real $times]} { error "event times out of order: $argv" }
    lassign $times t_en t_cin t_cmid t_lon t_loff t_end
    set dir [provant::env SIGNOFF_DIR]
    set waits [settle::waits [file join $provant::tools .. rtl lna_cal.sv]]
    set table [wrdata::read [file join $dir settle.txt]]
    set ts [wrdata::real $table time]
    set g1 [wrdata::real $table g1]
    set d1 [wrdata::real $table d1]
    set ist [wrdata::real $table istack]

    set detector 30e-9
    set steps [list en $t_en $t_cin W_EN cin $t_cin $t_cmid W_CIN cmid $t_cmid $t_lon W_CMID \
                   listen_on $t_lon $t_loff W_RANGE listen_off $t_loff $t_end W_RANGE]
    set worst 0.0
    foreach {name t0 t1 wait} $steps {
        set tg [settle::after $ts $g1 $t0 $t1 1e-3]
        set td [settle::after $ts $d1 $t0 $t1 2e-3]
        set ti [settle::after $ts $ist $t0 $t1 0 0.005]
        set t [expr {max($tg, $td, $ti) + $detector}]
        set share [expr {$t / ([dict get $waits $wait] * $settle::clock_ns * 1e-9)}]
        puts stderr [format "%-10s g1 %.4g us, d1 %.4g us, stack %.4g us; with the detector %.4g us against %s = %d clocks: %.3f" \
            $name [expr {$tg * 1e6}] [expr {$td * 1e6}] [expr {$ti * 1e6}] [expr {$t * 1e6}] $wait [dict get $waits $wait] $share]
        dict set got $name $t
        dict set shares $name $share
        set worst [expr {max($worst, $share)}]
    }
    provant::figure settle_en_us [expr {1e6 * [dict get $got en]}]
    provant::figure settle_cin_us [expr {1e6 * [dict get $got cin]}]
    provant::figure settle_cmid_ns [expr {1e9 * [dict get $got cmid]}]
    provant::figure settle_range_us [expr {1e6 * max([dict get $got listen_on], [dict get $got listen_off])}]
    provant::figure settle_share $worst
}
