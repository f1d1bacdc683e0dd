# tools/merge.tcl and tools/merged.tcl: the merged view of the RF transistors (design review D1, S1).
# Input tests/cases/merge_fingers.spice (written for these tests): 24 fingers of one RF MOS, 12 in each
# orientation with unequal junction terms (as d1 g1 s1: ad 1p as 2p pd 5u ps 6u; flipped as s1 g1 d1:
# ad 10p as 20p pd 50u ps 60u), 4 um each; beside them fingers on other nets, of another l and without
# rfmode, two PMOS fingers (one line continued with +), capacitors and a resistor.
source [file join [file dirname [info script]] helpers.tcl]

proc merged_text {} {
    dict get [merge::netlist [t::slurp [file join $::cases merge_fingers.spice]]] text
}
# The device lines of text whose nets and model match the pattern.
proc lines_of {text pattern} {
    lmap l [split $text \n] { if {![regexp -- $pattern $l]} continue; set l }
}
# A parameter's value in a device line, as a number.
proc param {line key} {
    if {![regexp "\\s$key=(\\S+)" $line -> v]} { return "no $key" }
    devsel::number $v
}

# 24 fingers of 4 um on d1 g1 s1 become one device: ng 24, w 96 um (a count of 12, or a width of one
# finger or twice the sum, fails). It keeps the first finger's name, nets and orientation.
tcltest::test merged-24 {24 fingers on the same nets become one ng=24 device with the summed width} -body {
    set m [lines_of [merged_text] {^X\S+ (d1 g1 s1|s1 g1 d1) vss sg13_lv_nmos .*l=0.13u.*rfmode=1}]
    list [llength $m] [lindex $m 0 0] [lrange [lindex $m 0] 1 4] [expr {int([param [lindex $m 0] ng])}] [t::near [param [lindex $m 0] w] 96e-6 1e-12]
} -result {1 X0 {d1 g1 s1 vss} 24 ok}

# Junction terms go with their net: the merged drain (d1) sums the 12 ad of d1 g1 s1 fingers and the 12 as
# of the flipped ones: ad = 12 (1p + 20p) = 252p, as = 12 (2p + 10p) = 144p, pd = 12 (5u + 60u) = 780u,
# ps = 12 (6u + 50u) = 672u. Summing by name alone would give ad 132p and as 264p.
tcltest::test merged-junction {a flipped finger's source terms count into the merged drain} -body {
    set l [lindex [lines_of [merged_text] {^X0 }] 0]
    list [t::near [param $l ad] 252e-12 1e-18] [t::near [param $l as] 144e-12 1e-18] \
        [t::near [param $l pd] 780e-6 1e-12] [t::near [param $l ps] 672e-6 1e-12]
} -result {ok ok ok ok}

# Fingers on other nets (d2), of another l (0.2u) or without rfmode (the kit's rfmode=0) stay apart and
# keep their lines as written.
tcltest::test merged-apart {fingers on other nets, of another l or another rfmode stay apart, as written} -body {
    set text [merged_text]
    set src [t::slurp [file join $::cases merge_fingers.spice]]
    lmap n {X100 X101 X102} {
        set a [lindex [lines_of $text "^$n "] 0]
        expr {$a ne "" && [string first $a $src] >= 0 && ![regexp {ng=} $a]}
    }
} -result {1 1 1}

# Two PMOS fingers (2u and 3u, opposite orientations, one line continued with +): ng 2, w 5u.
tcltest::test merged-pmos {a continued line is read; two PMOS fingers of unequal width merge} -body {
    set l [lindex [lines_of [merged_text] {sg13_lv_pmos}] 0]
    list [llength [lines_of [merged_text] {sg13_lv_pmos}]] [lindex $l 0] [expr {int([param $l ng])}] [t::near [param $l w] 5e-6 1e-12]
} -result {1 X200 2 ok}

