* Test case for tools/devsel.tcl: core_schematic.spice flattened as an extraction writes it: one
* .subckt lna_core, nets inside xbg and xbd named xbg_n and xbd_n, devices renumbered, capacitors as
* extracted elements. Same circuit, device for device.
.subckt lna_core rfg s1 d1 sh d2 rfout vdd vss en listen cin0 cin1 cin2 cmid0 cmid1 cmid2
X0 d2 vdd vss rppd w=2u l=10u b=0
X1 xbg_na xbg_na vdd vdd sg13_lv_pmos w=4u l=1u ng=1
X2 d1 g1 s1 vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
X3 xbg_nb xbg_na vdd vdd sg13_lv_pmos w=4u l=1u ng=1
X4 xbg_na xbg_nb vss vss sg13_lv_nmos w=2u l=1u ng=1
X5 xbg_nb xbg_nb xbg_nr vss sg13_lv_nmos w=8u l=1u ng=1
X6 xbg_nr vss vss rppd w=1u l=10u b=0
X7 ib xbg_na vdd vdd sg13_lv_pmos w=4u l=1u ng=1
X8 ib xbg_na vdd vdd sg13_lv_pmos w=4u l=1u ng=1
X9 xbg_na en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
X10 ib ib vss vss sg13_lv_nmos w=1u l=0.13u ng=1
X11 ib vg1 vss rppd w=0.5u l=20u b=0
X12 xbd_nfoot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
X13 vdd xbd_nd vss rppd w=0.5u l=2u b=0
X14 xbd_nd xbd_nfoot vss rppd w=0.5u l=18u b=0
X15 xbd_nd vg2 vss rppd w=0.5u l=20u b=0
X16 vg1 g1 vss rppd w=0.5u l=60u b=0
X17 d2 g2 sh vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
X18 vg2 g2 vss rppd w=0.5u l=20u b=0
X19 rfg g1 cap_cmim w=20u l=20u
X20 d1 g2 cap_cmim w=20u l=20u
X21 sh vss cap_cmim w=30u l=30u
X22 d2 rfout cap_cmim w=15u l=15u
X23 rfout vss cap_cmim w=15u l=15u
X24 xbg_na vdd cap_cmim w=5u l=5u
X25 vg1 vss cap_cmim w=10u l=10u
X26 vg2 vss cap_cmim w=10u l=10u
X27 vdd xbg_nb vss rppd w=0.5u l=100u b=0
C0 vg1 vss 2f
.ends lna_core
