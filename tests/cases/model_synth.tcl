# Writes tests/cases/model_synth.txt: a params.txt (interface of tools/model.tcl and model/lna_model.sv) for a
# synthetic core of plain R, C and controlled sources whose elements are known, so that the model's
# de-embedding, element extraction, nodal solve and gamma fit can be checked against hand formulas
# (tests/model.test). Run: tclsh tests/cases/model_synth.tcl > tests/cases/model_synth.txt
#
# The synthetic core, nets rfg g1 s1 d1 sh g2 d2 rfout:
#   signal path  rfg-rfout 100 ohm (rt), rfg-ground 200 ohm (rr), rfout-ground 300 fF (co): with Lg and the
#                pads, a ladder whose S-parameters follow from ABCD matrices
#   stage 1      Ct(k) = 120 fF + k 15 fF g1-s1 (bank_gs), Cgd1 40 fF, gds1 5 mS, gm1 40 mS (g1-s1 to d1-s1),
#                1 kOhm g1-ground (bias)
#   interstage   Cd(k) = 2000 fF + k 50 fF d1-ground (bank_mid), Rdq1 2 kOhm d1-sh, Cc 2 pF d1-g2
#   stage 2      Cgs2 150 fF, Cgd2 80 fF, gds2 5 mS, gm2 50 mS, gmb2 2 mS, 20 kOhm g2-ground, Cbyp 15 pF
#                sh-ground, 1.1 kOhm and 2.8 pF d2-ground
# The stages touch neither rfg nor rfout, so the LNA's noise is the ladder's: at 290 K (temp 16.85 C),
# F = (1 - |S22|^2) / |S21|^2 (a passive two-port from a 50 ohm source). listen: both gm halved. dv: gm
# times 1.04; dt: gm times 0.98. Block noise: the model's terminated fixture with gamma 2.0 and 1.5 (full),
# 2.5 and 1.2 (listen), from the same sources the model counts.

set pi 3.14159265358979323846
set kb 1.380649e-23
set f 4.4e9
set w [expr {2 * $pi * $f}]
set z0 50.0
set temp 16.85
set lg 4.0e-9; set ls 0.4e-9; set lint 1.2e-9; set lout 1.15e-9
set indq 10.0; set ccoup 1e-9

# complex numbers as {re im}
proc c {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc cabs2 {a} { expr {[lindex $a 0] ** 2 + [lindex $a 1] ** 2} }
# Solves A X = B (lists of rows), Gaussian elimination with partial pivoting.
proc solve {A B} {
    set n [llength $A]; set m [llength [lindex $B 0]]
    for {set k 0} {$k < $n} {incr k} {
        set p $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {[cabs2 [lindex $A $i $k]] > [cabs2 [lindex $A $p $k]]} { set p $i }
        }
        set t [lindex $A $k]; lset A $k [lindex $A $p]; lset A $p $t
        set t [lindex $B $k]; lset B $k [lindex $B $p]; lset B $p $t
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set fac [cdiv [lindex $A $i $k] [lindex $A $k $k]]
            for {set j $k} {$j < $n} {incr j} { lset A $i $j [csub [lindex $A $i $j] [cmul $fac [lindex $A $k $j]]] }
            for {set j 0} {$j < $m} {incr j} { lset B $i $j [csub [lindex $B $i $j] [cmul $fac [lindex $B $k $j]]] }
        }
    }
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        for {set j 0} {$j < $m} {incr j} {
            set t [lindex $B $k $j]
            for {set i [expr {$k + 1}]} {$i < $n} {incr i} { set t [csub $t [cmul [lindex $A $k $i] [lindex $B $i $j]]] }
            lset B $k $j [cdiv $t [lindex $A $k $k]]
        }
    }
    return $B
}
proc zeros {n} { lrepeat $n [lrepeat $n [c 0]] }
proc eye {n} {
    set m [zeros $n]
    for {set i 0} {$i < $n} {incr i} { lset m $i $i [c 1] }
    return $m
}
# two-terminal y between a and b (b = -1: ground)
proc branch {mv a b y} {
    upvar $mv m
    lset m $a $a [cadd [lindex $m $a $a] $y]
    if {$b >= 0} {
        lset m $b $b [cadd [lindex $m $b $b] $y]
        lset m $a $b [csub [lindex $m $a $b] $y]
        lset m $b $a [csub [lindex $m $b $a] $y]
    }
}
# i(d -> s) = gm (v_g - v_s) + gmb (0 - v_s)
proc stage {mv g s d gm gmb} {
    upvar $mv m
    foreach {i j v} [list $d $g $gm $d $s [expr {-$gm - $gmb}] $s $g [expr {-$gm}] $s $s [expr {$gm + $gmb}]] {
        lset m $i $j [cadd [lindex $m $i $j] [c $v]]
    }
}
proc yc {cap} { c 0 [expr {$::w * $cap}] }
proc yind {l} { cdiv [c 1] [c [expr {2 * $::pi * $::f * $l / $::indq}] [expr {$::w * $l}]] }
set RFG 0; set G1 1; set S1 2; set D1 3; set SH 4; set G2 5; set D2 6; set RFOUT 7