# Every other line is kept as it is: both capacitors, the resistor, the MIM cell, the .subckt and .ends.
tcltest::test merged-kept {capacitances and every other element kept as they are} -body {
    set text [merged_text]
    list [llength [lines_of $text {^Cw[01] }]] [llength [lines_of $text {^R0 g1 s1 rppd}]] \
        [llength [lines_of $text {^X202 d1 d2 cap_cmim}]] [llength [lines_of $text {^\.(subckt|ends)}]] \
        [llength [lines_of $text {sg13_lv_}]]
} -result {2 1 1 2 5}

tcltest::test merged-summary {the summary names each merged device, its count and width} -body {
    set r [merge::netlist [t::slurp [file join $::cases merge_fingers.spice]]]
    list [dict get $r devices] [lmap m [dict get $r merged] { lrange $m 0 1 }]
} -result {29 {{X0 24} {X200 2}}}

tcltest::test merged-cut {a netlist cut short fails} -body {
    merge::netlist [t::slurp [file join $::cases merge_cut.spice]]
} -returnCodes error -match glob -result {merge: *}

tcltest::test merged-no-ends {a netlist that stops at a line's end before its .ends fails} -body {
    set lines [split [t::slurp [file join $::cases merge_fingers.spice]] \n]
    merge::netlist [join [lrange $lines 0 30] \n]
} -returnCodes error -match glob -result {*cut short (.subckt 1, .ends 0)*}

tcltest::test merged-cut-model {a MOS line cut inside its model's name fails} -body {
    merge::netlist ".subckt c a b\nX1 a b a b sg13_lv_nm\n.ends\n"
} -returnCodes error -match glob -result {*is cut short*}

tcltest::test merged-nothing {a netlist with no MOS of two fingers (nothing to merge) fails} -body {
    merge::netlist ".subckt c a b\nX1 a b a b sg13_lv_nmos w=4u l=0.13u ng=24\nX2 b a b b sg13_lv_nmos w=4u l=0.13u\n.ends\n"
} -returnCodes error -match glob -result {*nothing to merge*}

tcltest::test merged-no-mos {a netlist with no MOS fails} -body {
    merge::netlist ".subckt c a b\nC1 a b 1f\n.ends\n"
} -returnCodes error -match glob -result {*no MOS of the kit*}

tcltest::test merged-mixed-junction {fingers that give and omit junction terms fail} -body {
    merge::netlist ".subckt c a b\nX1 a b a b sg13_lv_nmos w=4u l=0.13u\nX2 a b a b sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=4u l=0.13u\n.ends\n"
} -returnCodes error -match glob -result {*mix given and absent junction terms*}

tcltest::test merged-garbled-width {a width that is not a number (an expression) fails} -body {
    merge::netlist ".subckt c a b\nX1 a b a b sg13_lv_nmos w={wf} l=0.13u\nX2 a b a b sg13_lv_nmos w=4u l=0.13u\n.ends\n"
} -returnCodes error -match glob -result {*w={wf} is not a number*}

# The bench fails before any simulation on a netlist cut short, and prints no figure.
tcltest::test merged-bench-cut {bench merged exits 1 on a truncated netlist} -body {
    set dir [t::tmpdir]
    set r [t::post merged.tcl [list SIGNOFF_DIR $dir SIGNOFF_HEADER [file join $dir none.spice] \
        SIGNOFF_NETLIST [file join $::cases merge_cut.spice] SIGNOFF_CORNER tt SIGNOFF_TRIM_ROW 1]]
    list [dict get $r rc] [dict size [dict get $r figures]] [string match "merged.tcl: merge: *" [dict get $r err]]
} -result {1 0 1}

tcltest::test merged-bench-missing {bench merged exits 1 with no netlist} -body {
    set dir [t::tmpdir]
    set r [t::post merged.tcl [list SIGNOFF_DIR $dir SIGNOFF_HEADER [file join $dir none.spice] \
        SIGNOFF_NETLIST [file join $dir none.spice] SIGNOFF_CORNER tt SIGNOFF_TRIM_ROW 1]]
    list [dict get $r rc] [string match "*no netlist*" [dict get $r err]]
} -result {1 1}

t::cleanup
