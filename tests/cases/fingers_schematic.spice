* Test case for tools/devsel.tcl: a small core whose bias blocks hold a three-finger MOS (ng=3) and a
* three-unit divider chain, written hierarchically. Not the IP.
.subckt gen ib vdd vss
xmp ib ng vdd vdd sg13_lv_pmos w=3u l=1u ng=3
xmn ng ng vss vss sg13_lv_nmos w=1u l=1u ng=1
.ends gen
.subckt dist ib vg1 vg2 vdd vss
xmd ib ib vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xrf ib vg1 vss rppd w=1u l=10u b=0
xr1 vdd vg2 vss rppd w=1u l=15u b=0
xr2 vg2 n1 vss rppd w=1u l=15u b=0
xr3 n1 n2 vss rppd w=1u l=15u b=0
xr4 n2 vss vss rppd w=1u l=15u b=0
.ends dist
.subckt lna_core rfg s1 d1 sh d2 rfout vdd vss en listen cin0 cin1 cin2 cmid0 cmid1 cmid2
xbg ib vdd vss gen
xbd ib vg1 vg2 vdd vss dist
xrb1 vg1 g1 vss rppd w=0.5u l=20u b=0
xm1 d1 g1 s1 vss sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
.ends lna_core
