# post_stab: worst Rollett K and |Delta| over every stab run, after the stab deck.
#
# Deck side (run folder $SIGNOFF_DIR; one file a range and code pair, NAME free):
#   .control
#   set wr_singlescale
#   set wr_vecnames
#   sp dec 200 1e8 2e10
#   wrdata stab_NAME.txt s_1_1 s_2_1 s_1_2 s_2_2
#   .endc
# Each table must span 0.1 to 20 GHz. Run: SIGNOFF_DIR=folder tclsh tools/post_stab.tcl
# Prints: k_min (least K) and delta_max (largest |Delta|) over all files and frequencies; stderr names
# each file's worst and the overall worst file and frequency. Fails when there is no stab_*.txt.

source [file join [file dirname [info script]] lib.tcl]

provant::main [info script] {
    set dir [provant::env SIGNOFF_DIR]
    set files [lsort [glob -nocomplain -directory $dir stab_*.txt]]
    if {[llength $files] == 0} { error "no stab_*.txt in $dir" }
    set r [sparam::worst $files]
    foreach e [dict get $r each] {
        puts stderr [format "%s: K %.4f at %.4g Hz, |Delta| %.4f at %.4g Hz" {*}$e]
    }
    puts stderr [format "worst K %.4f in %s at %.4g Hz; worst |Delta| %.4f in %s at %.4g Hz" \
        [dict get $r k_min] [dict get $r k_file] [dict get $r k_freq] [dict get $r delta_max] [dict get $r delta_file] [dict get $r delta_freq]]
    provant::figure k_min [dict get $r k_min]
    provant::figure delta_max [dict get $r delta_max]
}
