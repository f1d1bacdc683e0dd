# tools/datasheet.tcl: the Touchstone lines, the table lines, the readers of a run, and whole runs of the
# generator on a small run folder made here (two corners, tables with known answers), with each input that
# the datasheet needs taken away in turn: the generator must fail naming it and write no datasheet.
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root tools datasheet.tcl]

# A wrdata table of constant complex S-parameters at the frequencies given (columns in wrdata's form).
proc sptable {path freqs s11 s21 s12 s22} {
    set text " frequency"
    foreach n {s_1_1 s_2_1 s_1_2 s_2_2} { append text " $n $n" }
    append text \n
    foreach f $freqs {
        append text [format " %.10e" $f]
        foreach z [list $s11 $s21 $s12 $s22] { append text [format " %.10e %.10e" {*}$z] }
        append text " \n"
    }
    t::write $path $text
}

# A small run folder as signoff leaves it, schematic view, corners tt and ss_hot (datasheet_trim.csv):
# S21 10 (20 dB) at tt and 8 (18.06 dB) at ss_hot in the full range, 5 (13.98 dB) in listen; S11 0.1
# (-20 dB), S22 0.5 (-6.02 dB), flat over 2 to 7 GHz. Stability: S11 = S22 = 0.5, S12 = 0.1 and S21 = 2
# (full) gives K = (1 - 0.25 - 0.25 + 0.05^2) / 0.4 = 1.25625, |Delta| = 0.05; S21 = 3 (listen) gives
# K = 0.5025 / 0.6 = 0.8375, |Delta| = 0.05. Op: 5 mA full, 2 mA listen.
proc mkrun {} {
    set run [t::tmpdir]
    set spec [file join $run spec]
    set conds {tt {tt 1.2 27} ss_hot {ss 1.08 85}}
    foreach c {tt ss_hot} {
        lassign [dict get $conds $c] p v temp
        set head "* run at $p, $v V, $temp C, res wcs, cap wcs, hbt wcs\n.temp $temp\n"
        foreach bench {sp_full sp_listen nf op stab} { file mkdir [file join $spec $bench $c] }
        set s21 [expr {$c eq "tt" ? 10.0 : 8.0}]
        foreach {bench g} [list sp_full $s21 sp_listen 5.0] {
            set dir [file join $spec $bench $c]
            sptable [file join $dir sp.txt] {2e9 4.4e9 7e9} {0.1 0} [list $g 0] {0.001 0} {0.5 0}
            t::write [file join $dir post.log] [format "s21_db = %.6g\ns11_db = -20\ns22_db = %.6g\nflatness_db = 0\n" \
                [expr {20 * log10($g)}] [expr {20 * log10(0.5)}]]
        }
        t::write [file join $spec nf $c post.log] "bias device x1: 1e-13 V/rtHz at rfout\nnf_db = [expr {$c eq "tt" ? 2.5 : 3.75}]\n"
        file copy [file join $::cases datasheet_op_run.log] [file join $spec op $c run.log]
        sptable [file join $spec stab $c stab_full_chosen.txt] {1e8 2e10} {0.5 0} {2 0} {0.1 0} {0.5 0}
        sptable [file join $spec stab $c stab_listen_chosen.txt] {1e8 2e10} {0.5 0} {3 0} {0.1 0} {0.5 0}
        t::write [file join $spec stab $c post.log] "k_min = 0.8375\ndelta_max = 0.05\n"
        foreach bench {sp_full sp_listen nf op stab} {
            t::write [file join $spec $bench $c run.sp] "$head.param vdd=$v\n"
            t::write [file join $spec $bench $c cells.spice] "* The cells of bench $bench\n* lna_core\n"
        }
    }
    foreach bench {iip3 power} {
        file mkdir [file join $spec $bench tt]
        t::write [file join $spec $bench tt cells.spice] "* The cells of bench $bench\n* lna_core\n"
    }
    t::write [file join $spec iip3 tt post.log] "iip3_dbm = -11.5\n"
    t::write [file join $spec power tt run.log] "p_mw = 6.1\np_listen_mw = 2.45\nlisten_ratio = 0.4\n"
    file copy [file join $::cases datasheet_table.md] [file join $spec table.md]
    file copy [file join $::cases datasheet_values.csv] [file join $spec values.csv]
    file mkdir [file join $run netlists] [file join $run doc]
    t::write [file join $run netlists lna_core.schematic.spice] "* lna_core\n"
    t::write [file join $run doc layout.png] "a stand-in: the generator only links it"
    return $run
}

