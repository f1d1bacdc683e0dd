# tools/model.tcl, the command of bench model: what it reads by itself (trim codes, the top netlist's
# inductances and core pins, the inductor model's loss, ngspice logs, op prints, the 64-port S tables, the
# model's printout) and what it writes (params.txt). Inputs are typed in under tests/cases/model_bench_*, or
# written below where a table of 64 columns is easier made than typed.
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root tools model.tcl]

# The error message of a script, or "no error".
proc fails {script} {
    if {[catch {uplevel 1 $script} why]} { return $why }
    return "no error"
}

# SPICE numbers: scale suffixes of any case, unit letters after them, meg before m.
tcltest::test model-number {SPICE numbers with their scales} -body {
    lmap s {4.0n 550p 1.05nH 1.25e-9 100f 2meg 2MEG 3m 10 1e-9 .5u} { format %.6g [model::number $s] }
} -result {4e-09 5.5e-10 1.05e-09 1.25e-09 1e-13 2e+06 2e+06 0.003 10 1e-09 5e-07}

tcltest::test model-number-bad {a word that is no number fails} -body {
    list [string match *SPICE* [fails {model::number abc}]] [string match *scale* [fails {model::number 3x}]]
} -result {1 1}

# Trim codes: each row takes its own arm; row 5 and a row not listed take the last.
tcltest::test model-codes-rows {each trim_row reads its own codes} -body {
    set text [t::slurp [file join $::cases model_bench_codes.spice]]
    lmap row {1 2 3 4 5 9} {
        set c [model::codes $text $row]
        list [dict get $c cin_full] [dict get $c cmid_full] [dict get $c cin_listen] [dict get $c cmid_listen]
    }
} -result {{1 7 0 2} {2 6 1 2} {3 5 0 6} {4 4 1 6} {5 3 0 7} {5 3 0 7}}

tcltest::test model-codes-project {the project's trim/codes.spice reads at every row} -body {
    set text [t::slurp [file join $::root trim codes.spice]]
    set ok 1
    foreach row {1 2 3 4 5} {
        dict for {k v} [model::codes $text $row] { if {$v < 0 || $v > 7} { set ok 0 } }
    }
    set ok
} -result 1

tcltest::test model-codes-missing {a missing code, a code twice, a code out of range or a continuation line fails} -body {
    set text [t::slurp [file join $::cases model_bench_codes.spice]]
    set lines [split $text \n]
    set missing [join [lsearch -all -inline -not -glob $lines {.param cmid_listen*}] \n]
    set twice "$text\n.param cin_full = 3\n"
    set wide [string map {{trim_row == 2 ? 2 :} {trim_row == 2 ? 8 :}} $text]
    set cont "$text\n+ cin_full = 2\n"
    list [string match {*no .param cmid_listen*} [fails {model::codes $missing 1}]] \
        [string match {*cin_full stands twice*} [fails {model::codes $twice 1}]] \
        [string match {*'8' is not a code*} [fails {model::codes $wide 1}]] \
        [string match {*continuation*} [fails {model::codes $cont 1}]] \
        [string match {*trim_row*} [fails {model::codes $text x}]]
} -result {1 1 1 1 1}

# The top netlist: inductances and the core's pins.
tcltest::test model-inductances {the inductances of the lna subcircuit, comments and units aside} -body {
    set ind [model::inductances [provant::top_lines [t::slurp [file join $::cases model_bench_top.spice]]]]
    lmap k {lg ls lint lout} { format %.4g [dict get $ind $k] }
} -result {3.3e-09 5.5e-10 1.05e-09 1.25e-09}

tcltest::test model-inductances-project {ip/lna.spice reads: four positive inductances} -body {
    set ind [model::inductances [provant::top_lines [t::slurp [file join $::root ip lna.spice]]]]
    list [lsort [dict keys $ind]] [expr {[dict get $ind lg] > 0 && [dict get $ind ls] > 0 && [dict get $ind lint] > 0 && [dict get $ind lout] > 0}]
} -result {{lg lint lout ls} 1}

