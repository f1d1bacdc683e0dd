# devsel: the bias devices of a run, chosen by the nets they touch (design review R4), and their
# contributions in ngspice's per-device noise output.
#
# Bias nets, named relative to the top subcircuit (lna_core): every net inside the instances xbg (biasgen)
# and xbd (biasdist): their own nets, written xbg.n / xbd.n when the netlist is hierarchical and xbg_n /
# xbd_n when it is flat (an extraction), and the lna_core nets on their pins (such as the current from
# biasgen to biasdist), read where the instances stand in the schematic, whose lna_core-level names a flat
# netlist keeps; and lna_core's vg1 and vg2. Supplies (vdd, vss, 0, gnd) and control pins (en, listen,
# cin*, cmid*) are never bias nets. A bias device is any device, at any depth, with a terminal on a bias
# net. Devices are resistors, MOS, diodes and the kit's cells (sg13_lv_nmos, rppd, rsil, ...);
# capacitors and wire loads (C, L, cap_cmim, cap_rfcmim, cparasitic, rparasitic) are not: they make no
# noise, and an extraction adds or drops them, which would spoil the count against the schematic.
# A device's count is its m (times the m of the instances above it), and for the kit's MOS cells times its
# fingers (ng): an extraction gives each finger of a multi-finger MOS as its own one-finger device.
#
# ngspice 45 names a device's noise total (seen on the kit's PSP MOS and r3_cmc resistors inside two
# subcircuit levels): a plain element r9 at xdut.xcore gives onoise_r.xdut.xcore.r9; a kit cell xr1 (rppd)
# at xdut.xcore.xbd gives onoise_n.xdut.xcore.xbd.xr1.nr1 (its inner NR1), a kit MOS xm1 gives
# onoise_n.xdut.xcore.xbd.xm1.nsg13_lv_nmos: onoise_<first letter of the inner device>.<path>.<device>.

namespace eval devsel {
    # the kit's cells (subcircuits of its ngspice models): leaves, never expanded
    variable kit {bondpad cap_cmim cap_rfcmim cparasitic dantenna ddnwpsub diodevdd_2kv diodevdd_4kv
        diodevss_2kv diodevss_4kv dpantenna dpwdnw isolbox nmoscl_2 nmoscl_4 npn13g2 npn13g2_5t npn13g2l
        npn13g2l_5t npn13g2v npn13g2v_5t ntap1 pnpmpa ptap1 rhigh rparasitic rppd rsil schottky_nbl1
        sg13_hv_nmos sg13_hv_pmos sg13_hv_svaricap sg13_lv_nmos sg13_lv_pmos}
    variable silent {cap_cmim cap_rfcmim cparasitic rparasitic}
}

# A SPICE number (1.5k, 2meg, 10u); error when it is an expression or garbled.
proc devsel::number {word} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$} $word -> mant scale]} {
        error "devsel: '$word' is not a number"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 mil 25.4e-6 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set s [string tolower $scale]
    expr {double($mant) * ($s eq "" ? 1.0 : [dict get $scales $s])}
}

# Words of a logical line: spaces around = closed up, braces and quotes kept whole.
proc devsel::words {line} {
    regsub -all {\s*=\s*} $line = line
    set out {}
    set word ""
    set depth 0
    set quote ""
    foreach ch [split $line ""] {
        if {$quote ne ""} {
            append word $ch
            if {$ch eq $quote} { set quote "" }
        } elseif {$ch eq "'" || $ch eq "\""} {
            append word $ch; set quote $ch
        } elseif {$ch eq "\{"} {
            append word $ch; incr depth
        } elseif {$ch eq "\}"} {
            append word $ch; incr depth -1
        } elseif {[string is space $ch] && $depth == 0} {
            if {$word ne ""} { lappend out $word; set word "" }
        } else {
            append word $ch
        }
    }
    if {$quote ne "" || $depth != 0} { error "devsel: unbalanced braces or quotes in '$line'" }
    if {$word ne ""} { lappend out $word }
    return $out
}