# The generator on a run folder, its outputs inside that folder.
proc gen {run args} {
    t::post datasheet.tcl {} $run -core [file join $::cases datasheet_core.json] -trim [file join $::cases datasheet_trim.csv] \
        -sweep [file join $run sweep] -doc [file join $run doc] -s2p [file join $run s2p] -work [file join $run work] {*}$args
}
proc md {run} { t::slurp [file join $run doc datasheet.md] }
proc has {text line} { expr {[string first $line $text] >= 0 ? "ok" : "missing: $line"} }

# ---- Touchstone

tcltest::test datasheet-s2p {sp.txt columns in another order: S11 S21 S12 S22 as re im, 2 to 7 GHz only} -body {
    set sp [ds::sp_table [file join $::cases datasheet_sp2.txt]]
    set want [t::slurp [file join $::cases datasheet_sp2.s2p]]
    set got [ds::touchstone $sp {"corner tt, full range" "from datasheet_sp2.txt"}]
    expr {$got eq $want ? "ok" : "got:\n$got\nwant:\n$want"}
} -result ok

tcltest::test datasheet-s2p-span {a table that stops at 6 GHz fails} -body {
    set path [file join [t::tmpdir] sp.txt]
    sptable $path {2e9 4e9 6e9} {0.1 0} {10 0} {0.001 0} {0.5 0}
    list [catch {ds::sp_table $path} why] [string match "*spans 2000000000.0 to 6000000000.0 Hz, not 2e9 to 7e9" $why]
} -result {1 1}

tcltest::test datasheet-s2p-cut {a table cut mid-row fails} -body {
    list [catch {ds::sp_table [file join $::cases sp_cut_row.txt]} why] [string match "*cut mid-row*" $why]
} -result {1 1}

tcltest::test datasheet-s2p-missing {a missing table fails naming it} -body {
    list [catch {ds::sp_table /nonexistent/sp.txt} why] $why
} -result {1 {no S-parameter table: /nonexistent/sp.txt is missing}}

# ---- spot figures (sp_peak.txt, see pick.test: S21 16 dB at 4.4 GHz beside a 25 dB peak at 6 GHz)

tcltest::test datasheet-spot {4.4 GHz figures, never the larger out-of-band peak, and flatness} -body {
    set s [ds::sp_spot [ds::sp_table [file join $::cases sp_peak.txt]]]
    lmap {n want} {s21_db 16 s11_db -10 s22_db -6.5 flatness_db 5} { t::near [dict get $s $n] $want 1e-5 }
} -result {ok ok ok ok}

tcltest::test datasheet-agree {a figure that differs from the run's printed one fails} -body {
    list [ds::agree x 16.0000 16.00001] [catch {ds::agree "s21 at tt" 16.0 16.5} why] $why
} -result {{} 1 {s21 at tt: the datasheet reads 16.0, the run printed 16.5}}

# ---- table lines

tcltest::test datasheet-value-line {a values.csv row and its table line} -body {
    set rows [ds::values [file join $::cases datasheet_values.csv]]
    lmap r $rows { ds::value_line $r }
} -result {{| s21_full | tt | 23.28 | dB | configured |} {| model_s21 | ss_hot | 0.3142 | dB | configured |} {| model_s21 | tt | 0.02718 | dB | configured |}}

tcltest::test datasheet-trim-line {trim rows: chosen beside fixed, chosen less fixed, in both table forms} -body {
    set a [ds::trim_rows [file join $::cases datasheet_trim.csv]]
    set b [ds::trim_rows [file join $::cases datasheet_trim_wide.csv]]
    list [ds::trim_line [lindex $a 1]] [ds::trim_line [lindex $b 0]]
} -result {{| tt | listen | 0,5 | 17.36 | -10.81 | 3.16 | 3.01 | 3,3 | 15.93 | -8.60 | 3.16 | 2.92 | +1.43 | -2.21 | met |} {| ff_cold | listen | 0,6 | 18.78 | -7.07 | 2.52 | 2.73 | 3,3 | 19.17 | -7.72 | 2.52 | 2.27 | -0.39 | +0.65 | met |}}

