# post_tone: transducer gain at 4.4 GHz from the function bench, or IIP3 from two tones.
#
# Deck side (run folder $SIGNOFF_DIR): v(emf) is the 50 ohm source's open-circuit voltage, rfout the
# output across the 50 ohm load:
#   .control
#   set wr_singlescale
#   set wr_vecnames
#   tran ...
#   wrdata tone.txt v(emf) v(rfout)
#   .endc
# Run: SIGNOFF_DIR=folder tclsh tools/post_tone.tcl START STOP
#        prints gain_db = 20 log10(2 |Vout(f)| / |Vemf(f)|) at 4.4 GHz, the window [START, STOP] (seconds)
#        trimmed to whole 4.4 GHz periods;
#      SIGNOFF_DIR=folder tclsh tools/post_tone.tcl iip3 START STOP P_DBM
#        for two tones 4.39 and 4.41 GHz of available power P_DBM each (checked against v(emf) to 0.05 dB),
#        window trimmed to whole 20 MHz periods; prints iip3_dbm = P + (Pfund - Pim3) / 2 in dB, Pfund the
#        mean (in dB) of the two fundamentals' output powers, Pim3 the larger of the products at
#        2 f1 - f2 and 2 f2 - f1.
# Complex amplitudes come from tools/dft.tcl (exact integration of the samples, non-uniform steps).

source [file join [file dirname [info script]] lib.tcl]

proc dbm {amplitude} {
    # power of a sine of that amplitude in 50 ohm, in dBm
    if {$amplitude <= 0} { error "a tone of zero amplitude has no power in dB" }
    expr {10.0 * log10($amplitude * $amplitude / (2.0 * 50.0) / 1e-3)}
}

provant::main [info script] {
    set iip3 [expr {[lindex $argv 0] eq "iip3"}]
    set args [lrange $argv $iip3 end]
    if {[llength $args] != ($iip3 ? 3 : 2)} { error "usage: post_tone.tcl START STOP | post_tone.tcl iip3 START STOP P_DBM" }
    foreach v $args {
        if {![string is double -strict $v]} { error "argument '$v' is not a number" }
    }
    lassign $args t0 t1 p
    set table [wrdata::read [file join [provant::env SIGNOFF_DIR] tone.txt]]
    set t [wrdata::real $table time]
    set emf [wrdata::real $table v(emf)]
    set out [wrdata::real $table v(rfout)]
    if {!$iip3} {
        set vo [sparam::abs [dft::amplitude $t $out 4.4e9 $t0 $t1]]
        set ve [sparam::abs [dft::amplitude $t $emf 4.4e9 $t0 $t1]]
        if {$ve <= 0 || $vo <= 0} { error "no 4.4 GHz tone (emf $ve V, rfout $vo V)" }
        provant::figure gain_db [expr {20.0 * log10(2.0 * $vo / $ve)}]
    } else {
        set f1 4.39e9
        set f2 4.41e9
        foreach f [list $f1 $f2] z [dft::amplitudes $t $emf [list $f1 $f2] $t0 $t1 20e6] {
            # available power of the source: |E|^2 / (8 Rs)
            set e [sparam::abs $z]
            set pav [dbm [expr {$e / 2.0}]]
            if {abs($pav - $p) > 0.05} { error "the tone at $f Hz is [format %.3f $pav] dBm available, not $p dBm" }
        }
        lassign [lmap z [dft::amplitudes $t $out [list $f1 $f2 [expr {2 * $f1 - $f2}] [expr {2 * $f2 - $f1}]] $t0 $t1 20e6] {
            sparam::abs $z
        }] a1 a2 lo hi
        set pfund [expr {0.5 * ([dbm $a1] + [dbm $a2])}]
        set pim3 [dbm [expr {max($lo, $hi)}]]
        puts stderr [format "fundamentals %.3f and %.3f dBm; products %.3f dBm (2f1-f2), %.3f dBm (2f2-f1)" \
            [dbm $a1] [dbm $a2] [dbm $lo] [dbm $hi]]
        provant::figure iip3_dbm [expr {$p + 0.5 * ($pfund - $pim3)}]
    }
}