# Read a netlist and its .includes: a dict with subckts (name -> {ports elements}) and globals. The first
# definition of a subcircuit wins, as in ngspice. Elements: {name nodes model params} (model is the
# subcircuit of an X line, "" for a plain element).
proc devsel::parse {path {into {}} {depth 0}} {
    if {$into eq ""} { set into [dict create subckts {} globals {0 gnd} files {}] }
    if {$depth > 20} { error "devsel: .include nested over 20 deep at $path" }
    if {![file isfile $path]} { error "devsel: no netlist $path" }
    dict lappend into files $path
    set f [open $path r]
    set text [read $f]
    close $f
    # logical lines: + continues the line before; * starts a comment line; $ or ; after a space ends a line
    set lines {}
    foreach raw [split $text \n] {
        set raw [string trimright $raw \r]
        if {[regexp {^\s*\*} $raw]} continue
        regsub {(^|\s)[$;].*$} $raw "" raw
        if {[regexp {^\s*\+(.*)$} $raw -> rest]} {
            if {[llength $lines] == 0} { error "devsel: $path begins with a continuation line" }
            lset lines end "[lindex $lines end] $rest"
        } elseif {[string trim $raw] ne ""} {
            lappend lines [string trim $raw]
        }
    }
    set stack {}
    set skip ""
    foreach line $lines {
        set w [words [string tolower $line]]
        set head [lindex $w 0]
        if {$skip ne ""} {
            if {$head eq $skip} { set skip "" }
            continue
        }
        switch -glob -- $head {
            .subckt {
                set name [lindex $w 1]
                if {$name eq ""} { error "devsel: $path: .subckt without a name" }
                set ports {}
                foreach p [lrange $w 2 end] {
                    if {$p eq "params:" || [string first = $p] >= 0} break
                    lappend ports $p
                }
                lappend stack [list $name $ports {}]
            }
            .ends {
                if {[llength $stack] == 0} { error "devsel: $path: .ends with no .subckt" }
                lassign [lindex $stack end] name ports elements
                set stack [lrange $stack 0 end-1]
                if {![dict exists $into subckts $name]} { dict set into subckts $name [list $ports $elements] }
            }
            .include - .inc {
                # the file's name keeps its case
                set file [string trim [lindex [words $line] 1] "\"'"]
                if {$file eq ""} { error "devsel: $path: .include without a file" }
                set found ""
                foreach try [list [file join [file dirname $path] $file] $file] {
                    if {[file isfile $try]} { set found $try; break }
                }
                if {$found eq ""} { error "devsel: $path includes $file, which is not there" }
                set into [parse $found $into [expr {$depth + 1}]]
            }
            .lib {
                # a section of a library file is skipped to its .endl; a call of one (models) is not followed
                if {[llength $w] == 2} { set skip .endl }
            }
            .control { set skip .endc }
            .if - .elseif - .else - .endif { error "devsel: $path: conditional netlists (.if) are not read: both branches would count" }
            .global { dict set into globals [concat [dict get $into globals] [lrange $w 1 end]] }
            .end { break }
            .* {}
            default {
                # lines outside a subcircuit (a title, a deck's own elements) are not the cells'
                if {[llength $stack] == 0} continue
                set element [element $w $path]
                set top [lindex $stack end]
                lset top 2 [linsert [lindex $top 2] end $element]
                lset stack end $top
            }
        }
    }
    if {[llength $stack] > 0} { error "devsel: $path: .subckt [lindex $stack end 0] has no .ends" }
    return $into
}

# One element line (lower case words) as {name nodes model params}; nodes only for devices.
proc devsel::element {w path} {
    set name [lindex $w 0]
    set params [dict create]
    set plain {}
    foreach word [lrange $w 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> k v]} { dict set params $k $v } else { lappend plain $word }
    }
    switch -- [string index $name 0] {
        x - n {
            if {[llength $plain] < 2} { error "devsel: $path: '$name' has no nodes and subcircuit or model" }
            return [list $name [lrange $plain 0 end-1] [lindex $plain end] $params]
        }
        r - d { set count 2 }
        m { set count 4 }
        c - l - v - i - b - e - f - g - h - k { return [list $name {} "" $params] }
        default { error "devsel: $path: element '$name' is of a kind this selection does not handle" }
    }
    if {[llength $plain] < $count} { error "devsel: $path: '$name' has fewer than $count nodes" }
    list $name [lrange $plain 0 $count-1] "" $params
}