tcltest::test model-inductances-nets {an inductor on other nets, a missing one, or the core's pins moved fail} -body {
    set text [t::slurp [file join $::cases model_bench_top.spice]]
    set swapped [string map {{xlint d1 sh} {xlint sh d1}} $text]
    set gone [string map {{xls s1 vss_in ind_q10 l=550p} {}} $text]
    set pins [string map {{xcore rfg s1 d1 sh} {xcore rfg d1 s1 sh}} $text]
    set twice [string map {{xlout vdd d2 ind_q10 l=1.25e-9} "xlout vdd d2 ind_q10 l=1.25e-9\nxlout vdd d2 ind_q10 l=1n"} $text]
    list [string match {*xlint joins sh d1*} [fails {model::inductances [provant::top_lines $swapped]}]] \
        [string match {*no xls*} [fails {model::inductances [provant::top_lines $gone]}]] \
        [string match {*xcore line*} [fails {model::inductances [provant::top_lines $pins]}]] \
        [string match {*xlout twice*} [fails {model::inductances [provant::top_lines $twice]}]]
} -result {1 1 1 1}

tcltest::test model-top-lines {two lna subcircuits, one cut short, or an include inside fail} -body {
    set text [t::slurp [file join $::cases model_bench_top.spice]]
    set cut [string map {{.ends lna} {}} $text]
    set inc [string map {{xls s1} ".include x.spice\nxls s1"} $text]
    list [string match *two* [fails {provant::top_lines "$text\n$text"}]] \
        [string match {*no whole*} [fails {provant::top_lines $cut}]] \
        [string match {*includes a file*} [fails {provant::top_lines $inc}]]
} -result {1 1 1}

# The inductor model's loss: R = 2 pi FQ l / Q.
tcltest::test model-ind-loss {Q and its frequency from models/inductor_q10.spice, and from a Q of 20} -body {
    set text [t::slurp [file join $::root models inductor_q10.spice]]
    set a [model::ind_loss $text]
    set b [model::ind_loss [string map {l/10 l/20} $text]]
    list [format %g [dict get $a q]] [format %g [dict get $a fq]] [format %g [dict get $b q]]
} -result {10 4.4e+09 20}

tcltest::test model-ind-loss-bad {an R of another form fails} -body {
    string match {*not one resistor*} [fails {model::ind_loss "r1 mid n {l*1e9}\n"}]
} -result 1

# ngspice logs: every analysis at the temperature asked for, no error line.
tcltest::test model-log {a log at 37 C passes at 37 C and fails at 27 C} -body {
    set log [t::slurp [file join $::cases model_bench_log_ok.txt]]
    list [model::check_log $log 37] [string match {*at 37.000000 C, not 27 C*} [fails {model::check_log $log 27}]]
} -result {2 1}

tcltest::test model-log-notes {ngspice's gmin notes inside the temperature line: the number after them is read} -body {
    set log "Doing analysis at TEMP = Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n37.000000 and TNOM = 27.000000\n"
    list [model::check_log $log 37] [string match {*at 37.000000 C, not 27 C*} [fails {model::check_log $log 27}]]
} -result {1 1}

tcltest::test model-log-bad {an error line, a stalled step, a transient op or no analysis fails} -body {
    set log [t::slurp [file join $::cases model_bench_log_ok.txt]]
    list [string match {*Error: no such vector*} [fails {model::check_log "$log\nError: no such vector x\n" 37}]] \
        [string match {*too small*} [fails {model::check_log "$log\ndoAnalyses: TRAN:  Timestep too small\n" 37}]] \
        [string match {*ransient op*} [fails {model::check_log "$log\nNote: Transient op started\n" 37}]] \
        [string match {*no analysis*} [fails {model::check_log "Circuit: x\n" 37}]]
} -result {1 1 1 1}

# op prints: supply, temperature and currents checked.
tcltest::test model-op {an op print at the supply and temperature asked for; each departure fails} -body {
    set dir [t::tmpdir]
    set good "idd = 7.1e-03\nistack = 6.7e-03\nvdd_v = 1.26\ntemp_c = 37\n"
    t::write $dir/good.txt $good
    t::write $dir/neg.txt [string map {{istack = 6.7e-03} {istack = -6.7e-03}} $good]
    t::write $dir/short.txt "idd = 7.1e-03\nvdd_v = 1.26\ntemp_c = 37\n"
    t::write $dir/garbled.txt "$good\nidd_x = 7.1e-03 2\n"
    list [format %.2g [dict get [model::op $dir/good.txt 1.26 37] istack]] \
        [string match {*1.26 V, not 1.2 V*} [fails {model::op $dir/good.txt 1.2 37}]] \
        [string match {*at 37* C, not 27 C*} [fails {model::op $dir/good.txt 1.26 27}]] \
        [string match {*istack = -0.0067 A, not positive*} [fails {model::op $dir/neg.txt 1.26 37}]] \
        [string match {*has no istack*} [fails {model::op $dir/short.txt 1.26 37}]] \
        [string match {*unparsed*} [fails {model::op $dir/garbled.txt 1.26 37}]]
} -result {0.0067 1 1 1 1 1}

