# search: the start-up search on the model at a corner, called by tools/model.tcl after params.txt is made:
# rtl/lna_cal.sv driven by model/search_run.sv (the LNA model, the detector and comparator at their budget
# limits, tones -45 and -25 dBm, 20 seeds) in Icarus, in the bench's folder. Returns the figures, row
# figures first: search_shortfall_db (the largest shortfall of a found pair's S21 from the best of the 64
# pairs, both ranges), search_s11_db (the worst full-range S11 at a found pair), search_time_us (the longest
# search from en and cal to done), then the record's others. The runs' lines go to stderr.

source [file join [file dirname [info script]] icarus.tcl]

namespace eval search {
    variable sources {rtl/lna_cal.sv model/lna_model.sv model/search_run.sv}
    variable need {search_shortfall_db search_s11_db search_time_us search_s11_listen_db search_runs search_compares
        search_wrong_decisions search_least_step_db search_d2_spread_db}
}

# root: the project's; dir: the bench's folder; params: the model's params.txt; plusargs: more for vvp.
proc search::run {root dir params {plusargs {}}} {
    variable sources
    variable need
    if {![file isfile $params]} { error "no file $params" }
    set vvp [file join $dir search.vvp]
    icarus::build $vvp [lmap s $sources { file join $root $s }]
    set out [icarus::run $vvp [list +params=$params {*}$plusargs] [file join $dir search_run.log]]
    set f [icarus::figures $out "search_run: end" $need]
    foreach line [dict get $f @other] {
        if {[string trim $line] ne ""} { puts stderr "search: $line" }
    }
    if {[dict get $f search_runs] < 1} { error "the search record made no run" }
    set result [dict create]
    foreach name $need { dict set result $name [dict get $f $name] }
    return $result
}
