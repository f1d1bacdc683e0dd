# model: the real-number model against the transistors at one corner, the command of bench model
# (signoff/lna.toml; issue 7 parts 1-2; design review N3, N4). signoff runs it once a corner from the
# project's root, with SIGNOFF_DIR, SIGNOFF_HEADER (models, corner, .temp, .param vdd and trim_row),
# SIGNOFF_NETLIST (lna_core and its blocks, schematic or extracted), SIGNOFF_CORNER, SIGNOFF_VDD,
# SIGNOFF_TEMP and SIGNOFF_TRIM_ROW set.
#
# The extraction renumbers devices and splits fingers, so no device probe serves (N4); the nets g1 and g2
# keep their names inside lna_core and are reached from the top as xcore.g1, xcore.g2. The decks, written
# into $SIGNOFF_DIR:
#   block.sp     the 8-port fixture: lna_core (xcore) from vdd {vdd}, en through 1 kOhm from vdd, pins
#                through bench/pins.spice; the three inductors that carry DC (Ls s1-0 through the 0 V
#                source vstack, Lint d1-sh, Lout vdd-d2; models/inductor_q10.spice, values of ip/lna.spice)
#                so the operating point is the real one; no Lg. Ports (z0 50) 1 rfg, 2 g1, 3 s1, 4 d1,
#                5 sh, 6 g2, 7 d2, 8 rfout: at rfg and rfout directly (both at 0 V DC), the others through
#                1 nF. For each range and state (k0..k7: cin = cmid = k; dv: code 0 at vdd + dvdd) one op
#                (op_<range>_<state>.txt: idd, istack, the supply and temperature seen) and one
#                sp lin 1 4.4e9 4.4e9 (s_<range>_<state>.txt, 64 complex vectors).
#   block_dt.sp  the same fixture with its own .temp after the header's (temp + dtemp), state dt.
#   noise.sp     the same fixture with each port a silent 50 ohm resistor (noisy=0) through the same
#                coupling, the input source in series with the one at rfg; .noise at 4.4 GHz at code 0 to
#                the terminations of d1 (p4), d2 (p7) and rfout (noise_<range>_<d1|d2|rfout>.txt).
#   tr_sp.sp     the transistors: the whole lna (subcircuit lines of ip/lna.spice) in bench/sp_full.sp's
#                fixture (50 ohm ports through 100 fF of pad) at the corner's chosen codes, both ranges:
#                S-parameters at 4.4 GHz (tr_sp_<range>.txt) and the supply current (tr_op_<range>.txt).
#   tr_nf.sp     the same in bench/nf.sp's fixture (silent source and load): .noise at 4.4 GHz
#                (tr_noise_<range>.txt), F = 1 + inoise^2 / (4 k 290 K 50 ohm) (tools/noise.tcl).
# Every log is checked: no error line, and every analysis at the temperature that the deck asks for.
# Then params.txt, the model's only input (plain text; '#' comments first, then `NAME VALUE` or
# `NAME RE IM`, each name once): vdd temp freq z0 cpad lg ls lint lout ind_q ind_fq ccoup dvdd dtemp
# cin_full cmid_full cin_listen cmid_listen lbw rbw (vss_in's bondwires in series with Ls); for each range R (full, listen) and state T (k0..k7, dv, dt)
# s_R_T_I_J (port I from port J), idd_R_T and istack_R_T (A); for each range vn2_R_d1, vn2_R_d2 and
# vn2_R_rfout (V^2/Hz). Then the model, compiled and run in Icarus (iverilog -g2012; vvp, point mode),
# and on stdout: s21_err_db = max over both ranges of |model S21 - transistor S21| (dB), the transistors'
# figures (tr_*), the model's printout passed through, then the start-up search's record on the model
# (tools/search.tcl: search_shortfall_db, search_s11_db, search_time_us and others). Any failed simulation,
# missing file, unparsed line, failed compile or non-zero model exit ends the script with exit 1 and the
# reason on stderr.

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] search.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable freq 4.4e9
    variable z0 50
    variable cpad 100e-15
    variable ccoup 1e-9
    variable dvdd 0.06
    variable dtemp 10
    # The fixture's port nets, in the interface's order (port 1 .. 8).
    variable ports {rfg g1 s1 d1 sh g2 d2 rfout}
    variable states {k0 k1 k2 k3 k4 k5 k6 k7 dv dt}
    variable ranges {full 0 listen 1}
    # The lna subcircuit's inductors: instance, interface name, the two nets it must join.
    variable inductors {xlg lg {rfin rfg} xls ls {s1 vss_in} xlint lint {d1 sh} xlout lout {vdd d2}}
    # vss_in's two bondwires to the board in every bench (bench/bondwire.spice: xbwin vss_in 0 bondwire n=2,
    # 0.5 nH and 0.05 ohm a wire), in series with Ls in the LNA: the model's lbw (H) and rbw (ohm).
    variable bw_in {n 2 lw 0.5e-9 rw 0.05}
    # The core's instance line in ip/lna.spice that the fixtures copy (pins in this order).
    variable core_pins {rfg s1 d1 sh d2 rfout vdd vss en listen cin0 cin1 cin2 cmid0 cmid1 cmid2}
    # The model's point-mode figures that must all be printed (interface.md).
    variable model_figures {
        model_s21_full_db model_s11_full_db model_s22_full_db model_nf_full_db model_idd_full_ma
        model_s21_listen_db model_s11_listen_db model_s22_listen_db model_nf_listen_db model_idd_listen_ma
        span_gs_pct span_mid_pct gm1_ms gm2_ms ct_ff f_in_ghz rezin_ohm f_d1_ghz sep_residual
    }
}