tcltest::test datasheet-trim-source {the trim table's own statement of its netlist} -body {
    list [ds::trim_source [file join $::cases datasheet_trim.csv]] [ds::trim_source [file join $::cases datasheet_trim_wide.csv]]
} -result {{lna_core extracted} {}}

tcltest::test datasheet-trim-corners {corners in the table's order; a corner without its listen row fails} -body {
    set path [file join $::cases datasheet_trim.csv]
    set ok [ds::corners [ds::trim_rows $path] $path]
    set cut [file join [t::tmpdir] trim.csv]
    t::write $cut [join [lrange [split [t::slurp $path] \n] 0 end-2] \n]\n
    list $ok [catch {ds::corners [ds::trim_rows $cut] $cut} why] [string match "*corner ss_hot has not one row of the listen range" $why]
} -result {{tt ss_hot} 1 1}

tcltest::test datasheet-trim-garbled {a code out of 0 to 7 fails} -body {
    set path [file join [t::tmpdir] trim.csv]
    t::write $path [string map {tt,full,0,3 tt,full,8,3} [t::slurp [file join $::cases datasheet_trim.csv]]]
    list [catch {ds::trim_rows $path} why] [string match "*cin '8' is not a code 0 to 7" $why]
} -result {1 1}

# ---- readers of a run

tcltest::test datasheet-printed {printed figures; a measure's line (from=, to=) is not one} -body {
    set dir [t::tmpdir]
    file copy [file join $::cases datasheet_op_run.log] [file join $dir run.log]
    set f [ds::printed $dir]
    list [ds::figure $f idd_ma $dir] [ds::figure $f idd_listen_ma $dir] [dict exists $f ifull] [catch {ds::figure $f p_mw $dir} why] [string match "*printed no p_mw" $why]
} -result {5.0000000000e+00 2.0000000000e+00 0 1 1}

tcltest::test datasheet-printed-twice {a figure printed twice with one value is one; with two values it fails} -body {
    set dir [t::tmpdir]
    t::write [file join $dir run.log] "s21_db = 20\nk = 1\n"
    t::write [file join $dir post.log] "s21_db = 21\nk = 1\n"
    set f [ds::printed $dir]
    list [ds::figure $f k $dir] [catch {ds::figure $f s21_db $dir} why] [string match "*prints s21_db 2 times with different values (20, 21)*" $why]
} -result {1 1 1}

tcltest::test datasheet-conditions {the corner's conditions from the deck's first line; a deck without it fails} -body {
    set dir [t::tmpdir]
    t::write [file join $dir run.sp] "* run at ss, 1.08 V, -20 C, res wcs, cap wcs, hbt wcs\n.temp -20\n"
    set a [ds::conditions $dir]
    t::write [file join $dir run.sp] "* Provant LNA op\n"
    list $a [catch {ds::conditions $dir} why] [string match "*does not say the corner's conditions*" $why]
} -result {{process ss vdd 1.08 temp -20} 1 1}

tcltest::test datasheet-view-mixed {a bench folder of another view than the run's netlists fails} -body {
    set run [mkrun]
    set dir [file join $run spec nf tt]
    set a [ds::view $run [list $dir]]
    t::write [file join $dir cells.spice] "* The cells of bench nf\n* lna_core, extracted by Magic\n"
    list $a [catch {ds::view $run [list $dir]} why] [string match "*simulated another view*" $why]
} -result {schematic 1 1}

# ---- the sweep's worst point, unequal values in both orders

