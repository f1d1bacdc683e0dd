* Test bench for tools/post_nf.tcl: .noise at 4.4 GHz around the test core in cells.spice (copied in by
* the test: core_schematic.spice or core_flat.spice), with the lna level and the bench's names of the
* nf contract (xdut, xcore, vsrc; source and load resistors noisy=0). Kit models: run with PDK_ROOT set
* and the kit's .spiceinit beside it.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include cells.spice
.subckt lna rfin rfout vdd vss en listen cin0 cin1 cin2 cmid0 cmid1 cmid2
xcore rfg s1 d1 sh d2 rfout vdd vss en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna_core
lg rfin rfg 4n
ls s1 vss 0.3n
lint d1 sh 2.5n
lout vdd d2 2n
.ends lna
vsrc emf 0 dc 0 ac 1
rs emf rfin 50 noisy=0
rl rfout 0 50 noisy=0
vdd vdd 0 1.2
ven en 0 1.2
xdut rfin rfout vdd 0 en 0 0 0 0 0 0 0 lna
.control
set numdgt=12
noise v(rfout) vsrc lin 1 4.4e9 4.4e9 1
print all > noise.txt
.endc
.end
