* ctl_inv: static CMOS inverter that buffers the IP's control pins (codes, en, listen).
* The pins are static while the IP runs, so speed is no concern: near-minimum devices, PMOS twice the
* NMOS width for about equal drive. Ports: y a vdd vss.
.subckt ctl_inv y a vdd vss
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends ctl_inv
