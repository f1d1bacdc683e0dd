# tools/flowreport.tcl and tools/flow.tcl --read: the flow's reports with known answers, and cut, garbled
# and missing ones, which must fail.
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root tools flowreport.tcl]

proc t::case {name} { t::slurp [file join $::cases $name] }

# a work folder of the flow's layout holding the given files (name in the folder, case file)
proc t::work {files} {
    set dir [t::tmpdir]
    set base ihp-sg13g2/lna_cal/base
    file mkdir [file join $dir reports $base] [file join $dir logs $base] [file join $dir results $base]
    foreach {name case} $files {
        set to [file join $dir [expr {[string match *.log $name] ? "logs" : "reports"}] $base $name]
        file copy [file join $::cases $case] $to
    }
    return $dir
}

tcltest::test flow-drc-case {three violations, one with a comment line and a negative coordinate} -body {
    flowrep::drc_count [t::case flow_route_drc.rpt]
} -result 3

tcltest::test flow-drc-empty {an empty report is no violation} -body {
    flowrep::drc_count ""
} -result 0

tcltest::test flow-drc-cut {a report cut inside a violation fails} -body {
    flowrep::drc_count [t::case flow_route_drc_cut.rpt]
} -returnCodes error -match glob -result {*ends inside a violation*}

tcltest::test flow-drc-garbled {a line the reader does not know fails} -body {
    flowrep::drc_count [t::case flow_route_drc_garbled.rpt]
} -returnCodes error -match glob -result {*line 4 not understood*}

tcltest::test flow-drc-bbox-first {a bbox before its srcs fails} -body {
    flowrep::drc_count "violation type: Short\n\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer Metal2\n"
} -returnCodes error -match glob -result {*line 2: bbox without its type and srcs*}

tcltest::test flow-drc-logged {the router's last count in its log} -body {
    flowrep::drc_logged [t::case flow_route.log]
} -result 3

tcltest::test flow-drc-logged-none {a log without a count fails} -body {
    flowrep::drc_logged "\[INFO DRT-0195\] Start 0th optimization iteration.\n"
} -returnCodes error -match glob -result {*no count of violations*}

tcltest::test flow-cells-case {fillers left out: 549 cells, 6961.85 um2, 805 fillers} -body {
    set c [flowrep::cell_usage [t::case flow_cells.rpt]]
    list [dict get $c cells] [t::near [dict get $c area_um2] 6961.85 1e-6] [dict get $c left_out]
} -result {549 ok 805}

tcltest::test flow-cells-cut {a report without its Total line fails} -body {
    flowrep::cell_usage [t::case flow_cells_cut.rpt]
} -returnCodes error -match glob -result {*no Total line*}

tcltest::test flow-cells-sum {classes that do not add up to the total fail} -body {
    flowrep::cell_usage [t::case flow_cells_sum.rpt]
} -returnCodes error -match glob -result {*add up to 1336, its total says 1354*}

tcltest::test flow-cells-unknown {an unknown class fails} -body {
    flowrep::cell_usage "Cell type report:                       Count       Area\n  Widget                                      2      10.00\n  Total                                       2      10.00\n"
} -returnCodes error -match glob -result {*unknown class 'Widget'*}

tcltest::test flow-cells-empty {an empty report fails} -body {
    flowrep::cell_usage ""
} -returnCodes error -match glob -result {*header is missing*}

tcltest::test flow-synth-case {yosys's stat: 62 cells, 1114.961 um2} -body {
    set s [flowrep::synth_stat [t::case flow_synth_stat.txt] lna_cal]
    list [dict get $s cells] [t::near [dict get $s area_um2] 1114.961 1e-9]
} -result {62 ok}

tcltest::test flow-synth-cut {a stat cut before its chip area fails} -body {
    flowrep::synth_stat [t::case flow_synth_stat_cut.txt] lna_cal
} -returnCodes error -match glob -result {*no chip area*}

tcltest::test flow-synth-sum {cell lines that do not add up to the cells line fail} -body {
    flowrep::synth_stat [t::case flow_synth_stat_sum.txt] lna_cal
} -returnCodes error -match glob -result {*add up to 62, its cells line says 63*}

