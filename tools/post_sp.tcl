# post_sp: S-parameters at 4.4 GHz and gain flatness, after the sp_full or sp_listen deck.
#
# Deck side (run by signoff in the run folder $SIGNOFF_DIR; ports 1 = rfin, 2 = rfout, 50 ohm):
#   .control
#   set wr_singlescale
#   set wr_vecnames
#   sp lin 501 2e9 7e9
#   wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2
#   .endc
# (any sweep from 2 to 7 GHz; columns are read by their names, in any order)
# Run: SIGNOFF_DIR=folder tclsh tools/post_sp.tcl
# Prints: s21_db, s11_db, s22_db at 4.4 GHz (interpolated between the two nearest points, never the
# largest peak) and flatness_db, max - min of |S21| in dB over 4 to 5 GHz. Exits 1 on any failure.

source [file join [file dirname [info script]] lib.tcl]

provant::main [info script] {
    set table [wrdata::read [file join [provant::env SIGNOFF_DIR] sp.txt]]
    set f [wrdata::real $table frequency]
    set s21 [sparam::dbs [wrdata::complex $table s_2_1]]
    provant::figure s21_db [pick::at $f $s21 4.4e9]
    provant::figure s11_db [pick::at $f [sparam::dbs [wrdata::complex $table s_1_1]] 4.4e9]
    provant::figure s22_db [pick::at $f [sparam::dbs [wrdata::complex $table s_2_2]] 4.4e9]
    provant::figure flatness_db [pick::flatness $f $s21 4e9 5e9]
}
