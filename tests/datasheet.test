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
# K = 0.5025 / 0.6 = 0.8375, |Delta| = 0.05. Op: 5 mA full, 2 mA listen. Merged view (bench merged) and
# package bench: the figures of mergedfig and pkgfig, each worst at a different corner. Trim bench's run
# (trimrun/): datasheet_pairs.csv at both corners, chosen full pairs 0,3 (tt) and 1,2 (ss_hot).
set ::mergedfig {
    tt     {s21_db 19.5 s11_db -14 nf_db 2.9 s21_listen_db 15.1 k_min 1.1 delta_max 0.95 cin_full 0 cmid_full 3 cin_listen 0 cmid_listen 5}
    ss_hot {s21_db 17.2 s11_db -12.5 nf_db 3.9 s21_listen_db 13.0 k_min 1.3 delta_max 0.8 cin_full 2 cmid_full 3 cin_listen 1 cmid_listen 7}
}
set ::pkgfig {
    tt     {s21_db 19.8 s11_db -13 k_min 1.2 delta_max 0.97}
    ss_hot {s21_db 17.9 s11_db -11.5 k_min 1.25 delta_max 0.96}
}
set ::trimhead "corner,trim_row,range,cin,cmid,s21_db,s11_db,nf_db,k_min,delta_max,rule,status,stable_pairs,fixed_cin,fixed_cmid,fixed_s21_db,fixed_s11_db,fixed_nf_db,fixed_k_min,fixed_delta_max"
proc trimcsv {corner row full listen} {
    set text "$::trimhead\n"
    foreach range {full listen} pair [list $full $listen] {
        append text "$corner,$row,$range,[join $pair ,],19,-12,3,1.5,0.9,s11_10db,met,64,3,3,18,-11,3,1.4,0.9\n"
    }
    return $text
}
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
    foreach c {tt ss_hot} row {0 2} full {{0 3} {1 2}} {
        foreach {bench figs} [list merged [dict get $::mergedfig $c] package [dict get $::pkgfig $c]] {
            file mkdir [file join $spec $bench $c]
            set text "$bench: typed in for tests/datasheet.test\n"
            dict for {n v} $figs { append text "$n = $v\n" }
            t::write [file join $spec $bench $c [expr {$bench eq "merged" ? "command.log" : "post.log"}]] $text
        }
        foreach bench {merged package} { t::write [file join $spec $bench $c cells.spice] "* The cells of bench $bench\n* lna_core\n" }
        set dir [file join $run trimrun spec trim $c]
        file mkdir $dir
        file copy [file join $::cases datasheet_pairs.csv] [file join $dir pairs.csv]
        t::write [file join $dir trim.csv] [trimcsv $c $row $full {0 5}]
    }
    file mkdir [file join $run trimrun netlists]
    t::write [file join $run trimrun netlists lna_core.schematic.spice] "* lna_core\n"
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
        -sweep [file join $run sweep] -trimrun [file join $run trimrun] -doc [file join $run doc] -s2p [file join $run s2p] -work [file join $run work] {*}$args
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

# ---- both views, the package, each bank's effect (review D1, D2, D4)

tcltest::test datasheet-views {per-finger figures from sp_full, nf, sp_listen, stab beside bench merged's} -body {
    set run [mkrun]
    set v [ds::views $run ss_hot]
    set f [dict get $v finger]
    set m [dict get $v merged]
    list [lmap n {s21_db s11_db nf_db s21_listen_db k_min delta_max} { t::near [dict get $f $n] [dict get {s21_db 18.0618 s11_db -20 nf_db 3.75 s21_listen_db 13.9794 k_min 0.8375 delta_max 0.05} $n] 1e-4 }] \
        [lmap n {s21_db s11_db nf_db s21_listen_db k_min delta_max cin_full cmid_full cin_listen cmid_listen} { dict get $m $n }]
} -result {{ok ok ok ok ok ok} {17.2 -12.5 3.9 13.0 1.3 0.8 2 3 1 7}}

tcltest::test datasheet-views-no-merged {no merged folder at a corner: fails naming it} -body {
    set run [mkrun]
    file delete -force [file join $run spec merged ss_hot]
    list [catch {ds::views $run ss_hot} why] [string match "no run of bench merged at corner ss_hot: *spec/merged/ss_hot is missing" $why]
} -result {1 1}

