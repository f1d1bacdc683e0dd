# post_midbank: does the interstage bank put the gain peak inside its range? After the sp_full deck.
#
# Deck side (run folder $SIGNOFF_DIR): for each cmid code 0 to 7, at the corner's chosen cin, S-parameters
# around 4.4 GHz written as mid_CODE.txt:
#   foreach code 0 1 2 3 4 5 6 7
#     alterparam code_mid = $code
#     reset
#     sp lin 3 4.3e9 4.5e9
#     wrdata mid_{$code}.txt s_1_1 s_2_1 s_1_2 s_2_2
#   end
# Run: SIGNOFF_DIR=folder tclsh tools/post_midbank.tcl
# Prints: mid_edge_drop_db, the best S21 (dB, at 4.4 GHz) over the eight codes less the better of codes 0
# and 7: positive when the gain peaks inside the bank's range (the second review's case 1); and
# mid_best_code, the code of that best S21. Fails when any of the eight files is missing or garbled.
source [file join [file dirname [info script]] lib.tcl]

provant::main [info script] {
    set pairs {}
    for {set code 0} {$code < 8} {incr code} {
        set table [wrdata::read [file join [provant::env SIGNOFF_DIR] mid_$code.txt]]
        set f [wrdata::real $table frequency]
        lappend pairs [list $code [pick::at $f [sparam::dbs [wrdata::complex $table s_2_1]] 4.4e9]]
    }
    lassign [pick::worst $pairs max] best s21_best
    set edge [expr {max([lindex $pairs 0 1], [lindex $pairs 7 1])}]
    provant::figure mid_edge_drop_db [expr {$s21_best - $edge}]
    provant::figure mid_best_code $best
}
