# Readers of the reports of lna_cal's flow (flow/, tools/flow.tcl). Each takes a report's text and either
# returns its figures or fails on a line it does not know or a section it misses.
package require Tcl 8.6

namespace eval flowrep {
    # cell classes of OpenROAD's report_cell_usage; the physical-only ones are left out of the count
    variable classes {
        {Macro} {Pad} {Input pad} {Output pad} {Input/output pad} {Power pad} {Pad spacer} {Cover}
        {Endcap cell} {Fill cell} {Tap cell} {Antenna cell} {Tie cell} {Standard cell}
        {Clock buffer} {Clock inverter} {Timing Repair Buffer} {Timing Repair Inverter} {Clock gate cell}
        {Level shifter cell} {Isolation cell} {Sequential cell} {Buffer} {Inverter}
        {Multi-Input combinational cell}
    }
    variable physical {{Endcap cell} {Fill cell} {Tap cell}}
}

proc flowrep::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *n* $text]} {
        error "$what is '$text', not a number"
    }
    return $text
}

# The detailed router's violation report (detailed_route -output_drc): records of a 'violation type:' line,
# one or more 'srcs:' lines, an optional 'comment:' line and one 'bbox = (x, y) - (x, y) on Layer L' line.
# An empty file is no violation.
proc flowrep::drc_count {text} {
    set count 0
    set state none
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            if {$state ni {none bbox}} { error "route report line $n: a violation without its bbox" }
            set state type
            incr count
        } elseif {[regexp {^\s+srcs:} $line]} {
            if {$state ni {type srcs}} { error "route report line $n: srcs outside a violation" }
            set state srcs
        } elseif {[regexp {^\s+comment:} $line]} {
            if {$state ne "srcs"} { error "route report line $n: a comment before its srcs" }
            set state comment
        } elseif {[regexp {^\s+bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\) - \(\s*-?[\d.]+,\s*-?[\d.]+\) on Layer \S+$} $line]} {
            if {$state ni {srcs comment}} { error "route report line $n: bbox without its type and srcs" }
            set state bbox
        } else {
            error "route report line $n not understood: $line"
        }
    }
    if {$state ni {none bbox}} { error "route report ends inside a violation" }
    return $count
}

# The detailed router's last count in its log ('[INFO DRT-0199]   Number of violations = N.').
proc flowrep::drc_logged {text} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $text]
    if {![llength $counts]} { error "the route log gives no count of violations" }
    return [lindex $counts end]
}

# report_cell_usage: a dict cells (all classes but the physical-only ones), area_um2 (theirs) and
# left_out (the physical-only instances). The classes must add up to the Total line.
proc flowrep::cell_usage {text} {
    variable classes
    variable physical
    set header 0
    set sum 0
    set sum_area 0.0
    set cells 0
    set area 0.0
    set left 0
    set total ""
    set lines 0
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {[regexp {^Cell type report:\s+Count\s+Area$} $line]} {
            if {$header} { error "cell report line $n: a second header" }
            set header 1
            continue
        }
        if {!$header} { error "cell report line $n before its header: $line" }
        if {$total ne ""} { error "cell report line $n after the total: $line" }
        if {![regexp {^\s+(\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)$} $line -> name count cellarea]} {
            error "cell report line $n not understood: $line"
        }
        if {$name eq "Total"} {
            set total [list $count $cellarea]
            continue
        }
        if {$name ni $classes} { error "cell report line $n: unknown class '$name'" }
        if {$name in {Macro Pad {Input pad} {Output pad} {Input/output pad} {Power pad} {Pad spacer} Cover}} {
            error "cell report line $n: lna_cal has no $name"
        }
        incr lines
        incr sum $count
        set sum_area [expr {$sum_area + $cellarea}]
        if {$name in $physical} {
            incr left $count
        } else {
            incr cells $count
            set area [expr {$area + $cellarea}]
        }
    }
    if {!$header} { error "no cell report (its header is missing)" }
    if {$total eq ""} { error "the cell report has no Total line" }
    lassign $total count cellarea
    if {$count != $sum} { error "the cell report's classes add up to $sum, its total says $count" }
    # each area printed to 0.01
    if {abs($cellarea - $sum_area) > 0.005 * ($lines + 1)} {
        error "the cell report's areas add up to $sum_area um2, its total says $cellarea"
    }
    return [dict create cells $cells area_um2 $area left_out $left]
}

