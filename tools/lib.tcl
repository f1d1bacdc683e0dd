# Provant LNA measurement library: sources every namespace of tools/ relative to this file.
# Use: source [file join [file dirname [info script]] lib.tcl]
package require Tcl 8.6

namespace eval ::provant {
    variable tools [file dirname [file normalize [info script]]]
}
foreach ::provant::part {wrdata sparam pick dft noise devsel kick trimchoice} {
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
proc ::provant::main {script body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "[file tail $script]: $message"
        exit 1
    }
    exit 0
}
