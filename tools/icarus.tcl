# icarus: compiles SystemVerilog with Icarus (iverilog -g2012), runs it (vvp) and reads the figures that a
# bench prints: `name = number` lines, each name once, and a last line that says the bench ran to its end.
# Used by tools/logic.tcl (bench logic) and tools/search.tcl (the search record in bench model).

namespace eval icarus {}

# Compiles sources into vvp; error on a missing source or a failed compile. Returns the compiler's output.
proc icarus::build {vvp sources} {
    foreach s $sources {
        if {![file isfile $s]} { error "no file $s" }
    }
    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} out]} {
        error "iverilog -g2012 failed: [string range $out 0 2000]"
    }
    return $out
}

# Runs vvp on a compiled bench with plusargs; writes its output to log; error on a non-zero exit.
proc icarus::run {vvp plusargs log} {
    set rc [catch {exec vvp -n $vvp {*}$plusargs 2>@1} out]
    set f [open $log w]
    puts $f $out
    close $f
    if {$rc} {
        set tail [join [lrange [split $out \n] end-5 end] \n]
        error "vvp [file tail $vvp] exits non-zero ($log):\n$tail"
    }
    return $out
}

# The figures of a bench's output: dict name -> number in the order printed, and @other the lines that
# hold no `=` and the bench's messages (lines that begin with FAIL or UNKNOWN, which may hold one). The
# marker must stand alone, last but for blank lines; any other line with `=` that is not `name = number`,
# a name twice, a value that is not a finite number or a missing name of need fails.
proc icarus::figures {text marker need} {
    set out [dict create]
    set other {}
    set lines [split [string trimright $text] \n]
    if {[string trim [lindex $lines end]] ne $marker} { error "the bench stopped before its end (no last line '$marker')" }
    set n 0
    foreach line [lrange $lines 0 end-1] {
        incr n
        if {[regexp {^(FAIL|UNKNOWN)\M} $line]} {
            lappend other $line
        } elseif {[regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "line $n: $name is '$value', not a number"
            }
            if {[dict exists $out $name]} { error "line $n: $name stands twice" }
            dict set out $name [expr {double($value)}]
        } elseif {[string first = $line] >= 0} {
            error "line $n: unparsed line '$line'"
        } else {
            lappend other $line
        }
    }
    foreach name $need {
        if {![dict exists $out $name]} { error "the bench printed no $name" }
    }
    dict set out @other $other
    return $out
}
