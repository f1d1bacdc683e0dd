* Test case for tools/devsel.tcl: a bias generator and a bias distribution shaped like the IP's blocks
* (kit devices, small sizes), not the IP. Included by core_schematic.spice.

.subckt biasgen iout vdd vss en
* PMOS mirror over an NMOS pair with a source resistor (a cut-down beta multiplier)
xmp1 na na vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmp2 nb na vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmn1 na nb vss vss sg13_lv_nmos w=2u l=1u ng=1
xmn2 nb nb nr vss sg13_lv_nmos w=8u l=1u ng=1
xrs nr vss vss rppd w=1u l=10u b=0
* output branch, two unit copies
xmp3 iout na vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=2
* power-down: en low pulls the mirror gate to vdd
xmpd na en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* start-up leak into the NMOS pair
xrst vdd nb vss rppd w=0.5u l=100u b=0
* gate filter capacitor (no device for the selection)
xcf na vdd cap_cmim w=5u l=5u
.ends biasgen

.subckt biasdist iin vg1 vg2 vdd vss en
* M1 mirror diode on the input pin, RC filter to vg1
xmd iin iin vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrf iin vg1 vss rppd w=0.5u l=20u b=0
xcf1 vg1 vss cap_cmim w=10u l=10u
* vg2 divider, en-gated at its foot, and its filter
xr1 vdd nd vss rppd w=0.5u l=2u b=0
xr2 nd nfoot vss rppd w=0.5u l=18u b=0
xmsw nfoot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xrf2 nd vg2 vss rppd w=0.5u l=20u b=0
xcf2 vg2 vss cap_cmim w=10u l=10u
.ends biasdist
