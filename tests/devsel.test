# tools/devsel.tcl: bias devices chosen by their nets (design review R4), on a schematic-style netlist
# and on the same core flattened and renumbered as an extraction writes it; an empty selection fails;
# and the names ngspice gives each device's noise inside subcircuits, seen in an ngspice run.
source [file join [file dirname [info script]] helpers.tcl]

set schematic [file join $::cases core_schematic.spice]
set flat [file join $::cases core_flat.spice]
proc paths {devs} { lsort [lmap d $devs {dict get $d path}] }
# a device as its cell and nets, with hierarchical names written as the flat netlist writes them
proc signature {devs} {
    lsort [lmap d $devs { list [dict get $d cell] [string map {. _} [dict get $d nodes]] }]
}

tcltest::test devsel-schematic {the schematic's bias devices: all of biasgen and biasdist, Rb1 and Rb2} -body {
    set d [devsel::select $schematic]
    list [paths $d] [devsel::count $d]
} -result {{xbd.xmd xbd.xmsw xbd.xr1 xbd.xr2 xbd.xrf xbd.xrf2 xbg.xmn1 xbg.xmn2 xbg.xmp1 xbg.xmp2 xbg.xmp3 xbg.xmpd xbg.xrs xbg.xrst xrb1 xrb2} 17}

tcltest::test devsel-named {lna_core's own bias nets: vg1, vg2 and the current from xbg to xbd} -body {
    devsel::named_nets [devsel::parse $schematic] lna_core
} -result {vg1 vg2 ib}

tcltest::test devsel-flat {the flattened core gives the same set, device for device (xmp3 m=2 as two devices)} -body {
    set a [devsel::select $schematic]
    set b [devsel::checked $flat $schematic]
    set sa [signature $a]
    # the schematic's two-copy xmp3 stands twice in the flat netlist
    set i [lsearch -exact $sa {sg13_lv_pmos {ib xbg_na vdd vdd}}]
    set sa [lsort [linsert $sa $i [lindex $sa $i]]]
    list [expr {$sa eq [signature $b]}] [llength $b] [devsel::count $b] [paths $b]
} -result {1 17 17 {x1 x10 x11 x12 x13 x14 x15 x16 x18 x27 x3 x4 x5 x6 x7 x8 x9}}

tcltest::test devsel-no-caps {capacitors and wire loads are never chosen} -body {
    lsort -unique [lmap d [concat [devsel::select $schematic] [devsel::checked $flat $schematic]] {dict get $d cell}]
} -result {rppd sg13_lv_nmos sg13_lv_pmos}

tcltest::test devsel-renamed {a netlist whose bias nets were renamed selects nothing, and fails} -body {
    devsel::checked [file join $::cases core_renamed.spice] $schematic
} -returnCodes error -match glob -result {*no bias device*lost its nets*}

tcltest::test devsel-lost {a flat netlist that lost biasdist's net names fails on the count (its divider, 3 devices, drops out)} -body {
    set dir [t::tmpdir]
    set lost [t::write [file join $dir lost.spice] [string map {xbd_ net_b} [t::slurp $flat]]]
    devsel::checked $lost $schematic
} -returnCodes error -match glob -result {*has 14 bias devices, the schematic*17*}

# An extraction: each finger its own device, the divider's inner nodes unnamed.
tcltest::test devsel-fingers {fingers count as devices, and unnamed inner nets of bias devices carry the selection} -body {
    set sch [file join $::cases fingers_schematic.spice]
    set a [devsel::select $sch]
    set b [devsel::checked [file join $::cases fingers_flat.spice] $sch]
    list [llength $a] [devsel::count $a] [llength $b] [devsel::count $b] [paths $b]
} -result {9 11 11 11 {x0 x1 x10 x2 x3 x4 x5 x6 x7 x8 x9}}

tcltest::test devsel-fingers-lost {an extraction that drops one finger fails on the count} -body {
    set sch [file join $::cases fingers_schematic.spice]
    set dir [t::tmpdir]
    set flat [t::write [file join $dir f.spice] [string map {"X2 ib xbg_ng vdd vdd sg13_lv_pmos w=1u l=1u ng=1\n" ""} [t::slurp [file join $::cases fingers_flat.spice]]]]
    devsel::checked $flat $sch
} -returnCodes error -match glob -result {*has 10 bias devices, the schematic*11*}

tcltest::test devsel-pins {supplies and control pins are not bias nets, even named inside xbd} -body {
    set named {vg1 vg2 ib}
    lmap n {xbd.nd xbd_nd xbg.xsub.n1 vg1 ib xbd_vdd xbd.en vss en cin2 cmid0 listen g1 rfout} { devsel::bias_net $n $named }
} -result {1 1 1 1 1 0 0 0 0 0 0 0 0 0}