proc model::slurp {path} {
    if {![file isfile $path]} { error "no file $path" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}
proc model::spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# A SPICE number with its scale suffix (f p n u m k meg g t, any case; unit letters after it ignored).
proc model::number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mant suffix]} {
        error "'$text' is not a SPICE number"
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    foreach {s v} {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {[string match $s* $suffix]} { set scale $v; break }
    }
    if {$suffix ne "" && $scale == 1.0} { error "'$text' has an unknown scale '$suffix'" }
    expr {double($mant) * $scale}
}

# The corner's trim codes from trim/codes.spice's text at trim_row row: a dict cin_full cmid_full
# cin_listen cmid_listen. Each must stand once as `.param NAME = {trim_row == 1 ? A : trim_row == 2 ? B :
# ... : Z}` (or a plain number); the row's value is the first arm whose row matches, else the last.
proc model::codes {text row} {
    if {![string is integer -strict $row]} { error "trim_row '$row' is not an integer" }
    set codes [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\+} $line]} { error "codes: line $n is a continuation line, not read" }
        if {![regexp -nocase {^\s*\.param\s+(\w+)\s*=\s*(.*?)\s*$} $line -> name expr]} continue
        set name [string tolower $name]
        if {$name ni {cin_full cmid_full cin_listen cmid_listen}} continue
        if {[dict exists $codes $name]} { error "codes: $name stands twice (line $n)" }
        regexp {^\{(.*)\}$} $expr -> expr
        set value ""
        set arms {}
        while {[regexp {^\s*trim_row\s*==\s*(\d+)\s*\?\s*([^:?]+?)\s*:\s*(.*)$} $expr -> r v rest]} {
            if {$value eq "" && $r == $row} { set value $v }
            lappend arms $v
            set expr $rest
        }
        if {![regexp {^\s*([^:?]+?)\s*$} $expr -> last]} { error "codes: line $n: cannot read '$line'" }
        if {$value eq ""} { set value $last }
        foreach v [list {*}$arms $last] {
            if {![string is integer -strict $v] || $v < 0 || $v > 7} { error "codes: line $n: '$v' is not a code 0..7" }
        }
        dict set codes $name [expr {int($value)}]
    }
    foreach name {cin_full cmid_full cin_listen cmid_listen} {
        if {![dict exists $codes $name]} { error "codes: no .param $name" }
    }
    return $codes
}

