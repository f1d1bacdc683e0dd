# merge: the merged view of an extracted netlist (architecture.md, Two views of the RF transistors; design
# review D1, S1). signoff's extraction gives each finger of a multi-finger MOS its own one-finger device, and
# the kit's RF card adds its fitted gate resistance (and, below 3 fingers, a longer and wider charge region)
# to each device; the merged view puts the fingers of each MOS back into one device with ng = their count.
#
# Fingers of one MOS: X lines of the kit's MOS cells (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos,
# sg13_hv_pmos) with the same model, gate, bulk, the same pair of diffusion nets {d, s} and the same other
# parameters (l, rfmode (0 when absent), pre_layout, m, ...): all but w, ng and the junction terms. The
# drain and source of a finger are the two ends of one channel, and a drawn multi-finger device alternates
# them (M1's 24 fingers stand 12 as d1 g1m s1 and 12 as s1 g1m d1), so a finger's pair is taken unordered.
# A MOS of one finger keeps its line. The merged device keeps the first finger's line, name and orientation, with w = the sum of the fingers'
# widths, ng = their count (a finger that already carries ng counts as that many), and ad, as, pd, ps each
# the sum over the fingers of the term on the same net (a flipped finger's as counts into the merged ad).
# The junction terms are summed only when every finger gives all four; when none gives them, the kit
# computes them from w and ng; a mix is an error. Every other line (each extracted capacitance, resistors,
# capacitors, comments) is kept as it is, in its place.
#
# A netlist that is cut short (no .subckt, no .ends, or a MOS line short of its nets, model or numbers),
# one with no MOS, or one where no MOS stands as two fingers or more (nothing merged: the view would be signoff's
# own) is an error.

namespace eval merge {
    variable mos {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable summed {w ng ad as pd ps}
}

# Logical lines of a netlist's text: a + line joined to the line before it.
proc merge::logical {text} {
    set lines {}
    foreach raw [split $text \n] {
        set raw [string trimright $raw \r]
        if {[regexp {^\s*\+(.*)$} $raw -> rest]} {
            if {[llength $lines] == 0} { error "merge: the netlist begins with a continuation line" }
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $raw
        }
    }
    return $lines
}

# A parameter's value as a number (SPICE suffixes), or the word itself when it is not one.
proc merge::value {v} {
    if {[catch {devsel::number $v} n]} { return $v }
    return $n
}

# One MOS line as a dict: name d g s b model params (an ordered list of key value), or "" when the line
# is not a kit MOS.
proc merge::device {line} {
    variable mos
    if {![regexp -nocase {^x} $line]} { return "" }
    set w [devsel::words $line]
    set plain {}
    set params {}
    foreach word [lrange $w 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> k v]} {
            lappend params [string tolower $k] $v
        } elseif {[llength $params]} {
            error "merge: '$line': a word after the parameters"
        } else {
            lappend plain $word
        }
    }
    set model [string tolower [lindex $plain end]]
    if {$model ni $mos} {
        foreach m $mos {
            if {[string length $model] && [string first $model $m] == 0} { error "merge: '$line' is cut short" }
        }
        return ""
    }
    if {[llength $plain] != 5} { error "merge: '$line' has [expr {[llength $plain] - 1}] nets, not d g s b" }
    if {![dict exists $params w] || ![dict exists $params l]} { error "merge: '$line' gives no w or l" }
    foreach k {w l ng ad as pd ps} {
        if {[dict exists $params $k] && ![string is double -strict [value [dict get $params $k]]]} {
            error "merge: '$line': $k=[dict get $params $k] is not a number"
        }
    }
    lassign $plain d g s b
    dict create name [lindex $w 0] d $d g $g s $s b $b model $model params $params line $line
}

# The key of the MOS that a finger belongs to.
proc merge::key {dev} {
    variable summed
    set p [dict get $dev params]
    set other {}
    foreach k [lsort [dict keys $p]] {
        if {$k in $summed} continue
        lappend other $k [value [dict get $p $k]]
    }
    if {![dict exists $p rfmode]} { lappend other rfmode 0 }
    set ends [lsort [list [dict get $dev d] [dict get $dev s]]]
    list [dict get $dev model] [dict get $dev g] [dict get $dev b] $ends [lsort -stride 2 $other]
}