tcltest::test devsel-undefined {an instance of a subcircuit that is neither defined nor the kit's fails} -body {
    set dir [t::tmpdir]
    devsel::select [t::write [file join $dir u.spice] ".subckt lna_core vdd vss\nxbg vdd vss biasgen\n.ends\n"]
} -returnCodes error -match glob -result {*instantiates biasgen, which is neither defined nor a kit cell*}

tcltest::test devsel-include {a missing .include fails} -body {
    set dir [t::tmpdir]
    devsel::select [t::write [file join $dir i.spice] ".include blocks.spice\n.subckt lna_core vdd vss\n.ends\n"]
} -returnCodes error -match glob -result {*includes blocks.spice, which is not there*}

tcltest::test devsel-no-ends {a .subckt with no .ends fails} -body {
    set dir [t::tmpdir]
    devsel::select [t::write [file join $dir e.spice] ".subckt lna_core vdd vss vg1\nxr1 vg1 vss vss rppd w=1u l=1u\n"]
} -returnCodes error -match glob -result {*has no .ends*}

tcltest::test devsel-no-top {a netlist without lna_core fails} -body {
    devsel::select [file join $::cases core_blocks.spice]
} -returnCodes error -match glob -result {*no .subckt lna_core*}

tcltest::test devsel-if {a conditional netlist fails rather than count both branches} -body {
    set dir [t::tmpdir]
    devsel::select [t::write [file join $dir c.spice] ".subckt lna_core vdd vss vg1\n.if (1)\nxr1 vg1 vss vss rppd w=1u l=1u\n.endif\n.ends\n"]
} -returnCodes error -match glob -result {*conditional netlists*}

tcltest::test devsel-kind {an element kind the selection does not handle fails} -body {
    set dir [t::tmpdir]
    devsel::select [t::write [file join $dir q.spice] ".subckt lna_core vdd vss vg1\nq1 vdd vg1 vss npn\n.ends\n"]
} -returnCodes error -match glob -result {*'q1' is of a kind*}

tcltest::test devsel-m {m multiplies the count; a fractional m fails} -body {
    set dir [t::tmpdir]
    set ok [devsel::count [devsel::select [t::write [file join $dir m.spice] \
        ".subckt lna_core vdd vss\n+ en\nxr1 vg1 vss vss rppd w=1u l=1u m=3 \$ three bars\nr2 vg2 vss 1k\n.ends\n"]]]
    list $ok [catch {devsel::select [t::write [file join $dir f.spice] ".subckt lna_core vss\nxr1 vg1 vss vss rppd m=1.5\n.ends\n"]} why] $why
} -result {4 1 {devsel: xr1 has m=1.5, not a whole count}}

tcltest::test devsel-number {SPICE numbers} -body {
    lmap w {1.5k 2meg 10u 3 1e-3 4.7pF} { format %.6g [devsel::number $w] }
} -result {1500 2e+06 1e-05 3 0.001 4.7e-12}

# ngspice names each device's noise: a deck with the kit's rsil, rppd, PSP nmos (rfmode=1) and pmos and a
# plain resistor, two and three instance levels down (xdut.xcore and xdut.xcore.xbd).
tcltest::test devsel-noise-names {every device under xdut.xcore maps to its own noise total, and they are all of them} -body {
    set dir [t::tmpdir]
    file copy [file join $::cases noise_names.cir] $dir
    t::ngspice $dir noise_names.cir 1
    set totals [noise::totals [noise::read [file join $dir noise.txt]]]
    set devs [devsel::devices [devsel::parse [file join $dir noise_names.cir]] mid]
    set map [devsel::vectors $devs $totals xdut.xcore]
    set claimed [lsort [concat {*}[dict values $map]]]
    list [lsort -stride 2 -index 0 $map] [expr {$claimed eq [lsort [dict keys $totals]]}]
} -result {{r9 onoise_r.xdut.xcore.r9 x0 onoise_n.xdut.xcore.x0.nr1 xbd.xm1 onoise_n.xdut.xcore.xbd.xm1.nsg13_lv_nmos xbd.xm2 onoise_n.xdut.xcore.xbd.xm2.nsg13_lv_pmos xbd.xr1 onoise_n.xdut.xcore.xbd.xr1.nr1} 1}

tcltest::test devsel-noise-missing {a device with no noise contribution fails} -body {
    devsel::vectors [list [dict create path xbd.xr9 kind cell cell rppd nodes {a b vss} m 1]] \
        [dict create onoise_n.xdut.xcore.xbd.xr1.nr1 1e-10] xdut.xcore
} -returnCodes error -match glob -result {*xbd.xr9*has no noise contribution*}

t::cleanup
