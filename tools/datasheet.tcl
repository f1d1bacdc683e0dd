# datasheet: doc/datasheet.md, its PNG plots and the Touchstone files, from one signoff output folder.
# (architecture.md, Datasheet; issue 7 part 5). `make datasheet` runs it.
#
# Run, from the project's root:
#   tclsh tools/datasheet.tcl ?RUN? ?-core REPORT? ?-trim TABLE? ?-sweep DIR? ?-trimrun DIR? ?-doc DIR? ?-s2p DIR? ?-work DIR?
#     RUN     a signoff output folder (signoff run, or signoff sim with --out): default build/signoff/lna
#     -core   the drawn core's report (area, DRC, LVS): default build/signoff/lna_core/report.json
#     -trim   the trim table: default trim/table.csv
#     -sweep  the model sweep of `make sweep`: default build/sweep (its absence is stated in the datasheet)
#     -trimrun the trim bench's run of `make trim`: default build/trim/run (needed: each bank's effect)
#     -doc    where datasheet.md and ds_*.png go: default doc
#     -s2p    where lna_<corner>_<range>.s2p go: default build/datasheet/s2p
#     -work   gnuplot's data files: default build/datasheet/plot
#
# Reads from RUN: spec/table.md and spec/values.csv (signoff's own), report.json when the run wrote one
# (signoff run; signoff sim writes none), netlists/ (which view of lna_core was simulated), and each bench's
# run folders spec/<bench>/<corner>/: sp_full and sp_listen (sp.txt), nf, op, stab (at every corner of the
# trim table), merged and package (each corner), power and iip3 (where they ran). A figure of a bench is a "name = number" line that the bench
# or its post script printed (run.log, post.log). S-parameters, flatness, K and Delta are taken from the
# wrdata tables with the measurement library (tools/pick.tcl, tools/sparam.tcl) and must agree with what
# the run's post scripts printed. From the trim bench's run (-trimrun) spec/trim/<corner>/: pairs.csv (every
# code pair's S21 and S11 at 4.4 GHz) and trim.csv (the chosen pair), for each bank's effect. The start-up
# search's benches where the run holds them (a missing one is said so): model's search record and pdet, cmpaz
# (with its <corner>_sample_<n> folders) at each corner; pdet_lna, loop, flow and logic at tt.
# Every missing input that the datasheet needs is an error naming it: exit 1, nothing half-written.

source [file join [file dirname [file normalize [info script]]] lib.tcl]
package require csv
package require json
package require sha256

namespace eval ds {
    variable tools [file dirname [file normalize [info script]]]
    # S-parameter plots and Touchstone files span 2 to 7 GHz; the spot figures are at 4.4 GHz and the
    # flatness is over 4 to 5 GHz (specification, Trim table and datasheet).
    variable f_lo 2e9
    variable f_hi 7e9
    variable f0 4.4e9
    variable band {4e9 5e9}
    variable ranges {full sp_full listen sp_listen}
}

# ---------------------------------------------------------------------------------------------------
# Small readers

proc ds::slurp {path what} {
    if {![file isfile $path]} { error "no $what: $path is missing" }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[string trim $text] eq ""} { error "$what $path is empty" }
    return $text
}

# A CSV file with a header row, lines starting with # skipped: a list of dicts, one a row. Each name of
# need must be a column; a row with another number of fields than the header is an error.
proc ds::csv_rows {path what need} {
    set text [ds::slurp $path $what]
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*(#.*)?$}]
    if {[llength $lines] < 2} { error "$what $path has no rows under its header" }
    set names [csv::split [lindex $lines 0]]
    foreach n $need {
        if {$n ni $names} { error "$what $path has no column $n (it has: [join $names {, }])" }
    }
    set rows {}
    set k 1
    foreach line [lrange $lines 1 end] {
        incr k
        set fields [csv::split $line]
        if {[llength $fields] != [llength $names]} {
            error "$what $path: row $k has [llength $fields] fields, the header [llength $names]"
        }
        set r [dict create]
        foreach n $names v $fields { dict set r $n $v }
        lappend rows $r
    }
    return $rows
}

# The figures a run printed: "name = number" lines of run.log and post.log (a deck and its post script)
# and command.log (a command bench); a measure's line, which carries from= and to=, is not one. A dict
# name -> list of the distinct values printed under it (signoff judges each value printed under a name).
proc ds::printed {dir} {
    set figures [dict create]
    foreach log {run.log post.log command.log} {
        set path [file join $dir $log]
        if {![file isfile $path]} continue
        set f [open $path]
        foreach line [split [read $f] \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                    && [string is double -strict $value]} {
                if {![dict exists $figures $name] || $value ni [dict get $figures $name]} {
                    dict lappend figures $name $value
                }
            }
        }
        close $f
    }
    return $figures
}

# The one value of a figure that the datasheet needs: none, or two different values, is an error.
proc ds::figure {figures name dir} {
    if {![dict exists $figures $name]} { error "$dir: the run printed no $name" }
    set values [dict get $figures $name]
    if {[llength $values] != 1} { error "$dir prints $name [llength $values] times with different values ([join $values {, }]): the datasheet needs one" }
    lindex $values 0
}

# The folder of one bench at one corner; an error naming it when the run does not hold it.
proc ds::rundir {run bench corner} {
    set dir [file join $run spec $bench $corner]
    if {![file isdirectory $dir]} { error "no run of bench $bench at corner $corner: $dir is missing" }
    return $dir
}

# Process, supply and temperature of a run folder, from the first line signoff writes into its deck:
# "* run at ss, 1.08 V, -20 C, ...". A dict process vdd temp.
proc ds::conditions {dir} {
    set path [file join $dir run.sp]
    set text [ds::slurp $path "deck"]
    set first [lindex [split $text \n] 0]
    if {![regexp {^\*\s*run at\s+(\w+),\s*([-0-9.eE+]+)\s*V,\s*([-0-9.eE+]+)\s*C} $first -> p v t]} {
        error "$path: its first line does not say the corner's conditions: $first"
    }
    dict create process $p vdd $v temp $t
}

# ---------------------------------------------------------------------------------------------------
# The run: which view of lna_core, which commit, when.

# The view of lna_core that the run simulated, from RUN/netlists (signoff writes the schematic as
# lna_core.schematic.spice and the extraction as lna_core.spice, first line "* lna_core, extracted by
# ..."), checked against each run folder's cells.spice given in dirs: "extracted layout" or "schematic".
proc ds::view {run dirs} {
    set files [glob -nocomplain -directory [file join $run netlists] lna_core.spice lna_core.*.spice]
    if {[llength $files] != 1} {
        error "$run/netlists holds [llength $files] netlists of lna_core, not one: the run's view is unknown"
    }
    set name [file tail [lindex $files 0]]
    if {$name eq "lna_core.spice"} {
        set first [lindex [split [ds::slurp [lindex $files 0] netlist] \n] 0]
        if {![string match -nocase "*extracted*" $first]} { error "$name is not an extraction (first line: $first)" }
        set view "extracted layout"
    } elseif {$name eq "lna_core.schematic.spice"} {
        set view schematic
    } else {
        error "$run/netlists/$name: a view of lna_core that the datasheet does not know"
    }
    foreach dir $dirs {
        set cells [ds::slurp [file join $dir cells.spice] "cells of the run"]
        set extracted [regexp -line -nocase {^\*\s*lna_core, extracted} $cells]
        if {$extracted != ($view eq "extracted layout")} {
            error "$dir/cells.spice simulated another view of lna_core than $run/netlists ($view)"
        }
    }
    return $view
}

# sha256 of one file of a commit (binary), or "" when the commit does not hold it.
proc ds::blob_sha {commit path} {
    if {[catch {open |[list git cat-file blob $commit:$path 2>@1] rb} pipe]} { return "" }
    set data [read $pipe]
    if {[catch {close $pipe}]} { return "" }
    sha2::sha256 -hex -- $data
}

# The commit whose tracked files equal the run's inputs (report.json "inputs": path -> sha256): HEAD when
# it does, else the newest of the last 40 commits that changed one of them and holds them all. A dict commit
# (short id, or "" when none does), date, head (1 when it is HEAD), checked (how many tracked inputs),
# untracked (inputs that git does not hold, such as build/), differ (the inputs that differ from HEAD's).
proc ds::inputs_commit {inputs} {
    set tracked [dict create]
    set untracked {}
    dict for {path sha} $inputs {
        set norm [ds::normpath $path]
        if {[catch {exec git ls-files --error-unmatch -- $norm 2>@1}]} {
            lappend untracked $norm
        } else {
            dict set tracked $norm $sha
        }
    }
    set untracked [lsort -unique $untracked]
    set candidates [list HEAD]
    if {[dict size $tracked]} {
        catch { lappend candidates {*}[split [exec git log --format=%H -n 40 -- {*}[dict keys $tracked]] \n] }
    }
    set differ {}
    foreach commit $candidates {
        set bad {}
        dict for {path sha} $tracked {
            if {[ds::blob_sha $commit $path] ne $sha} { lappend bad $path }
        }
        if {$commit eq "HEAD"} { set differ $bad }
        if {[llength $bad] == 0} {
            set bad $differ
            set short [exec git rev-parse --short $commit]
            set date [exec git show -s --format=%cd --date=format:%Y-%m-%d $commit]
            return [dict create commit $short date $date head [expr {$commit eq "HEAD"}] checked [dict size $tracked] untracked $untracked differ [lsort -unique $bad]]
        }
    }
    dict create commit "" date "" head 0 checked [dict size $tracked] untracked $untracked differ [lsort -unique $differ]
}

# "bench/../ip/x.spice" -> "ip/x.spice"
proc ds::normpath {path} {
    set out {}
    foreach part [file split $path] {
        if {$part eq ".."} { set out [lrange $out 0 end-1] } elseif {$part ne "."} { lappend out $part }
    }
    file join {*}$out
}

proc ds::read_json {path what} {
    set text [ds::slurp $path $what]
    if {[catch {json::json2dict $text} d]} { error "$what $path is not JSON: $d" }
    return $d
}

