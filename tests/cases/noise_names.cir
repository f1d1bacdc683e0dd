* Test deck for tools/devsel.tcl: the names that ngspice gives the noise of devices inside two subcircuit
* levels (xdut.xcore.xbd): kit rsil, rppd, PSP MOS (nmos with rfmode=1, pmos), and a plain resistor.
* Kit models: run with PDK_ROOT set and the kit's .spiceinit beside it.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.subckt inner a b vdd vss
xr1 a b vss rsil w=1u l=10u b=0
xm1 b a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 rfmode=1
xm2 b a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends
.subckt mid a b vdd vss
xbd a b vdd vss inner
X0 a b vss rppd w=1u l=10u b=0
r9 a b 10k
.ends
.subckt top in out vdd vss
xcore in out vdd vss mid
.ends
vsrc in 0 dc 0.6 ac 1
rs in x 50 noisy=0
vdd vd 0 1.2
rl vd out 1k noisy=0
xdut x out vd 0 top
.control
noise v(out) vsrc lin 1 4.4e9 4.4e9 1
set numdgt=12
print all > noise.txt
.endc
.end
