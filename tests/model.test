# model/lna_model.sv and its driver model/lna_model_run.sv (Icarus, iverilog -g2012) on a synthetic core
# whose elements are known (tests/cases/model_synth.txt, written by tests/cases/model_synth.tcl):
# the de-embedding and the element extraction must give the elements back, the nodal solve must give the
# S-parameters of the signal path's ladder from its ABCD matrices (at 4.4 GHz and, through the G + jwC
# rule, at 3 GHz), NF must be Bosma's (1 - |S22|^2) / |S21|^2 of a passive two-port at 290 K, the gamma
# fit must give back the gammas the noise was made with. A parameter file with a name missing, repeated,
# unknown or unparsable, or a singular fixture, must stop the model with a message naming it.
source [file join [file dirname [info script]] helpers.tcl]

set ::vvp [file join [t::tmpdir] model.vvp]
set ::compiled [catch {exec iverilog -g2012 -o $::vvp [file join $::root model lna_model.sv] \
                            [file join $::root model lna_model_run.sv] 2>@1} ::compile_log]
set ::synth [t::slurp [file join $::cases model_synth.txt]]

# Runs the model: a dict rc, out, figures.
proc model {params args} {
    set rc [catch {exec vvp -n $::vvp +params=$params {*}$args 2>@1} out]
    set figures [dict create]
    foreach line [split $out \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    dict create rc $rc out $out figures $figures
}
# The synthetic file with edits (a list of {regexp replacement}), written to a fresh folder.
proc variant {edits} {
    set text $::synth
    foreach {re sub} $edits { regsub -line $re $text $sub text }
    t::write [file join [t::tmpdir] params.txt] $text
}
proc fig {run name} { dict get $run figures $name }
# Point mode on the synthetic file, run once.
proc synth {} {
    if {![info exists ::synth_run]} { set ::synth_run [model [file join $::cases model_synth.txt]] }
    return $::synth_run
}

# complex numbers {re im} and 2x2 ABCD matrices {A B C D}
proc c+ {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc c* {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc c/ {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc cs {a k} { list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}] }
proc db {a} { expr {10 * log10([lindex $a 0] ** 2 + [lindex $a 1] ** 2)} }
proc abcd* {m n} {
    lassign $m a b c d; lassign $n e f g h
    list [c+ [c* $a $e] [c* $b $g]] [c+ [c* $a $f] [c* $b $h]] [c+ [c* $c $e] [c* $d $g]] [c+ [c* $c $f] [c* $d $h]]
}
proc shunt {y} { list {1 0} {0 0} $y {1 0} }
proc series {z} { list {1 0} $z {0 0} {1 0} }
# The synthetic LNA's signal path at f: pad, Lg (R = 2 pi 4.4 GHz Lg / 10), 200 ohm to ground at rfg,
# 100 ohm rfg to rfout, 300 fF + pad at rfout; S11, S21, S22 (50 ohm).
proc ladder {f} {
    set w [expr {2 * 3.14159265358979323846 * $f}]
    set lg 4.0e-9
    set m [shunt [list 0 [expr {$w * 100e-15}]]]
    set m [abcd* $m [series [list [expr {2 * 3.14159265358979323846 * 4.4e9 * $lg / 10}] [expr {$w * $lg}]]]]
    set m [abcd* $m [shunt {0.005 0}]]
    set m [abcd* $m [series {100 0}]]
    set m [abcd* $m [shunt [list 0 [expr {$w * 400e-15}]]]]
    lassign $m a b c d
    set z0 50.0
    set den [c+ [c+ $a [cs $b [expr {1 / $z0}]]] [c+ [cs $c $z0] $d]]
    set s11 [c/ [c+ [c+ $a [cs $b [expr {1 / $z0}]]] [cs [c+ [cs $c $z0] $d] -1]] $den]
    set s22 [c/ [c+ [c+ [cs $a -1] [cs $b [expr {1 / $z0}]]] [c+ [cs $c [expr {-$z0}]] $d]] $den]
    set s21 [c/ {2 0} $den]
    list $s11 $s21 $s22
}

tcltest::test model-compile {both files compile with iverilog -g2012, no warning} -body {
    list $::compiled $::compile_log
} -result {0 {}}

tcltest::test model-sparams {S21, S11, S22 of both ranges are the ladder's (ABCD) within 1e-6 dB} -body {
    set run [synth]
    lassign [ladder 4.4e9] s11 s21 s22
    set out {}
    foreach r {full listen} {
        lappend out [t::near [fig $run model_s21_${r}_db] [db $s21] 1e-6] [t::near [fig $run model_s11_${r}_db] [db $s11] 1e-6] \
            [t::near [fig $run model_s22_${r}_db] [db $s22] 1e-6]
    }
    list [dict get $run rc] {*}$out
} -result {0 ok ok ok ok ok ok}

tcltest::test model-nf-bosma {NF of the passive signal path at 290 K: 10 log10((1 - |S22|^2) / |S21|^2)} -body {
    set run [synth]
    lassign [ladder 4.4e9] s11 s21 s22
    set nf [expr {10 * log10((1 - 10 ** ([db $s22] / 10)) / 10 ** ([db $s21] / 10))}]
    list [t::near [fig $run model_nf_full_db] $nf 1e-6] [t::near [fig $run model_nf_listen_db] $nf 1e-6]
} -result {ok ok}

tcltest::test model-band {the band mode at 3 GHz (G + jwC from 4.4 GHz, exact for R and C) is the ladder's} -body {
    set run [model [file join $::cases model_synth.txt] +mode=band]
    set line [lsearch -inline -regexp [split [dict get $run out] \n] {^full,2,5,1.2,16.85,3.0000,}]
    lassign [lrange [split $line ,] 6 8] s21 s11 s22
    lassign [ladder 3e9] h11 h21 h22
    list [t::near $s21 [db $h21] 1e-4] [t::near $s11 [db $h11] 1e-4] [t::near $s22 [db $h22] 1e-4]
} -result {ok ok ok}

tcltest::test model-elements {the extraction gives back the synthetic elements at the chosen codes (cin 2, cmid 5)} -body {
    set run [synth]
    set out {}
    foreach {name want} {gm1_ms 40 gm2_ms 50 gmb2_ms 2 gds1_ms 5 gds2_ms 5 cgd1_ff 40 cgs2_ff 150 cgd2_ff 80
                         ct_ff 150 cd1_ff 4290 rdq1_kohm 2 cc_ff 2000 cbyp_pf 15 cd2_ff 2880 rd2_kohm 1.1 ctap2_ff 300} {
        lappend out "$name [t::near [fig $run $name] $want [expr {1e-5 * $want}]]"
    }
    set out
} -result {{gm1_ms ok} {gm2_ms ok} {gmb2_ms ok} {gds1_ms ok} {gds2_ms ok} {cgd1_ff ok} {cgs2_ff ok} {cgd2_ff ok} {ct_ff ok} {cd1_ff ok} {rdq1_kohm ok} {cc_ff ok} {cbyp_pf ok} {cd2_ff ok} {rd2_kohm ok} {ctap2_ff ok}}

# Ct(k) = 120 + 15 k fF: span 100 (225 - 120) / (225 + 120); C_d1(k) = 2000 + 50 k + Cgd1 40 + Cc 2000 fF.
tcltest::test model-spans {bank spans, and the input loop's readouts from the network into rfg} -body {
    set run [synth]
    # The synthetic core's rfg sees 200 ohm to ground and 100 ohm on to rfout, where 300 fF, the 100 fF pad
    # and the 50 ohm port load it: Z into rfg = R + jX; Ceff = 1 / (w (w Ls - X)); f_in with Lg + Ls.
    set w [expr {2 * 3.14159265358979323846 * 4.4e9}]
    set b [expr {$w * 400e-15}]
    set d [expr {0.02 * 0.02 + $b * $b}]
    set zr [expr {100 + 0.02 / $d}]
    set zi [expr {-$b / $d}]
    set m2 [expr {$zr * $zr + $zi * $zi}]
    set yr [expr {1 / 200.0 + $zr / $m2}]
    set yi [expr {-$zi / $m2}]
    set n2 [expr {$yr * $yr + $yi * $yi}]
    set rin [expr {$yr / $n2}]
    set xin [expr {-$yi / $n2}]
    set ceff [expr {1 / ($w * ($w * 0.4e-9 - $xin))}]
    set fin [expr {1 / (2 * 3.14159265358979323846 * sqrt(4.4e-9 * $ceff)) / 1e9}]
    list [t::near [fig $run span_gs_pct] [expr {100.0 * 105 / 345}] 1e-4] \
         [t::near [fig $run span_mid_pct] [expr {100.0 * 350 / (4040 + 4390)}] 1e-4] \
         [t::near [fig $run ct_ff] 150 1e-4] \
         [t::near [fig $run rezin_ohm] $rin 1e-4] [t::near [fig $run ceff_in_ff] [expr {1e15 * $ceff}] 1e-3] \
         [t::near [fig $run f_in_ghz] $fin 1e-4] [t::near [fig $run gm1_ls_ceff_ohm] [expr {40e-3 * 0.4e-9 / $ceff}] 1e-3]
} -result {ok ok ok ok ok ok ok}

tcltest::test model-gamma {the gamma fit gives back 2.0, 1.5 (full) and 2.5, 1.2 (listen); checks near zero} -body {
    set run [synth]
    list [t::near [fig $run gamma1_full] 2.0 1e-6] [t::near [fig $run gamma2_full] 1.5 1e-6] \
         [t::near [fig $run gamma1_listen] 2.5 1e-6] [t::near [fig $run gamma2_listen] 1.2 1e-6] \
         [t::near [fig $run reasm_residual] 0 1e-9] [t::near [fig $run sep_residual] 0 1e-9]
} -result {ok ok ok ok ok ok}

tcltest::test model-idd {supply current: k0 in point mode, the slopes in sweep mode} -body {
    set run [synth]
    # dv: 7 mA x 1.05 at +60 mV, dt: x 1.02 at +10 C; at vdd 1.23 V and 21.85 C: 7 (1 + 0.025 + 0.01)
    set sw [model [file join $::cases model_synth.txt] +mode=sweep +vdd=1.23 +temp=21.85]
    set rows [split [string trim [dict get $sw out]] \n]
    set r0 [lsearch -inline $rows full,0,0,*]
    list [t::near [fig $run model_idd_full_ma] 7 1e-9] [t::near [fig $run model_idd_listen_ma] 2.5 1e-9] \
         [lindex $rows 0] [llength [lsearch -all $rows {full,*}]] [llength [lsearch -all $rows {listen,*}]] \
         [t::near [lindex [split $r0 ,] end] [expr {7 * 1.035}] 1e-4]
} -result {ok ok range,cin,cmid,vdd,temp,s21_db,s11_db,s22_db,nf_db,idd_ma 64 64 ok}

tcltest::test model-sweep-point {the sweep's row at the chosen codes is the point mode's} -body {
    set run [synth]
    set sw [model [file join $::cases model_synth.txt] +mode=sweep +vdd=1.2 +temp=16.85]
    set row [split [lsearch -inline [split [dict get $sw out] \n] listen,6,1,*] ,]
    list [t::near [lindex $row 5] [fig $run model_s21_listen_db] 1e-3] [t::near [lindex $row 8] [fig $run model_nf_listen_db] 1e-3]
} -result {ok ok}

tcltest::test model-missing {a params file with one name missing: non-zero exit, the name in the message} -body {
    set run [model [variant {{^lint .*\n} {}}]]
    list [dict get $run rc] [regexp {model: .*missing parameter lint} [dict get $run out]]
} -result {1 1}

tcltest::test model-missing-s {one S-parameter missing} -body {
    set run [model [variant {{^s_listen_dt_8_3 .*\n} {}}]]
    list [dict get $run rc] [regexp {model: .*missing parameter s_listen_dt_8_3} [dict get $run out]]
} -result {1 1}

tcltest::test model-repeated {a repeated name} -body {
    set run [model [variant {{^(vn2_full_d2 .*)$} "\\1\n\\1"}]]
    list [dict get $run rc] [regexp {model: .*vn2_full_d2 is repeated} [dict get $run out]]
} -result {1 1}

tcltest::test model-unknown {an unknown name} -body {
    set run [model [variant {{^(cpad .*)$} "\\1\ncpad2 1e-13"}]]
    list [dict get $run rc] [regexp {model: .*unknown parameter 'cpad2'} [dict get $run out]]
} -result {1 1}

tcltest::test model-unparsable {an unparsable value} -body {
    set run [model [variant {{^ls .*$} {ls 0.4e-9x}}]]
    list [dict get $run rc] [regexp {model: .*ls needs one number} [dict get $run out]]
} -result {1 1}

tcltest::test model-singular {S = identity (every port open) makes I - S singular} -body {
    set text $::synth
    for {set i 1} {$i <= 8} {incr i} {
        for {set j 1} {$j <= 8} {incr j} {
            regsub -line "^s_full_k3_${i}_$j .*$" $text "s_full_k3_${i}_$j [expr {$i == $j}] 0" text
        }
    }
    set run [model [t::write [file join [t::tmpdir] params.txt] $text]]
    list [dict get $run rc] [regexp {model: singular matrix \(I - S, full k3\)} [dict get $run out]]
} -result {1 1}

tcltest::test model-no-file {a params file that is not there} -body {
    set run [model [file join [t::tmpdir] none.txt]]
    list [dict get $run rc] [regexp {model: cannot open} [dict get $run out]]
} -result {1 1}


# vss_in's bondwires (lbw, rbw) are in series with Ls in the LNA and nowhere in the block fixture. The synthetic
# stages touch neither rfg nor rfout, so Z into rfg (X) stays as it is and the input loop's readouts must take
# the wire as more Ls: Ceff = 1 / (w (w (Ls + lbw) - X)), X from the plain file's Ceff.
tcltest::test model-bondwire-in-ls {lbw counts into the degeneration of the input loop's readouts} -body {
    set x 0.25e-9
    set w [expr {2 * acos(-1) * 4.4e9}]
    set base [synth]
    set wire [model [variant [list {^lbw .*$} "lbw $x" {^rbw .*$} "rbw 0.69"]]]
    set c0 [expr {1e-15 * [fig $base ceff_in_ff]}]
    set xin [expr {$w * 0.4e-9 - 1.0 / ($w * $c0)}]
    set c1 [expr {1.0 / ($w * ($w * (0.4e-9 + $x) - $xin))}]
    set f1 [expr {1e-9 / (2 * acos(-1) * sqrt((4.0e-9 + 0.4e-9 + $x) * $c1))}]
    list [dict get $wire rc] [expr {abs([fig $wire ceff_in_ff] / (1e15 * $c1) - 1) < 1e-6}] \
        [expr {abs([fig $wire f_in_ghz] / $f1 - 1) < 1e-6}] [expr {abs([fig $wire f_in_ghz] / [fig $base f_in_ghz] - 1) > 1e-3}]
} -result {0 1 1 1}

t::cleanup
