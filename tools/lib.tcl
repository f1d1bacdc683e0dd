# Provant LNA measurement library: sources every namespace of tools/ relative to this file.
# Use: source [file join [file dirname [info script]] lib.tcl]
package require Tcl 8.6

namespace eval ::provant {
    variable tools [file dirname [file normalize [info script]]]
}
foreach ::provant::part {wrdata sparam pick dft noise devsel kick trimchoice trimrun merge settle} {
    source [file join $::provant::tools $::provant::part.tcl]
}
unset ::provant::part

# For the post scripts: a required environment variable, a printed figure, and a main body whose
# every error ends the script with its message on stderr and exit code 1.
proc ::provant::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    return $::env($name)
}
proc ::provant::figure {name value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "figure $name is '$value', not a number"
    }
    puts [format "%s = %.6g" $name $value]
}
# The start-up search's schematic cells that ip/lna.spice places at d2: include lines for a command bench's
# deck, whose SIGNOFF_NETLIST holds lna_core alone (its cell).
proc ::provant::search_cells {} {
    set ip [file join [file dirname $::provant::tools] ip]
    list ".include [file join $ip pdet.spice]" ".include [file join $ip cmpaz.spice]"
}
proc ::provant::main {script body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "[file tail $script]: $message"
        exit 1
    }
    exit 0
}

# The lines of the lna subcircuit of a top netlist's text, .subckt lna to .ends lna (exactly one, with no
# .include or .lib inside).
proc ::provant::top_lines {text} {
    set block {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {!$inside && [regexp -nocase {^\.subckt\s+lna\s} $line]} {
            if {$found} { error "the top netlist holds two .subckt lna" }
            set inside 1
            set found 1
        }
        if {$inside} {
            if {[regexp -nocase {^\s*\.(include|lib)\M} $line]} { error "the lna subcircuit includes a file" }
            lappend block $line
            if {[regexp -nocase {^\.ends\s+lna\s*$} $line]} { set inside 0 }
        }
    }
    if {!$found || $inside} { error "no whole .subckt lna ... .ends lna in the top netlist" }
    join $block \n
}
