* merge_fingers: a flat extraction-like netlist for tests/merged.test (written for the test).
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
X100 d2 g1 s1 vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=4u l=0.13u pre_layout=0 rfmode=1
X101 d1 g1 s1 vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=4u l=0.2u pre_layout=0 rfmode=1
X102 d1 g1 s1 vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=4u l=0.13u pre_layout=0
X12 d1 g1 s1 vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=4u l=0.13u pre_layout=0 rfmode=1
X13 s1 g1 d1 vss sg13_lv_nmos ad=10p pd=50u as=20p ps=60u w=4u l=0.13u pre_layout=0 rfmode=1
X14 d1 g1 s1 vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=4u l=0.13u pre_layout=0 rfmode=1
X15 s1 g1 d1 vss sg13_lv_nmos ad=10p pd=50u as=20p ps=60u w=4u l=0.13u pre_layout=0 rfmode=1
X16 d1 g1 s1 vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=4u l=0.13u pre_layout=0 rfmode=1
X17 s1 g1 d1 vss sg13_lv_nmos ad=10p pd=50u as=20p ps=60u w=4u l=0.13u pre_layout=0 rfmode=1
X18 d1 g1 s1 vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=4u l=0.13u pre_layout=0 rfmode=1
X19 s1 g1 d1 vss sg13_lv_nmos ad=10p pd=50u as=20p ps=60u w=4u l=0.13u pre_layout=0 rfmode=1
X20 d1 g1 s1 vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=4u l=0.13u pre_layout=0 rfmode=1
X21 s1 g1 d1 vss sg13_lv_nmos ad=10p pd=50u as=20p ps=60u w=4u l=0.13u pre_layout=0 rfmode=1
X22 d1 g1 s1 vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=4u l=0.13u pre_layout=0 rfmode=1
X23 s1 g1 d1 vss sg13_lv_nmos ad=10p pd=50u as=20p ps=60u w=4u l=0.13u pre_layout=0 rfmode=1
X200 d2 g1 vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u
+ w=2u l=0.13u pre_layout=0
Cw1 d2 vss 2.5e-15
X201 vdd g1 d2 vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=3u l=0.13u pre_layout=0
X202 d1 d2 cap_cmim l=3.4u w=3.4u
.ends
