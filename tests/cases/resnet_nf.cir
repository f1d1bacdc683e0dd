* Test bench for tools/post_nf.tcl on resnet_core.spice (copied in as cells.spice): the nf contract's
* names (xdut, xcore, vsrc; source and load resistors noisy=0), plain elements only.
.include cells.spice
.subckt lna rfin rfout vdd vss en listen cin0 cin1 cin2 cmid0 cmid1 cmid2
xcore rfin vss vss vss vss rfout vdd vss en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna_core
.ends lna
vsrc emf 0 dc 0 ac 1
rs emf rfin 50 noisy=0
rl rfout 0 50 noisy=0
vdd vdd 0 1.2
xdut rfin rfout vdd 0 vdd 0 0 0 0 0 0 0 lna
.control
set numdgt=12
noise v(rfout) vsrc lin 1 4.4e9 4.4e9 1
print all > noise.txt
.endc
.end