# The core's Y at code k, gm scale.
proc core {k gs} {
    global RFG G1 S1 D1 SH G2 D2 RFOUT
    set y [zeros 8]
    branch y $RFG $RFOUT [c [expr {1 / 100.0}]]
    branch y $RFG -1 [c [expr {1 / 200.0}]]
    branch y $RFOUT -1 [yc 300e-15]
    branch y $G1 $S1 [yc [expr {120e-15 + $k * 15e-15}]]
    branch y $G1 $D1 [yc 40e-15]
    branch y $S1 $D1 [c 5e-3]
    branch y $G1 -1 [c 1e-3]
    stage y $G1 $S1 $D1 [expr {40e-3 * $gs}] 0.0
    branch y $D1 -1 [yc [expr {2000e-15 + $k * 50e-15}]]
    branch y $D1 $SH [c [expr {1 / 2000.0}]]
    branch y $D1 $G2 [yc 2e-12]
    branch y $G2 $SH [yc 150e-15]
    branch y $G2 $D2 [yc 80e-15]
    branch y $SH $D2 [c 5e-3]
    branch y $G2 -1 [c [expr {1 / 20e3}]]
    stage y $G2 $SH $D2 [expr {50e-3 * $gs}] [expr {2e-3 * $gs}]
    branch y $SH -1 [yc 15e-12]
    branch y $D2 -1 [cadd [c [expr {1 / 1100.0}]] [yc 2.8e-12]]
    return $y
}
# The fixture's S-matrix: the core with Ls, Lint, Lout; ports 2..7 through ccoup.
proc fixture_s {y} {
    global S1 D1 SH D2 ls lint lout z0 w ccoup
    branch y $S1 -1 [yind $ls]
    branch y $D1 $SH [yind $lint]
    branch y $D2 -1 [yind $lout]
    set z [solve $y [eye 8]]
    for {set i 1} {$i <= 6} {incr i} { lset z $i $i [cadd [lindex $z $i $i] [c 0 [expr {-1 / ($w * $ccoup)}]]] }
    set zp [zeros 8]; set zm [zeros 8]
    for {set i 0} {$i < 8} {incr i} {
        for {set j 0} {$j < 8} {incr j} {
            set d [expr {$i == $j ? $z0 : 0.0}]
            lset zp $i $j [cadd [lindex $z $i $j] [c $d]]
            lset zm $i $j [csub [lindex $z $i $j] [c $d]]
        }
    }
    solve $zp $zm
}
# Block noise: vn2 across the terminations of d1, d2, rfout.
proc block_noise {y gammas gs} {
    global RFG G1 S1 D1 SH G2 D2 RFOUT ls lint lout z0 w ccoup kb temp
    set kt4 [expr {4 * $kb * ($temp + 273.15)}]
    set yt [cdiv [c 1] [c $z0 [expr {-1 / ($w * $ccoup)}]]]
    branch y $S1 -1 [yind $ls]
    branch y $D1 $SH [yind $lint]
    branch y $D2 -1 [yind $lout]
    branch y $RFG -1 [c [expr {1 / $z0}]]
    branch y $RFOUT -1 [c [expr {1 / $z0}]]
    for {set i 1} {$i <= 6} {incr i} { branch y $i -1 $yt }
    set z [solve $y [eye 8]]
    # noise sources: {a b conductance}; the stages' internal branches (gds) and caps make none
    set src [list \
        [list $RFG $RFOUT [expr {1 / 100.0}]] [list $RFG -1 [expr {1 / 200.0}]] [list $G1 -1 1e-3] \
        [list $D1 $SH [expr {1 / 2000.0}]] [list $G2 -1 [expr {1 / 20e3}]] [list $D2 -1 [expr {1 / 1100.0}]] \
        [list $S1 -1 [lindex [yind $ls] 0]] [list $D1 $SH [lindex [yind $lint] 0]] [list $D2 -1 [lindex [yind $lout] 0]] \
        [list $D1 $S1 [expr {[lindex $gammas 0] * 40e-3 * $gs}]] [list $D2 $SH [expr {[lindex $gammas 1] * 50e-3 * $gs}]]]
    set h2 [cabs2 [cmul $yt [c $z0]]]
    set out {}
    foreach o [list $D1 $D2 $RFOUT] {
        set v 0.0
        foreach s $src {
            lassign $s a b g
            set za [lindex $z $o $a]
            set zb [expr {$b >= 0 ? [lindex $z $o $b] : [c 0]}]
            set v [expr {$v + $kt4 * $g * [cabs2 [csub $za $zb]]}]
        }
        lappend out [expr {$o == $RFOUT ? $v : $h2 * $v}]
    }
    return $out
}