# The inductances of the lna subcircuit's text (top_lines): dict lg ls lint lout, henry. Each instance
# must be an ind_q10 between the nets that the fixtures assume; the core's instance line must carry the
# pins in core_pins' order.
proc model::inductances {lines} {
    variable inductors
    variable core_pins
    set found [dict create]
    set core 0
    foreach line [split $lines \n] {
        regsub {\$.*$} $line {} line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} continue
        set inst [lindex $words 0]
        if {$inst eq "xcore"} {
            if {[lrange $words 1 end] ne [list {*}$core_pins lna_core]} { error "the lna subcircuit's xcore line is '$line', not the pins $core_pins" }
            incr core
            continue
        }
        foreach {i name nets} $inductors {
            if {$inst ne $i} continue
            if {[dict exists $found $name]} { error "the lna subcircuit holds $i twice" }
            if {[llength $words] != 5 || [lindex $words 3] ne "ind_q10" || ![regexp {^l=(\S+)$} [lindex $words 4] -> value]} {
                error "the lna subcircuit's $i line is '$line', not '$i N1 N2 ind_q10 l=VALUE'"
            }
            if {[lrange $words 1 2] ne $nets} { error "$i joins [lrange $words 1 2], the fixtures assume $nets" }
            set l [number $value]
            if {$l <= 0} { error "$i has l = $value" }
            dict set found $name $l
        }
    }
    if {$core != 1} { error "the lna subcircuit holds $core xcore lines, not one" }
    foreach {i name nets} $inductors {
        if {![dict exists $found $name]} { error "the lna subcircuit has no $i" }
    }
    return $found
}

# ind_q10's loss from models/inductor_q10.spice's text: the series R written {2*PI*FQ*l/Q}; dict q fq.
proc model::ind_loss {text} {
    set hits [regexp -all -inline -line -nocase {^\s*r\S*\s+\S+\s+\S+\s+\{\s*2\s*\*\s*([0-9.]+)\s*\*\s*([0-9.eE+-]+)\s*\*\s*l\s*/\s*([0-9.eE+-]+)\s*\}\s*$} $text]
    if {[llength $hits] != 4} { error "inductor model: not one resistor line R = {2*pi*FQ*l/Q}" }
    lassign $hits - pi fq q
    if {abs($pi - acos(-1)) > 1e-6} { error "inductor model: '$pi' is not pi" }
    dict create q [number $q] fq [number $fq]
}

# Checks an ngspice log: no error or failure line, and at least one analysis, every one at temperature
# temp (C). Returns the number of analyses.
proc model::check_log {text temp} {
    foreach pattern {{[Ee]rror} {[Tt]imestep too small} {source stepping failed} {[Aa]borted} {[Tt]ransient op}} {
        if {[regexp -line -- "^.*${pattern}.*\$" $text line]} { error "ngspice: $line" }
    }
    # ngspice's notes on stderr (gmin stepping) may land inside the line, before its number
    set temps [regexp -all -inline -line {^Doing analysis at TEMP = (?:Note:[^\n]*\n)*(\S+)} $text]
    if {[llength $temps] == 0} { error "ngspice: the log names no analysis temperature" }
    foreach {- t} $temps {
        if {![string is double -strict $t] || abs($t - $temp) > 1e-6} { error "ngspice: an analysis ran at $t C, not $temp C" }
    }
    expr {[llength $temps] / 2}
}

# Runs ngspice on deck in dir (one thread: the start-up file of SPICE_USERINIT_DIR); error on a non-zero
# exit or a log that check_log refuses. Returns the seconds taken.
proc model::ngspice {dir deck temp} {
    set log [file rootname $deck].log
    set here [pwd]
    cd $dir
    set t0 [clock milliseconds]
    set rc [catch {exec ngspice -b $deck >& $log} why]
    set t [expr {([clock milliseconds] - $t0) / 1000.0}]
    cd $here
    if {$rc} { error "ngspice failed on [file join $dir $deck]: $why" }
    if {[catch {check_log [slurp [file join $dir $log]] $temp} why]} { error "[file join $dir $log]: $why" }
    return $t
}

# `name = number` lines of a text into a dict; a line with ` = ` that is not one, or a name twice, is an
# error. Other lines are returned in the dict's key @other.
proc model::figures {text who} {
    set out [dict create @other {}]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*([A-Za-z0-9_.]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "$who line $n: $name is '$value', not a number"
            }
            if {[dict exists $out $name]} { error "$who line $n: $name stands twice" }
            dict set out $name [expr {double($value)}]
        } elseif {[string match {*=*} $line]} {
            error "$who line $n: unparsed line '$line'"
        } else {
            dict lappend out @other $line
        }
    }
    return $out
}

