# sweep: the model over all 64 code pairs of both ranges at each corner and at a few supplies and temperatures
# between the corners, checked against the transistors (issue 7 part 3; records too long for CI). `make sweep`
# runs it after the model bench (tools/model.tcl) on the netlist under test:
#   signoff sim signoff/lna.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out OUT/run -j 2
#   signoff sim signoff/lna.toml model --corner ... --at vdd=... --at temp=... --out OUT/at_... -j 2 (between points)
# Run: tclsh tools/sweep.tcl OUT TRIM_RUN AT_RUN...   (make sweep: build/sweep build/trim/run build/sweep/at_*)
#
# Reads, and fails on anything missing, repeated or unparsed:
#   OUT/run/spec/model/<corner>/params.txt, header.spice    the model's parameters and the corner's models
#   TRIM_RUN/spec/trim/<corner>/pairs.csv, header.spice      the transistors' S21, S11 at 4.4 GHz for every
#                                                            pair (make trim; the same fixture, pads and ports)
#   AT_RUN/spec/model/<point>/params.txt, header.spice, command.log   the model bench at a between point:
#                                                            its supply, temperature, chosen codes and tr_* figures
#   the netlist of each run (RUN/netlists/lna_core.spice), which must be one and the same text
# Writes:
#   OUT/<corner>.csv    the model in sweep mode at the corner's own vdd and temp (model/lna_model_run.sv):
#                       range,cin,cmid,vdd,temp,s21_db,s11_db,s22_db,nf_db,idd_ma, both ranges, 64 pairs each
#   OUT/between/<corner>_<vdd>v_<temp>c.csv   the same at a between point, from the parameters of its nearest
#                       corner (same models, least |dvdd| / vdd span + |dtemp| / temp span of the corners) and
#                       the model's slopes (states dv and dt)
#   OUT/check.csv       corner,range,cin,cmid,model_s21_db,tr_s21_db,model_s11_db,tr_s11_db: all 64 pairs of both
#                       ranges at every corner against pairs.csv, and each between point at its chosen codes
#                       against the model bench's tr_* there (corner named <corner>@<vdd>V@<temp>C)
#   OUT/summary.txt     the agreement per corner and between point, the best and worst pairs, the worst corner
# Every fault exits 1 with the reason on stderr.

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] model.tcl]

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the specification's corners, in the order of their trim_row (signoff/lna.limits.toml)
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable header "range,cin,cmid,vdd,temp,s21_db,s11_db,s22_db,nf_db,idd_ma"
    variable check_header "corner,range,cin,cmid,model_s21_db,tr_s21_db,model_s11_db,tr_s11_db"
    variable ranges {full listen}
    # what the model bench prints for a between point: the transistors at the chosen codes and the model at
    # the point's own parameters (to split the slopes' error from the model's own)
    variable tr_names {
        tr_s21_full_db tr_s11_full_db tr_nf_full_db tr_idd_full_ma
        tr_s21_listen_db tr_s11_listen_db tr_nf_listen_db tr_idd_listen_ma
        model_s21_full_db model_s11_full_db model_s21_listen_db model_s11_listen_db s21_err_db
    }
}

proc sweep::finite {v} {
    expr {[string is double -strict $v] && ![string match -nocase *nan* $v] && ![string match -nocase *inf* $v]}
}

