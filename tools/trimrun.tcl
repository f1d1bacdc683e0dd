# trimrun: the trim search's decks, runs and choice on one netlist under test, shared by the command benches
# trim (tools/trim.tcl: signoff's netlist as it is) and merged (tools/merged.tcl: the same netlist with the
# fingers of each MOS merged; architecture.md, Two views). Both run from the project's root with
# SIGNOFF_HEADER and SIGNOFF_CORNER set; the netlist is an argument, so the two views share every line.
#
# The decks carry the fixture of bench/sp_full.sp (50 ohm ports through 100 fF of pad, vdd {vdd}, en through
# 1 kOhm from vdd, range and codes through bench/pins.spice) around the lna top, whose subcircuit lines are
# read from ip/lna.spice at run time (its .include of ip/lna_core.spice is not taken: the netlist under
# test supplies lna_core):
#   trim_sweep.sp  one run; for each range (listen_on 0, 1) and each of the 64 code pairs, alterparam and
#                  reset, S-parameters at 4.4 GHz (at_r<range>_<cin>_<cmid>.txt) and from 0.1 to 22.4 GHz at
#                  20 points a decade (sweep_r<range>_<cin>_<cmid>.txt; the grid's first point past 20 GHz)
#                  and frees the plots of the pair (destroy all): kept, the 256 plots of the extracted core
#                  grew past 12 GB and the kernel killed ngspice (make trim on the extraction, two corners at once)
#   trim_nf.sp     .noise at 4.4 GHz at the chosen and the fixed pair (3,3) of each range, source and load
#                  noisy=0 as bench/nf.sp (noise_<range>_<chosen|fixed>.txt), and the supply current of
#                  each operating point (op_<range>_<chosen|fixed>.txt)
# The choice is tools/trimchoice.tcl's.

namespace eval trimrun {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable fixed {3 3}
    variable ranges {full 0 listen 1}
}

# The lines of the lna subcircuit, from .subckt lna to .ends lna, of the top netlist at path (exactly one).
proc trimrun::top_lines {path} {
    set f [open $path]
    set text [read $f]
    close $f
    if {[catch {provant::top_lines $text} why]} { error "$path: $why" }
    return $why
}

# The deck's common part: title, the corner's header, the netlist under test, the inductors, the pin
# drivers, the bondwire (bench/bondwire.spice), the top subcircuit and the supply, enable and pin fixture.
# Each deck adds the LNA and its grounds: the trim decks vss_in's two bondwires (counted into Ls, as in
# every bench), tools/merged.tcl the package (bench/package.spice).
proc trimrun::head {title netlist} {
    variable root
    join [list $title \
        "* Written by tools/[file tail $::argv0] for corner [provant::env SIGNOFF_CORNER]." \
        ".include [provant::env SIGNOFF_HEADER]" \
        ".include $netlist" \
        {*}[provant::search_cells] \
        ".include [file join $root models inductor_q10.spice]" \
        ".include [file join $root bench pins.spice]" \
        ".include [file join $root bench bondwire.spice]" \
        [top_lines [file join $root ip lna.spice]] \
        ".param listen_on=0 code_in=3 code_mid=3" \
        "vdd vdd 0 {vdd}" \
        "ren vdd en 1k" \
        "xpins vdd listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna_pins listen_on={listen_on} code_in={code_in} code_mid={code_mid}" \
        "xoff det_en az cmp_clk 0 search_off" \
        ] \n
}

# Runs ngspice on deck in dir; error on a non-zero exit or an error line in the log.
proc trimrun::ngspice {dir deck} {
    set log [file rootname $deck].log
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $deck >& $log} why]
    cd $here
    set f [open [file join $dir $log]]
    set text [read $f]
    close $f
    if {$rc} { error "ngspice failed on [file join $dir $deck]: $why" }
    foreach pattern {{[Ee]rror} {[Tt]imestep too small} {source stepping failed} {aborted}} {
        if {[regexp -line -- "^.*${pattern}.*\$" $text line]} { error "ngspice on [file join $dir $deck]: $line" }
    }
}

