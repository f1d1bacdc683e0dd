* ctl_nor2: static CMOS two-input NOR for the IP's control logic (a bank bit's pull-up gated by en).
* Static pins, so speed is no concern: series PMOS twice the inverter's PMOS width, NMOS as in ctl_inv.
* Ports: y a b vdd vss.
.subckt ctl_nor2 y a b vdd vss
xmp1 n1 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmp2 y b n1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmn2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends ctl_nor2