# The scalars of a params.txt (interface.md) that the sweep needs: dict vdd temp cin_full cmid_full
# cin_listen cmid_listen. Each must stand once, as `NAME VALUE` with a finite number; other names are the
# model's to check.
proc sweep::params {path} {
    set text [wrdata::whole $path sweep "cut short"]
    set need {vdd temp cin_full cmid_full cin_listen cmid_listen}
    set out [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*(#.*)?$} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {$name ni $need} continue
        if {[dict exists $out $name]} { error "$path line $n: $name stands twice" }
        if {[llength $words] != 2 || ![finite [lindex $words 1]]} { error "$path line $n: cannot read '$line'" }
        dict set out $name [lindex $words 1]
    }
    foreach name $need {
        if {![dict exists $out $name]} { error "$path has no $name" }
    }
    foreach name {cin_full cmid_full cin_listen cmid_listen} {
        set v [dict get $out $name]
        if {![string is integer -strict $v] || $v < 0 || $v > 7} { error "$path: $name '$v' is not a code 0 to 7" }
    }
    return $out
}

# A run's header.spice: dict libs (its .lib lines, in order: the corner's models), temp, vdd.
proc sweep::header {path} {
    set text [wrdata::whole $path sweep "cut short"]
    set libs {}
    set out [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.lib\s} $line]} {
            lappend libs [regsub -all {\s+} $line " "]
        } elseif {[regexp -nocase {^\.temp\s+(\S+)$} $line -> t]} {
            if {[dict exists $out temp]} { error "$path: two .temp lines" }
            dict set out temp $t
        } elseif {[regexp -nocase {^\.param\s+vdd\s*=\s*(\S+)$} $line -> v]} {
            if {[dict exists $out vdd]} { error "$path: two .param vdd lines" }
            dict set out vdd $v
        }
    }
    if {[llength $libs] == 0} { error "$path names no .lib (no corner models)" }
    foreach name {temp vdd} {
        if {![dict exists $out $name]} { error "$path has no .[expr {$name eq "vdd" ? "param vdd" : "temp"}] line" }
        if {![finite [dict get $out $name]]} { error "$path: $name '[dict get $out $name]' is not a number" }
    }
    dict set out libs $libs
    return $out
}

# One data line of a table keyed by code pair (the model's sweep table, the trim bench's pairs.csv): a dict
# of the header's columns, with the range one of both, cin and cmid codes 0 to 7 and the columns in numbers
# finite. Anything else fails, naming who and the line.
proc sweep::pair_row {names line who n numbers} {
    variable ranges
    set fields [split $line ,]
    if {[llength $fields] != [llength $names]} {
        error "$who line $n: unparsed line '$line' ([llength $fields] fields, the header [llength $names])"
    }
    set r [dict create]
    foreach name $names v $fields { dict set r $name $v }
    if {[dict get $r range] ni $ranges} { error "$who line $n: range '[dict get $r range]'" }
    foreach name {cin cmid} {
        set v [dict get $r $name]
        if {![string is integer -strict $v] || $v < 0 || $v > 7} { error "$who line $n: $name '$v' is not a code 0 to 7" }
    }
    foreach name $numbers {
        if {![finite [dict get $r $name]]} { error "$who line $n: $name '[dict get $r $name]' is not a finite number" }
    }
    return $r
}

# Two figures equal to the printed precision (%.4g of the model's table, a few digits of the headers).
proc sweep::same {a b} {
    expr {abs($a - $b) <= 5e-4 * max(1.0, abs($a), abs($b))}
}

# The model's table in sweep mode (its whole stdout and stderr): a dict "range cin cmid" -> dict of the
# columns, every pair of both ranges once, at the vdd and temp asked for. Any other line fails.
proc sweep::table {text vdd temp who} {
    variable header
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    if {[lindex $lines 0] ne $header} { error "$who: the first line is '[lindex $lines 0]', not the sweep header" }
    set names [split $header ,]
    set out [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set r [pair_row $names $line $who $n [lrange $names 3 end]]
        if {![same [dict get $r vdd] $vdd] || ![same [dict get $r temp] $temp]} {
            error "$who line $n: at [dict get $r vdd] V, [dict get $r temp] C, not at $vdd V, $temp C"
        }
        set key [list [dict get $r range] [dict get $r cin] [dict get $r cmid]]
        if {[dict exists $out $key]} { error "$who line $n: pair $key stands twice" }
        dict set out $key $r
    }
    if {[dict size $out] != 128} { error "$who: [dict size $out] rows, not the 128 pairs of both ranges" }
    return $out
}