# The merged line of fingers (a list of device dicts, the first one's orientation kept).
proc merge::line {fingers} {
    set first [lindex $fingers 0]
    set w 0.0
    set ng 0
    set junction {ad 0.0 as 0.0 pd 0.0 ps 0.0}
    set given 0
    foreach f $fingers {
        set p [dict get $f params]
        set w [expr {$w + [value [dict get $p w]]}]
        set n [expr {[dict exists $p ng] ? [value [dict get $p ng]] : 1}]
        if {$n < 1 || $n != int($n)} { error "merge: [dict get $f name] has ng=$n, not a whole count" }
        incr ng [expr {int($n)}]
        set has [llength [lmap k {ad as pd ps} { if {![dict exists $p $k]} continue; set k }]]
        if {$has != 0 && $has != 4} { error "merge: [dict get $f name] gives some of ad as pd ps, not all four" }
        if {$has} { incr given }
        set flip [expr {[dict get $f d] ne [dict get $first d]}]
        foreach {k into} [expr {$flip ? {ad as as ad pd ps ps pd} : {ad ad as as pd pd ps ps}}] {
            if {[dict exists $p $k]} { dict set junction $into [expr {[dict get $junction $into] + [value [dict get $p $k]]}] }
        }
    }
    if {$given != 0 && $given != [llength $fingers]} {
        error "merge: the fingers of [dict get $first name] mix given and absent junction terms"
    }
    set params [dict get $first params]
    dict set params w [format %.6g $w]
    dict set params ng $ng
    foreach k {ad as pd ps} {
        if {$given} { dict set params $k [format %.6g [dict get $junction $k]] } else { dict unset params $k }
    }
    set words [list [dict get $first name] [dict get $first d] [dict get $first g] [dict get $first s] [dict get $first b] [dict get $first model]]
    foreach {k v} $params { lappend words $k=$v }
    join $words " "
}

# The merged netlist's text of text, and a summary: a dict with text, devices (MOS lines read), merged (a
# list of {name ng w} for each MOS put together from two fingers or more).
proc merge::netlist {text} {
    set lines [logical $text]
    set subckt 0
    set ends 0
    set groups [dict create]
    set slots {}
    set n 0
    foreach line $lines {
        set t [string trim $line]
        if {[regexp -nocase {^\.subckt\s} $t]} { incr subckt }
        if {[regexp -nocase {^\.ends\M} $t]} { incr ends }
        set dev [device $t]
        if {$dev eq ""} {
            lappend slots [list line $line]
            continue
        }
        incr n
        set k [key $dev]
        if {![dict exists $groups $k]} {
            lappend slots [list group $k]
        }
        dict lappend groups $k $dev
    }
    if {$subckt == 0 || $ends < $subckt} { error "merge: the netlist is cut short (.subckt $subckt, .ends $ends)" }
    if {$n == 0} { error "merge: the netlist holds no MOS of the kit" }
    set out {}
    set merged {}
    foreach slot $slots {
        lassign $slot kind v
        if {$kind eq "line"} { lappend out $v; continue }
        set fingers [dict get $groups $v]
        if {[llength $fingers] == 1} {
            lappend out [dict get [lindex $fingers 0] line]
            continue
        }
        set l [line $fingers]
        lappend out $l
        regexp {\sng=(\d+)} $l -> count
        regexp {\sw=(\S+)} $l -> w
        lappend merged [list [dict get [lindex $fingers 0] name] $count $w]
    }
    if {[llength $merged] == 0} { error "merge: no MOS has two fingers or more; nothing to merge" }
    dict create text [join $out \n] devices $n merged $merged
}

# Reads path, writes its merged netlist to out; returns the summary of merge::netlist (without the text).
proc merge::rewrite {path out} {
    if {![file isfile $path]} { error "merge: no netlist $path" }
    set f [open $path]
    set text [read $f]
    close $f
    set r [netlist $text]
    set f [open $out w]
    puts -nonewline $f [dict get $r text]
    close $f
    dict remove $r text
}