proc sweepdir {order} {
    set dir [t::tmpdir]
    # full range: best S21 over the pairs 21 at tt, 17 at ss_hot 1.08 V, 19 at ss_hot 1.2 V; listen lower still
    set best {tt {1.2 27 21} ss_hot {1.08 85 17 1.2 85 19}}
    foreach c $order {
        set text "range,cin,cmid,vdd,temp,s21_db,s11_db,s22_db,nf_db,idd_ma\n"
        foreach {v temp b} [dict get $best $c] {
            foreach range {full listen} {
                for {set i 0} {$i < 8} {incr i} {
                    for {set j 0} {$j < 8} {incr j} {
                        set s21 [expr {$b - abs($i - 3) - abs($j - 4) - ($range eq "listen" ? 10 : 0)}]
                        append text "$range,$i,$j,$v,$temp,$s21,[expr {-10 - $i}],-8,3,6\n"
                    }
                }
            }
        }
        t::write [file join $dir $c.csv] $text
    }
    t::write [file join $dir check.csv] "corner,range,cin,cmid,model_s21_db,tr_s21_db,model_s11_db,tr_s11_db\ntt,full,3,4,21.2,21.0,-13.1,-13.5\nss_hot,full,3,4,16.6,17.0,-13.0,-13.1\n"
    return $dir
}

tcltest::test datasheet-sweep-worst {the least best S21 of the full range, corners read in both orders} -body {
    set out {}
    foreach order {{tt ss_hot} {ss_hot tt}} {
        set w [ds::sweep_worst [ds::sweep [sweepdir $order] $order]]
        lappend out [dict get $w corner] [dict get $w vdd] [dict get $w best]
    }
    return $out
} -result {ss_hot 1.08 17 ss_hot 1.08 17}

tcltest::test datasheet-sweep-map {64 pairs at the point; a missing pair fails} -body {
    set dir [sweepdir {tt ss_hot}]
    set s [ds::sweep $dir {tt ss_hot}]
    set m [ds::sweep_map $s ss_hot 1.08 85]
    set a [list [dict size $m] [dict get $m {3 4}]]
    t::write [file join $dir tt.csv] [join [lsearch -all -inline -not -glob [split [t::slurp [file join $dir tt.csv]] \n] full,7,7,*] \n]
    set s [ds::sweep $dir {tt ss_hot}]
    list {*}$a [catch {ds::sweep_map $s tt 1.2 27} why] [string match "*63 of the 64 code pairs*" $why]
} -result {64 {17 -13} 1 1}

# ---- whole runs of the generator

tcltest::test datasheet-run {a small run: the tables' lines, the plots, four Touchstone files, the sweep said absent} -body {
    set run [mkrun]
    set r [gen $run]
    if {[dict get $r rc]} { return "exit [dict get $r rc]: [dict get $r err]" }
    set m [md $run]
    set out {}
    foreach line {
        "Generated by `make datasheet` (tools/datasheet.tcl)"
        "do not edit"
        "netlist: lna_core **schematic**"
        "| S21 at 4.4 GHz, full range, after trim | at least 10 | 20 | dB | tt | 20 | 20 | met on the schematic |"
        "| tt | tt | 1.20 | 27 | 5.000 | 6.00 | 2.000 | 2.40 | 0.400 | 0.125 | 6.10 | 2.45 |"
        "| ss_hot | ss | 1.08 | 85 | 5.000 | 5.40 | 2.000 | 2.16 | 0.400 | 0.125 | not run | not run |"
        "| tt | full | 0,3 | 20.00 | -20.00 | -6.02 | 0.00 | 2.50 |"
        "| ss_hot | full | 1,2 | 18.06 | -20.00 | -6.02 | 0.00 | 3.75 |"
        "| ss_hot | listen | 2,6 | 13.98 | -20.00 | -6.02 | 0.00 | not run (full range only) |"
        "| tt | 1.256 | 0.0500 | 0.838 | 0.0500 | 0.838 | 0.0500 |"
        "| tt | -11.50 |"
        "area of lna_core: **70000 um2**"
        "LVS: pass (lna_core: 129 devices and 16 ports match)"
        "| model_s21 | ss_hot | 0.3142 | dB | configured |"
        "was not run for this datasheet"
        "holds no run of the model bench"
    } { lappend out [has $m $line] }
    lappend out [lsort [lmap p [glob -directory [file join $run doc] ds_*.png] {file tail $p}]]
    lappend out [lsort [lmap p [glob -directory [file join $run s2p] *.s2p] {file tail $p}]]
    lappend out [llength [lsearch -all -regexp [split [t::slurp [file join $run s2p lna_ss_hot_listen.s2p]] \n] {^[0-9]}]]
    return $out
} -result [list {*}[lrepeat 16 ok] {ds_nf.png ds_sp_full.png ds_sp_listen.png} \
    {lna_ss_hot_full.s2p lna_ss_hot_listen.s2p lna_tt_full.s2p lna_tt_listen.s2p} 3]

