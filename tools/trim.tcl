# trim: the trim search at one corner, the command of bench trim (signoff/lna.toml; architecture.md, Trim;
# design review R9, R10, L1, L3, N5). signoff runs it once a corner from the project's root, with
# SIGNOFF_DIR, SIGNOFF_HEADER (models, corner, temperature, .param vdd and trim_row), SIGNOFF_NETLIST (the
# netlist under test: lna_core and its blocks, schematic or extracted), SIGNOFF_CORNER and
# SIGNOFF_TRIM_ROW set.
#
# It runs the search of tools/trimrun.tcl (its decks trim_sweep.sp and trim_nf.sp, the 64 pairs of both
# ranges, the choice of tools/trimchoice.tcl) on $SIGNOFF_NETLIST as it is. Output: pairs.csv (every pair's
# figures and whether it is stable), trim.csv (this corner's two rows, read by tools/trim_table.tcl), and
# on stdout the figures as `name = number`. Any failed simulation, missing or garbled table, or a range
# with no stable pair exits 1.

source [file join [file dirname [info script]] lib.tcl]

provant::main [info script] {
    set dir [provant::env SIGNOFF_DIR]
    set corner [provant::env SIGNOFF_CORNER]
    set row [provant::env SIGNOFF_TRIM_ROW]
    provant::env SIGNOFF_HEADER
    provant::env SIGNOFF_NETLIST
    file delete -force [file join $dir trim.csv]
    set run [trimrun::search $dir [provant::env SIGNOFF_NETLIST]]

    trimrun::spit [file join $dir trim.csv] [trimrun::csv $corner $row $run]\n
    foreach range {full listen} {
        set pick [dict get $run $range pick]
        set c [dict get $pick pair]
        set x [dict get $run $range fixed]
        provant::figure cin_$range [dict get $c cin]
        provant::figure cmid_$range [dict get $c cmid]
        provant::figure s21_${range}_db [dict get $c s21]
        provant::figure s11_${range}_db [dict get $c s11]
        provant::figure nf_${range}_db [dict get $run $range nf]
        provant::figure k_min_$range [dict get $c k_min]
        provant::figure stable_$range [dict get $pick stable]
        provant::figure met_$range [expr {[dict get $pick status] eq "met"}]
        provant::figure idd_${range}_ma [dict get $run $range idd]
        provant::figure s21_${range}_fixed_db [dict get $x s21]
        provant::figure s11_${range}_fixed_db [dict get $x s11]
        provant::figure nf_${range}_fixed_db [dict get $run $range nf_fixed]
        provant::figure k_min_${range}_fixed [dict get $x k_min]
    }
}