# The identity of the run, as lines of text (never assumed: each from the run's own files).
proc ds::identity {run view} {
    set values [file join $run spec values.csv]
    set when [clock format [file mtime $values] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set lines {}
    set report [file join $run report.json]
    if {[file isfile $report]} {
        set r [ds::read_json $report "run report"]
        set verdict [expr {[dict exists $r verdict] ? [dict get $r verdict] : "not recorded"}]
        set name [expr {[dict exists $r name] ? [dict get $r name] : "not recorded"}]
        lappend lines "- run: `signoff run` of configuration `$name` into `$run`; its verdict in report.json: **$verdict**"
        if {[dict exists $r inputs]} {
            set c [ds::inputs_commit [dict get $r inputs]]
            if {[dict get $c commit] ne ""} {
                set u [dict get $c untracked]
                if {[dict get $c head]} {
                    set which "HEAD, [dict get $c commit] ([dict get $c date]), holds all [dict get $c checked] tracked inputs of the run as it read them"
                } else {
                    set which "[dict get $c commit] ([dict get $c date]), the last commit that changed one of the run's [dict get $c checked] tracked inputs, holds them all as the run read them (HEAD differs in: [join [lmap p [dict get $c differ] {string cat `$p`}] {, }])"
                }
                lappend lines "- commit: $which (sha256 in report.json)[expr {[llength $u] ? "; built inputs, not in git: [join [lmap p $u {string cat `$p`}] {, }]" : ""}]"
            } else {
                lappend lines "- commit: none of the last commits holds the run's inputs (a modified tree); differing from HEAD: [join [lmap p [dict get $c differ] {string cat `$p`}] {, }]"
            }
        } else {
            lappend lines "- commit: not recorded (report.json lists no inputs)"
        }
    } else {
        lappend lines "- run: `signoff sim` into `$run` (no report.json: not a sign-off run, and no record of its commit or inputs)"
    }
    lappend lines "- date: $when (the time of spec/values.csv)"
    lappend lines "- netlist: lna_core **$view** (from `$run/netlists` and each bench folder's cells.spice), with the four lumped inductors outside"
    return $lines
}

# ---------------------------------------------------------------------------------------------------
# S-parameters

# An sp.txt table: a dict f s11 s21 s12 s22 (complex {re im}), which must span f_lo to f_hi.
proc ds::sp_table {path} {
    variable f_lo
    variable f_hi
    if {![file isfile $path]} { error "no S-parameter table: $path is missing" }
    set t [wrdata::read $path]
    set f [wrdata::real $t frequency]
    pick::rising $f
    if {[lindex $f 0] > $f_lo * (1 + 1e-9) || [lindex $f end] < $f_hi * (1 - 1e-9)} {
        error "$path spans [lindex $f 0] to [lindex $f end] Hz, not $f_lo to $f_hi"
    }
    dict create f $f s11 [wrdata::complex $t s_1_1] s21 [wrdata::complex $t s_2_1] \
        s12 [wrdata::complex $t s_1_2] s22 [wrdata::complex $t s_2_2] path $path
}

# The Touchstone text of one table, points from f_lo to f_hi: comment lines (each given without its "!"),
# the option line '# Hz S RI R 50', then f S11 S21 S12 S22 as re im pairs (Touchstone 1.1 order).
proc ds::touchstone {sp comments} {
    variable f_lo
    variable f_hi
    set text ""
    foreach c $comments { append text "! $c\n" }
    append text "# Hz S RI R 50\n"
    foreach f [dict get $sp f] a [dict get $sp s11] b [dict get $sp s21] c [dict get $sp s12] d [dict get $sp s22] {
        if {$f < $f_lo * (1 - 1e-9) || $f > $f_hi * (1 + 1e-9)} continue
        append text [format "%.6e" $f]
        foreach z [list $a $b $c $d] { append text [format " % .9e % .9e" {*}$z] }
        append text \n
    }
    return $text
}

# S21, S11, S22 at f0 (interpolated in dB, as tools/post_sp.tcl) and the flatness of S21 over the band.
proc ds::sp_spot {sp} {
    variable f0
    variable band
    set f [dict get $sp f]
    set s21 [sparam::dbs [dict get $sp s21]]
    dict create s21_db [pick::at $f $s21 $f0] \
        s11_db [pick::at $f [sparam::dbs [dict get $sp s11]] $f0] \
        s22_db [pick::at $f [sparam::dbs [dict get $sp s22]] $f0] \
        flatness_db [pick::flatness $f $s21 {*}$band]
}

# A computed figure against the one the run's post script printed (same library, so they agree to its
# printed digits); a disagreement means that the datasheet reads another table than the run judged.
proc ds::agree {what mine printed} {
    if {abs($mine - $printed) > 1e-3 * max(1.0, abs($printed))} {
        error "$what: the datasheet reads $mine, the run printed $printed"
    }
}

# ---------------------------------------------------------------------------------------------------
# Trim table, values, sweep

proc ds::trim_rows {path} {
    set need {corner range cin cmid s21_db s11_db nf_db k_min status fixed_cin fixed_cmid fixed_s21_db fixed_s11_db fixed_nf_db fixed_k_min}
    set rows [ds::csv_rows $path "trim table" $need]
    foreach r $rows {
        foreach n {s21_db s11_db nf_db k_min fixed_s21_db fixed_s11_db fixed_nf_db fixed_k_min} {
            if {![string is double -strict [dict get $r $n]]} { error "trim table $path: $n '[dict get $r $n]' is not a number" }
        }
        foreach n {cin cmid fixed_cin fixed_cmid} {
            set v [dict get $r $n]
            if {![string is integer -strict $v] || $v < 0 || $v > 7} { error "trim table $path: $n '$v' is not a code 0 to 7" }
        }
        if {[dict get $r range] ni {full listen}} { error "trim table $path: range '[dict get $r range]'" }
    }
    return $rows
}

# The trim table's own statement of the netlist it was made on (its first comment line), or "".
proc ds::trim_source {path} {
    set first [lindex [split [ds::slurp $path "trim table"] \n] 0]
    if {[regexp {netlist:\s*([^;)]+)} $first -> n]} { return [string trim $n] }
    return ""
}

# The corners of the trim table, in its order, each with both ranges.
proc ds::corners {trim path} {
    set corners {}
    foreach r $trim {
        set c [dict get $r corner]
        if {$c ni $corners} { lappend corners $c }
    }
    foreach c $corners {
        foreach range {full listen} {
            if {[llength [lsearch -all [lmap r $trim {list [dict get $r corner] [dict get $r range]}] [list $c $range]]] != 1} {
                error "trim table $path: corner $c has not one row of the $range range"
            }
        }
    }
    return $corners
}

proc ds::trim_row {trim corner range} {
    foreach r $trim {
        if {[dict get $r corner] eq $corner && [dict get $r range] eq $range} { return $r }
    }
    error "the trim table has no row of $corner, $range range"
}

# One trim-table row as a Markdown table line: corner, range, chosen pair and its figures, fixed pair and
# its figures, and what the trim buys in S21 and S11 (chosen less fixed).
proc ds::trim_line {r} {
    set d21 [expr {[dict get $r s21_db] - [dict get $r fixed_s21_db]}]
    set d11 [expr {[dict get $r s11_db] - [dict get $r fixed_s11_db]}]
    format "| %s | %s | %d,%d | %.2f | %.2f | %.2f | %.2f | %d,%d | %.2f | %.2f | %.2f | %.2f | %+.2f | %+.2f | %s |" \
        [dict get $r corner] [dict get $r range] [dict get $r cin] [dict get $r cmid] \
        [dict get $r s21_db] [dict get $r s11_db] [dict get $r nf_db] [dict get $r k_min] \
        [dict get $r fixed_cin] [dict get $r fixed_cmid] \
        [dict get $r fixed_s21_db] [dict get $r fixed_s11_db] [dict get $r fixed_nf_db] [dict get $r fixed_k_min] \
        $d21 $d11 [dict get $r status]
}

# spec/values.csv: rows row, where, value, unit, netlist.
proc ds::values {path} {
    ds::csv_rows $path "signoff's values table" {row where value unit netlist}
}

# One values.csv row as a Markdown table line (the model's agreement section).
proc ds::value_line {r} {
    set v [dict get $r value]
    if {[string is double -strict $v]} { set v [format %.4g $v] }
    format "| %s | %s | %s | %s | %s |" [dict get $r row] [dict get $r where] $v [dict get $r unit] [dict get $r netlist]
}

# The model sweep of `make sweep`: DIR/<corner>.csv (range,cin,cmid,vdd,temp,s21_db,s11_db,s22_db,nf_db,idd_ma)
# and DIR/check.csv (corner,range,cin,cmid,model_s21_db,tr_s21_db,model_s11_db,tr_s11_db). A dict
# corners -> corner -> rows, check -> rows.
proc ds::sweep {dir corners} {
    set out [dict create corners [dict create]]
    foreach c $corners {
        set rows [ds::csv_rows [file join $dir $c.csv] "sweep of corner $c" {range cin cmid vdd temp s21_db s11_db s22_db nf_db idd_ma}]
        foreach r $rows {
            foreach n {cin cmid vdd temp s21_db s11_db} {
                if {![string is double -strict [dict get $r $n]]} { error "sweep of corner $c: $n '[dict get $r $n]' is not a number" }
            }
        }
        dict set out corners $c $rows
    }
    dict set out check [ds::csv_rows [file join $dir check.csv] "sweep check" {corner range cin cmid model_s21_db tr_s21_db model_s11_db tr_s11_db}]
    return $out
}

# The sweep's worst point of the full range: the corner and (vdd, temp) where the best S21 over the code
# pairs is least. A dict corner vdd temp best (that best S21). Ties keep the first.
proc ds::sweep_worst {sweep} {
    set pairs {}
    dict for {c rows} [dict get $sweep corners] {
        set best [dict create]
        foreach r $rows {
            if {[dict get $r range] ne "full"} continue
            set key [list $c [dict get $r vdd] [dict get $r temp]]
            set s [dict get $r s21_db]
            if {![dict exists $best $key] || $s > [dict get $best $key]} { dict set best $key $s }
        }
        dict for {key s} $best { lappend pairs [list $key $s] }
    }
    if {[llength $pairs] == 0} { error "the sweep holds no row of the full range" }
    lassign [pick::worst $pairs min] key s
    lassign $key c v t
    dict create corner $c vdd $v temp $t best $s
}