puts "# made by tests/cases/model_synth.tcl (tclsh), a synthetic core of plain R, C and controlled sources; not a simulation"
puts "# corner synthetic, 290 K; hand formulas in tests/model.test"
foreach {n v} [list vdd 1.2 temp $temp freq $f z0 $z0 cpad 100e-15 lg $lg ls $ls lint $lint lout $lout ind_q $indq \
                   ind_fq $f ccoup $ccoup dvdd 0.06 dtemp 10 cin_full 2 cmid_full 5 cin_listen 6 cmid_listen 1 lbw 0 rbw 0] {
    puts "$n $v"
}
foreach {r gs0 idd gam} {full 1.0 7e-3 {2.0 1.5} listen 0.5 2.5e-3 {2.5 1.2}} {
    foreach st {k0 k1 k2 k3 k4 k5 k6 k7 dv dt} {
        set k 0; set gs $gs0; set i $idd
        if {[string index $st 0] eq "k"} { set k [string index $st 1] }
        if {$st eq "dv"} { set gs [expr {$gs0 * 1.04}]; set i [expr {$idd * 1.05}] }
        if {$st eq "dt"} { set gs [expr {$gs0 * 0.98}]; set i [expr {$idd * 1.02}] }
        set s [fixture_s [core $k $gs]]
        for {set a 0} {$a < 8} {incr a} {
            for {set b 0} {$b < 8} {incr b} {
                lassign [lindex $s $a $b] re im
                puts [format "s_%s_%s_%d_%d %.15g %.15g" $r $st [expr {$a + 1}] [expr {$b + 1}] $re $im]
            }
        }
        puts [format "idd_%s_%s %.15g" $r $st $i]
        puts [format "istack_%s_%s %.15g" $r $st [expr {0.94 * $i}]]
    }
    foreach o {d1 d2 rfout} v [block_noise [core 0 $gs0] $gam $gs0] { puts [format "vn2_%s_%s %.15g" $r $o $v] }
}