# The named values of a `print ... > FILE` (one `name = value` line each); every name in need must stand.
proc model::printed {path need} {
    set text [wrdata::whole $path model "cut short"]
    set f [figures $text $path]
    if {[llength [lsearch -all -inline -not -regexp [dict get $f @other] {^\s*$}]]} {
        error "$path: unparsed line '[lindex [dict get $f @other] 0]'"
    }
    foreach name $need {
        if {![dict exists $f $name]} { error "$path has no $name" }
    }
    return $f
}

# The 64 S-parameters of a wrdata table at 4.4 GHz: dict "I J" -> {re im}.
proc model::smatrix {path} {
    variable freq
    set t [wrdata::read $path]
    set f [wrdata::real $t frequency]
    if {[llength $f] != 1 || abs([lindex $f 0] - $freq) > 1.0} { error "$path is not one point at $freq Hz" }
    set s [dict create]
    for {set i 1} {$i <= 8} {incr i} {
        for {set j 1} {$j <= 8} {incr j} {
            dict set s "$i $j" [lindex [wrdata::complex $t s_${i}_$j] 0]
        }
    }
    if {[llength [lsearch -all -not -glob [dict keys $t] @*]] != 65} { error "$path holds other columns than frequency and s_1_1 .. s_8_8" }
    return $s
}

# --- decks ---

# The block fixture's common part; temp is the deck's own .temp after the header's ("" for none).
proc model::block_head {title temp ind} {
    variable root
    variable ports
    set text [join [list $title \
        "* Written by tools/model.tcl for corner [provant::env SIGNOFF_CORNER] (interface.md's 8-port fixture)." \
        ".include [provant::env SIGNOFF_HEADER]" \
        ] \n]\n
    if {$temp ne ""} { append text "* the temperature step: this deck's own .temp after the header's\n.temp $temp\n" }
    append text [join [list \
        ".include [provant::env SIGNOFF_NETLIST]" \
        {*}[provant::search_cells] \
        ".include [file join $root models inductor_q10.spice]" \
        ".include [file join $root bench pins.spice]" \
        ".param listen_on=0 code_in=0 code_mid=0" \
        "vdd vdd 0 {vdd}" \
        "ren vdd en 1k" \
        "xpins vdd listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna_pins listen_on={listen_on} code_in={code_in} code_mid={code_mid}" \
        "* the inductors that carry DC; vstack reads the stack current through Ls" \
        "xls s1 nstack ind_q10 l=[dict get $ind ls]" \
        "vstack nstack 0 dc 0" \
        "xlint d1 sh ind_q10 l=[dict get $ind lint]" \
        "xlout vdd d2 ind_q10 l=[dict get $ind lout]" \
        "xcore rfg s1 d1 sh d2 rfout vdd 0 en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna_core" \
        "* the search's detector loads d2 as in ip/lna.spice, held off" \
        "xpdet d2 vdet vdd 0 det_en pdet" \
        "xoff det_en az cmp_clk 0 search_off" \
        "* the circuit's temperature as a voltage, read back after each operating point" \
        "btemp ntemp 0 v = temper" \
        "rtemp ntemp 0 1k" \
        ] \n]\n
    return $text
}

# The net of port p (1..8) as the top level reaches it.
proc model::net {p} {
    variable ports
    set n [lindex $ports $p-1]
    expr {$n in {g1 g2} ? "xcore.$n" : $n}
}

# The 8 ports, z0 50: rfg and rfout directly, the others through ccoup.
proc model::port_lines {} {
    variable ccoup
    set text ""
    for {set p 1} {$p <= 8} {incr p} {
        if {$p == 1 || $p == 8} {
            append text "vp$p [net $p] 0 dc 0 ac 1 portnum $p z0 50\n"
        } else {
            append text "cb$p [net $p] p$p $ccoup\nvp$p p$p 0 dc 0 ac 1 portnum $p z0 50\n"
        }
    }
    return $text
}

