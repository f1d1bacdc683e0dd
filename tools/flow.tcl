# flow: lna_cal from RTL to a routed layout (make -C flow), then its figures as `name = number`: the
# detailed router's violations; at the slow and at the fast corner on the routed layout (tools/flow_sta.tcl)
# the worst setup and hold slack and the pins over Liberty's and the SDC's slew, capacitance and fanout
# limits; the cells that synthesis mapped; the standard cells of the layout and their area (fillers left
# out; the kit has no tap cells); the die's area; the flow's wall and CPU time. The command of bench flow
# (signoff/lna.toml). From the project's root:
#   tclsh tools/flow.tcl               the flow in FLOW_WORK (default build/flow/work, emptied first), then its reports
#   tclsh tools/flow.tcl --read DIR    the reports of an earlier run's work folder DIR
# Logs and the timing reports go to SIGNOFF_DIR, or build/flow. A failed step, a missing report or a line
# that its reader does not know exits 1.
source [file join [file dirname [info script]] flowreport.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set platform [file join [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}] platforms ihp-sg13g2]
# Liberty alone at each corner; R and C 11 % above the flow's nominal extraction at slow, 11 % below at fast
set corners [dict create \
    slow [dict create lib sg13g2_stdcell_slow_1p08V_125C.lib rc 1.11] \
    fast [dict create lib sg13g2_stdcell_fast_1p32V_m40C.lib rc 0.89]]

proc slurp {path what} {
    if {![file isfile $path]} { error "no $what ($path)" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Runs a command with its output into log; on failure, the log's last lines and the reason.
proc run {log what args} {
    if {[catch {exec {*}$args >& $log} why]} {
        set tail [lrange [split [string trimright [slurp $log "$what log"]] \n] end-19 end]
        error "$what failed ($why); last lines of $log:\n[join $tail \n]"
    }
}

proc figure {name value} {
    flowrep::number $value $name
    puts [format "%s = %.6g" $name $value]
}

if {[catch {
    set out [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne "" ? [file normalize $::env(SIGNOFF_DIR)] : [file join $root build flow]}]
    file mkdir $out
    if {[llength $argv] == 2 && [lindex $argv 0] eq "--read"} {
        set work [file normalize [lindex $argv 1]]
        if {![file isdirectory $work]} { error "no work folder $work" }
        set timed ""
    } elseif {[llength $argv] == 0} {
        set work [expr {[info exists ::env(FLOW_WORK)] && $::env(FLOW_WORK) ne "" ? [file normalize $::env(FLOW_WORK)] : [file join $root build flow work]}]
        file delete -force $work
        set timed [file join $out flow_time.txt]
        file delete -force $timed
        run [file join $out flow.log] "the flow" /usr/bin/time -f "%e %U %S" -o $timed make -C [file join $root flow] FLOW_WORK=$work all
        foreach built {gds/lna_cal.gds lef/lna_cal.lef} {
            if {![file isfile [file join $root build $built]] || [file size [file join $root build $built]] == 0} {
                error "the flow left no build/$built"
            }
        }
    } else {
        error "usage: tclsh tools/flow.tcl ?--read WORK_FOLDER?"
    }

    set base ihp-sg13g2/lna_cal/base
    set drc [flowrep::drc_count [slurp [file join $work reports $base 5_route_drc.rpt] "route violation report"]]
    set logged [flowrep::drc_logged [slurp [file join $work logs $base 5_2_route.log] "route log"]]
    if {$drc != $logged} { error "the route report holds $drc violations, its log says $logged" }

    set synth [flowrep::synth_stat [slurp [file join $work reports $base synth_stat.txt] "synthesis report"] lna_cal]

    set timing [dict create]
    dict for {corner c} $corners {
        set ::env(FLOW_STA_CORNER) $corner
        set ::env(FLOW_STA_LIB) [file join $platform lib [dict get $c lib]]
        set ::env(FLOW_STA_RC) [dict get $c rc]
        set ::env(FLOW_STA_ODB) [file join $work results $base 6_final.odb]
        set ::env(FLOW_STA_SDC) [file join $root flow lna_cal.sdc]
        set ::env(FLOW_STA_RULES) [file join $platform rcx_patterns.rules]
        set ::env(FLOW_STA_OUT) $out
        if {![file isfile $::env(FLOW_STA_ODB)]} { error "no routed database ($::env(FLOW_STA_ODB))" }
        set log [file join $out sta_$corner.log]
        run $log "timing at $corner" openroad -exit -no_init -threads 1 [file join $root tools flow_sta.tcl]
        if {[regexp -line {^.*\[ERROR.*$} [slurp $log "timing log"] line]} { error "timing at $corner: $line" }
        set r [flowrep::sta_report [slurp [file join $out sta_$corner.rpt] "timing report at $corner"]]
        if {[dict get $r corner] ne $corner || [dict get $r liberty] ne [dict get $c lib]} {
            error "the timing report at $corner is of [dict get $r corner] with [dict get $r liberty]"
        }
        # a tree's dummy loads drive no net
        foreach pin [dict get $r unannotated] {
            if {![string match clkload*/* $pin]} { error "timing at $corner: $pin drives a net without parasitics" }
        }
        if {[llength [dict get $r partial]]} { error "timing at $corner: nets partly without parasitics: [dict get $r partial]" }
        dict set timing $corner $r
        set usage [flowrep::cell_usage [slurp [file join $out cells_$corner.rpt] "cell report at $corner"]]
        if {[info exists cells] && $usage ne $cells} { error "the cell reports differ between corners" }
        set cells $usage
    }

    figure flow_drc_violations $drc
    dict for {corner r} $timing {
        figure setup_slack_${corner}_ns [dict get $r setup_ns]
        figure hold_slack_${corner}_ns [dict get $r hold_ns]
        figure electrical_violations_${corner} [tcl::mathop::+ {*}[dict get $r electrical]]
    }
    figure synth_cells [dict get $synth cells]
    figure cells [dict get $cells cells]
    figure cell_area_um2 [dict get $cells area_um2]
    lassign [dict get [dict get $timing slow] die_um] w h
    figure die_area_um2 [expr {$w * $h}]
    if {$timed ne ""} {
        lassign [flowrep::flow_time [slurp $timed "the flow's time"]] wall cpu
        figure flow_wall_s $wall
        figure flow_cpu_s $cpu
    }
    puts "flow: fillers left out of the count: [dict get $cells left_out]; GDS build/gds/lna_cal.gds, LEF build/lef/lna_cal.lef"
} why]} {
    puts stderr "flow.tcl: $why"
    exit 1
}
