# tools/sweep.tcl, make sweep: what it reads (params.txt, a run's header.spice, the model's sweep table, make
# trim's pairs.csv, the model bench's command.log), the nearest corner of a between point, and the whole sweep
# on folders laid out as signoff leaves them, with the real model (Icarus) on the synthetic core of
# tests/cases/model_synth.txt and transistor figures made from the model's own table plus known offsets, so
# that the agreement it reports is known. tests/cases/sweep_header.spice is make trim's header of tt and
# tests/cases/sweep_command.log an excerpt of the model bench's command.log at ff_cold (design readouts cut).
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root tools sweep.tcl]

set ::synth [t::slurp [file join $::cases model_synth.txt]]

proc fails {script} {
    if {[catch {uplevel 1 $script} why]} { return $why }
    return "no error"
}

# The synthetic params.txt at another supply and temperature (and other edits: {regexp replacement} ...).
proc params_text {vdd temp {edits {}}} {
    set text $::synth
    regsub -line {^vdd .*$} $text "vdd $vdd" text
    regsub -line {^temp .*$} $text "temp $temp" text
    foreach {re sub} $edits { regsub -line $re $text $sub text }
    return $text
}
proc header_text {process vdd temp} {
    return "* $process\n.lib /kit/cornerMOSlv.lib mos_$process\n.lib /kit/cornerRES.lib res_$process\n.temp $temp\n.param vdd=$vdd\n.param trim_row=1\n"
}

# tcltest: params.txt
tcltest::test sweep-params {the scalars of a params.txt: supply, temperature and the chosen codes} -body {
    set p [sweep::params [file join $::cases model_synth.txt]]
    lmap k {vdd temp cin_full cmid_full cin_listen cmid_listen} { dict get $p $k }
} -result {1.2 16.85 2 5 6 1}

tcltest::test sweep-params-bad {a missing, repeated or unreadable name, or a code out of range, fails} -body {
    set dir [t::tmpdir]
    set missing [t::write [file join $dir a.txt] [params_text 1.2 27 {{^cmid_listen .*\n} {}}]]
    set twice [t::write [file join $dir b.txt] [params_text 1.2 27 {{^(temp .*)$} "\\1\n\\1"}]]
    set garbled [t::write [file join $dir c.txt] [params_text 1.2 27 {{^vdd .*$} "vdd 1.2 V"}]]
    set wide [t::write [file join $dir d.txt] [params_text 1.2 27 {{^cin_full .*$} "cin_full 8"}]]
    set nan [t::write [file join $dir e.txt] [params_text nan 27]]
    list [string match {*has no cmid_listen*} [fails {sweep::params $missing}]] \
        [string match {*temp stands twice*} [fails {sweep::params $twice}]] \
        [string match {*cannot read 'vdd 1.2 V'*} [fails {sweep::params $garbled}]] \
        [string match {*cin_full '8' is not a code*} [fails {sweep::params $wide}]] \
        [string match {*cannot read 'vdd nan'*} [fails {sweep::params $nan}]] \
        [string match {*no file*} [fails {sweep::params [file join $dir none.txt]}]]
} -result {1 1 1 1 1 1}

# a run's header
tcltest::test sweep-header {a header.spice: the corner's .lib lines, .temp and vdd} -body {
    set h [sweep::header [file join $::cases sweep_header.spice]]
    list [llength [dict get $h libs]] [lindex [dict get $h libs] 0] [dict get $h temp] [dict get $h vdd]
} -result {6 {.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt} 27 1.2}

tcltest::test sweep-header-bad {a header with no .lib, no .temp or two vdd fails} -body {
    set dir [t::tmpdir]
    set text [t::slurp [file join $::cases sweep_header.spice]]
    set nolib [t::write [file join $dir a.spice] [join [lsearch -all -inline -not -glob [split $text \n] .lib*] \n]]
    set notemp [t::write [file join $dir b.spice] [string map {{.temp 27} {}} $text]]
    set twice [t::write [file join $dir c.spice] "$text.param vdd=1.3\n"]
    list [string match {*no .lib*} [fails {sweep::header $nolib}]] [string match {*no .temp*} [fails {sweep::header $notemp}]] \
        [string match {*two .param vdd*} [fails {sweep::header $twice}]]
} -result {1 1 1}