proc trimrun::spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# The S-parameter fixture around the LNA's lines dut (a list): 50 ohm ports through 100 fF of pad at rfin
# and rfout on node 0, then the start of the control block that writes wrdata tables with their names.
proc trimrun::sp_ports {dut} {
    join [list \
        "vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50" \
        "cpad1 rfin 0 100f" \
        {*}$dut \
        "cpad2 rfout 0 100f" \
        "vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        ] \n
}

proc trimrun::sweep_deck {dir netlist} {
    set codes {0 1 2 3 4 5 6 7}
    set text [head "Provant LNA trim search: S-parameters at 4.4 GHz and a stability sweep, both ranges, all 64 code pairs" $netlist]
    append text \n [sp_ports {
        "xdut rfin rfout vdd 0 vss_in en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 det_en az cmp_clk cmp_out lna"
        "xbwin vss_in 0 bondwire n=2"
    }] \n "foreach r 0 1"
    append text \n "  foreach ci $codes" \n "    foreach cm $codes" \n [join {
        "      alterparam listen_on = $r"
        "      alterparam code_in = $ci"
        "      alterparam code_mid = $cm"
        "      reset"
        "      sp lin 1 4.4e9 4.4e9"
        "      wrdata at_r{$r}_{$ci}_{$cm}.txt s_1_1 s_2_1 s_1_2 s_2_2"
        "      sp dec 20 0.1e9 22.4e9"
        "      wrdata sweep_r{$r}_{$ci}_{$cm}.txt s_1_1 s_2_1 s_1_2 s_2_2"
        "      destroy all"
        "    end"
        "  end"
        "end"
        ".endc"
        ".end"
    } \n] \n
    spit [file join $dir trim_sweep.sp] $text
}

# cases: a list of {name listen_on cin cmid}
proc trimrun::nf_deck {dir netlist cases} {
    set text [head "Provant LNA trim search: noise figure at 4.4 GHz at the chosen and the fixed code pairs" $netlist]
    append text \n [join {
        "vsrc src 0 dc 0 ac 1"
        "rsrc src rfin 50 noisy=0"
        "cpad1 rfin 0 100f"
        "xdut rfin rfout vdd 0 vss_in en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 det_en az cmp_clk cmp_out lna"
        "xbwin vss_in 0 bondwire n=2"
        "cpad2 rfout 0 100f"
        "rload rfout 0 50 noisy=0"
        ".control"
        "set numdgt=12"
    } \n] \n
    foreach c $cases {
        lassign $c name r ci cm
        append text [join [list \
            "alterparam listen_on = $r" \
            "alterparam code_in = $ci" \
            "alterparam code_mid = $cm" \
            "reset" \
            "op" \
            "let idd_ma = -i(vdd)*1000" \
            "print idd_ma > op_$name.txt" \
            "noise v(rfout) vsrc lin 1 4.4e9 4.4e9 1" \
            "print all > noise_$name.txt" \
            ] \n] \n
    }
    append text ".endc\n.end\n"
    spit [file join $dir trim_nf.sp] $text
}

# The supply current in mA printed by `print idd_ma > FILE`.
proc trimrun::idd {path} {
    set text [wrdata::whole $path trim "cut short"]
    if {![regexp -line {^\s*idd_ma\s*=\s*(\S+)\s*$} $text -> v] || ![string is double -strict $v]} {
        error "trim: $path holds no idd_ma = number"
    }
    return $v
}

proc trimrun::find {pairs cin cmid} {
    foreach p $pairs {
        if {[dict get $p cin] == $cin && [dict get $p cmid] == $cmid} { return $p }
    }
    error "trim: no pair ($cin,$cmid) was measured"
}

# The whole search on netlist in dir: the 64 pairs of both ranges, the choice, and NF and supply current at
# the chosen and fixed pairs. Writes pairs.csv (every pair's figures and whether it is stable). Returns a
# dict, for each range (full, listen): pairs (every pair's dict), pick (trimchoice's result), fixed (the
# fixed pair's dict), nf nf_fixed (dB), idd (mA at the chosen pair). Any failed simulation, missing or
# garbled table, or a range with no stable pair is an error.
proc trimrun::search {dir netlist} {
    variable ranges
    variable fixed
    foreach old [glob -nocomplain -directory $dir at_r*.txt sweep_r*.txt noise_*.txt op_*.txt pairs.csv] {
        file delete $old
    }
    sweep_deck $dir $netlist
    ngspice $dir trim_sweep.sp

    set lines [list "range,cin,cmid,s21_db,s11_db,k_min,k_freq_hz,delta_max,delta_freq_hz,stable"]
    foreach {range r} $ranges {
        set pairs {}
        for {set ci 0} {$ci < 8} {incr ci} {
            for {set cm 0} {$cm < 8} {incr cm} {
                set m [trimchoice::measure [file join $dir at_r${r}_${ci}_${cm}.txt] [file join $dir sweep_r${r}_${ci}_${cm}.txt]]
                set p [trimchoice::pair $ci $cm [dict get $m s21] [dict get $m s11] [dict get $m k_min] [dict get $m delta_max]]
                lappend pairs $p
                lappend lines [format "%s,%d,%d,%.6f,%.6f,%.6f,%.6g,%.6f,%.6g,%d" $range $ci $cm \
                    [dict get $m s21] [dict get $m s11] [dict get $m k_min] [dict get $m k_freq] \
                    [dict get $m delta_max] [dict get $m delta_freq] [trimchoice::is_stable $p]]
            }
        }
        dict set out $range pairs $pairs
    }
    spit [file join $dir pairs.csv] [join $lines \n]\n
    dict set out full pick [trimchoice::full [dict get $out full pairs]]
    dict set out listen pick [trimchoice::listen [dict get $out listen pairs]]

    set cases {}
    foreach {range r} $ranges {
        set c [dict get $out $range pick pair]
        lappend cases [list ${range}_chosen $r [dict get $c cin] [dict get $c cmid]]
        lappend cases [list ${range}_fixed $r {*}$fixed]
    }
    nf_deck $dir $netlist $cases
    ngspice $dir trim_nf.sp

    foreach {range r} $ranges {
        dict set out $range fixed [find [dict get $out $range pairs] {*}$fixed]
        dict set out $range nf [trimchoice::nf [file join $dir noise_${range}_chosen.txt]]
        dict set out $range nf_fixed [trimchoice::nf [file join $dir noise_${range}_fixed.txt]]
        dict set out $range idd [idd [file join $dir op_${range}_chosen.txt]]
        idd [file join $dir op_${range}_fixed.txt]
    }
    return $out
}

# The rows of trim.csv (tools/trim_table.tcl reads them) for a search's result run at corner and trim_row:
# the header, then one line a range with the chosen pair's figures beside the fixed pair's.
proc trimrun::csv {corner row run} {
    variable fixed
    set csv [list "corner,trim_row,range,cin,cmid,s21_db,s11_db,nf_db,k_min,delta_max,rule,status,stable_pairs,fixed_cin,fixed_cmid,fixed_s21_db,fixed_s11_db,fixed_nf_db,fixed_k_min,fixed_delta_max"]
    foreach range {full listen} {
        set pick [dict get $run $range pick]
        set c [dict get $pick pair]
        set x [dict get $run $range fixed]
        lappend csv [format "%s,%d,%s,%d,%d,%.6f,%.6f,%.6f,%.6f,%.6f,%s,%s,%d,%d,%d,%.6f,%.6f,%.6f,%.6f,%.6f" \
            $corner $row $range [dict get $c cin] [dict get $c cmid] [dict get $c s21] [dict get $c s11] \
            [dict get $run $range nf] [dict get $c k_min] [dict get $c delta_max] [dict get $pick rule] \
            [dict get $pick status] [dict get $pick stable] {*}$fixed [dict get $x s21] [dict get $x s11] \
            [dict get $run $range nf_fixed] [dict get $x k_min] [dict get $x delta_max]]
        puts stderr [format "%s %s: (%d,%d) by rule %s (%s), %d of 64 pairs stable" $corner $range \
            [dict get $c cin] [dict get $c cmid] [dict get $pick rule] [dict get $pick status] [dict get $pick stable]]
    }
    join $csv \n
}
