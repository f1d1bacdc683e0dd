* biasgen: constant-gm beta-multiplier current reference with a DC start-up, en power-down and a
* 3-unit PMOS output mirror (3 units in full range, 1 unit in listen).
*
* Pins: iout (current out, sourced into biasdist's M1 mirror diode), vdd, vss, en (1 = on),
*       listen (1 = listen range, a third of the current). en and listen are 1.2 V CMOS inputs.
*
* Reference: mn1 (1 unit, diode) and mn2a..d (4 units, K = 4) share the gate line ng; mn2's sources
* sit on rref. The PMOS pair mp1 (diode, line pg) and mp2 mirrors 1:1, so gm(mn1) ~ 1/rref
* (K = 4) and the current follows 1/(mu R^2): it rises from cold to hot. Simulated (lone biasgen into a
* 1.5u x 0.13u diode): gm(mn1) x rref = 0.95 to 1.10 over the five corners; Iref 26.0 uA at tt,
* 17.2 uA at ss_cold, 26.4 uA at ss_hot, 26.7 uA at ff_cold, 39.8 uA at ff_hot.
* Output: one PMOS unit carries 4.5 Iref (9 fingers against the reference's 2 of the same width).
* Full range: 3 units = 13.5 Iref; listen: 1 unit = 4.5 Iref, a third. The M1 mirror diode is one 4 um
* finger of M1 (N = 24), so the full range needs about 300 uA for a 7 mA stack.
* The block draws 35-80 uA besides iout (reference, start-up and buffers). With en = 0, biasgen and
* biasdist together draw 1.3 nA at tt and 81 nA at ff_hot.
.subckt biasgen iout vdd vss en listen

* ---- input buffers: two inverters a pin (enb, enh; lsb, lsh) -------------------------------------
* small logic inverters, l = 0.13u minimum; the load they drive is a few gates.
xmi1p enb en  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xmi1n enb en  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi2p enh enb vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xmi2n enh enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi3p lsb listen vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xmi3n lsb listen vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi4p lsh lsb vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xmi4n lsh lsb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- beta multiplier ---------------------------------------------------------------------------
* NMOS unit w=8u l=2u: moderate inversion at 26 uA (Vgs 0.40 V tt, 0.37-0.43 V over corners), long L for ro
* and matching (sigma Vth 1 mV a unit; 4u x 1u gave iout a 4.0 % sigma over 16 samples at ss_cold,
* 8u x 2u gives 2.6 %). mn2 is four separate unit instances: the K = 4 ratio matches.
xmn1  ng ng vss vss sg13_lv_nmos w=8u l=2u ng=1
xmn2a pg ng nr  vss sg13_lv_nmos w=8u l=2u ng=1
xmn2b pg ng nr  vss sg13_lv_nmos w=8u l=2u ng=1
xmn2c pg ng nr  vss sg13_lv_nmos w=8u l=2u ng=1
xmn2d pg ng nr  vss sg13_lv_nmos w=8u l=2u ng=1
* rref ~4.2 kOhm at tt (rppd w=2u l=32u; flat in temperature, w=2u keeps the end contacts' share
* small): l=32u gives iout 114 uA at tt and a 7.0 mA stack (33u gave 109 uA and 6.8 mA).
xrref nr nf vss rppd w=2u l=32u b=0
* mnf: footer switch under rref, on while en = 1 (w=20u l=0.13u, ~40 ohm against rref's 4.3 kOhm).
* Off, it stacks under mn2: with pg pulled to vdd, mn2 alone leaked 0.43 uA at ff_hot (85 C, 1.32 V).
xmnf nf enh vss vss sg13_lv_nmos w=20u l=0.13u ng=2
* PMOS unit one finger w=10u l=1u, ~12.5 uA a finger at tt: Vsg 0.48-0.55 V, so mn2 keeps 0.41 V or
* more of Vds at 1.08 V and the output units keep their saturation margin (doc/failures.md: 5u was
* too narrow). mp1 and mp2: 2 units each (w=20u ng=2), 1:1.
xmp1 pg pg vdd vdd sg13_lv_pmos w=20u l=1u ng=2
xmp2 ng pg vdd vdd sg13_lv_pmos w=20u l=1u ng=2

* ---- start-up, acting at DC ----------------------------------------------------------------------
* With ng low, msd is off and the weak pull-up msu lifts x: msk then pulls pg down and ng up, and the
* reference's loop gain (K = 4 > 1 near zero current) takes it to the live state. Live, ng 0.37-0.43 V
* turns msd hard on (its capacity ~tens of uA against msu's 0.6-1.7 uA), x sits at 4-9 mV and msk's
* Vgs is x - ng ~ -0.4 V: off (under 50 pA), so it adds nothing to the reference. msu: w=0.3u l=10u, a
* weak source. Held at ng = 0, the start-up pushes 0.19-0.56 mA into ng: the zero state is no DC
* solution, and a sweep of a held ng from 0 to 0.7 V crosses zero current once, at the live point
* (five corners, 16 mismatch samples each).
xmsu x   enb vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1
xmsd x   ng  vss vss sg13_lv_nmos w=2u   l=0.5u ng=1
xmsk pg  x   ng  vss sg13_lv_nmos w=1u   l=0.5u ng=1

* ---- power-down (en = 0): pg to vdd, ng and x to vss; msu off (gate enb high) -----------------------
xmpo pg enh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmno ng enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmxo x  enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- output mirror: three units, separate instances (their match sets the listen ratio) -----------
* Unit w=90u l=1u ng=9: nine fingers of mp1's width (10u) each, 4.5 Iref a unit (8 fingers gave a 6.2 mA
* stack at tt with the 4 um diode). Vds 0.27 V against
* a Vdsat of 0.21 V at ss_hot with the M1 mirror diode at 0.80 V on iout (0.30 against 0.14 at ss_cold).
xmo1 o1 pg vdd vdd sg13_lv_pmos w=90u l=1u ng=9
xmo2 o2 pg vdd vdd sg13_lv_pmos w=90u l=1u ng=9
xmo3 o3 pg vdd vdd sg13_lv_pmos w=90u l=1u ng=9
* Series switches, w=54u l=0.13u ng=6 (~0.11 kOhm on, ~11 mV at 100 uA): unit 1's is on while en = 1 (the
* same drop in every unit keeps them matched), units 2 and 3 are off in listen (gate lsh high).
xms1 iout enb o1 vdd sg13_lv_pmos w=54u l=0.13u ng=6
xms2 iout lsh o2 vdd sg13_lv_pmos w=54u l=0.13u ng=6
xms3 iout lsh o3 vdd sg13_lv_pmos w=54u l=0.13u ng=6
.ends biasgen
