* Test case for tools/post_nf.tcl: a core of plain resistors shaped like lna_core (xbg and xbd instances,
* Rb1 from vg1 to g1, Rb2 from vg2 to the output), whose bias resistors a test can make silent (noisy=0)
* to read the noise figure without them directly. Not the IP.
.subckt rbiasgen iout vdd vss en
ra vdd n1 1k
rb n1 iout 500
.ends rbiasgen

.subckt rbiasdist iin vg1 vg2 vdd vss en
rc iin n2 300
rd n2 vg1 200
re n2 vg2 400
rf vg2 vss 1k
.ends rbiasdist

.subckt lna_core rfg s1 d1 sh d2 rfout vdd vss en listen cin0 cin1 cin2 cmid0 cmid1 cmid2
xbg ib vdd vss en rbiasgen
xbd ib vg1 vg2 vdd vss en rbiasdist
r1 rfg g1 10
rb1 vg1 g1 200
r2 g1 rfout 20
rb2 vg2 rfout 300
r3 rfout vss 500
.ends lna_core