# The trim bench's pairs.csv: a dict "range cin cmid" -> {s21_db s11_db}, every pair of both ranges once.
proc sweep::pairs {path} {
    set text [wrdata::whole $path sweep "cut short"]
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    set names [split [lindex $lines 0] ,]
    foreach need {range cin cmid s21_db s11_db} {
        if {$need ni $names} { error "$path has no column $need" }
    }
    set out [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set r [pair_row $names $line $path $n {s21_db s11_db}]
        set key [list [dict get $r range] [dict get $r cin] [dict get $r cmid]]
        if {[dict exists $out $key]} { error "$path line $n: pair $key stands twice" }
        dict set out $key [list [dict get $r s21_db] [dict get $r s11_db]]
    }
    if {[dict size $out] != 128} { error "$path: [dict size $out] pairs, not the 128 of both ranges" }
    return $out
}

# The figures a model bench run printed in its command.log: the names in need, each once. The log also
# holds the bench's stderr (timings, prose); a line `name = value` must be a number (model::figures).
proc sweep::printed {path need} {
    set f [model::figures [wrdata::whole $path sweep "cut short"] $path]
    foreach name $need {
        if {![dict exists $f $name]} { error "$path has no $name (did the model bench run through?)" }
    }
    return $f
}

# The nearest corner to (vdd, temp) among those with the same models (their .lib lines): least
# |dvdd| / (vdd span) + |dtemp| / (temp span), the spans those of all the corners; a tie keeps the first.
# info: dict corner -> dict vdd temp libs.
proc sweep::nearest {info vdd temp libs} {
    set vs {}
    set ts {}
    dict for {c i} $info { lappend vs [dict get $i vdd]; lappend ts [dict get $i temp] }
    set vspan [expr {max(1e-9, double([tcl::mathfunc::max {*}$vs] - [tcl::mathfunc::min {*}$vs]))}]
    set tspan [expr {max(1e-9, double([tcl::mathfunc::max {*}$ts] - [tcl::mathfunc::min {*}$ts]))}]
    set best ""
    dict for {c i} $info {
        if {[dict get $i libs] ne $libs} continue
        set d [expr {abs($vdd - [dict get $i vdd]) / $vspan + abs($temp - [dict get $i temp]) / $tspan}]
        if {$best eq "" || $d < [lindex $best 1]} { set best [list $c $d] }
    }
    if {$best eq ""} { error "no corner has the models of the point at $vdd V, $temp C: [join $libs {; }]" }
    lindex $best 0
}

# A between point's name in check.csv and its file's name under between/.
proc sweep::label {corner vdd temp} { format "%s@%gV@%gC" $corner $vdd $temp }
proc sweep::file_name {corner vdd temp} { format "%s_%gv_%gc.csv" $corner $vdd $temp }

# The model in sweep mode (the compiled vvp) on params at vdd, temp: the table's text, checked (table).
proc sweep::run_model {vvp params vdd temp who} {
    if {[catch {exec vvp -n $vvp +params=$params +mode=sweep +vdd=$vdd +temp=$temp 2>@1} out]} {
        error "$who: the model failed: $out"
    }
    set rows [table $out $vdd $temp $who]
    list [string trim $out]\n $rows
}

# The rows of check.csv for one corner: all the pairs of both ranges, the model's table against pairs.
proc sweep::check_rows {name rows pairs} {
    set out {}
    foreach key [lsort -dictionary [dict keys $rows]] {
        if {![dict exists $pairs $key]} { error "$name: the transistors have no pair $key" }
        lassign $key range ci cm
        lassign [dict get $pairs $key] t21 t11
        lappend out [list $name $range $ci $cm [dict get $rows $key s21_db] $t21 [dict get $rows $key s11_db] $t11]
    }
    return $out
}

proc sweep::csv_line {row} {
    lassign $row c r ci cm m21 t21 m11 t11
    format "%s,%s,%d,%d,%.4f,%.4f,%.4f,%.4f" $c $r $ci $cm $m21 $t21 $m11 $t11
}