# The 64 code pairs at one sweep point: rows of cin cmid s21 s11, each pair once.
proc ds::sweep_map {sweep corner vdd temp} {
    set seen [dict create]
    foreach r [dict get $sweep corners $corner] {
        if {[dict get $r range] ne "full" || [dict get $r vdd] != $vdd || [dict get $r temp] != $temp} continue
        set key [list [expr {int([dict get $r cin])}] [expr {int([dict get $r cmid])}]]
        if {[dict exists $seen $key]} { error "the sweep of $corner holds code pair $key twice at $vdd V, $temp C" }
        dict set seen $key [list [dict get $r s21_db] [dict get $r s11_db]]
    }
    if {[dict size $seen] != 64} { error "the sweep of $corner holds [dict size $seen] of the 64 code pairs at $vdd V, $temp C" }
    return $seen
}

# ---------------------------------------------------------------------------------------------------
# Both views, the package, each bank's effect (design review D1, D2, D4)

# The figures names of bench at corner, each printed once as a finite number: a dict name -> value, and
# dir -> the bench's folder. A missing folder, a figure not printed (a garbled line is not one) or printed
# twice with two values, or a nan or inf, is an error.
proc ds::bench_figures {run bench corner names {optional {}}} {
    ds::dir_figures [ds::rundir $run $bench $corner] $names $optional
}

# The same of one run folder dir; a name of optional may be left out, but printed it is held to the same.
proc ds::dir_figures {dir names {optional {}}} {
    set pr [ds::printed $dir]
    set out [dict create dir $dir]
    foreach n [list {*}$names {*}$optional] {
        if {$n in $optional && $n ni $names && ![dict exists $pr $n]} continue
        if {[catch {ds::figure $pr $n $dir} v]} {
            # say why where a log says it: the last line of the post script's or the command's log
            foreach log {post.log command.log} {
                set path [file join $dir $log]
                if {![catch {ds::slurp $path $log} text] && [set last [lindex [lsearch -all -inline -not [split $text \n] {}] end]] ne ""} {
                    append v " ($log ends: $last)"
                }
            }
            error $v
        }
        if {[string match -nocase *nan* $v] || [string match -nocase *inf* $v]} { error "$dir: $n is '$v', not a number" }
        dict set out $n $v
    }
    return $out
}

# The two views of the RF transistors at one corner. Per-finger: signoff's extraction as the benches
# simulate it (sp_full: s21_db s11_db; nf: nf_db; sp_listen: s21_db; stab: k_min delta_max, bare fixture).
# Merged: bench merged (tools/merged.tcl: its own trim; K and |Delta| of the LNA in its package) and its
# chosen codes. A dict finger -> {...}, merged -> {...} with the same names, and the codes of each.
proc ds::views {run corner} {
    set names {s21_db s11_db nf_db s21_listen_db k_min delta_max}
    set f [dict create]
    set a [ds::bench_figures $run sp_full $corner {s21_db s11_db}]
    dict set f s21_db [dict get $a s21_db]
    dict set f s11_db [dict get $a s11_db]
    dict set f nf_db [dict get [ds::bench_figures $run nf $corner nf_db] nf_db]
    dict set f s21_listen_db [dict get [ds::bench_figures $run sp_listen $corner s21_db] s21_db]
    set s [ds::bench_figures $run stab $corner {k_min delta_max}]
    dict set f k_min [dict get $s k_min]
    dict set f delta_max [dict get $s delta_max]
    set m [ds::bench_figures $run merged $corner [list {*}$names cin_full cmid_full cin_listen cmid_listen]]
    foreach n {cin_full cmid_full cin_listen cmid_listen} {
        set v [dict get $m $n]
        if {$v != int($v) || $v < 0 || $v > 7} { error "[dict get $m dir]: $n is '$v', not a code 0 to 7" }
        dict set m $n [expr {int($v)}]
    }
    dict create finger $f merged $m
}

# The package bench at one corner: s21_db s11_db k_min delta_max.
proc ds::package {run corner} {
    ds::bench_figures $run package $corner {s21_db s11_db k_min delta_max}
}

# The package's bond wires as bench/package.spice draws them: one text a bondwire instance, "A-B: N x LW H,
# RW ohm" (bench/bondwire.spice's defaults n=1 lw=0.5n rw=0.05 where the line gives none). None is an error.
proc ds::package_wires {path} {
    set out {}
    foreach line [split [ds::slurp $path "package netlist"] \n] {
        if {![regexp -nocase {^\s*(x\S+)\s+(\S+)\s+(\S+)\s+bondwire\M(.*)$} $line -> - a b rest]} continue
        set p [dict create n 1 lw 0.5n rw 0.05]
        foreach {- k v} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $rest] { dict set p [string tolower $k] $v }
        lappend out "$a-$b: [dict get $p n] x [dict get $p lw]H, [dict get $p rw] ohm"
    }
    if {![llength $out]} { error "$path draws no bond wire" }
    return $out
}

# The worst over the corners of one figure, from a dict corner -> value: {corner value}; sense min or max.
proc ds::worst_of {values sense} {
    set pairs {}
    dict for {c v} $values { lappend pairs [list $c $v] }
    pick::worst $pairs $sense
}

# A trim bench's pairs.csv (tools/trimrun.tcl): every code pair's S21 and S11 at 4.4 GHz, both ranges. A dict
# range -> {cin cmid} -> {s21 s11}. Its own header, all 64 pairs of each range once, codes 0 to 7 and finite
# numbers, or an error naming the file.
proc ds::pairs {path} {
    set header "range,cin,cmid,s21_db,s11_db,k_min,k_freq_hz,delta_max,delta_freq_hz,stable"
    set text [ds::slurp $path "trim bench's pairs table"]
    set first [lindex [split [string trimleft $text] \n] 0]
    if {$first ne $header} { error "$path: its header is not the trim bench's pairs.csv: $first" }
    set out [dict create]
    set k 1
    foreach r [ds::csv_rows $path "trim bench's pairs table" [split $header ,]] {
        incr k
        set range [dict get $r range]
        if {$range ni {full listen}} { error "$path: row $k has range '$range'" }
        foreach n {cin cmid} {
            set v [dict get $r $n]
            if {![string is integer -strict $v] || $v < 0 || $v > 7} { error "$path: row $k has $n '$v', not a code 0 to 7" }
        }
        foreach n {s21_db s11_db} {
            set v [dict get $r $n]
            if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
                error "$path: row $k has $n '$v', not a number"
            }
        }
        set key [list [expr {int([dict get $r cin])}] [expr {int([dict get $r cmid])}]]
        if {[dict exists $out $range $key]} { error "$path: pair $key of the $range range twice" }
        dict set out $range $key [list [dict get $r s21_db] [dict get $r s11_db]]
    }
    foreach range {full listen} {
        set n [expr {[dict exists $out $range] ? [dict size [dict get $out $range]] : 0}]
        if {$n != 64} { error "$path holds $n of the 64 code pairs of the $range range" }
    }
    return $out
}

# The chosen pair of a range in a trim bench's trim.csv of one corner: {cin cmid}. The file has the trim
# table's form (tools/trimrun.tcl writes both), so the trim table's readers check it: codes, numbers and one
# row of each range; a row of another corner is an error.
proc ds::trim_chosen {path corner range} {
    set rows [ds::trim_rows $path]
    set corners [ds::corners $rows $path]
    if {$corners ne [list $corner]} { error "$path: rows of corners [join $corners {, }] in the folder of $corner" }
    set r [ds::trim_row $rows $corner $range]
    list [expr {int([dict get $r cin])}] [expr {int([dict get $r cmid])}]
}

# Each bank's effect at one corner, from the trim bench's run folder trimrun (make trim's build/trim/run):
# its pairs.csv and the chosen pair of its trim.csv. A dict cin cmid (the chosen pair), over_cin (S21 and
# S11 over cin 0 to 7 at the chosen cmid: {code s21 s11} each), over_cmid (over cmid at the chosen cin), and
# the picks: cin_s21 (the cin of the highest S21, {code value}), cin_s11 (the cin of the least S11),
# cmid_s21, cmid_s11 likewise, and path.
proc ds::bank_effect {trimrun corner {range full}} {
    set dir [file join $trimrun spec trim $corner]
    if {![file isdirectory $dir]} { error "no trim bench run at corner $corner: $dir is missing (make trim writes it)" }
    set path [file join $dir pairs.csv]
    set pairs [dict get [ds::pairs $path] $range]
    lassign [ds::trim_chosen [file join $dir trim.csv] $corner $range] cin cmid
    set out [dict create cin $cin cmid $cmid path $path over_cin {} over_cmid {}]
    foreach {axis key} {cin {$k $cmid} cmid {$cin $k}} {
        set s21 {}
        set s11 {}
        for {set k 0} {$k < 8} {incr k} {
            lassign [dict get $pairs [subst $key]] a b
            dict lappend out over_$axis [list $k $a $b]
            lappend s21 [list $k $a]
            lappend s11 [list $k $b]
        }
        dict set out ${axis}_s21 [pick::worst $s21 max]
        dict set out ${axis}_s11 [pick::worst $s11 min]
    }
    return $out
}

# The one line of what a corner's bank effect shows (review D4), from its figures.
proc ds::bank_says {e} {
    set c [dict get $e over_cin]
    set s21_0 [lindex $c 0 1]
    set s21_7 [lindex $c 7 1]
    format "cin 0 to 7 (cmid %d): S21 %.2f to %.2f dB (%s by %.2f dB), highest at cin %d, S11 least at cin %d (%.2f dB); cmid 0 to 7 (cin %d): S21 peaks at cmid %d (%.2f dB), S11 least at cmid %d (%.2f dB)." \
        [dict get $e cmid] $s21_0 $s21_7 [expr {$s21_7 < $s21_0 ? "falls" : "rises"}] [expr {abs($s21_7 - $s21_0)}] \
        [lindex [dict get $e cin_s21] 0] {*}[dict get $e cin_s11] \
        [dict get $e cin] {*}[dict get $e cmid_s21] {*}[dict get $e cmid_s11]
}

# ---------------------------------------------------------------------------------------------------
# The start-up search (architecture.md, Start-up search): the model's search record, the detector, the
# comparator, the loop and the logic. A part whose bench folder the run does not hold is said absent; a
# folder that is there must print each figure once, as a number.