# The timing report that tools/flow_sta.tcl writes at one corner: its own 'corner' line, OpenSTA's
# report_parasitic_annotation -report_unannotated and report_worst_slack -max and -min, its 'die' line and
# its 'electrical' line (pins over their slew, capacitance and fanout limits). A dict corner, liberty, rc,
# die_um (width, height), unannotated and partial (lists of driver pins), setup_ns, hold_ns and electrical
# (slew, cap, fanout: counts).
proc flowrep::sta_report {text} {
    set found [dict create]
    set list ""
    set left 0
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {$left > 0} {
            if {![regexp {^\s+(\S+)$} $line -> pin]} { error "timing report line $n: a driver pin expected: $line" }
            dict lappend found $list $pin
            incr left -1
            continue
        }
        if {[regexp {^corner (\S+) liberty (\S+) rc (\S+)$} $line -> corner liberty rc]} {
            set key corner
            set value [list $corner $liberty [number $rc "the rc factor"]]
        } elseif {[regexp {^die (\S+) (\S+)$} $line -> w h]} {
            set key die_um
            set value [list [number $w "the die's width"] [number $h "the die's height"]]
        } elseif {[regexp {^electrical slew (\d+) cap (\d+) fanout (\d+)$} $line -> slew cap fanout]} {
            set key electrical
            set value [list $slew $cap $fanout]
        } elseif {[regexp {^Found (\d+) (unannotated|partially unannotated) drivers\.$} $line -> count kind]} {
            set key [expr {$kind eq "unannotated" ? "unannotated" : "partial"}]
            set list $key
            set left $count
            set value {}
        } elseif {[regexp {^worst slack (max|min) (\S+)$} $line -> side slack]} {
            set key [expr {$side eq "max" ? "setup_ns" : "hold_ns"}]
            set value [number $slack "the worst $side slack"]
            if {abs($value) >= 1e20} { error "timing report line $n: no constrained path ($slack)" }
        } else {
            error "timing report line $n not understood: $line"
        }
        if {[dict exists $found $key]} { error "timing report line $n: a second '$key'" }
        dict set found $key $value
    }
    if {$left > 0} { error "the timing report ends $left driver pins short" }
    foreach key {corner die_um unannotated partial setup_ns hold_ns electrical} {
        if {![dict exists $found $key]} { error "the timing report has no '$key'" }
    }
    lassign [dict get $found corner] corner liberty rc
    dict set found corner $corner
    dict set found liberty $liberty
    dict set found rc $rc
    return $found
}

# The flow's time as /usr/bin/time -f "%e %U %S" writes it: a list of wall seconds and CPU seconds (user + sys).
proc flowrep::flow_time {text} {
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] != 1 || ![regexp {^(\S+) (\S+) (\S+)$} [lindex $lines 0] -> wall user sys]} {
        error "the flow's time not understood: [string range $text 0 200]"
    }
    number $wall "the flow's wall time"
    return [list $wall [expr {[number $user "the flow's user time"] + [number $sys "the flow's system time"]}]]
}

# Yosys's stat of the mapped netlist (the flow's synth_stat.txt) for one module: a dict cells (the count on
# its 'cells' line, which its cell lines must add up to) and area_um2 (its 'Chip area' line).
proc flowrep::synth_stat {text module} {
    set cells ""
    set sum 0
    set area ""
    set seen 0
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trimright $line]
        if {$line eq "" || [regexp {^\d+\. Printing statistics\.$} $line] || [regexp {^\s+[|+]} $line]} continue
        if {$line eq "=== $module ==="} {
            if {$seen} { error "synthesis report line $n: a second module section" }
            set seen 1
            continue
        }
        if {!$seen} { error "synthesis report line $n before the module's section: $line" }
        if {$area ne ""} {
            if {[regexp {^\s+of which used for sequential elements: \S+ \(\S+%\)$} $line]} continue
            error "synthesis report line $n after the chip area: $line"
        }
        if {[regexp {^\s+(\d+)\s+-\s+(wires|wire bits|public wires|public wire bits|ports|port bits|memories|memory bits|processes)$} $line]} {
            continue
        } elseif {[regexp {^\s+(\d+)\s+\S+\s+cells$} $line -> count]} {
            if {$cells ne ""} { error "synthesis report line $n: a second cells line" }
            set cells $count
        } elseif {$cells ne "" && [regexp {^\s+(\d+)\s+\S+\s+(sg13g2_\w+)$} $line -> count name]} {
            incr sum $count
        } elseif {[regexp "^\\s+Chip area for module '\\\\$module': (\\S+)$" $line -> chip]} {
            set area [number $chip "the chip area"]
        } else {
            error "synthesis report line $n not understood: $line"
        }
    }
    if {!$seen} { error "the synthesis report has no section for $module" }
    if {$cells eq ""} { error "the synthesis report has no cells line" }
    if {$area eq ""} { error "the synthesis report has no chip area" }
    if {$sum != $cells} { error "the synthesis report's cells add up to $sum, its cells line says $cells" }
    return [dict create cells $cells area_um2 $area]
}
