* merge_cut: merge_fingers.spice cut short in the middle of its 20th line, with no .ends (written for the test).
* 24 fingers of one RF MOS on d1 g1 s1 vss (12 as d1 g1 s1, 12 flipped as s1 g1 d1, unequal junction terms),
* a finger on other nets, a finger of another l, a finger without rfmode, two fingers of a PMOS, capacitors
* and a resistor between them, one device line continued with +.
.subckt core d1 g1 s1 d2 vdd vss
X0 d1 g1 s1 vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=4u l=0.13u pre_layout=0 rfmode=1
X1 s1 g1 d1 vss sg13_lv_nmos ad=10p pd=50u as=20p ps=60u w=4u l=0.13u pre_layout=0 rfmode=1
X2 d1 g1 s1 vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=4u l=0.13u pre_layout=0 rfmode=1
X3 s1 g1 d1 vss sg13_lv_nmos ad=10p pd=50u as=20p ps=60u w=4u l=0.13u pre_layout=0 rfmode=1
X4 d1 g1 s1 vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=4u l=0.13u pre_layout=0 rfmode=1
X5 s1 g1 d1 vss sg13_lv_nmos ad=10p pd=50u as=20p ps=60u w=4u l=0.13u pre_layout=0 rfmode=1
Cw0 d1 vss 1.5e-15
R0 g1 s1 rppd l=2u w=0.5u b=0
X6 d1 g1 s1 vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=4u l=0.13u pre_layout=0 rfmode=1
X7 s1 g1 d1 vss sg13_lv_nmos ad=10p pd=50u as=20p ps=60u w=4u l=0.13u pre_layout=0 rfmode=1
X8 d1 g1 s1 vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=4u l=0.13u pre_layout=0 rfmode=1
X9 s1 g1 d1 vss sg13_lv_nmos ad=10p pd=50u as=20p ps=60u w=4u l=0.13u pre_layout=0 rfmode=1
X10 d1 g1 s1 vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=4u l=0.13u pre_layout=0 rfmode=1
X11 s1 g1 d1 vss sg13_lv_nmos ad=10p pd=50u as=20p ps=60u w=4u l=0.13u pre_layout=0 rfmode=1
X100 d2 g1 s1 vss sg13_lv_nmos