tcltest::test datasheet-run-sweep {with a sweep: its worst point, the agreement at the checked pairs, the map} -body {
    set run [mkrun]
    file rename [sweepdir {tt ss_hot}] [file join $run sweep]
    set r [gen $run]
    if {[dict get $r rc]} { return "exit [dict get $r rc]: [dict get $r err]" }
    set m [md $run]
    list [has $m "is ss_hot at 1.08 V, 85 C, best S21 17.00 dB"] \
        [has $m "largest |S21 model - transistors| 0.4000 dB (ss_hot full 3,4), largest |S11 model - transistors| 0.4000 dB (tt full 3,4)"] \
        [has $m "at the corners, every pair against the trim search's transistor runs"] \
        [file exists [file join $run doc ds_sweep_map.png]]
} -result {ok ok ok 1}

tcltest::test datasheet-run-model {the model bench's figures at each corner where it ran: one printed twice, one not printed} -body {
    set run [mkrun]
    foreach {c text} {tt "s21_err_db = 0.21\nmodel_s21_db = 20.1\nmodel_s21_db = 14.2\n" ss_hot "s21_err_db = 0.345\n"} {
        file mkdir [file join $run spec model $c]
        t::write [file join $run spec model $c command.log] "model: 12 block runs\n$text"
        t::write [file join $run spec model $c cells.spice] "* The cells of bench model\n* lna_core\n"
    }
    set r [gen $run]
    if {[dict get $r rc]} { return "exit [dict get $r rc]: [dict get $r err]" }
    set m [md $run]
    list [has $m "| Figure | tt | ss_hot |"] [has $m "| s21_err_db | 0.21 | 0.345 |"] [has $m "| model_s21_db | 20.1 / 14.2 | not printed |"]
} -result {ok ok ok}

# Each input taken away: exit 1, its name in the message, no datasheet written.
foreach {name take why} {
    sp      {spec sp_listen ss_hot sp.txt}     {*spec/sp_listen/ss_hot/sp.txt is missing*}
    nf      {spec nf ss_hot}                   {*no run of bench nf at corner ss_hot*}
    op      {spec op tt}                       {*no run of bench op at corner tt*}
    stab    {spec stab tt stab_listen_chosen.txt} {*stab_listen_chosen.txt is missing*}
    iip3    {spec iip3 tt}                     {*no run of bench iip3 at corner tt*}
    table   {spec table.md}                    {*no spec table:*table.md is missing*}
    values  {spec values.csv}                  {*values.csv is missing*}
    layout  {doc layout.png}                   {*layout.png is missing*}
    netlist {netlists lna_core.schematic.spice} {*holds 0 netlists of lna_core*}
} {
    tcltest::test datasheet-run-no-$name "no [join $take /]: exit 1 naming it, no datasheet" -body {
        set run [mkrun]
        file delete -force [file join $run {*}$take]
        set r [gen $run]
        list [dict get $r rc] [string match $why [dict get $r err]] [file exists [file join $run doc datasheet.md]]
    } -result {1 1 0}
}

tcltest::test datasheet-run-no-core {no report of the drawn core: exit 1 naming it} -body {
    set run [mkrun]
    set r [gen $run -core [file join $run none.json]]
    list [dict get $r rc] [string match "*drawn core's report*none.json is missing*" [dict get $r err]]
} -result {1 1}

tcltest::test datasheet-run-disagree {a table that is not the one the run judged (its printed S21 differs): exit 1} -body {
    set run [mkrun]
    t::write [file join $run spec sp_full tt post.log] "s21_db = 19.5\ns11_db = -20\ns22_db = -6.0206\nflatness_db = 0\n"
    set r [gen $run]
    list [dict get $r rc] [string match "*sp_full at tt, s21_db: the datasheet reads 20.0, the run printed 19.5*" [dict get $r err]]
} -result {1 1}

tcltest::test datasheet-run-no-folder {no run folder: exit 1} -body {
    set r [t::post datasheet.tcl {} /nonexistent/run]
    list [dict get $r rc] [string match "*no run folder: /nonexistent/run is missing*" [dict get $r err]]
} -result {1 1}

t::cleanup
