* Test case for tools/devsel.tcl: core_flat.spice with every bias net renamed (net_*), as an
* extraction that lost its net names would write it. Its selection must be empty, an error.
.subckt lna_core rfg s1 d1 sh d2 rfout vdd vss en listen cin0 cin1 cin2 cmid0 cmid1 cmid2
X0 d2 vdd vss rppd w=2u l=10u b=0
X1 net_ana net_ana vdd vdd sg13_lv_pmos w=4u l=1u ng=1
X2 d1 g1 s1 vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
X3 net_anb net_ana vdd vdd sg13_lv_pmos w=4u l=1u ng=1
X4 net_ana net_anb vss vss sg13_lv_nmos w=2u l=1u ng=1
X5 net_anb net_anb net_anr vss sg13_lv_nmos w=8u l=1u ng=1
X6 net_anr vss vss rppd w=1u l=10u b=0
X7 net_d net_ana vdd vdd sg13_lv_pmos w=4u l=1u ng=1
X8 net_d net_ana vdd vdd sg13_lv_pmos w=4u l=1u ng=1
X9 net_ana en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
X10 net_d net_d vss vss sg13_lv_nmos w=1u l=0.13u ng=1
X11 net_d net_c1 vss rppd w=0.5u l=20u b=0
X12 net_bnfoot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
X13 vdd net_bnd vss rppd w=0.5u l=2u b=0
X14 net_bnd net_bnfoot vss rppd w=0.5u l=18u b=0
X15 net_bnd net_c2 vss rppd w=0.5u l=20u b=0
X16 net_c1 g1 vss rppd w=0.5u l=60u b=0
X17 d2 g2 sh vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
X18 net_c2 g2 vss rppd w=0.5u l=20u b=0
X19 rfg g1 cap_cmim w=20u l=20u
X20 d1 g2 cap_cmim w=20u l=20u
X21 sh vss cap_cmim w=30u l=30u
X22 d2 rfout cap_cmim w=15u l=15u
X23 rfout vss cap_cmim w=15u l=15u
X24 net_ana vdd cap_cmim w=5u l=5u
X25 net_c1 vss cap_cmim w=10u l=10u
X26 net_c2 vss cap_cmim w=10u l=10u
X27 vdd net_anb vss rppd w=0.5u l=100u b=0
C0 net_c1 vss 2f
.ends lna_core
