# tools/post_*.tcl as signoff runs them: from the project's root, SIGNOFF_DIR (and SIGNOFF_NETLIST) set,
# figures as "name = number" on stdout, exit 1 with a message on stderr on any failure.
source [file join [file dirname [info script]] helpers.tcl]

proc figure {r name} {
    if {[dict get $r rc] != 0} { return "exit [dict get $r rc]: [dict get $r err]" }
    if {![dict exists $r figures $name]} { return "no $name in: [dict get $r out]" }
    dict get $r figures $name
}
proc withfile {case name} {
    set dir [t::tmpdir]
    file copy [file join $::cases $case] [file join $dir $name]
    return $dir
}

# post_sp on sp_peak.txt: S21 16 dB at 4.4 GHz beside a 25 dB peak at 6 GHz, S11 -10 dB, S22 -6.5 dB,
# flatness 5 dB over 4 to 5 GHz (see pick.test).
tcltest::test post-sp {S-parameters at 4.4 GHz, never the larger out-of-band peak, and flatness} -body {
    set r [t::post post_sp.tcl [list SIGNOFF_DIR [withfile sp_peak.txt sp.txt]]]
    lmap {name want} {s21_db 16 s11_db -10 s22_db -6.5 flatness_db 5} { t::near [figure $r $name] $want 1e-5 }
} -result {ok ok ok ok}

tcltest::test post-sp-ngspice {post_sp on ngspice's own table of the 6.02 dB pad: s21_db = -6.0206} -body {
    set dir [t::tmpdir]
    file copy [file join $::cases pad_sp.cir] $dir
    t::ngspice $dir pad_sp.cir
    t::near [figure [t::post post_sp.tcl [list SIGNOFF_DIR $dir]] s21_db] -6.0206 1e-4
} -result ok

tcltest::test post-sp-cut {a cut table: exit 1, the reason on stderr, no figure} -body {
    set r [t::post post_sp.tcl [list SIGNOFF_DIR [withfile sp_cut_row.txt sp.txt]]]
    list [dict get $r rc] [string match "post_sp.tcl: wrdata:*cut mid-row*" [dict get $r err]] [dict size [dict get $r figures]]
} -result {1 1 0}

tcltest::test post-sp-no-dir {SIGNOFF_DIR unset: exit 1} -body {
    set r [t::post post_sp.tcl {SIGNOFF_DIR {}}]
    list [dict get $r rc] [string match "*SIGNOFF_DIR is not set*" [dict get $r err]]
} -result {1 1}

tcltest::test post-stab {worst K and |Delta| over every file, the worst file first or last} -body {
    set out {}
    foreach order {{stab_textbook.txt stab_benign.txt} {stab_benign.txt stab_textbook.txt}} {
        set dir [t::tmpdir]
        file copy [file join $::cases [lindex $order 0]] [file join $dir stab_a.txt]
        file copy [file join $::cases [lindex $order 1]] [file join $dir stab_b.txt]
        set r [t::post post_stab.tcl [list SIGNOFF_DIR $dir]]
        regexp {worst K \S+ in (\S+) at (\S+) Hz} [dict get $r err] -> file freq
        lappend out [t::near [figure $r k_min] 0.60713 1e-5] [t::near [figure $r delta_max] 1.2 1e-6] $file $freq
    }
    return $out
} -result {ok ok stab_a.txt 1e+09 ok ok stab_b.txt 1e+09}

tcltest::test post-stab-swapped {ports swapped and columns reordered: the same figures} -body {
    set r [t::post post_stab.tcl [list SIGNOFF_DIR [withfile stab_swapped.txt stab_x.txt]]]
    list [t::near [figure $r k_min] 0.60713 1e-5] [t::near [figure $r delta_max] 1.2 1e-6]
} -result {ok ok}

tcltest::test post-stab-none {no stab_*.txt: exit 1} -body {
    set r [t::post post_stab.tcl [list SIGNOFF_DIR [t::tmpdir]]]
    list [dict get $r rc] [string match "*no stab_*.txt*" [dict get $r err]]
} -result {1 1}

tcltest::test post-stab-span {a table short of 0.1 to 20 GHz: exit 1} -body {
    set r [t::post post_stab.tcl [list SIGNOFF_DIR [withfile sp_peak.txt stab_a.txt]]]
    list [dict get $r rc] [string match "*not 0.1 to 20 GHz*" [dict get $r err]]
} -result {1 1}

