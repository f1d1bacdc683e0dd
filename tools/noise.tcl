# noise: noise factor from ngspice .noise output, and the share of chosen devices.
#
# F = 1 + inoise^2 / (4 k T0 Rs), T0 = 290 K, Rs = 50 ohm, with inoise the input-referred noise density
# (V/sqrt(Hz)) referred to the source's open-circuit voltage. The deck makes the 50 ohm source and load
# resistors silent (noisy=0): design review R3 saw ngspice 45 give a resistor with temp=16.85 317 K of
# noise at any circuit temperature, so the 290 K source reference is put in here, by the formula.
#
# Input: the noise plot printed by `print all > FILE` right after a one-frequency
# `.noise v(out) vsrc lin 1 F F 1` (the trailing 1 adds each device's contribution): one line a vector,
# `name = value`, values as densities in V/sqrt(Hz). Names (ngspice 45): inoise_spectrum, onoise_spectrum,
# and for each device a total onoise_<letter>.<instance path>.<device> with its terms as <total>_<term>
# (terms may have spaces in their names and may repeat, as the PSP MOS's _flicker does).

namespace eval noise {
    variable k 1.380649e-23
}

# dict name -> list of values (a name may repeat).
proc noise::read {path} {
    set text [wrdata::whole $path noise "cut short"]
    set table [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S.*?)\s+=\s+(\S+)\s*$} $line -> name value]} {
            error "noise: $path line $n is not 'name = value': '$line' (a print of more than one frequency?)"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "noise: $path line $n: $name has '$value', not a number"
        }
        dict lappend table [string tolower $name] [expr {double($value)}]
    }
    foreach need {frequency inoise_spectrum onoise_spectrum} {
        noise::value $table $need
    }
    return $table
}

# The one value of a vector; error when it is missing or stands more than once.
proc noise::value {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} { error "noise: no vector $name in the noise output" }
    set v [dict get $table $name]
    if {[llength $v] != 1} { error "noise: vector $name stands [llength $v] times" }
    return [lindex $v 0]
}

proc noise::factor {inoise {rs 50.0} {t0 290.0}} {
    variable k
    foreach v [list $inoise $rs $t0] {
        if {![string is double -strict $v]} { error "noise: '$v' is not a number" }
    }
    if {$inoise < 0 || $rs <= 0 || $t0 <= 0} { error "noise: inoise $inoise, Rs $rs, T0 $t0 out of range" }
    expr {1.0 + $inoise * $inoise / (4.0 * $k * $t0 * $rs)}
}

proc noise::db {f} {
    if {![string is double -strict $f] || $f < 1.0} { error "noise: noise factor '$f' is not a number >= 1" }
    expr {10.0 * log10($f)}
}

# Each device's total contribution: dict vector -> density. A total is an onoise_ vector (other than
# onoise_spectrum) whose name is not another one's name followed by _term. Their powers must add up to
# onoise_spectrum^2 (within 1e-4), or the names were not read right and this is an error.
proc noise::totals {table} {
    set names [lsearch -all -inline -glob [dict keys $table] onoise_*]
    set names [lsearch -all -inline -not -exact $names onoise_spectrum]
    set totals [dict create]
    foreach name $names {
        set term 0
        foreach other $names {
            if {$other ne $name && [string first ${other}_ $name] == 0} { set term 1; break }
        }
        if {!$term} { dict set totals $name [noise::value $table $name] }
    }
    if {[dict size $totals] == 0} { error "noise: no device contributions in the noise output (was .noise given its points-per-summary 1?)" }
    set sum 0.0
    dict for {name v} $totals { set sum [expr {$sum + $v * $v}] }
    set on [noise::value $table onoise_spectrum]
    if {abs($sum - $on * $on) > 1e-4 * $on * $on} {
        error "noise: device totals add up to [expr {sqrt($sum)}] V/rtHz, onoise_spectrum is $on: names misread"
    }
    return $totals
}

# Noise factor with the output noise power of the given vectors taken away: the input-referred power
# scales with the output power, as the gain is the same.
proc noise::without {table vectors {rs 50.0} {t0 290.0}} {
    set on [noise::value $table onoise_spectrum]
    set in [noise::value $table inoise_spectrum]
    set removed 0.0
    foreach name $vectors {
        set v [noise::value $table $name]
        set removed [expr {$removed + $v * $v}]
    }
    set left [expr {$on * $on - $removed}]
    if {$left < 0} { error "noise: the chosen devices hold more than the whole output noise" }
    noise::factor [expr {$in * sqrt($left) / $on}] $rs $t0
}