# A wrdata table of the 64 S-parameters at freq, s_I_J = (10 I + J) - j (10 I + J) (a swapped I and J reads
# another value), in the order given (ngspice's is row by row; any order must read the same).
proc stable {path freq {order rows}} {
    set names {}
    for {set i 1} {$i <= 8} {incr i} {
        for {set j 1} {$j <= 8} {incr j} { lappend names [expr {$order eq "rows" ? "$i $j" : "$j $i"}] }
    }
    set head " frequency"
    set row " $freq"
    foreach n $names {
        lassign $n i j
        append head " s_${i}_$j s_${i}_$j"
        append row [format " %.15e %.15e" [expr {10 * $i + $j}] [expr {-(10 * $i + $j)}]]
    }
    t::write $path "$head\n$row\n"
}

tcltest::test model-smatrix {S read by port pair, in either column order} -body {
    set dir [t::tmpdir]
    stable $dir/a.txt 4.4e9
    stable $dir/b.txt 4.4e9 columns
    set a [model::smatrix $dir/a.txt]
    set b [model::smatrix $dir/b.txt]
    list [dict size $a] [dict get $a "2 1"] [dict get $a "1 8"] [expr {$a eq $b ? "same" : "differ"}]
} -result {64 {21.0 -21.0} {18.0 -18.0} same}

tcltest::test model-smatrix-same {the two column orders give the same matrix} -body {
    set dir [t::tmpdir]
    stable $dir/a.txt 4.4e9
    stable $dir/b.txt 4.4e9 columns
    set a [model::smatrix $dir/a.txt]
    set b [model::smatrix $dir/b.txt]
    set diff 0
    dict for {k v} $a { if {[dict get $b $k] ne $v} { incr diff } }
    set diff
} -result 0

tcltest::test model-smatrix-bad {another frequency or a missing column fails} -body {
    set dir [t::tmpdir]
    stable $dir/f.txt 4.3e9
    stable $dir/a.txt 4.4e9
    set text [t::slurp $dir/a.txt]
    set lines [split $text \n]
    set head [lrange [lindex $lines 0] 0 end-2]
    set row [lrange [lindex $lines 1] 0 end-2]
    t::write $dir/short.txt " [join $head]\n [join $row]\n"
    list [string match {*not one point*} [fails {model::smatrix $dir/f.txt}]] \
        [string match {*no column s_8_8*} [fails {model::smatrix $dir/short.txt}]]
} -result {1 1}

# params.txt: every name of interface.md once, numbers that read back.
tcltest::test model-params {params.txt holds every name once, 2 x 10 states x 64 S, currents, noise} -body {
    set s [dict create]
    for {set i 1} {$i <= 8} {incr i} {
        for {set j 1} {$j <= 8} {incr j} { dict set s "$i $j" [list [expr {0.1 * $i}] [expr {-0.01 * $j}]] }
    }
    set blocks [dict create]
    foreach range {full listen} {
        foreach state $model::states { dict set blocks $range $state [dict create s $s idd 7e-3 istack 6.7e-3] }
        dict set noise $range [dict create d1 1e-18 d2 2e-18 rfout 3e-18]
    }
    set scalars {vdd 1.2 temp 27 freq 4.4e9 z0 50 cpad 100e-15 lg 4e-9 ls 4.0000000000000007e-10 lint 1.2e-9 lout 1.15e-9
        ind_q 10.0 ind_fq 4.4e9 ccoup 1e-9 dvdd 0.06 dtemp 10 cin_full 0 cmid_full 3 cin_listen 0 cmid_listen 5}
    set text [model::params_text {"written by a test" "corner tt"} $scalars $blocks $noise]
    set names {}
    set bad 0
    foreach line [split [string trimright $text \n] \n] {
        if {[string index $line 0] eq "#"} continue
        set w [regexp -all -inline {\S+} $line]
        if {![regexp {^[a-z0-9_]+$} [lindex $w 0]]} { incr bad }
        foreach v [lrange $w 1 end] { if {![string is double -strict $v]} { incr bad } }
        lappend names [lindex $w 0]
    }
    set want {}
    foreach {k -} $scalars { lappend want $k }
    foreach range {full listen} {
        foreach state {k0 k1 k2 k3 k4 k5 k6 k7 dv dt} {
            for {set i 1} {$i <= 8} {incr i} { for {set j 1} {$j <= 8} {incr j} { lappend want s_${range}_${state}_${i}_$j } }
            lappend want idd_${range}_$state istack_${range}_$state
        }
        lappend want vn2_${range}_d1 vn2_${range}_d2 vn2_${range}_rfout
    }
    list [llength $names] [expr {[lsort $names] eq [lsort $want]}] [expr {[llength [lsort -unique $names]] == [llength $names]}] $bad \
        [regexp -line -inline {^ls .*$} $text] [regexp -line -inline {^s_listen_dt_3_2 .*$} $text]
} -result {1344 1 1 0 {{ls 4e-10}} {{s_listen_dt_3_2 3.000000000000000e-01 -2.000000000000000e-02}}}

