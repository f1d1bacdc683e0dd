# post_kick: internal stability from rfout after a kick, after the kick deck (design review R8).
#
# Deck side (run folder $SIGNOFF_DIR; one file a kick, range and code pair, NAME free): the kick (an
# input step or a supply step) at TKICK, the run to at least TKICK + 60 ns with a maximum step of 20 ps
# or less over the judged span:
#   .control
#   set wr_singlescale
#   set wr_vecnames
#   tran ...
#   wrdata kick_NAME.txt v(rfout)
#   .endc
# Run: SIGNOFF_DIR=folder tclsh tools/post_kick.tcl TKICK ?START WINDOW STOP FLOOR?
#   (seconds, volts; default 8e-9 2e-9 60e-9 10e-6: windows of 2 ns from 8 to 60 ns after the kick)
# Prints: decay, the worst (largest) ratio of the last window's envelope to the first's, each floored
# at FLOOR, over all files; rising_steps, the total count of window steps whose envelope rose while
# above the floor. Stable is rising_steps = 0 with decay <= 1 (a response already settled reads 1).
# stderr gives each file's figures and verdict. Fails when there is no kick_*.txt.

source [file join [file dirname [info script]] lib.tcl]

provant::main [info script] {
    if {[llength $argv] != 1 && [llength $argv] != 5} { error "usage: post_kick.tcl TKICK ?START WINDOW STOP FLOOR?" }
    lassign [concat $argv [lrange {x 8e-9 2e-9 60e-9 10e-6} [llength $argv] end]] tkick start win stop floor
    set dir [provant::env SIGNOFF_DIR]
    set files [lsort [glob -nocomplain -directory $dir kick_*.txt]]
    if {[llength $files] == 0} { error "no kick_*.txt in $dir" }
    set decays {}
    set rising 0
    foreach file $files {
        set table [wrdata::read $file]
        set r [kick::judge [wrdata::real $table time] [wrdata::real $table v(rfout)] $tkick $start $win $stop $floor]
        puts stderr [format "%s: decay %.4g, rising steps %d, %s" [file tail $file] [dict get $r decay] [dict get $r rising] [dict get $r verdict]]
        lappend decays [list [file tail $file] [dict get $r decay]]
        incr rising [dict get $r rising]
    }
    lassign [pick::worst $decays max] worst decay
    puts stderr "worst decay in $worst"
    provant::figure decay $decay
    provant::figure rising_steps $rising
}