tcltest::test datasheet-views-garbled {a garbled figure line of merged is no figure; a code out of 0 to 7 fails} -body {
    set run [mkrun]
    set log [file join $run spec merged tt command.log]
    set good [t::slurp $log]
    t::write $log [string map {"nf_db = 2.9" "nf_db = 2.9.1"} $good]
    set a [list [catch {ds::views $run tt} why] [string match "*the run printed no nf_db (command.log ends: cmid_listen = 5)" $why]]
    t::write $log [string map {"cmid_full = 3" "cmid_full = 9"} $good]
    lappend a [catch {ds::views $run tt} why] [string match "*cmid_full is '9', not a code 0 to 7" $why]
    t::write $log [string map {"k_min = 1.1" "k_min = nan"} $good]
    lappend a [catch {ds::views $run tt} why] [string match "*k_min is 'nan', not a number" $why]
} -result {1 1 1 1 1 1}

tcltest::test datasheet-views-post-failed {a post script that failed: no NF, and its log's last line in the message} -body {
    set run [mkrun]
    t::write [file join $run spec nf tt post.log] "post_nf.tcl: devsel: 90 bias devices, the schematic 89\n"
    list [catch {ds::views $run tt} why] [string match "*nf/tt: the run printed no nf_db (post.log ends: post_nf.tcl: devsel: 90 bias devices, the schematic 89)" $why]
} -result {1 1}

tcltest::test datasheet-package {the package bench's four figures; its folder missing fails} -body {
    set run [mkrun]
    set p [ds::package $run tt]
    set a [lmap n {s21_db s11_db k_min delta_max} { dict get $p $n }]
    file delete -force [file join $run spec package tt]
    list $a [catch {ds::package $run tt} why] [string match "no run of bench package at corner tt:*" $why]
} -result {{19.8 -13 1.2 0.97} 1 1}

tcltest::test datasheet-package-wires {the bond wires of a package netlist, defaults filled in; none fails} -body {
    set a [ds::package_wires [file join $::cases datasheet_package.spice]]
    set path [file join [t::tmpdir] p.spice]
    t::write $path ".subckt lna_package a b\nxlna a b lna\n.ends\n"
    list $a [catch {ds::package_wires $path} why] [string match "*draws no bond wire" $why]
} -result {{{vdd-vdd_die: 1 x 1nH, 0.1 ohm} {vss_die-0: 8 x 0.5nH, 0.05 ohm} {vss_in-0: 1 x 0.5nH, 0.05 ohm}} 1 1}

tcltest::test datasheet-worst-of {the worst corner of a figure, corners in both orders} -body {
    list [ds::worst_of {tt 20 ss_hot 18} min] [ds::worst_of {ss_hot 18 tt 20} min] \
        [ds::worst_of {tt 0.95 ss_hot 0.8} max] [ds::worst_of {ss_hot 0.8 tt 0.95} max]
} -result {{ss_hot 18} {ss_hot 18} {tt 0.95} {tt 0.95}}

# datasheet_pairs.csv: full range S21 = 20 - 0.5 cin - 0.3 |cmid - 4|, S11 = -10 - |cin - 3| - |cmid - 2|;
# listen 5 dB lower in S21.
tcltest::test datasheet-pairs {every pair of both ranges, S21 and S11 of a pair} -body {
    set p [ds::pairs [file join $::cases datasheet_pairs.csv]]
    list [dict size [dict get $p full]] [dict size [dict get $p listen]] [dict get $p full {2 5}] [dict get $p listen {2 5}]
} -result {64 64 {18.700000 -14.000000} {13.700000 -14.000000}}