tcltest::test flow-synth-other {a stat of another module fails} -body {
    flowrep::synth_stat [t::case flow_synth_stat.txt] lna_top
} -returnCodes error -match glob -result {*before the module's section*}

tcltest::test flow-sta-case {the slow corner's report: slacks, dummy loads, die, one pin over its fanout} -body {
    set r [flowrep::sta_report [t::case flow_sta_slow.rpt]]
    list [dict get $r corner] [dict get $r liberty] [dict get $r rc] [dict get $r die_um] [dict get $r setup_ns] \
        [dict get $r hold_ns] [dict get $r unannotated] [dict get $r partial] [dict get $r electrical]
} -result {slow sg13g2_stdcell_slow_1p08V_125C.lib 1.11 {160.0 160.0} -0.6701 0.3817 {clkload0/Y clkload1/Y} {} {0 0 1}}

tcltest::test flow-sta-no-electrical {a report without its electrical line fails} -body {
    flowrep::sta_report [join [lrange [split [t::case flow_sta_slow.rpt] \n] 0 end-2] \n]
} -returnCodes error -match glob -result {*no 'electrical'*}

tcltest::test flow-sta-cut {a report cut before its hold slack fails} -body {
    flowrep::sta_report [t::case flow_sta_cut.rpt]
} -returnCodes error -match glob -result {*no 'hold_ns'*}

tcltest::test flow-sta-short {a list of drivers short of its count fails} -body {
    flowrep::sta_report [t::case flow_sta_short.rpt]
} -returnCodes error -match glob -result {*line 6: a driver pin expected*}

tcltest::test flow-sta-inf {an unconstrained design (infinite slack) fails} -body {
    flowrep::sta_report [string map {{min 0.3817} {min INF}} [t::case flow_sta_slow.rpt]]
} -returnCodes error -match glob -result {*'INF', not a number*}

tcltest::test flow-sta-twice {a second worst setup slack fails} -body {
    flowrep::sta_report "[t::case flow_sta_slow.rpt]worst slack max 0.5\n"
} -returnCodes error -match glob -result {*a second 'setup_ns'*}

tcltest::test flow-time-case {wall and CPU (user + sys) seconds} -body {
    lassign [flowrep::flow_time [t::case flow_time.txt]] wall cpu
    list $wall [t::near $cpu 118.18 1e-9]
} -result {112.44 ok}

tcltest::test flow-time-cut {a time line short of a field fails} -body {
    flowrep::flow_time "112.44 104.91\n"
} -returnCodes error -match glob -result {*not understood*}

tcltest::test flow-read-missing {an empty work folder fails on its first report} -body {
    set r [t::post flow.tcl [list SIGNOFF_DIR [t::tmpdir]] --read [t::tmpdir]]
    list [dict get $r rc] [string match "*no route violation report*" [dict get $r err]] [dict get $r figures]
} -result {1 1 {}}

tcltest::test flow-read-no-folder {a work folder that is not there fails} -body {
    set r [t::post flow.tcl [list SIGNOFF_DIR [t::tmpdir]] --read [file join [t::tmpdir] none]]
    list [dict get $r rc] [string match "*no work folder*" [dict get $r err]]
} -result {1 1}

tcltest::test flow-read-cut {a cut route report fails} -body {
    set work [t::work {5_route_drc.rpt flow_route_drc_cut.rpt 5_2_route.log flow_route.log}]
    set r [t::post flow.tcl [list SIGNOFF_DIR [t::tmpdir]] --read $work]
    list [dict get $r rc] [string match "*ends inside a violation*" [dict get $r err]] [dict get $r figures]
} -result {1 1 {}}

tcltest::test flow-read-synth-cut {a cut synthesis report fails} -body {
    set work [t::work {5_route_drc.rpt flow_route_drc.rpt 5_2_route.log flow_route.log synth_stat.txt flow_synth_stat_cut.txt}]
    set r [t::post flow.tcl [list SIGNOFF_DIR [t::tmpdir]] --read $work]
    list [dict get $r rc] [string match "*no chip area*" [dict get $r err]] [dict get $r figures]
} -result {1 1 {}}

tcltest::test flow-read-disagree {a route report and log that disagree fail} -body {
    set work [t::work {5_route_drc.rpt flow_route_drc.rpt 5_2_route.log flow_route.log}]
    set log [file join $work logs ihp-sg13g2/lna_cal/base 5_2_route.log]
    t::write $log "[t::slurp $log]\[INFO DRT-0199\]   Number of violations = 0.\n"
    set r [t::post flow.tcl [list SIGNOFF_DIR [t::tmpdir]] --read $work]
    list [dict get $r rc] [string match "*holds 3 violations, its log says 0*" [dict get $r err]]
} -result {1 1}

tcltest::test flow-read-no-layout {reports without the routed database fail} -body {
    set work [t::work {5_route_drc.rpt flow_route_drc.rpt 5_2_route.log flow_route.log synth_stat.txt flow_synth_stat.txt}]
    set r [t::post flow.tcl [list SIGNOFF_DIR [t::tmpdir]] --read $work]
    list [dict get $r rc] [string match "*no routed database*" [dict get $r err]] [dict get $r figures]
} -result {1 1 {}}

tcltest::test flow-usage {an unknown argument fails} -body {
    set r [t::post flow.tcl [list SIGNOFF_DIR [t::tmpdir]] --fast]
    list [dict get $r rc] [string match "*usage*" [dict get $r err]]
} -result {1 1}

t::cleanup