# the model's table: made once here by the real model on the synthetic file
set ::vvp [file join [t::tmpdir] model.vvp]
set ::compiled [catch {exec iverilog -g2012 -o $::vvp [file join $::root model lna_model.sv] [file join $::root model lna_model_run.sv] 2>@1} ::compile_log]
set ::table [lindex [sweep::run_model $::vvp [file join $::cases model_synth.txt] 1.2 16.85 synthetic] 0]

tcltest::test sweep-table {the model's sweep table: 128 rows, each pair of both ranges once, at the supply and temperature asked} -body {
    set rows [sweep::table $::table 1.2 16.85 synthetic]
    list $::compiled [dict size $rows] [dict get $rows {listen 7 0} cmid] [dict get $rows {full 2 5} vdd] [dict get $rows {full 2 5} temp] \
        [lindex [split $::table \n] 0]
} -result {0 128 0 1.2 16.85 range,cin,cmid,vdd,temp,s21_db,s11_db,s22_db,nf_db,idd_ma}

tcltest::test sweep-table-bad {a cut row, a pair twice or missing, a message line, nan, or another supply fails} -body {
    set lines [split [string trim $::table] \n]
    set cut [join [lreplace $lines 5 5 [join [lrange [split [lindex $lines 5] ,] 0 6] ,]] \n]
    set twice [join [lreplace $lines 5 5 [lindex $lines 4]] \n]
    set short [join [lrange $lines 0 end-1] \n]
    set message [join [linsert $lines 3 "model: singular matrix at full 1,2"] \n]
    set nan [join [lreplace $lines 5 5 [regsub {,[^,]*$} [lindex $lines 5] ,nan]] \n]
    list [string match {*unparsed line*} [fails {sweep::table $cut 1.2 16.85 t}]] \
        [string match {*stands twice*} [fails {sweep::table $twice 1.2 16.85 t}]] \
        [string match {*127 rows*} [fails {sweep::table $short 1.2 16.85 t}]] \
        [string match {*unparsed line 'model: singular*} [fails {sweep::table $message 1.2 16.85 t}]] \
        [string match {*idd_ma 'nan'*} [fails {sweep::table $nan 1.2 16.85 t}]] \
        [string match {*not at 1.26 V*} [fails {sweep::table $::table 1.26 16.85 t}]] \
        [string match {*the model failed*} [fails {sweep::run_model $::vvp [t::write [file join [t::tmpdir] p.txt] [params_text 1.2 27 {{^lint .*\n} {}}]] 1.2 27 t}]]
} -result {1 1 1 1 1 1 1}

# make trim's pairs.csv, written here from the model's table: S21 + offset, S11 - offset
proc pairs_text {table off21 off11} {
    set lines [list "range,cin,cmid,s21_db,s11_db,k_min,k_freq_hz,delta_max,delta_freq_hz,stable"]
    dict for {key r} [sweep::table $table [lindex [split [lindex [split $table \n] 1] ,] 3] [lindex [split [lindex [split $table \n] 1] ,] 4] t] {
        set a [expr {[dict exists $off21 $key] ? [dict get $off21 $key] : 0.0}]
        set b [expr {[dict exists $off11 $key] ? [dict get $off11 $key] : 0.0}]
        lappend lines [format "%s,%s,%s,%.6f,%.6f,1.5,5e9,0.99,1e8,1" {*}$key [expr {[dict get $r s21_db] + $a}] [expr {[dict get $r s11_db] - $b}]]
    }
    join $lines \n
}

tcltest::test sweep-pairs {pairs.csv: the transistors' S21 and S11 of every pair} -body {
    set path [t::write [file join [t::tmpdir] pairs.csv] [pairs_text $::table {{full 3 4} 0.25} {}]\n]
    set p [sweep::pairs $path]
    set r [sweep::table $::table 1.2 16.85 t]
    list [dict size $p] [t::near [lindex [dict get $p {full 3 4}] 0] [expr {[dict get $r {full 3 4} s21_db] + 0.25}] 1e-4]
} -result {128 ok}

tcltest::test sweep-pairs-bad {pairs.csv cut short, a pair missing or twice, or a column missing fails} -body {
    set dir [t::tmpdir]
    set lines [split [pairs_text $::table {} {}] \n]
    set cut [t::write [file join $dir a.csv] [join $lines \n]]
    set missing [t::write [file join $dir b.csv] [join [lrange $lines 0 end-1] \n]\n]
    set twice [t::write [file join $dir c.csv] [join [lreplace $lines 9 9 [lindex $lines 8]] \n]\n]
    set nocol [t::write [file join $dir d.csv] [join [lreplace $lines 0 0 [string map {s11_db s11} [lindex $lines 0]]] \n]\n]
    list [string match {*does not end in a newline*} [fails {sweep::pairs $cut}]] [string match {*127 pairs*} [fails {sweep::pairs $missing}]] \
        [string match {*stands twice*} [fails {sweep::pairs $twice}]] [string match {*no column s11_db*} [fails {sweep::pairs $nocol}]]
} -result {1 1 1 1}

# the model bench's printout
tcltest::test sweep-printed {command.log: the transistors' figures among the bench's prose} -body {
    set f [sweep::printed [file join $::cases sweep_command.log] $sweep::tr_names]
    list [dict get $f tr_s21_full_db] [dict get $f tr_s11_listen_db] [dict get $f tr_idd_listen_ma] [dict get $f model_s21_full_db]
} -result {24.5294 -11.0671 2.97834 24.5294}

tcltest::test sweep-printed-bad {a figure missing, twice, or not a number fails} -body {
    set dir [t::tmpdir]
    set text [t::slurp [file join $::cases sweep_command.log]]
    set missing [t::write [file join $dir a.log] [regsub -line {^tr_s11_listen_db.*\n} $text {}]]
    set twice [t::write [file join $dir b.log] "$text\ntr_s21_full_db = 24.5\n"]
    set nan [t::write [file join $dir c.log] [regsub -line {^tr_nf_full_db = .*$} $text {tr_nf_full_db = nan}]]
    list [string match {*has no tr_s11_listen_db*} [fails {sweep::printed $missing $sweep::tr_names}]] \
        [string match {*tr_s21_full_db stands twice*} [fails {sweep::printed $twice $sweep::tr_names}]] \
        [string match {*not a number*} [fails {sweep::printed $nan $sweep::tr_names}]]
} -result {1 1 1}

# the nearest corner
set ::info [dict create \
    tt      {vdd 1.2  temp 27  libs tt} \
    ss_cold {vdd 1.08 temp -20 libs ss} \
    ss_hot  {vdd 1.08 temp 85  libs ss} \
    ff_cold {vdd 1.32 temp -20 libs ff} \
    ff_hot  {vdd 1.32 temp 85  libs ff}]

tcltest::test sweep-nearest {the nearest corner of the same models (spans 0.24 V, 105 C)} -body {
    list [sweep::nearest $::info 1.14 0 tt] [sweep::nearest $::info 1.08 27 ss] [sweep::nearest $::info 1.08 40 ss] \
        [sweep::nearest $::info 1.2 50 ff] [sweep::nearest $::info 1.32 20 ff] \
        [string match {*no corner has the models*} [fails {sweep::nearest $::info 1.2 27 sf}]]
} -result {tt ss_cold ss_hot ff_hot ff_cold 1}

tcltest::test sweep-names {a between point's name and file} -body {
    list [sweep::label tt 1.14 27] [sweep::file_name tt 1.14 27] [sweep::label ss_cold 1.08 -5.0] [sweep::file_name ff_hot 1.26 55.0]
} -result {tt@1.14V@27C tt_1.14v_27c.csv ss_cold@1.08V@-5C ff_hot_1.26v_55c.csv}

# The whole sweep on two corners (tt and ss_cold, with the synthetic core's parameters at its own 1.2 V,
# 16.85 C, and the model's table of that, ::table, for the transistors' pairs) and one between point (ss
# models at 1.26 V, 26.85 C: from ss_cold) whose transistors print S21 20 dB and S11 -15 dB. Offsets in the
# pairs: S21 0.3 dB at ss_cold listen 5,2, S11 0.2 dB at tt full 0,7. The model runs three times in all.
set ::conds {tt tt ss_cold ss}
proc mk {path} { file mkdir $path; return $path }
proc layout {dir} {
    set netlist "* lna_core, extracted by Magic\n.subckt lna_core rfg s1\n.ends\n"
    foreach run [list out/run trim out/at] { t::write [file join [mk [file join $dir $run netlists]] lna_core.spice] $netlist }
    dict for {c proc} $::conds {
        set mdir [mk [file join $dir out run spec model $c]]
        t::write [file join $mdir params.txt] $::synth
        t::write [file join $mdir header.spice] [header_text $proc 1.2 16.85]
        set tdir [mk [file join $dir trim spec trim $c]]
        t::write [file join $tdir header.spice] [header_text $proc 1.2 16.85]
        set off21 [expr {$c eq "ss_cold" ? {{listen 5 2} 0.3} : {}}]
        set off11 [expr {$c eq "tt" ? {{full 0 7} -0.2} : {}}]
        t::write [file join $tdir pairs.csv] [pairs_text $::table $off21 $off11]\n
    }
    set adir [mk [file join $dir out at spec model ss_cold_vdd_1.26_temp_26.85]]
    t::write [file join $adir params.txt] [params_text 1.26 26.85]
    t::write [file join $adir header.spice] [header_text ss 1.26 26.85]
    set log "ss_cold: trim_row 2\n"
    foreach {name value} {s21_err_db 0.01 tr_s21_full_db 20 tr_s11_full_db -15 tr_nf_full_db 3.1 tr_idd_full_ma 7.1
            tr_s21_listen_db 20 tr_s11_listen_db -15 tr_nf_listen_db 3.5 tr_idd_listen_ma 2.6
            model_s21_full_db 19 model_s11_full_db -14 model_s21_listen_db 19 model_s11_listen_db -14} {
        append log "$name = $value\n"
    }
    t::write [file join $adir command.log] "${log}ss_cold: 30.0 s in all\n"
    return $dir
}
proc sweep_in {dir} {
    set saved $sweep::corners
    set sweep::corners [dict keys $::conds]
    set rc [catch {sweep::main [file join $dir out] [file join $dir trim] [list [file join $dir out at]]} why]
    set sweep::corners $saved
    list $rc $why
}
set ::base [layout [t::tmpdir]]
# fault cases are copies of the laid-out folders, edited
proc variant_dir {edit} {
    set dir [file join [t::tmpdir] v]
    file copy $::base $dir
    uplevel 1 [list set dir $dir]
    uplevel 1 $edit
    return $dir
}
set ::fault(no_trim) [variant_dir {file delete [file join $dir trim spec trim ss_cold pairs.csv]}]
set ::fault(stale) [variant_dir {t::write [file join $dir trim netlists lna_core.spice] "* lna_core, extracted by Magic\n.subckt lna_core rfg\n.ends\n"}]
set ::fault(no_tr) [variant_dir {
    set log [file join $dir out at spec model ss_cold_vdd_1.26_temp_26.85 command.log]
    t::write $log [regsub -line {^tr_s11_listen_db.*\n} [t::slurp $log] {}]
}]
set ::fault(trim_cond) [variant_dir {t::write [file join $dir trim spec trim tt header.spice] [header_text tt 1.2 27]}]
set ::main [sweep_in $::base]

tcltest::test sweep-main {the whole sweep: the tables, the between point, check.csv and the agreement in summary.txt} -body {
    set out [file join $::base out]
    set check [split [string trim [t::slurp [file join $out check.csv]]] \n]
    set summary [t::slurp [file join $out summary.txt]]
    set tt [split [string trim [t::slurp [file join $out tt.csv]]] \n]
    list {*}$::main [lindex $tt 0] [llength $tt] [lindex $check 0] [llength $check] \
        [glob -tails -directory [file join $out between] *] [llength [lsearch -all $check {ss_cold@1.26V@26.85C,*}]] \
        [regexp {^made by make sweep \(tools/sweep.tcl\): [^\n]*the extraction} $summary] \
        [regexp {corner ss_cold \(1.2 V, 16.85 C\)\n  full   +64 pairs: largest S21 error 0.0000 dB[^\n]*\n[^c]*listen +64 pairs: largest S21 error 0.3000 dB \(listen 5,2\)} $summary] \
        [regexp {corner tt [^\n]*\n  full   +64 pairs: [^\n]*largest S11 error 0.2000 dB \(full 0,7\)} $summary] \
        [regexp {all corners, 256 pairs: largest S21 error 0.3000 dB, largest S11 error 0.2000 dB} $summary] \
        [regexp {ss_cold@1.26V@26.85C \(from ss_cold, \+0.06 V, \+10 C\)} $summary] \
        [regexp {worst corner \(least best S21 of the full range over the 64 pairs, model\): tt, } $summary]
} -result {0 {} range,cin,cmid,vdd,temp,s21_db,s11_db,s22_db,nf_db,idd_ma 129 corner,range,cin,cmid,model_s21_db,tr_s21_db,model_s11_db,tr_s11_db 259 ss_cold_1.26v_26.85c.csv 2 1 1 1 1 1 1}

tcltest::test sweep-main-between {the between point's rows: the model's figures at the chosen codes, the transistors' printout, the error} -body {
    set out [file join $::base out]
    set check [split [string trim [t::slurp [file join $out check.csv]]] \n]
    set b [split [lsearch -inline $check {ss_cold@1.26V@26.85C,full,*}] ,]
    set l [split [lsearch -inline $check {ss_cold@1.26V@26.85C,listen,*}] ,]
    set m [split [lsearch -inline [split [t::slurp [file join $out between ss_cold_1.26v_26.85c.csv]] \n] {full,2,5,*}] ,]
    set summary [t::slurp [file join $out summary.txt]]
    set e21 [expr {abs([lindex $m 5] - 20)}]
    list [lrange $b 1 3] [lrange $l 1 3] [t::near [lindex $b 4] [lindex $m 5] 1e-4] [lindex $b 5] [lindex $l 7] \
        [expr {[string first [format "between points, 2 rows: largest S21 error %.3f dB" $e21] $summary] >= 0}]
} -result {{full 2 5} {listen 6 1} ok 20.0000 -15.0000 1}

tcltest::test sweep-main-no-trim {no make trim run: fails and says to run make trim, before the model is compiled} -body {
    lassign [sweep_in $::fault(no_trim)] rc why
    list $rc [string match {*ss_cold/pairs.csv: the check needs make trim's run; run make trim first} $why] \
        [file exists [file join $::fault(no_trim) out model.vvp]]
} -result {1 1 0}

tcltest::test sweep-main-stale-trim {make trim's run of another netlist fails} -body {
    lassign [sweep_in $::fault(stale)] rc why
    list $rc [string match {*different netlists (make trim is older than the layout: run make trim again)} $why]
} -result {1 1}

tcltest::test sweep-main-trim-conditions {make trim's run at another temperature fails} -body {
    lassign [sweep_in $::fault(trim_cond)] rc why
    list $rc [string match {corner tt: make trim's run (1.2 V, 27 C) is not at the model run's conditions (1.2 V, 16.85 C)*} $why]
} -result {1 1}

tcltest::test sweep-main-no-tr {a between point whose bench printed no tr_s11_listen_db fails, and leaves no check.csv} -body {
    lassign [sweep_in $::fault(no_tr)] rc why
    list $rc [string match {*has no tr_s11_listen_db*} $why] [file exists [file join $::fault(no_tr) out check.csv]]
} -result {1 1 0}

tcltest::test sweep-script-usage {the script without its arguments exits 1 with its use} -body {
    set r [t::post sweep.tcl {}]
    list [dict get $r rc] [string match {*use: tclsh tools/sweep.tcl OUT TRIM_RUN AT_RUN...*} [dict get $r err]]
} -result {1 1}

if {![info exists ::keep]} { t::cleanup }