# The agreement of a list of check rows: dict n, e21 (largest |S21 model - transistors|), at21 (its
# "range cin,cmid"), e11, at11.
proc sweep::agreement {rows} {
    set e21 {}
    set e11 {}
    foreach row $rows {
        lassign $row c r ci cm m21 t21 m11 t11
        lappend e21 [list "$r $ci,$cm" [expr {abs($m21 - $t21)}]]
        lappend e11 [list "$r $ci,$cm" [expr {abs($m11 - $t11)}]]
    }
    lassign [pick::worst $e21 max] at21 w21
    lassign [pick::worst $e11 max] at11 w11
    dict create n [llength $rows] e21 $w21 at21 $at21 e11 $w11 at11 $at11
}

# The best and worst pair of one range by S21 (highest, lowest) and by S11 (lowest, highest) in the
# model's table: dict best21 worst21 best11 worst11, each {cin cmid model_db transistors_db}.
proc sweep::extremes {rows pairs range} {
    set s21 {}
    set s11 {}
    foreach key [lsort -dictionary [dict keys $rows]] {
        if {[lindex $key 0] ne $range} continue
        lappend s21 [list [lrange $key 1 2] [dict get $rows $key s21_db]]
        lappend s11 [list [lrange $key 1 2] [dict get $rows $key s11_db]]
    }
    set out [dict create]
    foreach {name list sense col} [list best21 $s21 max 0 worst21 $s21 min 0 best11 $s11 min 1 worst11 $s11 max 1] {
        lassign [pick::worst $list $sense] pair v
        dict set out $name [list {*}$pair $v [lindex [dict get $pairs [list $range {*}$pair]] $col]]
    }
    return $out
}

# The summary's text: what made it and from which netlist, then each corner, the between points and the
# worst corner. corners: dict corner -> dict vdd temp rows pairs checks; between: list of dicts (label
# near vdd temp codes model tr check).
proc sweep::summary {source corners between} {
    variable ranges
    set t [list "made by make sweep (tools/sweep.tcl): $source" ""]
    lappend t "The model (model/lna_model.sv, sweep mode) against the transistors at 4.4 GHz, all 64 code pairs of each range" \
        "at each corner's own supply and temperature (transistors: the trim bench's pairs.csv, the same fixture)." \
        "Error = |model - transistors| in dB (the model's table gives 4 decimals); best and worst pairs by the" \
        "model's S21 (highest, lowest) and S11 (lowest, highest), the transistors' figure beside." ""
    set all {}
    set worst {}
    dict for {c d} $corners {
        lappend t [format "corner %s (%g V, %g C)" $c [dict get $d vdd] [dict get $d temp]]
        foreach range $ranges {
            set rows [lsearch -all -inline -index 1 -exact [dict get $d checks] $range]
            lappend all {*}$rows
            set a [agreement $rows]
            lappend t [format "  %-6s %3d pairs: largest S21 error %.4f dB (%s), largest S11 error %.4f dB (%s)" \
                $range [dict get $a n] [dict get $a e21] [dict get $a at21] [dict get $a e11] [dict get $a at11]]
            set x [extremes [dict get $d rows] [dict get $d pairs] $range]
            foreach {name words} {best21 "best S21 " worst21 "worst S21" best11 "best S11 " worst11 "worst S11"} {
                lassign [dict get $x $name] ci cm m tr
                lappend t [format "         %s pair %d,%d: model %7.2f dB, transistors %7.2f dB" $words $ci $cm $m $tr]
            }
            if {$range eq "full"} { lappend worst [list $c [lindex [dict get $x best21] 2]] }
        }
        lappend t ""
    }
    set a [agreement $all]
    lappend t [format "all corners, %d pairs: largest S21 error %.4f dB, largest S11 error %.4f dB" \
        [dict get $a n] [dict get $a e21] [dict get $a e11]]
    lassign [pick::worst $worst min] wc wv
    lappend t [format "worst corner (least best S21 of the full range over the 64 pairs, model): %s, %.2f dB" $wc $wv] ""

    lappend t "Between points: the model from the nearest corner's parameters and its slopes (states dv, dt) at another" \
        "supply and temperature, against the transistors there (the model bench run with --at: tr_*) at the chosen" \
        "codes; 'own' is the model on the point's own parameters from that run, so that own - transistors is the" \
        "model's error and model - own the slopes'."
    if {[llength $between] == 0} { error "no between point" }
    set e21 {}
    set e11 {}
    foreach b $between {
        lappend t [format "%s (from %s, %+g V, %+g C)" [dict get $b label] [dict get $b near] \
            [expr {[dict get $b vdd] - [dict get $corners [dict get $b near] vdd]}] \
            [expr {[dict get $b temp] - [dict get $corners [dict get $b near] temp]}]]
        foreach range $ranges {
            set m [dict get $b model $range]
            set tr [dict get $b tr]
            set m21 [dict get $m s21_db]
            set m11 [dict get $m s11_db]
            set t21 [dict get $tr tr_s21_${range}_db]
            set t11 [dict get $tr tr_s11_${range}_db]
            lappend e21 [list "[dict get $b label] $range" [expr {abs($m21 - $t21)}]]
            lappend e11 [list "[dict get $b label] $range" [expr {abs($m11 - $t11)}]]
            lappend t [format "  %-6s pair %d,%d: S21 model %6.2f own %6.2f transistors %6.2f dB (error %.3f dB);\
 S11 model %6.2f own %6.2f transistors %6.2f dB (error %.3f dB)" \
                $range [dict get $b codes cin_$range] [dict get $b codes cmid_$range] \
                $m21 [dict get $tr model_s21_${range}_db] $t21 [expr {abs($m21 - $t21)}] \
                $m11 [dict get $tr model_s11_${range}_db] $t11 [expr {abs($m11 - $t11)}]]
            lappend t [format "                   NF model %5.2f transistors %5.2f dB; supply current model %.3f transistors %.3f mA" \
                [dict get $m nf_db] [dict get $tr tr_nf_${range}_db] [dict get $m idd_ma] [dict get $tr tr_idd_${range}_ma]]
        }
    }
    lassign [pick::worst $e21 max] w21 m21
    lassign [pick::worst $e11 max] w11 m11
    lappend t [format "between points, %d rows: largest S21 error %.3f dB (%s), largest S11 error %.3f dB (%s)" \
        [llength $e21] $m21 $w21 $m11 $w11]
    join $t \n
}