namespace eval ds {
    # the benches' figures: required, then those taken where printed
    variable su_pdet {slope_full_mv_db slope_listen_mv_db slope_min_mv_db settle_ns cin_on_ff cin_off_ff cin_delta_ff noise_mv i_on_ua i_off_na}
    variable su_pdet_lna {pdet_lna_v45_mv pdet_lna_v35_mv pdet_lna_v25_mv pdet_lna_slope_45_35_mv_db pdet_lna_slope_35_25_mv_db
        pdet_lna_step_lo_mv pdet_lna_step_hi_mv pdet_lna_pair_margin_mv pdet_lna_s21_on_db pdet_lna_s21_onoff_db pdet_lna_idd_ma}
    variable su_pdet_lna_opt {pdet_lna_v0_mv pdet_lna_s21_lo_db pdet_lna_s21_hi_db}
    variable su_cmpaz {wrong_decisions i_on_ua i_off_na en_nv}
    variable su_loop {loop_win1 loop_win2 loop_kept_cmid loop_kept_error loop_step_win_mv loop_step_loss_mv loop_t_dec2_ns}
    variable su_loop_opt {loop_t_az1_ns loop_t_dec1_ns loop_t_az2_ns}
    variable su_flow {cells synth_cells cell_area_um2 die_area_um2 setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns
        hold_slack_fast_ns flow_drc_violations}
    variable su_flow_opt {electrical_violations_slow electrical_violations_fast flow_wall_s flow_cpu_s}
}

