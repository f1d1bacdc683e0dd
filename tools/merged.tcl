# merged: the merged view of the RF transistors at one corner, the command of bench merged (signoff/lna.toml;
# architecture.md, Two views of the RF transistors, and Package; design review D1, S1, S2). signoff runs it
# once a corner from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST (its extraction of
# lna_core: flat, renumbered, each finger of a multi-finger MOS its own device), SIGNOFF_CORNER and
# SIGNOFF_TRIM_ROW set, as for tools/trim.tcl.
#
# 1. merged.spice: $SIGNOFF_NETLIST with the fingers of each MOS merged into one device (tools/merge.tcl:
#    the same nets, model, l and rfmode; ng = the count, w and the junction terms summed); every extracted
#    capacitance and every other element kept as it is.
# 2. The trim search of tools/trimrun.tcl on merged.spice, the same decks and rule as the trim bench
#    (tools/trimchoice.tcl): pairs.csv and merged.csv (trim.csv's form) in $SIGNOFF_DIR.
# 3. pkg_stab.sp: the LNA in its package (bench/package.spice, as the package bench) with 50 ohm ports
#    through 100 fF of pad on the board's ground, S-parameters from 0.1 to 20.3 GHz at 200 points a decade
#    (stab_r<range>_<cin>_<cmid>.txt) at the chosen pair of each range and the four extreme pairs (0,0)
#    (0,7) (7,0) (7,7) of both (ten sweeps, a pair chosen that is extreme run once).
# Prints as `name = number`, at the view's own chosen pair: s21_db, s11_db, nf_db (full range),
# s21_listen_db, cin_full, cmid_full, cin_listen, cmid_listen, k_min and delta_max (over the ten sweeps),
# and beside them fingers_merged (the fingers put together into devices of two or more) and
# idd_ma. Any failed simulation, missing or garbled table, empty merge or range with no stable pair exits 1.

source [file join [file dirname [info script]] lib.tcl]

namespace eval merged {
    variable extremes {{0 0} {0 7} {7 0} {7 7}}
}

# The cases of the package's K sweep: {listen_on cin cmid}, each pair once a range.
proc merged::stab_cases {run} {
    variable extremes
    set cases {}
    foreach {range r} $trimrun::ranges {
        set c [dict get $run $range pick pair]
        foreach p [linsert $extremes 0 [list [dict get $c cin] [dict get $c cmid]]] {
            set case [list $r {*}$p]
            if {$case ni $cases} { lappend cases $case }
        }
    }
    return $cases
}

proc merged::stab_deck {dir netlist cases} {
    set text [trimrun::head "Provant LNA, merged view: stability of the LNA in its package from 0.1 to 20 GHz" $netlist]
    append text \n ".include [file join $trimrun::root bench package.spice]" \n [trimrun::sp_ports {
        "xdut rfin rfout vdd en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna_package"
    }] \n
    foreach c $cases {
        lassign $c r ci cm
        append text [join [list \
            "alterparam listen_on = $r" \
            "alterparam code_in = $ci" \
            "alterparam code_mid = $cm" \
            "reset" \
            "sp dec 200 0.1e9 20.3e9" \
            "wrdata stab_r${r}_${ci}_${cm}.txt s_1_1 s_2_1 s_1_2 s_2_2" \
            "destroy all" \
            ] \n] \n
    }
    append text ".endc\n.end\n"
    trimrun::spit [file join $dir pkg_stab.sp] $text
}

provant::main [info script] {
    set dir [provant::env SIGNOFF_DIR]
    set corner [provant::env SIGNOFF_CORNER]
    set row [provant::env SIGNOFF_TRIM_ROW]
    provant::env SIGNOFF_HEADER
    foreach old [glob -nocomplain -directory $dir merged.spice merged.csv stab_r*.txt] { file delete $old }

    set netlist [file join $dir merged.spice]
    set m [merge::rewrite [provant::env SIGNOFF_NETLIST] $netlist]
    set fingers 0
    foreach d [dict get $m merged] {
        lassign $d name ng w
        puts stderr "merged: $name ng=$ng w=$w"
        incr fingers $ng
    }

    set run [trimrun::search $dir $netlist]
    trimrun::spit [file join $dir merged.csv] [trimrun::csv $corner $row $run]\n

    set cases [merged::stab_cases $run]
    merged::stab_deck $dir $netlist $cases
    trimrun::ngspice $dir pkg_stab.sp
    set files [lmap c $cases { file join $dir stab_r[join $c _].txt }]
    set k [sparam::worst $files]
    foreach e [dict get $k each] {
        puts stderr [format "package %s: K %.4f at %.4g Hz, |Delta| %.4f at %.4g Hz" {*}$e]
    }

    set full [dict get $run full pick pair]
    set listen [dict get $run listen pick pair]
    provant::figure s21_db [dict get $full s21]
    provant::figure s11_db [dict get $full s11]
    provant::figure nf_db [dict get $run full nf]
    provant::figure s21_listen_db [dict get $listen s21]
    provant::figure cin_full [dict get $full cin]
    provant::figure cmid_full [dict get $full cmid]
    provant::figure cin_listen [dict get $listen cin]
    provant::figure cmid_listen [dict get $listen cmid]
    provant::figure k_min [dict get $k k_min]
    provant::figure delta_max [dict get $k delta_max]
    provant::figure fingers_merged $fingers
    provant::figure idd_ma [dict get $run full idd]
}
