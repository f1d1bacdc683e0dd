# trim_table: the trim table and the codes file, from the trim bench's run at the five corners
# (architecture.md, Trim; design review L2, L3, N2). `make trim` runs it after
#   signoff sim signoff/lna.toml trim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/trim/run -j 2
# Run: tclsh tools/trim_table.tcl RUN_DIR OUT_DIR  (make trim: build/trim/run build/trim)
#
# Reads RUN_DIR/spec/trim/<corner>/trim.csv (written by tools/trim.tcl: two rows, full and listen) for each
# corner, and the view of the netlist under test (schematic or extracted) from RUN_DIR/netlists. Writes:
#   OUT_DIR/table.csv    corner, range, chosen codes and their S21, S11, NF (dB, to 0.01), K min (to 0.01),
#                        status (met or miss) and rule, how many of the 64 pairs were stable, and the same
#                        figures at the fixed pair (3,3): what the trim buys (review L3)
#   OUT_DIR/codes.spice  the codes alone, in the form that the benches include (trim/codes.spice): one
#                        .param a code, selected by the corner's trim_row. No figures, dates or hashes in it,
#                        so that signoff's [[rebuilt]] compares codes only (review N2).
# A missing corner, a missing, truncated or garbled file, or a file of another corner or row fails.

source [file join [file dirname [info script]] lib.tcl]

namespace eval trim_table {
    # the specification's corners in the order of their trim_row (signoff/lna.limits.toml)
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable header "corner,trim_row,range,cin,cmid,s21_db,s11_db,nf_db,k_min,delta_max,rule,status,stable_pairs,fixed_cin,fixed_cmid,fixed_s21_db,fixed_s11_db,fixed_nf_db,fixed_k_min,fixed_delta_max"
    variable rules {full {s11_10db met s11_8db met best_s11 miss} listen {best_s21 met}}
}

proc trim_table::code {path field v} {
    if {![string is integer -strict $v] || $v < 0 || $v > 7} { error "$path: $field '$v' is not a code 0 to 7" }
    return [expr {int($v)}]
}
proc trim_table::number {path field v} {
    if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
        error "$path: $field '$v' is not a number"
    }
    return $v
}

# One corner's file: a dict range -> dict of its fields, checked.
proc trim_table::read_corner {path corner row} {
    variable header
    variable rules
    set text [wrdata::whole $path trim_table "cut short"]
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    if {[lindex $lines 0] ne $header} { error "$path: its header is not the trim bench's:\n[lindex $lines 0]" }
    set names [split $header ,]
    set out [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $names]} {
            error "$path: a row of [llength $fields] fields, the header [llength $names]: truncated or garbled"
        }
        set r [dict create]
        foreach n $names v $fields { dict set r $n $v }
        set range [dict get $r range]
        if {![dict exists $rules $range]} { error "$path: range '$range' is neither full nor listen" }
        if {[dict exists $out $range]} { error "$path: two rows of the $range range" }
        if {[dict get $r corner] ne $corner} { error "$path: a row of corner '[dict get $r corner]' in the folder of $corner" }
        if {[dict get $r trim_row] ne $row} { error "$path: trim_row '[dict get $r trim_row]', corner $corner is row $row" }
        foreach n {cin cmid fixed_cin fixed_cmid} { dict set r $n [code $path $n [dict get $r $n]] }
        foreach n {s21_db s11_db nf_db k_min delta_max fixed_s21_db fixed_s11_db fixed_nf_db fixed_k_min fixed_delta_max} {
            number $path $n [dict get $r $n]
        }
        set stable [dict get $r stable_pairs]
        if {![string is integer -strict $stable] || $stable < 1 || $stable > 64} { error "$path: stable_pairs '$stable' is not 1 to 64" }
        set rule [dict get $r rule]
        if {![dict exists $rules $range $rule]} { error "$path: rule '$rule' is not one of the $range range's" }
        if {[dict get $r status] ne [dict get $rules $range $rule]} {
            error "$path: status '[dict get $r status]' does not follow from rule $rule"
        }
        dict set out $range $r
    }
    foreach range {full listen} {
        if {![dict exists $out $range]} { error "$path: no row of the $range range" }
    }
    return $out
}