# post_nf on the test core (kit devices), run by ngspice as the schematic and as the flat netlist
proc core_nf {netlist} {
    set dir [t::tmpdir]
    foreach f {core_nf.cir core_blocks.spice} { file copy [file join $::cases $f] $dir }
    file copy [file join $::cases $netlist] [file join $dir cells.spice]
    t::ngspice $dir core_nf.cir 1
    return $dir
}
tcltest::test post-nf-core {schematic and flat netlists of one core read the same NF and bias share} -body {
    set a [core_nf core_schematic.spice]
    set b [core_nf core_flat.spice]
    set ra [t::post post_nf.tcl [list SIGNOFF_DIR $a SIGNOFF_NETLIST $a/cells.spice] xdut.xcore tests/cases/core_schematic.spice]
    set rb [t::post post_nf.tcl [list SIGNOFF_DIR $b SIGNOFF_NETLIST $b/cells.spice] xdut.xcore tests/cases/core_schematic.spice]
    list [t::near [figure $rb nf_db] [figure $ra nf_db] 1e-5] [t::near [figure $rb bias_share_db] [figure $ra bias_share_db] 1e-6] \
        [expr {[figure $ra bias_share_db] > 1e-4}] [regexp -all -line {^bias device} [dict get $ra err]] [regexp -all -line {^bias device} [dict get $rb err]]
} -result {ok ok 1 16 17}

tcltest::test post-nf-renamed {a run netlist whose bias nets were renamed: exit 1, never a zero share} -body {
    set a [core_nf core_flat.spice]
    set r [t::post post_nf.tcl [list SIGNOFF_DIR $a SIGNOFF_NETLIST [file join $::cases core_renamed.spice]] xdut.xcore tests/cases/core_schematic.spice]
    list [dict get $r rc] [string match "*no bias device*" [dict get $r err]] [dict size [dict get $r figures]]
} -result {1 1 0}

tcltest::test post-nf-wrong-path {a wrong instance path finds no noise for the devices: exit 1} -body {
    set a [core_nf core_flat.spice]
    set r [t::post post_nf.tcl [list SIGNOFF_DIR $a SIGNOFF_NETLIST $a/cells.spice] xdut.xlna tests/cases/core_schematic.spice]
    list [dict get $r rc] [string match "*has no noise contribution*" [dict get $r err]]
} -result {1 1}

tcltest::test post-nf-no-schematic {the default schematic ip/lna_core.spice missing (or any schematic): exit 1} -body {
    set a [core_nf core_flat.spice]
    set r [t::post post_nf.tcl [list SIGNOFF_DIR $a SIGNOFF_NETLIST $a/cells.spice] xdut.xcore tests/cases/no_such.spice]
    list [dict get $r rc] [string match "*no netlist*" [dict get $r err]]
} -result {1 1}

# The known answer for the share: the resistor core run again with its bias resistors silent (noisy=0,
# a patch on a copy) reads the NF without them directly.
tcltest::test post-nf-known-share {bias_share_db equals NF minus the NF of the same run with the bias resistors silent} -body {
    set dir [t::tmpdir]
    file copy [file join $::cases resnet_nf.cir] $dir
    file copy [file join $::cases resnet_core.spice] [file join $dir cells.spice]
    t::ngspice $dir resnet_nf.cir
    set r [t::post post_nf.tcl [list SIGNOFF_DIR $dir SIGNOFF_NETLIST $dir/cells.spice] xdut.xcore tests/cases/resnet_core.spice]
    set nf [noise::db [noise::factor [noise::value [noise::read $dir/noise.txt] inoise_spectrum]]]
    set quiet [t::tmpdir]
    file copy [file join $::cases resnet_nf.cir] $quiet
    set text [t::slurp [file join $::cases resnet_core.spice]]
    t::write [file join $quiet cells.spice] [regsub -all -line {^(r[a-f]|rb[12]) (.*)$} $text {\1 \2 noisy=0}]
    t::ngspice $quiet resnet_nf.cir
    set nf0 [noise::db [noise::factor [noise::value [noise::read $quiet/noise.txt] inoise_spectrum]]]
    list [t::near [figure $r nf_db] $nf 1e-5] [t::near [figure $r bias_share_db] [expr {$nf - $nf0}] 2e-6] [expr {$nf - $nf0 > 0.1}]
} -result {ok ok 1}

tcltest::test post-nf-missing {no noise.txt: exit 1} -body {
    set r [t::post post_nf.tcl [list SIGNOFF_DIR [t::tmpdir] SIGNOFF_NETLIST [file join $::cases core_flat.spice]] xdut.xcore tests/cases/core_schematic.spice]
    list [dict get $r rc] [string match "*no file*noise.txt*" [dict get $r err]]
} -result {1 1}