tcltest::test model-params-bad {a scalar that is no number fails} -body {
    string match {*lg is 'x'*} [fails {model::params_text {} {lg x} {} {}}]
} -result 1

# The model's printout.
tcltest::test model-printout {every figure read, in order, other lines kept aside} -body {
    set m [model::model_output [t::slurp [file join $::cases model_bench_printout.txt]]]
    list [dict size $m] [lindex [dict keys $m] 0] [dict get $m gamma1_full] [dict get $m sep_residual]
} -result {20 model_s21_full_db 2.73178 8.11419e-8}

tcltest::test model-printout-bad {a missing figure, a NaN, a name twice, a garbled line or a model message fails} -body {
    set text [t::slurp [file join $::cases model_bench_printout.txt]]
    set missing [join [lsearch -all -inline -not -glob [split $text \n] {ct_ff*}] \n]
    set nan [string map {{gm1_ms = 41.3218} {gm1_ms = nan}} $text]
    set twice "$text\nspan_gs_pct = 3\n"
    set garbled "$text\nrezin_ohm = 114.794 ohm\n"
    set said "$text\nmodel: params.txt: singular matrix at full k3\n"
    set fatal "$text\nFATAL: model/lna_model.sv:103: model: missing parameter x\n"
    list [string match {*printed no ct_ff*} [fails {model::model_output $missing}]] \
        [string match {*gm1_ms is 'nan'*} [fails {model::model_output $nan}]] \
        [string match {*span_gs_pct stands twice*} [fails {model::model_output $twice}]] \
        [string match {*unparsed line*} [fails {model::model_output $garbled}]] \
        [string match {*singular matrix*} [fails {model::model_output $said}]] \
        [string match {*FATAL*} [fails {model::model_output $fatal}]]
} -result {1 1 1 1 1 1}

# The whole script: with no corner set it stops at once, exit 1 with the reason.
tcltest::test model-script-env {run without signoff's environment: exit 1, the variable named} -body {
    set r [t::post model.tcl {SIGNOFF_DIR {}}]
    list [dict get $r rc] [string match {*SIGNOFF_DIR is not set*} [dict get $r err]] [dict get $r figures]
} -result {1 1 {}}

# ... and a netlist that ngspice cannot read fails the bench (a failed simulation), after the decks are
# written; no figure is printed.
tcltest::test model-script-ngspice {a netlist that is not there: ngspice's failure ends the bench} -body {
    set dir [t::tmpdir]
    t::write $dir/header.spice "* empty header\n.temp 27\n.param vdd=1.2\n"
    set r [t::post model.tcl [list SIGNOFF_DIR $dir SIGNOFF_HEADER $dir/header.spice SIGNOFF_NETLIST $dir/no_such.spice \
        SIGNOFF_CORNER tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 27 SIGNOFF_TRIM_ROW 1]]
    list [dict get $r rc] [string match {*block*} [dict get $r err]] [dict get $r figures] [file exists $dir/block.sp] [file exists $dir/params.txt]
} -result {1 1 {} 1 0}

t::cleanup
