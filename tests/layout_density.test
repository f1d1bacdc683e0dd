# The current-density check of layout/lna_core.py (design review D3): on a copy of the layout scripts and the
# Makefile, `make layout` passes as committed, and its report gives the stack shares that the check rests on;
# with the deliberate test bug tests/cases/narrow_m1_riser.patch (one of M1's drain risers narrowed to
# 0.18 um) it fails, names that shape and leaves no GDS behind. Each build takes a few seconds (KLayout).
source [file join [file dirname [info script]] helpers.tcl]

# A copy of the project's layout scripts and Makefile in a fresh folder, patched with `patch` if given.
proc copy_layout {{patch ""}} {
    set d [t::tmpdir]
    file copy [file join $::root layout] [file join $::root Makefile] $d
    file mkdir [file join $d doc]
    if {$patch ne ""} { exec patch -s -p1 -d $d -i $patch }
    return $d
}
# `make layout` in the copy: {exit code, output with stderr folded in}
proc make_layout {d} {
    set rc [catch {exec make -s -C $d layout 2>@1} out]
    list $rc $out
}
# The report line of one shape: {current limit} in mA
proc rated {d shape} {
    set text [t::slurp [file join $d build gds lna_core_density.txt]]
    if {![regexp -line "^[string map {( \\( ) \\)} $shape]\\s+(\\S+) mA\\s+limit\\s+(\\S+) mA" $text -> i lim]} {
        error "no line for $shape"
    }
    list $i $lim
}

set clean [copy_layout]
set build [make_layout $clean]

tcltest::test density-clean-builds {the committed layout builds, and writes its GDS and report} -body {
    list [lindex $build 0] [file exists [file join $clean build gds lna_core.gds]] \
        [regexp {least margin} [lindex $build 1]]
} -result {0 1 1}

# The design current as the script states it: 1.25 x the op bench's ff_hot stack current
regexp -line {^I_OP_FF_HOT = (\S+)} [t::slurp [file join $::root layout lna_core.py]] -> i_op
set i_d [expr {1.25 * $i_op}]

tcltest::test density-m1-riser-share {an M1 drain riser carries 2/24 of the design current, against
        3 x 0.30 um x 2 mA/um = 1.8 mA} -body {
    lassign [rated $clean "M1W drain riser 5"] i lim
    list [t::near $i [expr {2.0 / 24 * $i_d}] 0.001] $lim
} -result {ok 1.800}

tcltest::test density-m2-riser-share {an M2 source riser carries 2/50 of it on two metals (1.2 mA); the
        end strip half that} -body {
    lassign [rated $clean "M2 source riser 2"] i lim
    lassign [rated $clean "M2 source riser 0"] i0 lim0
    list [t::near $i [expr {2.0 / 50 * $i_d}] 0.001] $lim [t::near $i0 [expr {1.0 / 50 * $i_d}] 0.001] $lim0
} -result {ok 1.200 ok 1.200}

tcltest::test density-pin {the s1 pin carries the whole design current on 8 um of Metal3 (16 mA)} -body {
    lassign [rated $clean "s1 pin (Ls's landing)"] i lim
    list [t::near $i $i_d 0.001] $lim
} -result {ok 16.000}

set bad [copy_layout [file join $::cases narrow_m1_riser.patch]]
set fail [make_layout $bad]

tcltest::test density-narrow-riser-fails {one M1 riser narrowed to 0.18 um stops the build, naming it} -body {
    list [lindex $fail 0] \
        [regexp {current density: M1W drain riser 5 carries \S+ mA, over its limit 1\.080 mA} [lindex $fail 1]] \
        [file exists [file join $bad build gds lna_core.gds]]
} -result {1 1 0}

tcltest::test density-narrow-riser-only {no other shape is named} -body {
    regexp -all {current density: } [lindex $fail 1]
} -result 1

t::cleanup
