# post_nf: noise figure at 4.4 GHz and the share of the bias devices, after the nf deck.
#
# Deck side (run folder $SIGNOFF_DIR): the input is the source vsrc in series with the 50 ohm source
# resistor, both it and the 50 ohm load resistor noisy=0 (design review R3; the 290 K reference is put in
# here); lna is instanced as xdut and holds lna_core as xcore. These .control lines, as written:
#   .control
#   set numdgt=12
#   noise v(rfout) vsrc lin 1 4.4e9 4.4e9 1
#   print all > noise.txt
#   .endc
# The trailing 1 of .noise writes each device's contribution into the plot; print writes the plot to
# noise.txt, one `name = value` line a vector, off stdout so that signoff judges none of them.
# Run: tclsh tools/post_nf.tcl [INSTANCE_PATH [SCHEMATIC]], from the project's root, with SIGNOFF_DIR and
# SIGNOFF_NETLIST (the run's cells.spice) set; INSTANCE_PATH of lna_core defaults to xdut.xcore,
# SCHEMATIC to ip/lna_core.spice (with its .includes).
# Prints: nf_db = 10 log10(1 + inoise^2 / (4 k 290 K 50 ohm)), and bias_share_db = NF - NF with the
# bias devices' noise taken away (devices chosen by their nets, tools/devsel.tcl). stderr lists each bias
# device and its output noise. Fails on an empty selection, a count that differs from the schematic's,
# or a bias device with no noise contribution.

source [file join [file dirname [info script]] lib.tcl]

provant::main [info script] {
    set path [expr {[llength $argv] > 0 ? [lindex $argv 0] : "xdut.xcore"}]
    set schematic [expr {[llength $argv] > 1 ? [lindex $argv 1] : "ip/lna_core.spice"}]
    if {[llength $argv] > 2} { error "usage: post_nf.tcl ?INSTANCE_PATH? ?SCHEMATIC?" }
    set table [noise::read [file join [provant::env SIGNOFF_DIR] noise.txt]]
    set freq [noise::value $table frequency]
    if {abs($freq - 4.4e9) > 1.0} { error "the noise output is at $freq Hz, not 4.4 GHz" }
    set totals [noise::totals $table]
    set devs [devsel::checked [provant::env SIGNOFF_NETLIST] $schematic lna_core]
    set map [devsel::vectors $devs $totals $path]
    set vectors {}
    dict for {dev names} $map {
        set power 0.0
        foreach name $names {
            set v [dict get $totals $name]
            set power [expr {$power + $v * $v}]
            lappend vectors $name
        }
        puts stderr [format "bias device %s: %.4g V/rtHz at rfout" $dev [expr {sqrt($power)}]]
    }
    set f [noise::factor [noise::value $table inoise_spectrum]]
    set fb [noise::without $table $vectors]
    puts stderr [format "%d bias devices (count %d); F %.5f, without them %.5f" [llength $devs] [devsel::count $devs] $f $fb]
    provant::figure nf_db [noise::db $f]
    provant::figure bias_share_db [expr {[noise::db $f] - [noise::db $fb]}]
}