proc sweep::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc sweep::slurp {path what} {
    if {![file isfile $path]} { error "no $what $path" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# The whole sweep: OUT, TRIM_RUN and the between points' runs, as in the header.
proc sweep::main {out trim ats} {
    variable root
    variable corners
    variable ranges
    variable check_header
    variable tr_names
    foreach old [list {*}[glob -nocomplain -directory $out *.csv] [file join $out between] [file join $out summary.txt] [file join $out model.vvp]] {
        file delete -force $old
    }
    set run [file join $out run]

    # the transistors of make trim: there, and on the same netlist
    foreach c $corners {
        if {![file isfile [file join $trim spec trim $c pairs.csv]]} {
            error "no [file join $trim spec trim $c pairs.csv]: the check needs make trim's run; run make trim first"
        }
    }
    set netlist [file join $run netlists lna_core.spice]
    set text [slurp $netlist "netlist of the model run"]
    foreach other [list $trim {*}$ats] {
        set path [file join $other netlists lna_core.spice]
        if {[slurp $path "netlist of run $other"] ne $text} {
            error "$path is not $netlist: the runs are of different netlists[expr {$other eq $trim ? " (make trim is older than the layout: run make trim again)" : ""}]"
        }
    }
    set view [expr {[string match -nocase "*extracted*" [lindex [split $text \n] 0]] ? "the extraction" : "the schematic"}]
    set commit [expr {[catch {exec git -C $root rev-parse --short HEAD} h] ? "no git commit" : "commit $h"}]
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} st] && [string trim $st] ne ""} { append commit " with local changes" }

    # every input read and checked before the model runs
    set info [dict create]
    foreach c $corners {
        set dir [file join $run spec model $c]
        set pfile [file join $dir params.txt]
        set p [params $pfile]
        set h [header [file join $dir header.spice]]
        set ht [header [file join $trim spec trim $c header.spice]]
        set vdd [dict get $p vdd]
        set temp [dict get $p temp]
        if {![same [dict get $h vdd] $vdd] || ![same [dict get $h temp] $temp]} { error "$pfile: $vdd V, $temp C, its run's header another" }
        if {[dict get $ht libs] ne [dict get $h libs] || ![same [dict get $ht vdd] $vdd] || ![same [dict get $ht temp] $temp]} {
            error "corner $c: make trim's run ([dict get $ht vdd] V, [dict get $ht temp] C) is not at the model run's conditions ($vdd V, $temp C) or models"
        }
        dict set info $c [dict create vdd $vdd temp $temp libs [dict get $h libs] params $pfile \
            pairs [pairs [file join $trim spec trim $c pairs.csv]]]
    }
    set points {}
    set seen [dict create]
    foreach at $ats {
        set dirs [lsort [glob -nocomplain -type d -directory [file join $at spec model] *]]
        if {[llength $dirs] == 0} { error "$at holds no run of the model bench" }
        foreach dir $dirs {
            set p [params [file join $dir params.txt]]
            set h [header [file join $dir header.spice]]
            set vdd [dict get $p vdd]
            set temp [dict get $p temp]
            if {![same [dict get $h vdd] $vdd] || ![same [dict get $h temp] $temp]} { error "$dir: params.txt at $vdd V, $temp C, its header another" }
            set tr [printed [file join $dir command.log] $tr_names]
            set near [nearest $info $vdd $temp [dict get $h libs]]
            set label [label $near $vdd $temp]
            if {[dict exists $seen $label]} { error "$dir: the point $label stands twice" }
            dict set seen $label 1
            lappend points [dict create label $label near $near vdd $vdd temp $temp codes $p tr $tr]
        }
    }

    set vvp [file join $out model.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp [file join $root model lna_model.sv] [file join $root model lna_model_run.sv] 2>@1} why]} {
        error "iverilog: $why"
    }

    # the corners: the model's table against every pair of the transistors
    set cdata [dict create]
    set checks {}
    foreach c $corners {
        set i [dict get $info $c]
        lassign [run_model $vvp [dict get $i params] [dict get $i vdd] [dict get $i temp] "the model at $c"] csv rows
        spit [file join $out $c.csv] $csv
        set rows_c [check_rows $c $rows [dict get $i pairs]]
        lappend checks {*}$rows_c
        dict set cdata $c [dict create vdd [dict get $i vdd] temp [dict get $i temp] rows $rows pairs [dict get $i pairs] checks $rows_c]
    }

    # the between points: the nearest corner's parameters at the point, against the transistors there
    set between {}
    foreach b $points {
        dict with b {
            lassign [run_model $vvp [dict get $info $near params] $vdd $temp "the model at $label"] csv rows
            spit [file join $out between [file_name $near $vdd $temp]] $csv
            set model [dict create]
            foreach range $ranges {
                set key [list $range [dict get $codes cin_$range] [dict get $codes cmid_$range]]
                set m [dict get $rows $key]
                dict set model $range $m
                lappend checks [list $label {*}$key [dict get $m s21_db] [dict get $tr tr_s21_${range}_db] \
                    [dict get $m s11_db] [dict get $tr tr_s11_${range}_db]]
            }
        }
        dict set b model $model
        lappend between $b
    }

    set lines [list $check_header]
    foreach row $checks { lappend lines [csv_line $row] }
    spit [file join $out check.csv] [join $lines \n]\n
    set source "the model bench's run $run on [file join $run netlists lna_core.spice] ($view, $commit),\
 the transistors of make trim's run $trim and [llength $ats] runs at between points ([join $ats {, }])"
    spit [file join $out summary.txt] [summary $source $cdata $between]\n
    puts stderr "sweep: [llength $corners] corners and [llength $between] between points into $out; check.csv [llength $checks] rows; summary.txt"
}

# The procedures above are read alone by tests/sweep.test; the sweep runs when this is the script.
if {[file normalize $::argv0] ne [file normalize [info script]]} return

provant::main [info script] {
    if {[llength $argv] < 3} { error "use: tclsh tools/sweep.tcl OUT TRIM_RUN AT_RUN... (make sweep)" }
    sweep::main [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]
}
