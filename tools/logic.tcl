# logic: the command of bench logic (no corners): rtl/lna_cal.sv in its self-checking Icarus bench
# (bench/lna_cal_tb.sv) around the model (model/lna_model.sv) at tests/cases/lna_params_tt.txt. Works in
# $SIGNOFF_DIR (or the folder given as the argument); prints failures, unknowns and the bench's other
# figures; the bench's FAIL and UNKNOWN lines go to stderr. A missing file, a failed compile, a crash or a
# bench that stops before its end exits 1.

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] icarus.tcl]

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {rtl/lna_cal.sv model/lna_model.sv bench/lna_cal_tb.sv}
    variable params tests/cases/lna_params_tt.txt
    variable need {failures unknowns checks searches compares cal_cycles cal_time_us quick_cycles restart_cycles}
}

# Compiles and runs the bench in dir; dict of its figures (and @other, its other lines).
proc logic::run {dir} {
    variable root
    variable sources
    variable params
    variable need
    set p [file join $root $params]
    if {![file isfile $p]} { error "no file $p" }
    set vvp [file join $dir logic.vvp]
    icarus::build $vvp [lmap s $sources { file join $root $s }]
    set out [icarus::run $vvp [list +params=$p] [file join $dir logic.log]]
    icarus::figures $out "lna_cal_tb: end" $need
}

if {[file normalize $::argv0] ne [file normalize [info script]]} return

provant::main [info script] {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } elseif {[llength $::argv] == 1} {
        set dir [lindex $::argv 0]
        file mkdir $dir
    } else {
        error "SIGNOFF_DIR is not set and no folder given"
    }
    set t0 [clock milliseconds]
    set f [logic::run $dir]
    foreach line [dict get $f @other] {
        if {[regexp {^(FAIL|UNKNOWN)} $line]} { puts stderr $line }
    }
    foreach name {failures unknowns} { provant::figure $name [dict get $f $name] }
    dict for {name value} $f {
        if {$name ni {failures unknowns @other}} { provant::figure $name $value }
    }
    puts stderr [format "logic: %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