tcltest::test post-tone-gain {an ngspice transient through the 6.02 dB pad: gain_db = -6.0206} -body {
    set dir [t::tmpdir]
    file copy [file join $::cases tone_pad.cir] $dir
    t::ngspice $dir tone_pad.cir
    t::near [figure [t::post post_tone.tcl [list SIGNOFF_DIR $dir] 1e-9 5.9e-9] gain_db] -6.0206 1e-3
} -result ok

# Two tones of -30 dBm available each (20 mV open-circuit); at rfout fundamentals of 0.1 and 0.08 V and
# products of 1e-4 V (2 f1 - f2) and 2e-4 V (2 f2 - f1), the larger to be taken, with a 20 MHz beat beside:
# iip3 = -30 + (mean(20 log10(0.1 / 2e-4), 20 log10(0.08 / 2e-4))) / 2 = -3.4950 dBm.
proc two_tone {dir {emf 0.02}} {
    set pi [expr {acos(-1)}]
    set ts [t::times 0 102e-9 {2e-12 3e-12 5e-12 4e-12}]
    set e {}
    set o {}
    foreach t $ts {
        lappend e [expr {$emf * (cos(2 * $pi * 4.39e9 * $t) + cos(2 * $pi * 4.41e9 * $t))}]
        lappend o [expr {0.1 * cos(2 * $pi * 4.39e9 * $t + 0.2) + 0.08 * cos(2 * $pi * 4.41e9 * $t - 0.5)
            + 1e-4 * cos(2 * $pi * 4.37e9 * $t) + 2e-4 * cos(2 * $pi * 4.43e9 * $t + 1) + 3e-3 * cos(2 * $pi * 20e6 * $t)}]
    }
    t::table [file join $dir tone.txt] {time v(emf) v(rfout)} [list $ts $e $o]
    return $dir
}
tcltest::test post-tone-iip3 {IIP3 from two tones, the larger product taken} -body {
    set r [t::post post_tone.tcl [list SIGNOFF_DIR [two_tone [t::tmpdir]]] iip3 1e-9 101e-9 -30]
    t::near [figure $r iip3_dbm] -3.4950 2e-3
} -result ok

tcltest::test post-tone-iip3-power {a stated power that is not the tones': exit 1} -body {
    set r [t::post post_tone.tcl [list SIGNOFF_DIR [two_tone [t::tmpdir]]] iip3 1e-9 101e-9 -20]
    list [dict get $r rc] [string match "*dBm available, not -20 dBm*" [dict get $r err]]
} -result {1 1}

tcltest::test post-tone-usage {a window missing from argv: exit 1} -body {
    dict get [t::post post_tone.tcl [list SIGNOFF_DIR [t::tmpdir]] 1e-9] rc
} -result 1

# post_kick over two kicks: the design review's growing mode and a decaying ring (see kick.test)
tcltest::test post-kick {the worst decay over the files and the total rising steps} -body {
    set dir [t::tmpdir]
    set pi [expr {acos(-1)}]
    set ts [t::times 0 62e-9 {2e-12 5e-12 8e-12 3e-12 6e-12}]
    set grow [lmap t $ts { expr {$t < 1e-9 ? 0.0 : 19e-3 * exp(-($t - 1e-9) / 0.4e-9) * cos(2 * $pi * 4.4e9 * ($t - 1e-9))
        + 1e-3 * exp(($t - 1e-9) / 50e-9) * cos(2 * $pi * 2.5e9 * ($t - 1e-9) + 0.4)} }]
    set ring [lmap t $ts { expr {$t < 1e-9 ? 0.0 : 20e-3 * exp(-($t - 1e-9) / 10e-9) * cos(2 * $pi * 4.4e9 * ($t - 1e-9))} }]
    t::table [file join $dir kick_in.txt] {time v(rfout)} [list $ts $ring]
    t::table [file join $dir kick_vdd.txt] {time v(rfout)} [list $ts $grow]
    set r [t::post post_kick.tcl [list SIGNOFF_DIR $dir] 1e-9]
    list [t::near [figure $r decay] [expr {exp(1)}] 0.02] [figure $r rising_steps] [string match "*worst decay in kick_vdd.txt*" [dict get $r err]]
} -result {ok 25 1}

tcltest::test post-kick-none {no kick_*.txt: exit 1} -body {
    set r [t::post post_kick.tcl [list SIGNOFF_DIR [t::tmpdir]] 1e-9]
    list [dict get $r rc] [string match "*no kick_*.txt*" [dict get $r err]]
} -result {1 1}

t::cleanup