# One state's control lines: the pins and supply, op (op_<range>_<state>.txt) and sp at 4.4 GHz
# (s_<range>_<state>.txt).
proc model::state_lines {range r state code vdd} {
    variable freq
    set s {}
    for {set i 1} {$i <= 8} {incr i} {
        for {set j 1} {$j <= 8} {incr j} { lappend s s_${i}_$j }
    }
    return "[join [list \
        "alterparam listen_on = $r" \
        "alterparam code_in = $code" \
        "alterparam code_mid = $code" \
        "alterparam vdd = $vdd" \
        "reset" \
        "op" \
        "let idd = -i(vdd)" \
        "let istack = i(vstack)" \
        "let vdd_v = v(vdd)" \
        "let temp_c = v(ntemp)" \
        "print idd istack vdd_v temp_c > op_${range}_$state.txt" \
        "sp lin 1 $freq $freq" \
        "wrdata s_${range}_$state.txt [join $s]" \
        "destroy all" \
        ] \n]\n"
}

proc model::block_decks {dir ind vdd temp} {
    variable ranges
    variable dvdd
    variable dtemp
    set text [block_head "Provant LNA model bench: the core's 8-port S-matrix at 4.4 GHz, both ranges, codes 0..7 and the supply step" "" $ind]
    append text [port_lines] ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\n"
    foreach {range r} $ranges {
        for {set k 0} {$k < 8} {incr k} { append text [state_lines $range $r k$k $k $vdd] }
        append text [state_lines $range $r dv 0 [expr {$vdd + $dvdd}]]
    }
    append text ".endc\n.end\n"
    spit [file join $dir block.sp] $text
    set text [block_head "Provant LNA model bench: the core's 8-port S-matrix at 4.4 GHz, both ranges, code 0, the temperature step" [expr {$temp + $dtemp}] $ind]
    append text [port_lines] ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\n"
    foreach {range r} $ranges { append text [state_lines $range $r dt 0 $vdd] }
    append text ".endc\n.end\n"
    spit [file join $dir block_dt.sp] $text
}

# Block noise: each port a silent 50 ohm termination through the same coupling; the input source in series
# with port 1's. Output densities at the terminations of d1 (p4), d2 (p7) and rfout.
proc model::noise_deck {dir ind vdd} {
    variable ranges
    variable ccoup
    variable freq
    set text [block_head "Provant LNA model bench: block noise of the core at 4.4 GHz, code 0, both ranges" "" $ind]
    append text "vsrc src 0 dc 0 ac 1\nrt1 src rfg 50 noisy=0\n"
    for {set p 2} {$p <= 7} {incr p} { append text "cb$p [net $p] p$p $ccoup\nrt$p p$p 0 50 noisy=0\n" }
    append text "rt8 rfout 0 50 noisy=0\n.control\nset numdgt=15\n"
    foreach {range r} $ranges {
        append text [join [list \
            "alterparam listen_on = $r" \
            "alterparam code_in = 0" \
            "alterparam code_mid = 0" \
            "alterparam vdd = $vdd" \
            "reset" \
            ] \n]\n
        foreach {name node} {d1 v(p4) d2 v(p7) rfout v(rfout)} {
            append text "noise $node vsrc lin 1 $freq $freq 1\nprint frequency inoise_spectrum onoise_spectrum > noise_${range}_$name.txt\ndestroy all\n"
        }
    }
    append text ".endc\n.end\n"
    spit [file join $dir noise.sp] $text
}

