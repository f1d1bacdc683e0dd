# quick::read and quick::page on a typed log of make quick
source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] .. tools quick_record.tcl]

proc caselog {} {
    set f [open [file join [file dirname [info script]] cases quick_run.log]]
    set text [read $f]
    close $f
    return $text
}

tcltest::test quick-read {the figures and three compares in order} -body {
    set r [quick::read [caselog]]
    list [dict get $r figures quick_kept_full] [llength [dict get $r compares]] [dict get [lindex [dict get $r compares] 1] cand]
} -result {2.000000e+00 3 0}

tcltest::test quick-page {the page's tables} -body {
    set p [quick::page [quick::read [caselog]]]
    list [regexp {\| full \| 2 \| 2 \|} $p] [regexp {\| 2 \| full \| 0 \| \+1\.250 \| win \| 0\.211 \|} $p] [regexp {\| 3 \| listen \| 7 \| -0\.500 \| loss} $p]
} -result {1 1 1}

tcltest::test quick-commit {the commit named on the page} -body {
    regexp {from `make quick` at abc1234 \(bench} [quick::page [quick::read [caselog]] abc1234]
} -result 1

tcltest::test quick-missing-figure {a missing figure fails} -body {
    quick::read [string map {"quick_done_us = 3.430950e+00" ""} [caselog]]
} -returnCodes error -result {no figure quick_done_us in the log}

tcltest::test quick-gap {a gap in the compares fails} -body {
    quick::read [string map {"quick_compare_2:" "quick_compare_4:"} [caselog]]
} -returnCodes error -result {compare 2 missing among 3}

tcltest::test quick-cut-line {a cut compare line fails} -body {
    quick::read [string map {"win 1 at_us 0.211" "win 1"} [caselog]]
} -returnCodes error -match glob -result {unread compare line*}

tcltest::test quick-no-compare {a log with no compare fails} -body {
    quick::read [regsub -all -line {^quick_compare_.*$} [caselog] ""]
} -returnCodes error -result {no compare in the log}

tcltest::test quick-nan {a figure that is not a number fails} -body {
    quick::read [string map {"quick_kept_full = 2.000000e+00" "quick_kept_full = nan"} [caselog]]
} -returnCodes error -match glob -result {figure quick_kept_full is 'nan'*}

tcltest::cleanupTests
