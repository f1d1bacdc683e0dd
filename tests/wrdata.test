# tools/wrdata.tcl: ngspice's own wrdata tables, and every kind of broken table.
source [file join [file dirname [info script]] helpers.tcl]

tcltest::test wrdata-ngspice-sp {a .sp table from ngspice: complex columns by name, the pad's |S21| = 0.5} -body {
    set dir [t::tmpdir]
    file copy [file join $::cases pad_sp.cir] $dir
    t::ngspice $dir pad_sp.cir
    set t [wrdata::read [file join $dir sp.txt]]
    set f [wrdata::real $t frequency]
    set s21 [wrdata::complex $t s_2_1]
    set s11 [wrdata::complex $t s_1_1]
    list [llength $f] [lindex $f 0] [lindex $f end] [t::near [sparam::abs [lindex $s21 5]] 0.5 1e-6] \
        [t::near [sparam::abs [lindex $s11 5]] 0.0 1e-4] [wrdata::kind $t s_1_2]
} -result {11 2000000000.0 7000000000.0 ok ok complex}

tcltest::test wrdata-ngspice-tran {a transient table from ngspice: real columns, a scale named time} -body {
    set dir [t::tmpdir]
    file copy [file join $::cases pad_sp.cir] $dir
    t::ngspice $dir pad_sp.cir
    set t [wrdata::read [file join $dir tran.txt]]
    list [wrdata::kind $t time] [wrdata::kind $t v(mid)] [expr {[llength [wrdata::real $t time]] == [llength [wrdata::real $t v(in)]]}]
} -result {real real 1}

tcltest::test wrdata-case {the typed case table: eight rows, values as written} -body {
    set t [wrdata::read [file join $::cases sp_peak.txt]]
    list [llength [wrdata::real $t frequency]] [lindex [wrdata::complex $t s_1_2] 0] [lindex [wrdata::real $t frequency] 3]
} -result {8 {0.00984807753 0.00173648178} 4300000000.0}

tcltest::test wrdata-cut-row {a file cut mid-row fails} -body {
    wrdata::read [file join $::cases sp_cut_row.txt]
} -returnCodes error -match glob -result {*cut mid-row*}

tcltest::test wrdata-cut-number {a file cut inside its last number (still a number) fails} -body {
    wrdata::read [file join $::cases sp_cut_number.txt]
} -returnCodes error -match glob -result {*does not end in a newline*}

tcltest::test wrdata-header-only {a header with no rows fails} -body {
    wrdata::read [file join $::cases sp_header_only.txt]
} -returnCodes error -match glob -result {*header and no rows*}

tcltest::test wrdata-short-row {a row short of one field fails} -body {
    wrdata::read [file join $::cases sp_short_row.txt]
} -returnCodes error -match glob -result {*line 6 has 8 fields, the header 9*}

tcltest::test wrdata-garbled {a garbled value fails} -body {
    wrdata::read [file join $::cases sp_garbled.txt]
} -returnCodes error -match glob -result {*line 5: '4.3000000Oe+09' is not a number*}

tcltest::test wrdata-nan {a nan fails} -body {
    set dir [t::tmpdir]
    wrdata::read [t::write [file join $dir t.txt] " time v(a)\n 0 1 \n 1e-9 nan \n"]
} -returnCodes error -match glob -result {*'nan' is not a number*}

tcltest::test wrdata-missing {a missing file fails} -body {
    wrdata::read [file join $::cases no_such.txt]
} -returnCodes error -match glob -result {*no file*}

tcltest::test wrdata-empty {an empty file fails} -body {
    set dir [t::tmpdir]
    wrdata::read [t::write [file join $dir e.txt] "\n"]
} -returnCodes error -match glob -result {*is empty*}

tcltest::test wrdata-no-header {a table without its names fails} -body {
    set dir [t::tmpdir]
    wrdata::read [t::write [file join $dir n.txt] " 0 1 \n 1 2 \n"]
} -returnCodes error -match glob -result {*no header of names*}

tcltest::test wrdata-missing-column {a column not in the header fails} -body {
    wrdata::real [wrdata::read [file join $::cases sp_peak.txt]] v(rfout)
} -returnCodes error -match glob -result {*has no column v(rfout)*}

tcltest::test wrdata-kind {a complex column asked for as real fails} -body {
    wrdata::real [wrdata::read [file join $::cases sp_peak.txt]] s_2_1
} -returnCodes error -match glob -result {*is complex, a real one is wanted*}

t::cleanup