# The names that the search record (tools/search.tcl) and the logic bench (tools/logic.tcl) must print.
proc ds::su_names {which} {
    variable tools
    switch -- $which {
        search { uplevel #0 [list source [file join $tools search.tcl]]; return $::search::need }
        logic { uplevel #0 [list source [file join $tools logic.tcl]]; return $::logic::need }
    }
    error "no list of names $which"
}

# A bench at each corner where its folder is there: a dict figures (corner -> the figures of dir_figures)
# and missing (the corners without a folder).
proc ds::su_corners {run bench corners names {optional {}}} {
    set out [dict create figures [dict create] missing {}]
    foreach c $corners {
        set dir [file join $run spec $bench $c]
        if {[file isdirectory $dir]} {
            dict set out figures $c [ds::dir_figures $dir $names $optional]
        } else {
            dict lappend out missing $c
        }
    }
    return $out
}

# A bench at one corner, or "" when its folder is not there.
proc ds::su_one {run bench corner names {optional {}}} {
    set dir [file join $run spec $bench $corner]
    if {![file isdirectory $dir]} { return "" }
    ds::dir_figures $dir $names $optional
}

# Every figure that a folder printed, each once as a number, those of need among them: a dict name -> value
# in the order of need, then the others by name.
proc ds::su_all {dir need} {
    set pr [ds::printed $dir]
    set others [lsort [lmap n [dict keys $pr] {expr {$n in $need ? [continue] : $n}}]]
    ds::dir_figures $dir [list {*}$need {*}$others]
}

# The mismatch sample folders of a bench at a corner (signoff's <corner>_sample_<n>), in sample order.
proc ds::sample_dirs {run bench corner} {
    set dirs {}
    foreach d [glob -nocomplain -types d -directory [file join $run spec $bench] *] {
        if {[regexp "^[string map {. \\.} $corner]_sample_(\\d+)\$" [file tail $d] -> k]} { lappend dirs [list $k $d] }
    }
    lmap p [lsort -integer -index 0 $dirs] {lindex $p 1}
}

# The comparator at each corner: nominal (the figures, or "" when that folder is not there) and samples
# (a list of the figures of each sample folder); a corner with neither is missing.
proc ds::su_cmpaz {run corners} {
    variable su_cmpaz
    set out [dict create figures [dict create] missing {}]
    foreach c $corners {
        set nominal [ds::su_one $run cmpaz $c $su_cmpaz]
        set samples [lmap d [ds::sample_dirs $run cmpaz $c] {ds::dir_figures $d $su_cmpaz}]
        if {$nominal eq "" && [llength $samples] == 0} {
            dict lappend out missing $c
        } else {
            dict set out figures $c [dict create nominal $nominal samples $samples]
        }
    }
    return $out
}

# Where the detector bench's d2 source came from: bench/pdet_port.spice's own statement of its run, checked
# against the deck that the run simulated at each corner given (each .param line of the file in its run.sp).
# A dict view (extraction, schematic or unknown) and text.
proc ds::su_d2port {path dirs} {
    set text [ds::slurp $path "d2's source for the detector"]
    set params [lsearch -all -inline -regexp [split $text \n] {^\s*\.param\s}]
    if {![llength $params]} { error "$path holds no .param line" }
    if {[regexp -nocase {on the extraction} $text]} {
        set view extraction
    } elseif {[regexp -nocase {on the schematic} $text]} {
        set view schematic
    } else {
        set view unknown
    }
    set differ {}
    foreach dir $dirs {
        set deck [split [ds::slurp [file join $dir run.sp] "deck"] \n]
        foreach p $params {
            if {[string trim $p] ni [lmap l $deck {string trim $l}]} { lappend differ [file tail $dir]; break }
        }
    }
    if {[llength $differ]} {
        return [dict create view unknown text "d2's source of the run differs from \`$path\` at [join $differ {, }]: its origin is not known"]
    }
    set from [expr {$view eq "unknown" ? "a run that the file does not name" : "the d2port bench's run on the $view"}]
    dict create view $view text "d2's source at the corner (\`$path\`, from $from)"
}

# All the start-up search's parts of a run. A dict search, pdet, cmpaz (as su_corners), d2port (su_d2port,
# or "" without a pdet run), pdet_lna, loop, flow, logic (figures, or "" when not there).
proc ds::startup {run corners} {
    variable su_pdet
    variable su_pdet_lna
    variable su_pdet_lna_opt
    variable su_loop
    variable su_loop_opt
    variable su_flow
    variable su_flow_opt
    set out [dict create]
    dict set out search [ds::su_corners $run model $corners [ds::su_names search]]
    dict set out pdet [ds::su_corners $run pdet $corners $su_pdet]
    set dirs [lmap c [dict keys [dict get $out pdet figures]] {dict get $out pdet figures $c dir}]
    dict set out d2port [expr {[llength $dirs] ? [ds::su_d2port bench/pdet_port.spice $dirs] : ""}]
    dict set out pdet_lna [ds::su_one $run pdet_lna tt $su_pdet_lna $su_pdet_lna_opt]
    dict set out cmpaz [ds::su_cmpaz $run $corners]
    dict set out loop [ds::su_one $run loop tt $su_loop $su_loop_opt]
    dict set out flow [ds::su_one $run flow tt $su_flow $su_flow_opt]
    set dir [file join $run spec logic tt]
    dict set out logic [expr {[file isdirectory $dir] ? [ds::su_all $dir [ds::su_names logic]] : ""}]
    return $out
}

# A figure for a table: a whole number as one, else four significant digits.
proc ds::num {v} {
    if {$v == round($v) && abs($v) < 1e9} { return [format %.0f $v] }
    format %.4g $v
}

# The least and the largest of values, as "a" or "a to b".
proc ds::span {values} {
    set lo [tcl::mathfunc::min {*}$values]
    set hi [tcl::mathfunc::max {*}$values]
    expr {$lo == $hi ? [ds::num $lo] : "[ds::num $lo] to [ds::num $hi]"}
}

# A table of figures of several columns (corners): rows {label name ...}; a cell without its figure "not printed".
proc ds::su_table {head cols figs rows} {
    set md [list "| $head | [join $cols { | }] |" "|---|[string repeat ---| [llength $cols]]"]
    foreach {label name} $rows {
        set cells {}
        foreach c $cols {
            lappend cells [expr {[dict exists $figs $c $name] ? [ds::num [dict get $figs $c $name]] : "not printed"}]
        }
        lappend md "| $label | [join $cells { | }] |"
    }
    return $md
}

# The section's lines. data: ds::startup's; view: the run's view of lna_core.
proc ds::startup_md {data run view} {
    set md [list "## Start-up search" ""]
    lappend md "At start-up a 4.4 GHz tone at rfin lets lna_cal (rtl/lna_cal.sv) find each range's code pair with the"
    lappend md "detector pdet and the comparator cmpaz at d2 (architecture.md, Start-up search). Each part names its"
    lappend md "bench, its folders in \`$run/spec/\` and what it simulated: the model, schematics or the extraction."
    lappend md "pdet and cmpaz are schematic cells outside the drawn core."
    lappend md ""

    lappend md "### Search record (model)" ""
    set s [dict get $data search]
    set cs [dict keys [dict get $s figures]]
    if {![llength $cs]} {
        lappend md "The run holds no run of the model bench (\`$run/spec/model/\`): no search record." ""
    } else {
        lappend md "From the model, not transistors: the model bench's search record (tools/search.tcl, in"
        lappend md "\`model/<corner>/command.log\`): lna_cal in Icarus around model/lna_model.sv, whose parameters come from the"
        lappend md "bench's block simulations of the $view at the corner, with the detector and comparator at their budget"
        lappend md "limits. The record's detector is noiseless. With the detector's own output noise (pdet table) a compare"
        lappend md "cannot resolve neighbouring pairs, and the search fails search_shortfall and search_time. The comparator's"
        lappend md "noise is seeded; tones -45 and -25 dBm, both ranges, 20 seeds. Shortfall: the found pair's S21 below the"
        lappend md "best of the 64 pairs, the largest."
        lappend md ""
        lappend md {*}[ds::su_table Figure $cs [dict get $s figures] {
            "Shortfall from the best pair (dB)" search_shortfall_db
            "S11 at the found pair, full range (dB)" search_s11_db
            "S11 at the found pair, listen range (dB)" search_s11_listen_db
            "Longest search, en and cal to done (us)" search_time_us
            "Runs (tones x seeds)" search_runs
            "Compares" search_compares
            "Wrong decisions" search_wrong_decisions
            "Least change of d2's power in a compare (dB)" search_least_step_db
            "d2's power less S21 over the pairs, largest departure (dB)" search_d2_spread_db
        }]
        if {[llength [dict get $s missing]]} { lappend md "" "Not run at: [join [dict get $s missing] {, }]." }
        lappend md ""
    }

    lappend md "### Detector, pdet (schematic)" ""
    set p [dict get $data pdet]
    set cs [dict keys [dict get $p figures]]
    if {![llength $cs]} {
        lappend md "The run holds no run of the pdet bench (\`$run/spec/pdet/\`)." ""
    } else {
        lappend md "Alone at each corner, schematic (ip/pdet.spice, bench/pdet.sp): each range's copy fed from"
        lappend md "[dict get $data d2port text]:"
        lappend md "DC level, a tone's swing and d2's impedance; the tone steps from 1 dB under -45 dBm to 1 dB over it and"
        lappend md "back. Slope: mV a dB; settling: to 1 % of the step; Cin at 4.4 GHz with det_en high and low; noise:"
        lappend md "out's from 100 kHz to 10 GHz."
        lappend md ""
        lappend md {*}[ds::su_table Figure $cs [dict get $p figures] {
            "Slope, full range (mV/dB)" slope_full_mv_db
            "Slope, listen range (mV/dB)" slope_listen_mv_db
            "Slope, least (mV/dB)" slope_min_mv_db
            "Settling (ns)" settle_ns
            "Cin, det_en on (fF)" cin_on_ff
            "Cin, det_en off (fF)" cin_off_ff
            "Cin, on less off (fF)" cin_delta_ff
            "Output noise (mV rms)" noise_mv
            "Supply current, on (uA)" i_on_ua
            "Supply current, off (nA)" i_off_na
        }]
        if {[llength [dict get $p missing]]} { lappend md "" "Not run at: [join [dict get $p missing] {, }]." }
        lappend md ""
    }
    set l [dict get $data pdet_lna]
    if {$l eq ""} {
        lappend md "The run holds no run of the pdet_lna bench (\`$run/spec/pdet_lna/tt\`): no detector on the whole LNA." ""
    } else {
        lappend md "On the whole LNA at tt (bench pdet_lna, bench/pdet_lna.sp): the $view of lna_core with the pdet and"
        lappend md "cmpaz schematics at d2, full range at the chosen pair, a tone at rfin; vdet over the last 5 ns of each"
        lappend md "step[expr {[dict exists $l pdet_lna_v0_mv] ? "; with no tone, the operating point" : ""}]. The steps: vdet at -35 dBm with cmid one code under and"
        lappend md "over the chosen pair's, less vdet at the chosen pair."
        lappend md "" "| Tone at rfin | vdet (mV) |" "|---|---|"
        if {[dict exists $l pdet_lna_v0_mv]} { lappend md "| none | [ds::num [dict get $l pdet_lna_v0_mv]] |" }
        foreach dbm {45 35 25} { lappend md "| -$dbm dBm | [ds::num [dict get $l pdet_lna_v${dbm}_mv]] |" }
        set rows {
            "Slope, -45 to -35 dBm (mV/dB)" pdet_lna_slope_45_35_mv_db
            "Slope, -35 to -25 dBm (mV/dB)" pdet_lna_slope_35_25_mv_db
            "Step to cmid - 1 (mV)" pdet_lna_step_lo_mv
            "Step to cmid + 1 (mV)" pdet_lna_step_hi_mv
            "Pair margin, the lesser fall (mV)" pdet_lna_pair_margin_mv
            "S21, det_en on (dB)" pdet_lna_s21_on_db
            "S21, det_en on less off, magnitude (dB)" pdet_lna_s21_onoff_db
            "S21 at cmid - 1 less the chosen (dB)" pdet_lna_s21_lo_db
            "S21 at cmid + 1 less the chosen (dB)" pdet_lna_s21_hi_db
            "Supply current (mA)" pdet_lna_idd_ma
        }
        set rows [concat {*}[lmap {a n} $rows {expr {[dict exists $l $n] ? [list $a $n] : [continue]}}]]
        lappend md "" {*}[ds::su_table Figure tt [dict create tt $l] $rows]
        lappend md "" {![Detector on the whole LNA](ds_pdet.png)} ""
    }

    lappend md "### Comparator, cmpaz (schematic)" ""
    set m [dict get $data cmpaz]
    set cs [dict keys [dict get $m figures]]
    if {![llength $cs]} {
        lappend md "The run holds no run of the cmpaz bench (\`$run/spec/cmpaz/\`)." ""
    } else {
        lappend md "Alone at each corner, schematic (ip/cmpaz.spice, bench/cmpaz.sp): in from a source with pdet's output"
        lappend md "resistance; steps of 0.05 dB at the weakest detector slope (3 mV/dB), both signs, compared at once and"
        lappend md "after a 1.6 us hold, with its own noise. Nominal and the mismatch samples (\`cmpaz/<corner>_sample_<n>\`):"
        lappend md "wrong decisions summed over the samples, the others least to largest."
        lappend md ""
        lappend md "| Corner | Runs | Wrong decisions | Supply current, on (uA) | Supply current, off (nA) | Input noise at 10 MHz (nV/rtHz) |"
        lappend md "|---|---|---|---|---|---|"
        foreach c $cs {
            set n [dict get $m figures $c nominal]
            if {$n eq ""} {
                lappend md "| $c | nominal | not run | | | |"
            } else {
                lappend md "| $c | nominal | [join [lmap k {wrong_decisions i_on_ua i_off_na en_nv} {ds::num [dict get $n $k]}] { | }] |"
            }
            set ss [dict get $m figures $c samples]
            if {[llength $ss]} {
                set w [lmap f $ss {dict get $f wrong_decisions}]
                set bad [llength [lmap v $w {expr {$v > 0 ? $v : [continue]}}]]
                lappend md "| $c | [llength $ss] mismatch samples | [ds::num [tcl::mathop::+ {*}$w]] ($bad of [llength $ss] samples) | [join [lmap k {i_on_ua i_off_na en_nv} {ds::span [lmap f $ss {dict get $f $k}]}] { | }] |"
            }
        }
        if {[llength [dict get $m missing]]} { lappend md "" "Not run at: [join [dict get $m missing] {, }]." }
        lappend md ""
    }

    lappend md "### Loop at tt (lna_core's $view, the search cells' schematics, lna_cal's RTL)" ""
    set o [dict get $data loop]
    if {$o eq ""} {
        lappend md "The run holds no run of the loop bench (\`$run/spec/loop/tt\`)." ""
    } else {
        lappend md "ngspice with rtl/lna_cal.sv in Icarus under d_cosim driving the $view of lna_core with the pdet and"
        lappend md "cmpaz schematics (bench/loop.sp), -35 dBm at rfin: quick mode from the held pair (cin, cmid - 1), at"
        lappend md "lna_cal's own waits; the candidate cmid should win (1), cmid + 1 lose (0), and cmid be kept."
        lappend md ""
        lappend md {*}[ds::su_table Figure tt [dict create tt $o] {
            "First compare, cmid (1 = win)" loop_win1
            "Second compare, cmid + 1 (1 = win)" loop_win2
            "Kept cmid" loop_kept_cmid
            "Kept cmid less the chosen, magnitude" loop_kept_error
            "vdet from az to compare, first (mV)" loop_step_win_mv
            "vdet from az to compare, second (mV)" loop_step_loss_mv
            "Second decision (ns)" loop_t_dec2_ns
        }]
        lappend md ""
    }

    lappend md "### Logic: lna_cal's layout (extraction) and its RTL around the model" ""
    set f [dict get $data flow]
    if {$f eq ""} {
        lappend md "The run holds no run of the flow bench (\`$run/spec/flow/tt\`)." ""
    } else {
        lappend md "lna_cal's layout (bench flow, tools/flow.tcl): the kit's OpenROAD flow from the RTL; timing on the routed"
        lappend md "layout with the flow's extracted parasitics, at the slow and the fast Liberty corner; cells without fillers."
        lappend md ""
        set rows {
            "Standard cells" cells
            "Cells after synthesis" synth_cells
            "Cell area (um2)" cell_area_um2
            "Die area (um2)" die_area_um2
            "Setup slack, slow (ns)" setup_slack_slow_ns
            "Hold slack, slow (ns)" hold_slack_slow_ns
            "Setup slack, fast (ns)" setup_slack_fast_ns
            "Hold slack, fast (ns)" hold_slack_fast_ns
            "Electrical violations, slow" electrical_violations_slow
            "Electrical violations, fast" electrical_violations_fast
            "Routing DRC violations" flow_drc_violations
        }
        set rows [concat {*}[lmap {a n} $rows {expr {[dict exists $f $n] ? [list $a $n] : [continue]}}]]
        lappend md {*}[ds::su_table Figure {{routed, extracted}} [dict create {routed, extracted} $f] $rows] ""
    }
    set g [dict get $data logic]
    if {$g eq ""} {
        lappend md "The run holds no run of the logic bench (\`$run/spec/logic/tt\`)." ""
    } else {
        lappend md "lna_cal's RTL in its self-checking Icarus bench around the model at tt's parameters"
        lappend md "(bench logic, tools/logic.tcl, bench/lna_cal_tb.sv, tests/cases/lna_params_tt.txt): every figure it printed."
        lappend md ""
        set rows [concat {*}[lmap n [dict keys $g] {expr {$n eq "dir" ? [continue] : [list $n $n]}}]]
        lappend md {*}[ds::su_table Figure {{RTL, model}} [dict create {RTL, model} $g] $rows] ""
    }
    return $md
}

# The detector curve's data: tone power (dBm, the no-tone level at -50) and vdet (mV); "" without pdet_lna.
proc ds::pdet_points {l} {
    set rows ""
    if {[dict exists $l pdet_lna_v0_mv]} { append rows [format "-50 %.6g 1\n" [dict get $l pdet_lna_v0_mv]] }
    foreach dbm {45 35 25} { append rows [format "-%d %.6g 0\n" $dbm [dict get $l pdet_lna_v${dbm}_mv]] }
    return $rows
}

# ---------------------------------------------------------------------------------------------------
# Output helpers

proc ds::write {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc ds::gnuplot {script args} {
    variable tools
    if {[catch {exec gnuplot -c [file join $tools $script] {*}$args 2>@1} out]} {
        error "gnuplot $script failed: $out"
    }
}

# ---------------------------------------------------------------------------------------------------

proc ds::main {argv} {
    variable ranges
    set run build/signoff/lna
    set opt [dict create -core build/signoff/lna_core/report.json -trim trim/table.csv -sweep build/sweep -trimrun build/trim/run \
        -doc doc -s2p build/datasheet/s2p -work build/datasheet/plot]
    set positional {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {[dict exists $opt $a]} {
            if {$i + 1 >= [llength $argv]} { error "$a needs a value" }
            dict set opt $a [lindex $argv [incr i]]
        } elseif {[string index $a 0] eq "-"} {
            error "unknown option $a (known: [join [dict keys $opt] {, }])"
        } else {
            lappend positional $a
        }
    }
    if {[llength $positional] > 1} { error "usage: datasheet.tcl ?RUN? ?-core REPORT? ?-trim TABLE? ?-sweep DIR? ?-trimrun DIR? ?-doc DIR? ?-s2p DIR? ?-work DIR?" }
    if {[llength $positional]} { set run [lindex $positional 0] }
    if {![file isdirectory $run]} { error "no run folder: $run is missing" }
    dict with opt {}
    set doc ${-doc}
    set work ${-work}

    # -- inputs, each checked before anything is written
    set table_md [string trimright [ds::slurp [file join $run spec table.md] "spec table"]]
    set values [ds::values [file join $run spec values.csv]]
    set trimpath ${-trim}
    set trim [ds::trim_rows $trimpath]
    set trimsrc [ds::trim_source $trimpath]
    set corners [ds::corners $trim $trimpath]
    set core [ds::read_json ${-core} "drawn core's report"]
    if {![dict exists $core figures lna_core.area_um2]} { error "${-core} holds no figure lna_core.area_um2" }
    set area [dict get $core figures lna_core.area_um2]
    if {![file isfile [file join $doc layout.png]]} { error "no layout plot: [file join $doc layout.png] is missing (make layout)" }

    set dirs {}
    set data [dict create]
    foreach c $corners {
        foreach {range bench} $ranges {
            set dir [ds::rundir $run $bench $c]
            lappend dirs $dir
            set sp [ds::sp_table [file join $dir sp.txt]]
            set spot [ds::sp_spot $sp]
            set pr [ds::printed $dir]
            foreach n {s21_db s11_db s22_db flatness_db} {
                ds::agree "$bench at $c, $n" [dict get $spot $n] [ds::figure $pr $n $dir]
            }
            dict set data $c $range sp $sp
            dict set data $c $range spot $spot
            dict set data $c $range cond [ds::conditions $dir]
        }
        set nf [ds::bench_figures $run nf $c nf_db]
        lappend dirs [dict get $nf dir]
        dict set data $c nf [dict get $nf nf_db]
        set dir [ds::rundir $run op $c]
        lappend dirs $dir
        set pr [ds::printed $dir]
        foreach n {idd_ma idd_listen_ma idd_off_ua} { dict set data $c op $n [ds::figure $pr $n $dir] }
        dict set data $c op cond [ds::conditions $dir]
        set dir [ds::rundir $run stab $c]
        lappend dirs $dir
        set pr [ds::printed $dir]
        set all [dict create k_min [ds::figure $pr k_min $dir] delta_max [ds::figure $pr delta_max $dir]]
        foreach range {full listen} {
            set path [file join $dir stab_${range}_chosen.txt]
            if {![file isfile $path]} { error "no stability table of the $range range at $c: $path is missing" }
            dict set data $c stab $range [sparam::stability [wrdata::read $path]]
        }
        dict set data $c stab all $all
        foreach bench {power iip3} {
            set dir [file join $run spec $bench $c]
            if {[file isdirectory $dir]} {
                lappend dirs $dir
                dict set data $c $bench [ds::printed $dir]
            }
        }
    }
    # both views, the package, each bank's effect: needed at every corner
    foreach c $corners {
        dict set data $c views [ds::views $run $c]
        dict set data $c package [ds::package $run $c]
        lappend dirs [dict get $data $c package dir] [dict get $data $c views merged dir]
        dict set data $c banks [ds::bank_effect ${-trimrun} $c]
    }
    set tview [ds::view ${-trimrun} {}]
    # the model bench (a command bench), where the run holds it
    set modelc {}
    foreach c $corners {
        set dir [file join $run spec model $c]
        if {[file isdirectory $dir]} {
            lappend dirs $dir
            set pr [ds::printed $dir]
            if {[dict size $pr] == 0} { error "$dir: the model bench printed no figure" }
            dict set data $c model $pr
            lappend modelc $c
        }
    }
    # the start-up search's parts, where the run holds them; the whole-LNA benches count in the view
    set su [ds::startup $run $corners]
    foreach part {pdet_lna loop} {
        if {[dict get $su $part] ne ""} { lappend dirs [dict get $su $part dir] }
    }
    # IIP3 at the typical corner is a (stretch) row of the specification: it must be there
    set typ [expr {"tt" in $corners ? "tt" : [lindex $corners 0]}]
    if {![dict exists $data $typ iip3]} { error "no run of bench iip3 at corner $typ: [file join $run spec iip3 $typ] is missing" }
    set view [ds::view $run $dirs]
    set ident [ds::identity $run $view]
    set label "$view, run $run"

    set sweep {}
    if {[file isdirectory ${-sweep}]} {
        set sweep [ds::sweep ${-sweep} $corners]
        set w [ds::sweep_worst $sweep]
        set map [ds::sweep_map $sweep [dict get $w corner] [dict get $w vdd] [dict get $w temp]]
        if {[llength [dict get $sweep check]] == 0} { error "the sweep check ${-sweep}/check.csv holds no pair" }
    }

    # -- Touchstone files (those of an earlier run go first, so that no stale corner stays)
    file mkdir ${-s2p}
    file delete {*}[glob -nocomplain -directory ${-s2p} lna_*.s2p]
    set s2p {}
    foreach c $corners {
        foreach {range bench} $ranges {
            set sp [dict get $data $c $range sp]
            set cond [dict get $data $c $range cond]
            set path [file join ${-s2p} lna_${c}_${range}.s2p]
            ds::write $path [ds::touchstone $sp [list \
                "Provant LNA, 4.4 GHz, $range range, corner $c ([dict get $cond process], [dict get $cond vdd] V, [dict get $cond temp] C), the corner's trim codes" \
                "$view of lna_core with the lumped inductors; ports rfin (1) and rfout (2), 50 ohm, 100 fF pads inside" \
                "from [dict get $sp path], written by tools/datasheet.tcl"]]
            lappend s2p $path
        }
    }

    # -- plots, drawn into the work folder and copied to doc with the datasheet at the end
    file mkdir $work $doc
    file delete {*}[glob -nocomplain -directory $work ds_*.png *.dat]
    foreach {range bench} $ranges {
        set files {}
        foreach c $corners {
            set sp [dict get $data $c $range sp]
            set rows ""
            foreach f [dict get $sp f] a [dict get $sp s11] b [dict get $sp s21] d [dict get $sp s22] {
                append rows [format "%.6f %.4f %.4f %.4f\n" [expr {$f / 1e9}] [sparam::db $b] [sparam::db $a] [sparam::db $d]]
            }
            lappend files [ds::write [file join $work sp_${range}_$c.dat] "# f_GHz s21_db s11_db s22_db\n$rows"]
        }
        ds::gnuplot plot_sp.gp [file join $work ds_sp_$range.png] "S21, S11, S22: $range range, each corner's trim codes" \
            $label [join $files] [join $corners]
    }
    set rows ""
    set k 0
    foreach c $corners {
        append rows [format "%d %s %.4f %.4f\n" $k $c [dict get $data $c nf] [dict get $data $c full spot s21_db]]
        incr k
    }
    ds::write [file join $work nf.dat] "# index corner nf_db s21_db (full range, 4.4 GHz)\n$rows"
    ds::gnuplot plot_nf.gp [file join $work ds_nf.png] [file join $work nf.dat] "NF and S21 at 4.4 GHz: full range, each corner's trim codes" $label
    set files {}
    foreach c $corners {
        set e [dict get $data $c banks]
        set rows ""
        foreach a [dict get $e over_cin] b [dict get $e over_cmid] {
            append rows [format "%d %.4f %.4f %.4f %.4f\n" [lindex $a 0] [lindex $a 1] [lindex $a 2] [lindex $b 1] [lindex $b 2]]
        }
        lappend files [ds::write [file join $work bank_$c.dat] "# code s21_over_cin s11_over_cin s21_over_cmid s11_over_cmid (dB, full range, 4.4 GHz)\n$rows"]
    }
    ds::gnuplot plot_bank.gp [file join $work ds_banks.png] "Each bank's effect: S21 and S11 at 4.4 GHz, full range" \
        "$tview, trim bench run ${-trimrun}" [join $files] [join $corners]
    if {$sweep ne ""} {
        set rows ""
        foreach cin {0 1 2 3 4 5 6 7} {
            foreach cmid {0 1 2 3 4 5 6 7} {
                lassign [dict get $map [list $cin $cmid]] s21 s11
                append rows "$cin $cmid $s21 $s11\n"
            }
            append rows \n
        }
        ds::write [file join $work map.dat] "# cin cmid s21_db s11_db\n$rows"
        ds::gnuplot plot_map.gp [file join $work ds_sweep_map.png] [file join $work map.dat] \
            "model sweep, full range: [dict get $w corner] at [dict get $w vdd] V, [dict get $w temp] C" "the model, ${-sweep}"
    }

    if {[dict get $su pdet_lna] ne ""} {
        ds::write [file join $work pdet.dat] "# tone_dbm vdet_mv no_tone (pdet_lna at tt; no tone drawn at -50)\n[ds::pdet_points [dict get $su pdet_lna]]"
        ds::gnuplot plot_pdet.gp [file join $work ds_pdet.png] [file join $work pdet.dat] \
            "Detector on the whole LNA: vdet against the tone at rfin, tt, full range, chosen pair" "$view of lna_core, run $run (bench pdet_lna)"
    }

    # -- the document
    set md {}
    lappend md "# Provant LNA: datasheet" ""
    lappend md "Generated by \`make datasheet\` (tools/datasheet.tcl) from the signoff output folder \`$run\`: do not edit;"
    lappend md "regenerate it. Every figure below is of that run unless its section names another source."
    lappend md "" {*}$ident ""
    lappend md "Provant is a 4.4 GHz current-reused LNA on IHP SG13G2 (sg13_lv, 1.2 V), with two 3-bit trim banks"
    lappend md "(input match, interstage) whose codes are pins, and a range pin: full, or the low-power listen range."
    lappend md "The corners are tt (1.2 V, 27 C), ss and ff at 1.08 V and 1.32 V, -20 C and 85 C; each corner runs at"
    lappend md "its own trim codes (trim/codes.spice). Inductors are lumped models (Q 10 at 4.4 GHz) outside the core;"
    lappend md "the benches drive rfin from 50 ohm through a 100 fF pad and load rfout with 100 fF and 50 ohm."
    lappend md ""

    lappend md "## Specification" ""
    lappend md "signoff's own specification table of the run (\`$run/spec/table.md\`), as it printed it; figures of the"
    lappend md "$view."
    if {![file isfile [file join $run report.json]]} {
        lappend md "This run is a \`signoff sim\`, not a sign-off: with --corner it holds each row at the corners asked, so"
        lappend md "a row that the specification sets at the typical corner alone may be judged at more."
    }
    lappend md "" $table_md ""

    lappend md "## Supply" ""
    lappend md "Supply current from the op bench (DC operating point at the corner's supply, both ranges, en = 0 for the"
    lappend md "off current) and power as that current times the supply; the power bench's figure (mean supply current"
    lappend md "from 3 to 4 us after a 1 us supply ramp, times the supply) where that bench ran. Source: $label."
    lappend md ""
    lappend md "| Corner | Process | Supply (V) | Temp (C) | Full: I (mA) | Full: P (mW) | Listen: I (mA) | Listen: P (mW) | Listen / full | Off: I (uA) | Power bench, full (mW) | Power bench, listen (mW) |"
    lappend md "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach c $corners {
        set op [dict get $data $c op]
        set cond [dict get $op cond]
        set v [dict get $cond vdd]
        set i [dict get $op idd_ma]
        set il [dict get $op idd_listen_ma]
        if {[dict exists $data $c power]} {
            set pr [dict get $data $c power]
            set dir [file join $run spec power $c]
            set pf [format %.2f [ds::figure $pr p_mw $dir]]
            set pl [format %.2f [ds::figure $pr p_listen_mw $dir]]
        } else {
            set pf "not run"
            set pl "not run"
        }
        lappend md [format "| %s | %s | %.2f | %s | %.3f | %.2f | %.3f | %.2f | %.3f | %.3g | %s | %s |" $c [dict get $cond process] $v \
            [dict get $cond temp] $i [expr {$i * $v}] $il [expr {$il * $v}] [expr {$il / $i}] [dict get $op idd_off_ua] $pf $pl]
    }
    lappend md ""

    lappend md "## Trim" ""
    lappend md "The trim table \`$trimpath\`[expr {$trimsrc ne "" ? " (made by `make trim` on: $trimsrc)" : " (it does not name its netlist)"}]: at each corner and range the"
    lappend md "chosen code pair (cin, cmid) and its figures at 4.4 GHz beside the fixed pair, and what the trim buys"
    lappend md "(chosen less fixed). K is the least Rollett K of the trim bench's sweep. This table is the trim bench's,"
    lappend md "which may be of another view than the run above."
    lappend md ""
    lappend md "| Corner | Range | Chosen | S21 (dB) | S11 (dB) | NF (dB) | K | Fixed | S21 (dB) | S11 (dB) | NF (dB) | K | S21 gained (dB) | S11 change (dB) | Status |"
    lappend md "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach r $trim { lappend md [ds::trim_line $r] }
    lappend md ""

    lappend md "## RF at 4.4 GHz" ""
    lappend md "At each corner's chosen codes, from the sp_full, sp_listen and nf benches ($label). S-parameters are"
    lappend md "read from the benches' sp.txt at 4.4 GHz (linear between the two nearest points); flatness is the"
    lappend md "largest less the least S21 from 4 to 5 GHz. The nf bench runs the full range alone: the listen range's"
    lappend md "NF is the trim bench's, in the trim table."
    lappend md ""
    lappend md "| Corner | Range | Codes | S21 (dB) | S11 (dB) | S22 (dB) | Flatness 4-5 GHz (dB) | NF (dB) |"
    lappend md "|---|---|---|---|---|---|---|---|"
    foreach c $corners {
        foreach range {full listen} {
            set s [dict get $data $c $range spot]
            set r [ds::trim_row $trim $c $range]
            if {$range eq "full"} { set nf [format %.2f [dict get $data $c nf]] } else { set nf "not run (full range only)" }
            lappend md [format "| %s | %s | %d,%d | %.2f | %.2f | %.2f | %.2f | %s |" $c $range [dict get $r cin] [dict get $r cmid] \
                [dict get $s s21_db] [dict get $s s11_db] [dict get $s s22_db] [dict get $s flatness_db] $nf]
        }
    }
    lappend md ""
    lappend md {![S-parameters, full range](ds_sp_full.png)} ""
    lappend md {![S-parameters, listen range](ds_sp_listen.png)} ""
    lappend md {![NF and S21 per corner](ds_nf.png)} ""
    lappend md "Touchstone files of each corner and range (2 to 7 GHz, '# Hz S RI R 50') are written to"
    lappend md "\`${-s2p}/lna_<corner>_<range>.s2p\` by the same command; they are built, not committed."
    lappend md ""

    lappend md "## Stability" ""
    lappend md "Rollett K (least) and |Delta| (largest) from 0.1 to 20 GHz, from the stab bench ($label): at the"
    lappend md "chosen codes of each range, and over both ranges at the chosen and the four extreme code pairs"
    lappend md "((0,0), (0,7), (7,0), (7,7)). Unconditionally stable where K > 1 and |Delta| < 1."
    lappend md ""
    lappend md "| Corner | Full: K | Full: \\|Delta\\| | Listen: K | Listen: \\|Delta\\| | All pairs: K | All pairs: \\|Delta\\| |"
    lappend md "|---|---|---|---|---|---|---|"
    foreach c $corners {
        set st [dict get $data $c stab]
        lappend md [format "| %s | %.3f | %.4f | %.3f | %.4f | %.3f | %.4f |" $c \
            [dict get $st full k_min] [dict get $st full delta_max] [dict get $st listen k_min] [dict get $st listen delta_max] \
            [dict get $st all k_min] [dict get $st all delta_max]]
    }
    lappend md ""

    lappend md "## Both views of the RF transistors" ""
    lappend md "Each corner in the per-finger view (signoff's extraction of the drawn core, every finger of M1 and M2 its"
    lappend md "own device, at the corner's trim codes of trim/codes.spice) beside the merged view (bench merged,"
    lappend md "tools/merged.tcl: the same extraction with each MOS's fingers merged into one device, trimmed over the"
    lappend md "64 pairs by the trim bench's rule, at its own chosen codes). Both from the $label; each column names"
    lappend md "its bench (\`$run/spec/<bench>/<corner>\`). K and |Delta| are from 0.1 to 20 GHz: per-finger on the"
    lappend md "stab bench's fixture (no package), merged of the LNA in its package (bench/package.spice); both over"
    lappend md "both ranges at the chosen and the four extreme code pairs. NF is the full range's."
    lappend md ""
    lappend md "| Corner | S21 (dB), per-finger (sp_full) | S21 (dB), merged (merged) | S11 (dB), per-finger (sp_full) | S11 (dB), merged (merged) | NF (dB), per-finger (nf) | NF (dB), merged (merged) | Listen S21 (dB), per-finger (sp_listen) | Listen S21 (dB), merged (merged) | K, per-finger (stab) | K, merged in package (merged) | \\|Delta\\|, per-finger (stab) | \\|Delta\\|, merged in package (merged) | Codes full / listen, per-finger ($trimpath) | Codes full / listen, merged (merged) |"
    lappend md "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set cols {s21_db max s11_db min nf_db min s21_listen_db max k_min max delta_max min}
    set fmts {s21_db %.2f s11_db %.2f nf_db %.2f s21_listen_db %.2f k_min %.3f delta_max %.4f}
    foreach c $corners {
        set f [dict get $data $c views finger]
        set m [dict get $data $c views merged]
        set cells {}
        foreach {n -} $cols {
            lappend cells [format [dict get $fmts $n] [dict get $f $n]] [format [dict get $fmts $n] [dict get $m $n]]
        }
        set tf [ds::trim_row $trim $c full]
        set tl [ds::trim_row $trim $c listen]
        lappend md "| $c | [join $cells { | }] | [dict get $tf cin],[dict get $tf cmid] / [dict get $tl cin],[dict get $tl cmid] | [dict get $m cin_full],[dict get $m cmid_full] / [dict get $m cin_listen],[dict get $m cmid_listen] |"
    }
    # the worst corner of each column: the least S21, listen S21 and K, the largest S11, NF and |Delta|
    set cells {}
    foreach {n better} $cols {
        set sense [expr {$better eq "max" ? "min" : "max"}]
        foreach vw {finger merged} {
            set vals [dict create]
            foreach c $corners { dict set vals $c [dict get $data $c views $vw $n] }
            lassign [ds::worst_of $vals $sense] wc wv
            lappend cells "[format [dict get $fmts $n] $wv] ($wc)"
        }
    }
    lappend md "| worst | [join $cells { | }] | | |"
    lappend md ""

    lappend md "## The LNA in its package" ""
    lappend md "Bench package (bench/package.sp: the sp_full and stab fixture with the die behind its bond wires, as"
    lappend md "bench/package.spice draws them, die net to board net, wires in parallel x each wire:"
    lappend md "[join [ds::package_wires bench/package.spice] {; }]), per-finger view, the corner's"
    lappend md "trim codes; S21 and S11 at 4.4 GHz, full range; K (least) and |Delta| (largest) from 0.1 to 20 GHz over"
    lappend md "both ranges at the chosen and the four extreme code pairs. From the $label (\`$run/spec/package/<corner>\`)."
    lappend md ""
    lappend md "| Corner | S21 (dB) | S11 (dB) | K | \\|Delta\\| |" "|---|---|---|---|---|"
    foreach c $corners {
        set p [dict get $data $c package]
        lappend md [format "| %s | %.2f | %.2f | %.3f | %.4f |" $c [dict get $p s21_db] [dict get $p s11_db] [dict get $p k_min] [dict get $p delta_max]]
    }
    set cells {}
    foreach {n sense fmt} {s21_db min %.2f s11_db max %.2f k_min min %.3f delta_max max %.4f} {
        set vals [dict create]
        foreach c $corners { dict set vals $c [dict get $data $c package $n] }
        lassign [ds::worst_of $vals $sense] wc wv
        lappend cells "[format $fmt $wv] ($wc)"
    }
    lappend md "| worst | [join $cells { | }] |"
    lappend md ""

    lappend md "## Each bank's effect" ""
    lappend md "S21 and S11 at 4.4 GHz, full range, of the $tview[expr {$tview eq "extracted layout" ? " (per-finger view)" : ""}], from the trim bench's run"
    lappend md "\`${-trimrun}\` (\`make trim\`; its spec/trim/<corner>/pairs.csv, every code pair, and trim.csv, the chosen"
    lappend md "pair): over cin 0 to 7 at the chosen cmid, and over cmid 0 to 7 at the chosen cin. That run is the trim"
    lappend md "bench's own, apart from the run above."
    set differ {}
    foreach c $corners {
        set r [ds::trim_row $trim $c full]
        set e [dict get $data $c banks]
        if {[dict get $r cin] != [dict get $e cin] || [dict get $r cmid] != [dict get $e cmid]} {
            lappend differ "$c ([dict get $e cin],[dict get $e cmid] against [dict get $r cin],[dict get $r cmid])"
        }
    }
    if {[llength $differ]} {
        lappend md "Its chosen full-range pairs differ from the trim table \`$trimpath\` at: [join $differ {, }]."
    } else {
        lappend md "Its chosen full-range pairs are those of the trim table \`$trimpath\` at every corner."
    }
    lappend md ""
    lappend md "| Corner | Sweep | Figure | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |" "|---|---|---|---|---|---|---|---|---|---|---|"
    set cin0 {}
    foreach c $corners {
        set e [dict get $data $c banks]
        foreach {axis other} {cin cmid cmid cin} {
            foreach {k name} {1 S21 2 S11} {
                set vals [lmap p [dict get $e over_$axis] {format %.2f [lindex $p $k]}]
                lappend md "| $c | $axis 0-7 at $other [dict get $e $other] | $name (dB) | [join $vals { | }] |"
            }
        }
        if {[lindex [dict get $e cin_s21] 0] == 0} { lappend cin0 $c }
    }
    lappend md ""
    foreach c $corners { lappend md "- $c: [ds::bank_says [dict get $data $c banks]]" }
    lappend md ""
    if {[llength $cin0] == [llength $corners]} {
        lappend md "What it shows (review D4): at every corner S21 is highest at cin 0, so the trim rule (the highest S21"
        lappend md "with S11 at most -10 dB) rests cin at 0; cmid sets both the gain peak and the match (the cmid of each"
        lappend md "above)."
    } else {
        lappend md "What it shows (review D4): S21 is highest at cin 0 at [llength $cin0] of [llength $corners] corners"
        lappend md "([expr {[llength $cin0] ? [join $cin0 {, }] : "none"}]); cmid sets both the gain peak and the match (the cmid of each above)."
    }
    lappend md "" {![Each bank's effect](ds_banks.png)} ""

    lappend md "## Linearity" ""
    lappend md "Input third-order intercept, full range, two tones at 4.39 and 4.41 GHz of -30 dBm each, from the iip3"
    lappend md "bench ($label), at the corners where it ran."
    lappend md ""
    lappend md "| Corner | IIP3 (dBm) |" "|---|---|"
    foreach c $corners {
        if {[dict exists $data $c iip3]} {
            lappend md [format "| %s | %.2f |" $c [ds::figure [dict get $data $c iip3] iip3_dbm [file join $run spec iip3 $c]]]
        }
    }
    lappend md ""

    lappend md "## Layout and area" ""
    set cverdict [expr {[dict exists $core verdict] ? [dict get $core verdict] : "not recorded"}]
    lappend md "From the drawn core's report \`${-core}\` (verdict **$cverdict**):"
    lappend md ""
    lappend md [format "- area of lna_core: **%.0f um2** (figure lna_core.area_um2)" $area]
    foreach check {drc lvs} {
        if {[dict exists $core checks $check]} {
            set ch [dict get $core checks $check]
            set texts [lmap it [dict get $ch items] {string cat [dict get $it name] ": " [dict get $it text]}]
            lappend md "- [string toupper $check]: [dict get $ch status] ([join $texts {; }])"
        } else {
            lappend md "- [string toupper $check]: not in that report (not run)"
        }
    }
    set gds build/gds/lna_core.gds
    set rr [file join $run report.json]
    if {[dict exists $core inputs $gds] && [file isfile $rr]} {
        set r [ds::read_json $rr "run report"]
        if {[dict exists $r inputs $gds]} {
            set same [expr {[dict get $r inputs $gds] eq [dict get $core inputs $gds]}]
            lappend md "- the GDS of that report [expr {$same ? "is" : "is NOT"}] the one that the run above extracted (sha256 of $gds)"
        }
    }
    lappend md ""
    lappend md {![lna_core layout](layout.png)} ""
    lappend md "The layout plot (doc/layout.png) is drawn by \`make layout\` from build/gds/lna_core.gds."
    lappend md ""

    lappend md "## Model" ""
    set mrows [lmap r $values {expr {[string match model* [dict get $r row]] ? $r : [continue]}}]
    if {[llength $mrows]} {
        lappend md "The real-number model's agreement with the transistors, signoff's figures of the model rows"
        lappend md "(\`$run/spec/values.csv\`):"
        lappend md "" "| Row | Where | Value | Unit | Netlist |" "|---|---|---|---|---|"
        foreach r $mrows { lappend md [ds::value_line $r] }
    } else {
        lappend md "The run holds no figure of the model (no model row in \`$run/spec/values.csv\`): the model's"
        lappend md "agreement with the transistors is not shown here."
    }
    lappend md ""
    if {[llength $modelc]} {
        set names {}
        foreach c $modelc { foreach n [dict keys [dict get $data $c model]] { if {$n ni $names} { lappend names $n } } }
        lappend md "The model bench's own figures (\`$run/spec/model/<corner>/command.log\`: the model beside the"
        lappend md "transistors of the $view), at the corners where it ran:"
        lappend md "" "| Figure | [join $modelc { | }] |" "|---|[string repeat ---| [llength $modelc]]"
        foreach n $names {
            set cells {}
            foreach c $modelc {
                if {[dict exists $data $c model $n]} {
                    lappend cells [join [lmap v [dict get $data $c model $n] {format %.4g $v}] " / "]
                } else {
                    lappend cells "not printed"
                }
            }
            lappend md "| $n | [join $cells { | }] |"
        }
    } else {
        lappend md "The run holds no run of the model bench (\`$run/spec/model/\`)."
    }
    lappend md ""
    lappend md "### Model sweep" ""
    if {$sweep eq ""} {
        lappend md "The model sweep (\`make sweep\`, ${-sweep}) was not run for this datasheet: no map of S21 and S11"
        lappend md "against the codes."
    } else {
        set np 0
        foreach c $corners { incr np [llength [dict get $sweep corners $c]] }
        lappend md "From the model (\`${-sweep}\`, written by \`make sweep\`): all 64 code pairs of both ranges at each corner,"
        lappend md "at the corner's own supply and temperature ($np points; the points that make sweep writes between the corners,"
        lappend md [format "in %s, are not drawn here). The worst corner of the full range (least best S21 over the codes) is %s at %s V, %s C, best S21 %.2f dB; the map below is of it." \
            [file join ${-sweep} between] [dict get $w corner] [dict get $w vdd] [dict get $w temp] [dict get $w best]]
        # Two kinds of check rows: at a corner (corner name alone), every pair against the trim search's
        # transistor runs; between the corners (name with @), the chosen codes against the model bench's
        # transistors at that supply and temperature, where the model moves on its one-step slopes.
        set check [dict get $sweep check]
        foreach kind {at between} { set e21($kind) {}; set e11($kind) {} }
        foreach r $check {
            set kind [expr {[string first @ [dict get $r corner]] >= 0 ? "between" : "at"}]
            set where "[dict get $r corner] [dict get $r range] [dict get $r cin],[dict get $r cmid]"
            lappend e21($kind) [list $where [expr {abs([dict get $r model_s21_db] - [dict get $r tr_s21_db])}]]
            lappend e11($kind) [list $where [expr {abs([dict get $r model_s11_db] - [dict get $r tr_s11_db])}]]
        }
        lappend md ""
        set said 0
        foreach kind {at between} words {
            {at the corners, every pair against the trim search's transistor runs (the model's parameters come from the same netlist at the same corner, so this checks its equations and its bank separation, not a prediction)}
            {between the corners, the chosen codes against the model bench's transistors at that supply and temperature (the model moves on its one-step supply and temperature slopes)}
        } {
            if {[llength $e21($kind)] == 0} continue
            lassign [pick::worst $e21($kind) max] w21 m21
            lassign [pick::worst $e11($kind) max] w11 m11
            lappend md [format "Checked against the transistors (\`%s\`), %s: %d pairs, largest |S21 model - transistors| %.4f dB (%s), largest |S11 model - transistors| %.4f dB (%s)." \
                [file join ${-sweep} check.csv] $words [llength $e21($kind)] $m21 $w21 $m11 $w11]
            lappend md ""
            incr said
        }
        if {!$said} { error "the sweep check [file join ${-sweep} check.csv] holds no pair" }
        lappend md "" {![model sweep map](ds_sweep_map.png)}
    }
    lappend md ""

    lappend md {*}[ds::startup_md $su $run $view]

    # -- everything was made: the plots and the datasheet go to doc together (no map without a sweep, no
    # detector curve without pdet_lna)
    file delete [file join $doc ds_sweep_map.png] [file join $doc ds_pdet.png]
    foreach png [glob -directory $work ds_*.png] { file copy -force $png $doc }
    ds::write [file join $doc datasheet.md] [join $md \n]\n
    puts "datasheet: [file join $doc datasheet.md], [llength [glob -directory $doc ds_*.png]] plots in $doc, [llength $s2p] Touchstone files in ${-s2p}, from $run ($view)"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    provant::main [info script] { ds::main $argv }
}