# The view of lna_core that the run simulated, from its netlists folder: signoff writes the schematic as
# lna_core.schematic.spice and the extraction of the layout as lna_core.spice ("* lna_core, extracted by ...").
proc trim_table::view {run} {
    set files [glob -nocomplain -directory [file join $run netlists] lna_core.spice lna_core.*.spice]
    if {[llength $files] != 1} { error "$run/netlists holds [llength $files] netlists of lna_core, not one" }
    set name [file tail [lindex $files 0]]
    if {$name eq "lna_core.spice"} {
        set f [open [lindex $files 0]]
        set first [gets $f]
        close $f
        if {![string match -nocase "*extracted*" $first]} { error "$name: not an extraction (first line: $first)" }
        return extracted
    }
    regsub {^lna_core\.(.*)\.spice$} $name {\1} view
    return $view
}

proc trim_table::dB {v} { format %.2f $v }

provant::main [info script] {
    if {[llength $argv] != 2} { error "usage: trim_table.tcl RUN_DIR OUT_DIR" }
    lassign $argv run out
    set view [trim_table::view $run]
    set rows {}
    set codes [dict create]
    set row 0
    foreach corner $trim_table::corners {
        incr row
        set path [file join $run spec trim $corner trim.csv]
        if {![file isfile $path]} { error "corner $corner: no $path (was the trim bench run at every corner?)" }
        set c [trim_table::read_corner $path $corner $row]
        foreach range {full listen} {
            set r [dict get $c $range]
            dict set codes cin_$range $row [dict get $r cin]
            dict set codes cmid_$range $row [dict get $r cmid]
            lappend rows [join [list $corner $range [dict get $r cin] [dict get $r cmid] \
                [trim_table::dB [dict get $r s21_db]] [trim_table::dB [dict get $r s11_db]] \
                [trim_table::dB [dict get $r nf_db]] [trim_table::dB [dict get $r k_min]] \
                [dict get $r status] [dict get $r rule] [dict get $r stable_pairs] \
                [dict get $r fixed_cin] [dict get $r fixed_cmid] \
                [trim_table::dB [dict get $r fixed_s21_db]] [trim_table::dB [dict get $r fixed_s11_db]] \
                [trim_table::dB [dict get $r fixed_nf_db]] [trim_table::dB [dict get $r fixed_k_min]]] ,]
        }
    }
    file mkdir $out
    set f [open [file join $out table.csv] w]
    puts $f "# Trim table, generated by make trim (tools/trim_table.tcl, from the trim bench tools/trim.tcl at every corner, netlist: lna_core $view); make trim-save copies it to trim/."
    puts $f "# Per corner and range: the chosen codes and their S21, S11, NF (dB at 4.4 GHz), least K over 0.1-22.4 GHz; status met or miss by the rule of tools/trimchoice.tcl; stable_pairs of 64; the same figures at the fixed pair."
    puts $f "corner,range,cin,cmid,s21_db,s11_db,nf_db,k_min,status,rule,stable_pairs,fixed_cin,fixed_cmid,fixed_s21_db,fixed_s11_db,fixed_nf_db,fixed_k_min"
    puts $f [join $rows \n]
    close $f

    set text "* Trim codes of each corner, selected by the corner's trim_row (1 tt, 2 ss_cold, 3 ss_hot, 4 ff_cold,\n"
    append text "* 5 ff_hot): cin_full cmid_full for the full range, cin_listen cmid_listen for the listen range.\n"
    append text "* Generated by make trim (tools/trim_table.tcl, from the trim bench tools/trim.tcl at every corner on the\n"
    append text "* netlist under test); make trim-save copies it to trim/. Codes only: the figures are in table.csv.\n"
    append text ".param trim_row = 1\n"
    foreach name {cin_full cmid_full cin_listen cmid_listen} {
        set v [dict get $codes $name]
        append text [format ".param %-11s = {trim_row == 1 ? %d : trim_row == 2 ? %d : trim_row == 3 ? %d : trim_row == 4 ? %d : %d}\n" \
            $name [dict get $v 1] [dict get $v 2] [dict get $v 3] [dict get $v 4] [dict get $v 5]]
    }
    set f [open [file join $out codes.spice] w]
    puts -nonewline $f $text
    close $f
    puts stderr "trim_table: [file join $out table.csv] and [file join $out codes.spice] from $run (lna_core $view)"
}
