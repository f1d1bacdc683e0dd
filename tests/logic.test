# tools/icarus.tcl, tools/logic.tcl and tools/search.tcl: the start-up search's benches in Icarus. Printouts
# are typed in below; the whole benches run on tests/cases/lna_params_tt.txt (params.txt of bench model at tt).
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root tools icarus.tcl]
source [file join $::root tools search.tcl]
source [file join $::root tools logic.tcl]

proc fails {script} {
    if {[catch {uplevel 1 $script} why]} { return $why }
    return "no error"
}

# figures
tcltest::test icarus-figures {name = number lines in order, other lines kept, the marker last} -body {
    set f [icarus::figures "run 1: full (0,2)\nfailures = 0\nx_us = 8.15\n\nbench: end\n\n" "bench: end" {failures}]
    list [dict get $f failures] [dict get $f x_us] [dict get $f @other] [dict keys $f]
} -result {0.0 8.15 {{run 1: full (0,2)} {}} {failures x_us @other}}

tcltest::test icarus-figures-messages {FAIL and UNKNOWN lines are messages, = or not} -body {
    set f [icarus::figures "FAIL at 10 ns: auto = 1 idle\nUNKNOWN at 20 ns: cin x\nfailures = 1\nbench: end" "bench: end" {failures}]
    list [dict get $f failures] [llength [dict get $f @other]] [string match {*unparsed*} [fails {icarus::figures "FAILED = 1 2\nbench: end" "bench: end" {}}]]
} -result {1.0 2 1}

tcltest::test icarus-figures-bad {no marker, a marker not last, an unparsed line, a name twice, nan, a missing name} -body {
    list [string match {*no last line*} [fails {icarus::figures "a = 1\n" "bench: end" {}}]] \
        [string match {*no last line*} [fails {icarus::figures "bench: end\na = 1\n" "bench: end" {}}]] \
        [string match {*unparsed line 'a = 1 2'*} [fails {icarus::figures "a = 1 2\nbench: end" "bench: end" {}}]] \
        [string match {*a stands twice*} [fails {icarus::figures "a = 1\na = 2\nbench: end" "bench: end" {}}]] \
        [string match {*'nan', not a number*} [fails {icarus::figures "a = nan\nbench: end" "bench: end" {}}]] \
        [string match {*'-inf', not a number*} [fails {icarus::figures "a = -inf\nbench: end" "bench: end" {}}]] \
        [string match {*printed no b*} [fails {icarus::figures "a = 1\nbench: end" "bench: end" {a b}}]]
} -result {1 1 1 1 1 1 1}

# build and run
tcltest::test icarus-build-bad {a missing source and a failed compile fail} -body {
    set dir [t::tmpdir]
    set bad [t::write [file join $dir bad.sv] "module bad; initial begin x = ; end endmodule\n"]
    list [string match {*no file*nosuch.sv*} [fails {icarus::build [file join $dir a.vvp] [list [file join $dir nosuch.sv]]}]] \
        [string match {*iverilog -g2012 failed*} [fails {icarus::build [file join $dir a.vvp] [list $bad]}]]
} -result {1 1}

tcltest::test icarus-run-exit {a bench that stops with a non-zero exit fails and leaves its log} -body {
    set dir [t::tmpdir]
    set src [t::write [file join $dir stop.sv] "module stop; initial begin \$display(\"a = 1\"); \$fatal(1); end endmodule\n"]
    icarus::build [file join $dir stop.vvp] [list $src]
    list [string match {*exits non-zero*} [fails {icarus::run [file join $dir stop.vvp] {} [file join $dir stop.log]}]] \
        [string match {*a = 1*} [t::slurp [file join $dir stop.log]]]
} -result {1 1}

# the logic bench: lna_cal's self-checking bench at tt's model
tcltest::test logic-bench {the bench runs to its end with no failure and no unknown, every figure there} -body {
    set f [logic::run [t::tmpdir]]
    list [dict get $f failures] [dict get $f unknowns] [expr {[dict get $f searches] >= 18}] \
        [expr {[dict get $f checks] > 1000}] [expr {[dict get $f cal_time_us] > 0 && [dict get $f cal_time_us] <= 15}]
} -result {0.0 0.0 1 1 1}

tcltest::test logic-missing-params {a missing params file fails} -body {
    set keep $logic::params
    set logic::params tests/cases/nosuch_params.txt
    set why [fails {logic::run [t::tmpdir]}]
    set logic::params $keep
    string match {*no file*nosuch_params.txt*} $why
} -result 1

# the search record at tt's model (2 seeds a tone here; 20 in the model bench): lna_cal finds the best of the 64
# pairs in every run
tcltest::test search-record {the record at tt: no shortfall, S11 and time inside their rows, 4 runs} -body {
    set f [search::run $::root [t::tmpdir] [file join $::cases lna_params_tt.txt] {+seeds=2}]
    list [lrange [dict keys $f] 0 2] [dict get $f search_shortfall_db] [t::near [dict get $f search_s11_db] -16.471 0.01] \
        [expr {[dict get $f search_time_us] <= 15}] [dict get $f search_runs] [dict get $f search_wrong_decisions]
} -result {{search_shortfall_db search_s11_db search_time_us} 0.0 ok 1 4.0 0.0}

tcltest::test search-missing-params {a missing params file fails} -body {
    string match {*no file*} [fails {search::run $::root [t::tmpdir] [file join $::cases nosuch.txt]}]
} -result 1

# the planted fault: the comparator's sense inverted in a copy of lna_cal (the patch of tests/faults)
tcltest::test search-fault {with cmp_sense_inverted applied, the record shows the shortfall} -body {
    set dir [t::tmpdir]
    file mkdir [file join $dir rtl] [file join $dir model]
    file copy [file join $::root rtl lna_cal.sv] [file join $dir rtl lna_cal.sv]
    foreach s {lna_model.sv search_run.sv} { file copy [file join $::root model $s] [file join $dir model $s] }
    exec patch -s -p1 -d $dir -i [file join $::root tests faults cmp_sense_inverted.patch]
    set f [search::run $dir $dir [file join $::cases lna_params_tt.txt] {+seeds=1}]
    expr {[dict get $f search_shortfall_db] > 0.2}
} -result 1

t::cleanup