proc devsel::multiplier {params where {key m}} {
    if {![dict exists $params $key]} { return 1 }
    set m [number [string trim [dict get $params $key] "{}'\""]]
    if {$m < 1 || $m != int($m)} { error "devsel: $where has $key=[dict get $params $key], not a whole count" }
    return [expr {int($m)}]
}

# Every device under subcircuit top: a list of dicts path, cell, nodes (nets relative to top), m.
proc devsel::devices {netlist top} {
    set top [string tolower $top]
    if {![dict exists $netlist subckts $top]} {
        error "devsel: no .subckt $top in [join [dict get $netlist files] {, }]"
    }
    set ports [lindex [dict get $netlist subckts $top] 0]
    set map [dict create]
    foreach p $ports { dict set map $p $p }
    set out {}
    walk $netlist $top "" $map 1 out 0
    return $out
}

proc devsel::walk {netlist sub prefix map mult outvar depth} {
    variable kit
    variable silent
    upvar 1 $outvar out
    if {$depth > 30} { error "devsel: subcircuits nest over 30 deep under $prefix" }
    lassign [dict get $netlist subckts $sub] ports elements
    set globals [dict get $netlist globals]
    foreach el $elements {
        lassign $el name nodes cell params
        set path $prefix$name
        set letter [string index $name 0]
        if {$letter ni {x n r d m}} continue
        set nets {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } elseif {$node in $globals} {
                lappend nets $node
            } else {
                lappend nets $prefix$node
            }
        }
        set m [expr {$mult * [multiplier $params $path]}]
        if {$letter eq "x" && $cell ni $kit} {
            if {![dict exists $netlist subckts $cell]} { error "devsel: $path instantiates $cell, which is neither defined nor a kit cell" }
            set inner [lindex [dict get $netlist subckts $cell] 0]
            if {[llength $inner] != [llength $nets]} {
                error "devsel: $path gives $cell [llength $nets] nodes, it has [llength $inner] ports"
            }
            set sub_map [dict create]
            foreach p $inner n $nets { dict set sub_map $p $n }
            walk $netlist $cell $path. $sub_map $m out [expr {$depth + 1}]
            continue
        }
        if {$cell in $silent} continue
        if {[string match sg13_*mos $cell]} { set m [expr {$m * [multiplier $params $path ng]}] }
        # kind cell: a kit cell (X line), its noise under an inner device; element: a plain device or OSDI N line
        set kind [expr {$letter eq "x" ? "cell" : "element"}]
        lappend out [dict create path $path kind $kind cell $cell nodes $nets m $m]
    }
}

# Supplies and control pins: never bias nets.
proc devsel::pin_net {n} {
    regexp {^(vdd|vss|0|gnd|en|listen|cin\d*|cmid\d*)$} $n
}

# The top subcircuit's own nets that are bias nets: vg1, vg2, and every net on a pin of the instances
# xbg and xbd (such as the current from biasgen to biasdist), found where those instances stand
# (a hierarchical netlist); supplies and control pins left out.
proc devsel::named_nets {netlist top} {
    set top [string tolower $top]
    if {![dict exists $netlist subckts $top]} {
        error "devsel: no .subckt $top in [join [dict get $netlist files] {, }]"
    }
    set named {vg1 vg2}
    foreach el [lindex [dict get $netlist subckts $top] 1] {
        lassign $el name nodes cell
        if {$name in {xbg xbd}} {
            foreach n $nodes {
                if {![pin_net $n] && $n ni $named} { lappend named $n }
            }
        }
    }
    return $named
}

