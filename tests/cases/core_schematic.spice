* Test case for tools/devsel.tcl: a core shaped like lna_core (pins, xbg and xbd instances, Rb1 from vg1
* to g1, Rb2 from vg2 to g2), written hierarchically as the designers write it. Not the IP.
.include core_blocks.spice

.subckt lna_core rfg s1 d1 sh d2 rfout vdd vss en listen cin0 cin1 cin2 cmid0 cmid1 cmid2
xbg ib vdd vss en biasgen
xbd ib vg1 vg2 vdd vss en biasdist
* stage 1
xcblk rfg g1 cap_cmim w=20u l=20u
xrb1 vg1 g1 vss rppd w=0.5u l=60u b=0
xm1 d1 g1 s1 vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
* stage 2
xcc d1 g2 cap_cmim w=20u l=20u
xrb2 vg2 g2 vss rppd w=0.5u l=20u b=0
xm2 d2 g2 sh vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
xcbyp sh vss cap_cmim w=30u l=30u
* output tap and de-Q
xctap1 d2 rfout cap_cmim w=15u l=15u
xctap2 rfout vss cap_cmim w=15u l=15u
xrq d2 vdd vss rppd w=2u l=10u b=0
* wire load on vg1
cw1 vg1 vss 2f
.ends lna_core
