* Test case for tools/devsel.tcl: fingers_schematic.spice as an extraction writes it: each finger of a
* multi-finger MOS its own one-finger device, and the divider's inner chain nodes left unnamed (net_...).
.subckt lna_core rfg s1 d1 sh d2 rfout vdd vss en listen cin0 cin1 cin2 cmid0 cmid1 cmid2
X0 ib xbg_ng vdd vdd sg13_lv_pmos w=1u l=1u ng=1
X1 ib xbg_ng vdd vdd sg13_lv_pmos w=1u l=1u ng=1
X2 ib xbg_ng vdd vdd sg13_lv_pmos w=1u l=1u ng=1
X3 xbg_ng xbg_ng vss vss sg13_lv_nmos w=1u l=1u ng=1
X4 ib ib vss vss sg13_lv_nmos w=4u l=0.13u ng=1
X5 ib vg1 vss rppd w=1u l=10u b=0
X6 vdd vg2 vss rppd w=1u l=15u b=0
X7 vg2 net_12_3 vss rppd w=1u l=15u b=0
X8 net_12_3 net_14_3 vss rppd w=1u l=15u b=0
X9 net_14_3 vss vss rppd w=1u l=15u b=0
X10 vg1 g1 vss rppd w=0.5u l=20u b=0
X11 d1 g1 s1 vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
X12 s1 g1 d1 vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
C0 net_12_3 vss 1f
.ends lna_core