# Is net (named relative to the top subcircuit) a bias net: inside xbg or xbd (xbg.n, xbd.n; flat
# xbg_n, xbd_n), or one of the top's named bias nets (see named_nets)?
proc devsel::bias_net {net named} {
    set n [string tolower $net]
    if {[pin_net $n]} { return 0 }
    if {$n in $named} { return 1 }
    if {[regexp {^xb[gd][._/](.+)$} $n -> rest]} { return [expr {![pin_net $rest]}] }
    return 0
}

# A net that the extraction left without a name (net_<numbers>).
proc devsel::unnamed_net {net} {
    regexp {^net_[0-9_]+$} [string tolower $net]
}

# The bias devices of a netlist file under top: a list of device dicts (see devices); error when empty.
# named: the top's own bias nets; by default those found in this netlist (see named_nets).
proc devsel::select {path {top lna_core} {named {}}} {
    set netlist [parse $path]
    if {$named eq ""} { set named [named_nets $netlist $top] }
    # A device is chosen when a net of it is a bias net. An extraction leaves some inner nets of the bias
    # blocks unnamed (net_...: the divider's chain nodes, which LVS cannot tell apart): such a net on a
    # chosen device is a bias net too, so the selection grows until nothing is added.
    set chosen {}
    set rest [devices $netlist $top]
    set inner [dict create]
    set grown 1
    while {$grown} {
        set grown 0
        set left {}
        foreach dev $rest {
            set hit 0
            foreach net [dict get $dev nodes] {
                if {[dict exists $inner $net] || [bias_net $net $named]} { set hit 1; break }
            }
            if {!$hit} { lappend left $dev; continue }
            lappend chosen $dev
            set grown 1
            foreach net [dict get $dev nodes] {
                if {[unnamed_net $net]} { dict set inner $net 1 }
            }
        }
        set rest $left
    }
    if {[llength $chosen] == 0} {
        error "devsel: no bias device in $path under $top (no device touches xbg.*, xbd.* or [join $named {, }]): a netlist that lost its nets"
    }
    return $chosen
}

proc devsel::count {devs} {
    set n 0
    foreach d $devs { incr n [dict get $d m] }
    return $n
}

# The run's bias devices (its netlist may be flat), with the top's named bias nets taken from the
# schematic (a flat netlist keeps the top's own net names, and has no xbg or xbd instance to read them
# from), checked against the same selection on the schematic: error when the counts differ.
proc devsel::checked {run schematic {top lna_core}} {
    set named [named_nets [parse $schematic] $top]
    set ref [select $schematic $top $named]
    set devs [select $run $top $named]
    if {[count $devs] != [count $ref]} {
        error "devsel: $run has [count $devs] bias devices, the schematic $schematic [count $ref]: nets lost or renamed"
    }
    return $devs
}

# The noise vectors of each device: a dict path -> list of total vectors (see noise::totals), for the
# instance path deck of the top subcircuit (xdut.xcore). Error when a device has none, or two claim one.
proc devsel::vectors {devs totals {deck xdut.xcore}} {
    set deck [string tolower $deck]
    if {$deck eq ""} { error "devsel: empty instance path" }
    set names [dict keys $totals]
    set out [dict create]
    set owner [dict create]
    foreach dev $devs {
        set path [dict get $dev path]
        set leaf [lindex [split $path .] end]
        set found {}
        if {[dict get $dev kind] eq "cell"} {
            set head "$deck.$path."
            foreach name $names {
                if {[regexp {^onoise_(.)\.(.*)$} $name -> c rest] && [string first $head $rest] == 0} {
                    set inner [string range $rest [string length $head] end]
                    if {[string first . $inner] < 0 && [string index $inner 0] eq $c} { lappend found $name }
                }
            }
        } else {
            set want "onoise_[string index $leaf 0].$deck.$path"
            if {$want in $names} { lappend found $want }
        }
        if {[llength $found] == 0} { error "devsel: device $path ($deck.$path) has no noise contribution in the noise output" }
        foreach name $found {
            if {[dict exists $owner $name]} { error "devsel: $name is claimed by $path and [dict get $owner $name]" }
            dict set owner $name $path
        }
        dict set out $path $found
    }
    return $out
}