tcltest::test datasheet-pairs-bad {missing file, other header, garbled number, a pair missing, a pair twice: each fails} -body {
    set good [t::slurp [file join $::cases datasheet_pairs.csv]]
    set path [file join [t::tmpdir] pairs.csv]
    set out [list [catch {ds::pairs $path} why] [string match "no trim bench's pairs table: *pairs.csv is missing" $why]]
    foreach {text want} [list \
        [string map {range,cin,cmid range,cmid,cin} $good]           "*its header is not the trim bench's pairs.csv*" \
        [string map {full,2,5,18.700000 full,2,5,18.7x0000} $good]   "*row 23 has s21_db '18.7x0000', not a number" \
        [string map {full,2,5,18.700000,-14.000000 full,2,5,18.700000} $good] "*row 23 has 9 fields, the header 10" \
        [join [lsearch -all -inline -not -glob [split $good \n] listen,7,7,*] \n] "*holds 63 of the 64 code pairs of the listen range" \
        [string map {full,2,5, full,2,4,} $good]                     "*pair 2 4 of the full range twice" \
    ] {
        t::write $path $text
        lappend out [catch {ds::pairs $path} why] [string match $want $why]
    }
    return $out
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# A trim bench's run folder of one corner: pairs.csv (given text) and trim.csv with the chosen full pair.
proc trimrun {corner pairs full} {
    set run [t::tmpdir]
    set dir [file join $run spec trim $corner]
    file mkdir $dir
    t::write [file join $dir pairs.csv] $pairs
    t::write [file join $dir trim.csv] [trimcsv $corner 0 $full {0 5}]
    return $run
}

tcltest::test datasheet-bank-effect {S21 and S11 over cin at the chosen cmid and over cmid at the chosen cin, and their picks} -body {
    set e [ds::bank_effect [trimrun tt [t::slurp [file join $::cases datasheet_pairs.csv]] {0 3}] tt]
    list [dict get $e cin] [dict get $e cmid] \
        [lmap p [dict get $e over_cin] {format %.1f/%.0f [lindex $p 1] [lindex $p 2]}] \
        [lmap p [dict get $e over_cmid] {format %.1f/%.0f [lindex $p 1] [lindex $p 2]}] \
        [dict get $e cin_s21] [dict get $e cin_s11] [dict get $e cmid_s21] [dict get $e cmid_s11]
} -result {0 3 {19.7/-14 19.2/-13 18.7/-12 18.2/-11 17.7/-12 17.2/-13 16.7/-14 16.2/-15} {18.8/-15 19.1/-14 19.4/-13 19.7/-14 20.0/-15 19.7/-16 19.4/-17 19.1/-18} {0 19.700000} {7 -15.000000} {4 20.000000} {7 -18.000000}}

tcltest::test datasheet-bank-effect-mirrored {the codes reversed in the file: each pick moves to the mirrored code} -body {
    # every row's cin and cmid replaced by 7 - code: the peak and the least S11 move, the chosen pair is 7,4
    set lines [split [string trimright [t::slurp [file join $::cases datasheet_pairs.csv]] \n] \n]
    set text [lindex $lines 0]\n
    foreach line [lrange $lines 1 end] {
        set f [split $line ,]
        append text [join [lreplace $f 1 2 [expr {7 - [lindex $f 1]}] [expr {7 - [lindex $f 2]}]] ,]\n
    }
    set e [ds::bank_effect [trimrun tt $text {7 4}] tt]
    list [dict get $e cin_s21] [dict get $e cin_s11] [dict get $e cmid_s21] [dict get $e cmid_s11] [ds::bank_says $e]
} -result {{7 19.700000} {0 -15.000000} {3 20.000000} {0 -18.000000} {cin 0 to 7 (cmid 4): S21 16.20 to 19.70 dB (rises by 3.50 dB), highest at cin 7, S11 least at cin 0 (-15.00 dB); cmid 0 to 7 (cin 7): S21 peaks at cmid 3 (20.00 dB), S11 least at cmid 0 (-18.00 dB).}}

tcltest::test datasheet-bank-missing {no trim run of the corner, or no pairs.csv in it: fails naming it} -body {
    set run [trimrun tt [t::slurp [file join $::cases datasheet_pairs.csv]] {0 3}]
    set out [list [catch {ds::bank_effect $run ss_hot} why] [string match "no trim bench run at corner ss_hot: *spec/trim/ss_hot is missing (make trim writes it)" $why]]
    file delete [file join $run spec trim tt pairs.csv]
    lappend out [catch {ds::bank_effect $run tt} why] [string match "no trim bench's pairs table: *spec/trim/tt/pairs.csv is missing" $why]
} -result {1 1 1 1}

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
        "| tt | 20.00 | 19.50 | -20.00 | -14.00 | 2.50 | 2.90 | 13.98 | 15.10 | 0.838 | 1.100 | 0.0500 | 0.9500 | 0,3 / 0,5 | 0,3 / 0,5 |"
        "| worst | 18.06 (ss_hot) | 17.20 (ss_hot) | -20.00 (tt) | -12.50 (ss_hot) | 3.75 (ss_hot) | 3.90 (ss_hot) | 13.98 (tt) | 13.00 (ss_hot) | 0.838 (tt) | 1.100 (tt) | 0.0500 (tt) | 0.9500 (tt) | | |"
        "| ss_hot | 18.06 | 17.20 | -20.00 | -12.50 | 3.75 | 3.90 | 13.98 | 13.00 | 0.838 | 1.300 | 0.0500 | 0.8000 | 1,2 / 2,6 | 2,3 / 1,7 |"
        "| ss_hot | 17.90 | -11.50 | 1.250 | 0.9600 |"
        "vss_die-0: 8 x 0.5nH, 0.05 ohm; vss_in-0: 2 x 0.5nH"
        "| worst | 17.90 (ss_hot) | -11.50 (ss_hot) | 1.200 (tt) | 0.9700 (tt) |"
        "| tt | cin 0-7 at cmid 3 | S21 (dB) | 19.70 | 19.20 | 18.70 | 18.20 | 17.70 | 17.20 | 16.70 | 16.20 |"
        "| ss_hot | cmid 0-7 at cin 1 | S11 (dB) | -14.00 | -13.00 | -12.00 | -13.00 | -14.00 | -15.00 | -16.00 | -17.00 |"
        "- tt: cin 0 to 7 (cmid 3): S21 19.70 to 16.20 dB (falls by 3.50 dB), highest at cin 0, S11 least at cin 7 (-15.00 dB); cmid 0 to 7 (cin 0): S21 peaks at cmid 4 (20.00 dB), S11 least at cmid 7 (-18.00 dB)."
        "at every corner S21 is highest at cin 0"
    } { lappend out [has $m $line] }
    lappend out [lsort [lmap p [glob -directory [file join $run doc] ds_*.png] {file tail $p}]]
    lappend out [lsort [lmap p [glob -directory [file join $run s2p] *.s2p] {file tail $p}]]
    lappend out [llength [lsearch -all -regexp [split [t::slurp [file join $run s2p lna_ss_hot_listen.s2p]] \n] {^[0-9]}]]
    return $out
} -result [list {*}[lrepeat 26 ok] {ds_banks.png ds_nf.png ds_sp_full.png ds_sp_listen.png} \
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

tcltest::test datasheet-run-trim-differs {the trim run's chosen pair against the trim table: the same, then one corner not} -body {
    set run [mkrun]
    set r [gen $run]
    if {[dict get $r rc]} { return "exit [dict get $r rc]: [dict get $r err]" }
    set a [has [md $run] "Its chosen full-range pairs are those of the trim table"]
    t::write [file join $run trimrun spec trim ss_hot trim.csv] [trimcsv ss_hot 2 {0 4} {0 5}]
    set r [gen $run]
    if {[dict get $r rc]} { return "exit [dict get $r rc]: [dict get $r err]" }
    list $a [has [md $run] "differ from the trim table `[file join $::cases datasheet_trim.csv]` at: ss_hot (0,4 against 1,2)."]
} -result {ok ok}

tcltest::test datasheet-run-model {the model bench's figures at each corner where it ran: one printed twice, one not printed} -body {
    set run [mkrun]
    foreach {c text} {tt "s21_err_db = 0.21\nmodel_s21_db = 20.1\nmodel_s21_db = 14.2\n" ss_hot "s21_err_db = 0.345\n"} {
        file mkdir [file join $run spec model $c]
        set search [t::slurp [file join $::cases datasheet_startup model $c command.log]]
        set search [join [lsearch -all -inline -regexp [split $search \n] {^search_}] \n]
        t::write [file join $run spec model $c command.log] "model: 12 block runs\n$text$search\n"
        t::write [file join $run spec model $c cells.spice] "* The cells of bench model\n* lna_core\n"
    }
    set r [gen $run]
    if {[dict get $r rc]} { return "exit [dict get $r rc]: [dict get $r err]" }
    set m [md $run]
    # the view named after the sections of both views (their loops must not take its name)
    list [has $m "| Figure | tt | ss_hot |"] [has $m "| s21_err_db | 0.21 | 0.345 |"] [has $m "| model_s21_db | 20.1 / 14.2 | not printed |"] \
        [has $m "the model beside the\ntransistors of the schematic"] [string match "*from $run (schematic)" [string trim [dict get $r out]]]
} -result {ok ok ok ok 1}

# ---- the start-up search (tests/cases/datasheet_startup: each bench's printed output, typed in)

# The start-up search's bench folders into a run made by mkrun: model, pdet (tt and ss_hot), pdet_lna, cmpaz
# (tt with two mismatch samples, ss_hot), loop, flow, logic. The pdet decks hold d2's source as
# bench/pdet_port.spice gives it, as signoff writes it into run.sp.
proc addstartup {run} {
    set from [file join $::cases datasheet_startup]
    foreach bench [glob -types d -directory $from -tails *] {
        foreach dir [glob -types d -directory [file join $from $bench] -tails *] {
            file mkdir [file join $run spec $bench]
            file copy [file join $from $bench $dir] [file join $run spec $bench $dir]
        }
    }
    set params [lsearch -all -inline -regexp [split [t::slurp [file join $::root bench pdet_port.spice]] \n] {^\.param}]
    foreach c {tt ss_hot} cond {{tt, 1.2 V, 27 C} {ss, 1.08 V, 85 C}} {
        t::write [file join $run spec pdet $c run.sp] "* run at $cond\n.param vdd=1.2\n.include cells.spice\n[join $params \n]\n.end\n"
    }
    return $run
}

tcltest::test datasheet-startup-samples {sample folders of a corner in sample order; another corner's are not its} -body {
    set run [t::tmpdir]
    foreach d {tt_sample_2 tt_sample_10 tt_sample_1 ss_hot_sample_1 tt_x tt} { file mkdir [file join $run spec cmpaz $d] }
    list [lmap d [ds::sample_dirs $run cmpaz tt] {file tail $d}] [lmap d [ds::sample_dirs $run cmpaz ss_hot] {file tail $d}] \
        [ds::sample_dirs $run cmpaz ff_cold]
} -result {{tt_sample_1 tt_sample_2 tt_sample_10} ss_hot_sample_1 {}}

tcltest::test datasheet-startup-num {a whole number as one, else four digits; a span} -body {
    list [ds::num 59453] [ds::num 0.0] [ds::num 9.09628] [ds::num -1.25] [ds::span {1.6461 1.6809 1.6288}] [ds::span {2 2}]
} -result {59453 0 9.096 -1.25 {1.629 to 1.681} 2}

tcltest::test datasheet-run-startup {every part of the start-up search: its tables, what it simulated, the detector's curve} -body {
    set run [addstartup [mkrun]]
    set r [gen $run]
    if {[dict get $r rc]} { return "exit [dict get $r rc]: [dict get $r err]" }
    set m [md $run]
    set out {}
    foreach line {
        "## Start-up search"
        "### Search record (model)"
        "From the model, not transistors"
        "block simulations of the schematic at the corner"
        "| Figure | tt | ss_hot |"
        "| Shortfall from the best pair (dB) | 0.031 | 0.118 |"
        "| S11 at the found pair, listen range (dB) | -10.9 | -10.1 |"
        "| Compares | 1760 | 1822 |"
        "| Wrong decisions | 0 | 2 |"
        "| d2's power less S21 over the pairs, largest departure (dB) | 1.75 | 2.5 |"
        "### Detector, pdet (schematic)"
        "d2's source at the corner (`bench/pdet_port.spice`, from the d2port bench's run on the extraction)"
        "| Slope, full range (mV/dB) | 29.05 | 21.5 |"
        "| Settling (ns) | 22.86 | 27.75 |"
        "| Cin, on less off (fF) | 1.137 | 1.11 |"
        "| Supply current, off (nA) | 0.1726 | 2.4 |"
        "the schematic of lna_core with the pdet and\ncmpaz schematics at d2"
        "| none | 390 |"
        "| -45 dBm | 402 |"
        "| -25 dBm | 505 |"
        "| Pair margin, the lesser fall (mV) | 1.25 |"
        "| S21 at cmid + 1 less the chosen (dB) | -0.25 |"
        "| Supply current (mA) | 5.12 |"
        "![Detector on the whole LNA](ds_pdet.png)"
        "| tt | nominal | 0 | 59.92 | 1.629 | 14.82 |"
        "| tt | 2 mismatch samples | 2 (1 of 2 samples) | 56.79 to 62.06 | 1.646 to 1.681 | 14.74 to 14.99 |"
        "| ss_hot | nominal | 0 | 48.25 | 7.5 | 16.5 |"
        "### Loop at tt (lna_core's schematic, the search cells' schematics, lna_cal's RTL)"
        "| First compare, cmid (1 = win) | 1 |"
        "| Second compare, cmid + 1 (1 = win) | 0 |"
        "| Kept cmid | 4 |"
        "| Second decision (ns) | 161 |"
        "| Figure | routed, extracted |"
        "| Standard cells | 467 |"
        "| Hold slack, fast (ns) | 0.052 |"
        "| Routing DRC violations | 0 |"
        "| Figure | RTL, model |"
        "| failures | 0 |"
        "| en_wait_slack_cycles | 1 |"
        "| checks | 59453 |"
    } { lappend out [has $m $line] }
    lappend out [string first "Not run at" $m] [string first "holds no run of the pdet" $m]
    lappend out [file exists [file join $run doc ds_pdet.png]] [t::slurp [file join $run work pdet.dat]]
} -result [list {*}[lrepeat 40 ok] -1 -1 1 "# tone_dbm vdet_mv no_tone (pdet_lna at tt; no tone drawn at -50)\n-50 390 1\n-45 402 0\n-35 421 0\n-25 505 0\n"]

tcltest::test datasheet-run-startup-absent {no folder of a part: one plain line each, no detector curve, no failure} -body {
    set run [mkrun]
    file mkdir [file join $run doc]
    t::write [file join $run doc ds_pdet.png] "a stale curve"
    set r [gen $run]
    if {[dict get $r rc]} { return "exit [dict get $r rc]: [dict get $r err]" }
    set m [md $run]
    set out {}
    foreach line {
        "The run holds no run of the model bench (`RUN/spec/model/`): no search record."
        "The run holds no run of the pdet bench (`RUN/spec/pdet/`)."
        "The run holds no run of the pdet_lna bench (`RUN/spec/pdet_lna/tt`): no detector on the whole LNA."
        "The run holds no run of the cmpaz bench (`RUN/spec/cmpaz/`)."
        "The run holds no run of the loop bench (`RUN/spec/loop/tt`)."
        "The run holds no run of the flow bench (`RUN/spec/flow/tt`)."
        "The run holds no run of the logic bench (`RUN/spec/logic/tt`)."
    } { lappend out [has $m [string map [list RUN $run] $line]] }
    lappend out [file exists [file join $run doc ds_pdet.png]]
} -result {ok ok ok ok ok ok ok 0}

tcltest::test datasheet-run-startup-some {parts at some corners: the others said not run; no v0: no row of it} -body {
    set run [addstartup [mkrun]]
    file delete -force [file join $run spec pdet ss_hot] [file join $run spec cmpaz ss_hot] [file join $run spec cmpaz tt]
    set log [file join $run spec pdet_lna tt run.log]
    t::write $log [join [lsearch -all -inline -not -glob [split [t::slurp $log] \n] pdet_lna_v0_mv*] \n]
    set r [gen $run]
    if {[dict get $r rc]} { return "exit [dict get $r rc]: [dict get $r err]" }
    set m [md $run]
    list [has $m "| Slope, full range (mV/dB) | 29.05 |\n"] [has $m "| tt | nominal | not run | | | |"] \
        [has $m "| tt | 2 mismatch samples |"] [regexp -all {Not run at: ss_hot\.} $m] [string first "| none |" $m] \
        [has $m "step. The steps"] [file exists [file join $run doc ds_pdet.png]] \
        [t::slurp [file join $run work pdet.dat]]
} -result [list ok ok ok 2 -1 ok 1 "# tone_dbm vdet_mv no_tone (pdet_lna at tt; no tone drawn at -50)\n-45 402 0\n-35 421 0\n-25 505 0\n"]

tcltest::test datasheet-run-startup-d2port {pdet's deck with another d2 source than bench/pdet_port.spice: its origin not known} -body {
    set run [addstartup [mkrun]]
    set deck [file join $run spec pdet ss_hot run.sp]
    t::write $deck [regsub {(\.param d2dc_full\s*=\s*\{trim_row == 1 \? )[0-9.]+} [t::slurp $deck] {\11.5}]
    set r [gen $run]
    if {[dict get $r rc]} { return "exit [dict get $r rc]: [dict get $r err]" }
    has [md $run] "d2's source of the run differs from `bench/pdet_port.spice` at ss_hot: its origin is not known"
} -result ok

# A folder of a part that is there with a figure missing, printed twice with two values, or not a number:
# exit 1 naming it, no datasheet.
foreach {name file from to why} {
    search      model/ss_hot/command.log  "search_d2_spread_db = 2.5"     ""                             "*model/ss_hot: the run printed no search_d2_spread_db*"
    search-twice model/tt/command.log     "search_runs = 80"              "search_runs = 80\nsearch_runs = 79" "*model/tt prints search_runs 2 times with different values (80, 79)*"
    pdet        pdet/ss_hot/post.log      "settle_ns = 27.75"             ""                             "*pdet/ss_hot: the run printed no settle_ns (post.log ends: slope_min_mv_db = 6.25)*"
    pdet-nan    pdet/tt/run.log           "cin_delta_ff = 1.1370000000e+00" "cin_delta_ff = nan"         "*pdet/tt: cin_delta_ff is 'nan', not a number*"
    pdet-garbled pdet/tt/run.log          "i_on_ua = 4.2791080000e+01"    "i_on_ua = 4.27x1e+01"         "*pdet/tt: the run printed no i_on_ua*"
    pdet_lna    pdet_lna/tt/run.log       "pdet_lna_idd_ma = 5.1200000000e+00" ""                         "*pdet_lna/tt: the run printed no pdet_lna_idd_ma*"
    pdet_lna-v0 pdet_lna/tt/run.log       "pdet_lna_v0_mv = 3.9000000000e+02" "pdet_lna_v0_mv = 390\npdet_lna_v0_mv = 391" "*pdet_lna/tt prints pdet_lna_v0_mv 2 times*"
    cmpaz       cmpaz/tt_sample_2/post.log "wrong_decisions = 0"          ""                             "*cmpaz/tt_sample_2: the run printed no wrong_decisions*"
    cmpaz-nominal cmpaz/ss_hot/run.log    "i_off_na = 7.5"                ""                             "*cmpaz/ss_hot: the run printed no i_off_na*"
    loop        loop/tt/run.log           "loop_t_dec2_ns = 1.6100000000e+02" ""                         "*loop/tt: the run printed no loop_t_dec2_ns*"
    flow        flow/tt/command.log       "hold_slack_fast_ns = 0.052"    ""                             "*flow/tt: the run printed no hold_slack_fast_ns (command.log ends: flow: fillers*"
    logic       logic/tt/command.log      "unknowns = 0"                  ""                             "*logic/tt: the run printed no unknowns (command.log ends: logic: 2.6 s)*"
    logic-other logic/tt/command.log      "en_wait_slack_cycles = 1"      "en_wait_slack_cycles = 1\nen_wait_slack_cycles = 2" "*logic/tt prints en_wait_slack_cycles 2 times*"
} {
    tcltest::test datasheet-run-startup-bad-$name "$file: '$from' made '$to': exit 1 naming it, no datasheet" -body {
        set run [addstartup [mkrun]]
        set path [file join $run spec $file]
        set text [t::slurp $path]
        if {[string first $from $text] < 0} { error "$path holds no '$from'" }
        t::write $path [string map [list $from [subst -nocommands -novariables $to]] $text]
        set r [gen $run]
        list [dict get $r rc] [expr {[string match $why [dict get $r err]] ? 1 : [dict get $r err]}] [file exists [file join $run doc datasheet.md]]
    } -result {1 1 0}
}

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
    merged  {spec merged ss_hot}               {*no run of bench merged at corner ss_hot*}
    package {spec package tt}                  {*no run of bench package at corner tt*}
    pairs   {trimrun spec trim ss_hot pairs.csv} {*trimrun/spec/trim/ss_hot/pairs.csv is missing*}
    trimrun {trimrun}                          {*no trim bench run at corner tt*make trim*}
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