# The transistor decks: the whole lna in the sp_full and nf benches' fixtures at the chosen codes.
proc model::tr_head {title lines} {
    variable root
    variable cpad
    return "[join [list $title \
        "* Written by tools/model.tcl for corner [provant::env SIGNOFF_CORNER]: the whole lna (ip/lna.spice's subcircuit lines)." \
        ".include [provant::env SIGNOFF_HEADER]" \
        ".include [provant::env SIGNOFF_NETLIST]" \
        {*}[provant::search_cells] \
        ".include [file join $root models inductor_q10.spice]" \
        ".include [file join $root bench pins.spice]" \
        ".include [file join $root bench bondwire.spice]" \
        $lines \
        ".param listen_on=0 code_in=0 code_mid=0" \
        "vdd vdd 0 {vdd}" \
        "ren vdd en 1k" \
        "xpins vdd listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna_pins listen_on={listen_on} code_in={code_in} code_mid={code_mid}" \
        "cpad1 rfin 0 $cpad" \
        "xdut rfin rfout vdd 0 vss_in en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 det_en az cmp_clk cmp_out lna" \
        "xoff det_en az cmp_clk 0 search_off" \
        "xbwin vss_in 0 bondwire n=[dict get $model::bw_in n]" \
        "cpad2 rfout 0 $cpad" \
        ] \n]\n"
}
proc model::tr_pins {r codes range vdd} {
    return "[join [list \
        "alterparam listen_on = $r" \
        "alterparam code_in = [dict get $codes cin_$range]" \
        "alterparam code_mid = [dict get $codes cmid_$range]" \
        "alterparam vdd = $vdd" \
        "reset" \
        "op" \
        "let idd = -i(vdd)" \
        "let vdd_v = v(vdd)" \
        ] \n]\n"
}
proc model::tr_decks {dir lines codes vdd} {
    variable ranges
    variable freq
    set text [tr_head "Provant LNA model bench: the transistors' S-parameters at 4.4 GHz at the chosen codes" $lines]
    append text "vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50\nvp2 rfout 0 dc 0 ac 0 portnum 2 z0 50\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\n"
    foreach {range r} $ranges {
        append text [tr_pins $r $codes $range $vdd] "print idd vdd_v > tr_op_$range.txt\n" \
            "sp lin 1 $freq $freq\nwrdata tr_sp_$range.txt s_1_1 s_2_1 s_1_2 s_2_2\ndestroy all\n"
    }
    append text ".endc\n.end\n"
    spit [file join $dir tr_sp.sp] $text
    set text [tr_head "Provant LNA model bench: the transistors' noise figure at 4.4 GHz at the chosen codes" $lines]
    append text "vsrc src 0 dc 0 ac 1\nrsrc src rfin 50 noisy=0\nrload rfout 0 50 noisy=0\n"
    append text ".control\nset numdgt=15\n"
    foreach {range r} $ranges {
        append text [tr_pins $r $codes $range $vdd] \
            "noise v(rfout) vsrc lin 1 $freq $freq 1\nprint frequency inoise_spectrum onoise_spectrum > tr_noise_$range.txt\ndestroy all\n"
    }
    append text ".endc\n.end\n"
    spit [file join $dir tr_nf.sp] $text
}

# One output noise power density (V^2/Hz) from a noise print at 4.4 GHz.
proc model::vn2 {path} {
    variable freq
    set t [noise::read $path]
    if {abs([noise::value $t frequency] - $freq) > 1.0} { error "$path is not at $freq Hz" }
    set on [noise::value $t onoise_spectrum]
    expr {$on * $on}
}

# A checked op print: idd (and istack) positive, the supply and temperature those asked for.
proc model::op {path vdd temp} {
    set need [expr {$temp eq "" ? {idd vdd_v} : {idd istack vdd_v temp_c}}]
    set f [printed $path $need]
    if {abs([dict get $f vdd_v] - $vdd) > 1e-9} { error "$path: the supply was [dict get $f vdd_v] V, not $vdd V" }
    if {$temp ne "" && abs([dict get $f temp_c] - $temp) > 1e-6} { error "$path: the run was at [dict get $f temp_c] C, not $temp C" }
    foreach name [lrange $need 0 end-[expr {$temp eq "" ? 1 : 2}]] {
        if {[dict get $f $name] <= 0} { error "$path: $name = [dict get $f $name] A, not positive" }
    }
    return $f
}

# params.txt's text (interface.md). scalars: a list of name value; blocks: dict range -> state -> dict
# s ("I J" -> {re im}), idd, istack; noise: dict range -> dict d1 d2 rfout.
proc model::params_text {comments scalars blocks noise} {
    variable states
    variable ranges
    set out {}
    foreach c $comments { lappend out "# $c" }
    foreach {name value} $scalars {
        if {![string is double -strict $value]} { error "params: $name is '$value', not a number" }
        lappend out [format "%s %.15g" $name $value]
    }
    foreach {range r} $ranges {
        foreach state $states {
            set b [dict get $blocks $range $state]
            for {set i 1} {$i <= 8} {incr i} {
                for {set j 1} {$j <= 8} {incr j} {
                    lassign [dict get $b s "$i $j"] re im
                    lappend out [format "s_%s_%s_%d_%d %.15e %.15e" $range $state $i $j $re $im]
                }
            }
            lappend out [format "idd_%s_%s %.15e" $range $state [dict get $b idd]]
            lappend out [format "istack_%s_%s %.15e" $range $state [dict get $b istack]]
        }
        foreach node {d1 d2 rfout} {
            lappend out [format "vn2_%s_%s %.15e" $range $node [dict get $noise $range $node]]
        }
    }
    return "[join $out \n]\n"
}

# The model's point-mode printout: every figure of model_figures, each once; dict name -> value in the
# order printed. A non-zero exit, a FATAL or ERROR line, a `model: ` message or a missing figure fails.
proc model::model_output {text} {
    variable model_figures
    set f [figures $text "the model's printout"]
    foreach line [dict get $f @other] {
        if {[regexp {^\s*(FATAL|ERROR|model: )} $line]} { error "the model says: $line" }
    }
    foreach name $model_figures {
        if {![dict exists $f $name]} { error "the model printed no $name" }
    }
    dict unset f @other
    return $f
}

# The procedures above are read alone by tests/model_bench.test; the bench runs when this is the script.
if {[file normalize $::argv0] ne [file normalize [info script]]} return

provant::main [info script] {
    set t_start [clock milliseconds]
    set dir [provant::env SIGNOFF_DIR]
    set corner [provant::env SIGNOFF_CORNER]
    set row [provant::env SIGNOFF_TRIM_ROW]
    set vdd [provant::env SIGNOFF_VDD]
    set temp [provant::env SIGNOFF_TEMP]
    set netlist [provant::env SIGNOFF_NETLIST]
    provant::env SIGNOFF_HEADER
    foreach v [list $vdd $temp] {
        if {![string is double -strict $v]} { error "the corner's supply or temperature '$v' is not a number" }
    }
    set root $model::root
    foreach old [glob -nocomplain -directory $dir s_*.txt op_*.txt noise_*.txt tr_*.txt params.txt model.vvp model_*.log] {
        file delete $old
    }

    set codes [model::codes [model::slurp [file join $root trim codes.spice]] $row]
    set lines [provant::top_lines [model::slurp [file join $root ip lna.spice]]]
    set ind [model::inductances $lines]
    set loss [model::ind_loss [model::slurp [file join $root models inductor_q10.spice]]]
    puts stderr [format "%s: trim_row %d, codes full (%d,%d) listen (%d,%d); Lg %g Ls %g Lint %g Lout %g H" $corner $row \
        [dict get $codes cin_full] [dict get $codes cmid_full] [dict get $codes cin_listen] [dict get $codes cmid_listen] \
        [dict get $ind lg] [dict get $ind ls] [dict get $ind lint] [dict get $ind lout]]

    # the simulations
    model::block_decks $dir $ind $vdd $temp
    model::noise_deck $dir $ind $vdd
    model::tr_decks $dir $lines $codes $vdd
    set ttemp [expr {$temp + $model::dtemp}]
    foreach {deck t} [list block.sp $temp block_dt.sp $ttemp noise.sp $temp tr_sp.sp $temp tr_nf.sp $temp] {
        set s [model::ngspice $dir $deck $t]
        puts stderr [format "%s: %s %.1f s" $corner $deck $s]
    }

    # the block data
    set blocks [dict create]
    foreach {range r} $model::ranges {
        foreach state $model::states {
            set v [expr {$state eq "dv" ? $vdd + $model::dvdd : $vdd}]
            set t [expr {$state eq "dt" ? $ttemp : $temp}]
            set op [model::op [file join $dir op_${range}_$state.txt] $v $t]
            dict set blocks $range $state s [model::smatrix [file join $dir s_${range}_$state.txt]]
            dict set blocks $range $state idd [dict get $op idd]
            dict set blocks $range $state istack [dict get $op istack]
        }
        foreach node {d1 d2 rfout} {
            dict set noise $range $node [model::vn2 [file join $dir noise_${range}_$node.txt]]
        }
    }
    set scalars [list vdd $vdd temp $temp freq $model::freq z0 $model::z0 cpad $model::cpad \
        lg [dict get $ind lg] ls [dict get $ind ls] lint [dict get $ind lint] lout [dict get $ind lout] \
        ind_q [dict get $loss q] ind_fq [dict get $loss fq] ccoup $model::ccoup dvdd $model::dvdd dtemp $model::dtemp \
        cin_full [dict get $codes cin_full] cmid_full [dict get $codes cmid_full] \
        cin_listen [dict get $codes cin_listen] cmid_listen [dict get $codes cmid_listen] \
        lbw [expr {[dict get $model::bw_in lw] / [dict get $model::bw_in n]}] \
        rbw [expr {[dict get $model::bw_in rw] / [dict get $model::bw_in n]}]]
    set comments [list "written by tools/model.tcl (bench model, signoff/lna.toml); interface.md of the model's brief" \
        "corner $corner: vdd $vdd V, temp $temp C, trim_row $row" \
        "netlist $netlist" \
        "ports 1 rfg, 2 g1, 3 s1, 4 d1, 5 sh, 6 g2, 7 d2, 8 rfout; states k0..k7 (cin = cmid = k), dv (vdd + dvdd), dt (temp + dtemp)"]
    model::spit [file join $dir params.txt] [model::params_text $comments $scalars $blocks $noise]

    # the transistors
    set tr [dict create]
    foreach {range r} $model::ranges {
        set op [model::op [file join $dir tr_op_$range.txt] $vdd ""]
        set t [wrdata::read [file join $dir tr_sp_$range.txt]]
        set f [wrdata::real $t frequency]
        if {[llength $f] != 1 || abs([lindex $f 0] - $model::freq) > 1.0} { error "tr_sp_$range.txt is not one point at 4.4 GHz" }
        foreach {name col} {s21 s_2_1 s11 s_1_1 s22 s_2_2} {
            dict set tr tr_${name}_${range}_db [sparam::db [lindex [wrdata::complex $t $col] 0]]
        }
        set nt [noise::read [file join $dir tr_noise_$range.txt]]
        if {abs([noise::value $nt frequency] - $model::freq) > 1.0} { error "tr_noise_$range.txt is not at 4.4 GHz" }
        dict set tr tr_nf_${range}_db [noise::db [noise::factor [noise::value $nt inoise_spectrum]]]
        dict set tr tr_idd_${range}_ma [expr {1000.0 * [dict get $op idd]}]
    }
    set t_sim [expr {([clock milliseconds] - $t_start) / 1000.0}]

    # the model
    set sources [list [file join $root model lna_model.sv] [file join $root model lna_model_run.sv]]
    set missing [lsearch -all -inline -not -exact [lmap s $sources { expr {[file isfile $s] ? "" : $s} }] ""]
    if {[llength $missing]} {
        dict for {name value} $tr { provant::figure $name $value }
        error "no model: [join $missing {, }] missing (params.txt and the transistors' figures above were made)"
    }
    set vvp [file join $dir model.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} out]} {
        model::spit [file join $dir model_compile.log] $out
        error "the model does not compile (iverilog -g2012): [string range $out 0 2000]"
    }
    model::spit [file join $dir model_compile.log] $out
    if {[string trim $out] ne ""} { puts stderr "iverilog: $out" }
    if {[catch {exec vvp -n $vvp +params=[file join $dir params.txt] 2>@1} out]} {
        model::spit [file join $dir model_run.log] $out
        error "the model exits non-zero: [string range $out 0 2000]"
    }
    model::spit [file join $dir model_run.log] $out
    set m [model::model_output $out]

    set err 0.0
    foreach range {full listen} {
        set e [expr {abs([dict get $m model_s21_${range}_db] - [dict get $tr tr_s21_${range}_db])}]
        if {$e > $err} { set err $e }
    }
    provant::figure s21_err_db $err
    foreach range {full listen} {
        foreach name {s21 s11 nf} { provant::figure tr_${name}_${range}_db [dict get $tr tr_${name}_${range}_db] }
    }
    foreach range {full listen} {
        provant::figure tr_s22_${range}_db [dict get $tr tr_s22_${range}_db]
        provant::figure tr_idd_${range}_ma [dict get $tr tr_idd_${range}_ma]
    }
    dict for {name value} $m { provant::figure $name $value }
    # the start-up search on the model (tools/search.tcl)
    set t_search [clock milliseconds]
    dict for {name value} [search::run $root $dir [file join $dir params.txt]] { provant::figure $name $value }
    set t_search [expr {([clock milliseconds] - $t_search) / 1000.0}]
    puts stderr [format "%s: %.1f s in all (simulations and parsing %.1f s, the search record %.1f s)" $corner \
        [expr {([clock milliseconds] - $t_start) / 1000.0}] $t_sim $t_search]
}
