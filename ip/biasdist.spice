* biasdist: the bias distribution to the two gates of the current-reused stack.
*
* Pins: iin (biasgen's iout), vg1 (to Rb1 and M1's gate in the core), vg2 (to Rb2 and M2's gate),
*       vdd, vss, en (1 = on; 1.2 V CMOS input).
*
* vg1: iin flows into md, one finger of M1 (M1 is w=96u l=0.13u ng=24 rfmode=1, 4 um fingers), so the
*      stack carries about 24 x iin. rf1 and cf1 filter the diode's voltage to vg1 (tau 15-29 ns, under the 0.05 us
*      budget; the core's Rb1 (Cblk + Ct) is the one dominant pole). No DC current flows in rf1.
* vg2: 0.9 vdd from ten equal rppd units (one above, nine below), a ratio flat in process and
*      temperature; nothing here comes from the constant-gm current. mps switches the divider off
*      with en = 0, and vg2 then falls to vss through the nine lower units.
.subckt biasdist iin vg1 vg2 vdd vss en

* ---- en buffer: one inverter (enb high when off) ----------------------------------------------
xmi1p enb en vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xmi1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- M1 mirror diode ------------------------------------------------------------------------------
* One finger of M1 (same w a finger, 4 um, same l, rfmode=1): the ratio N = 24 holds over process. Drawn in
* the middle of M1's finger array with a dummy finger each side (layout/lna_core.py), so that a gradient
* across the array moves md and M1 alike; LVS drops the shorted dummies.
xmd iin iin vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xmdw vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1            $ west dummy finger, all on vss, as drawn (LVS drops it)
xmde iin iin iin vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1   $ east dummy finger, source, drain and gate on iin, as drawn (LVS drops it; the nf bench counts it as a bias device, as the extraction has it)
* mdo holds the diode, and through rf1 vg1, at vss while en = 0 (else the node floats to ~0.1 V on
* the mirror's leakage); w=0.5u: off while en = 1, its leakage is pA against 25-180 uA.
xmdo iin enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* rf1 ~3.0 kOhm (rppd w=1u l=11.3u) and cf1 4.06 pF (cmim 52u x 52u): tau = (rf1 + 1/gm(md)) cf1,
* from the AC pole of vg1 per iin: 17.7 ns at 110 uA and 23 ns at 37 uA (tt), 29 ns at 25 uA
* (ss_cold, the listen current there). cf1 is 9 ohm at 4.4 GHz, so the diode's and the mirror's noise
* reach vg1 shunted, and Rb1 (>= 100 kOhm) isolates what is left from M1's gate.
xrf1 iin vg1 vss rppd w=1u l=11.3u b=0
xcf1 vg1 vss cap_cmim w=52u l=52u

* ---- vg2 divider ----------------------------------------------------------------------------------
* mps: w=20u l=0.13u, ~0.12 kOhm on against the 3.95 kOhm top unit: 3.6 mV across it at tt, so
* vg2 / vdd = 0.897 (0.8965 to 0.898 over the five corners).
xmps dt enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1
* Ten equal units, rppd w=1u l=15u (~3.95 kOhm each; 39.5 kOhm in all, 30 uA at 1.2 V). Equal
* geometry makes the ratio exact, end contacts included. Thevenin at vg2: 0.09 x 39.5k = 3.6 kOhm.
xrt  dt  vg2 vss rppd w=1u l=15u b=0
xrb1 vg2 n1  vss rppd w=1u l=15u b=0
xrb2 n1  n2  vss rppd w=1u l=15u b=0
xrb3 n2  n3  vss rppd w=1u l=15u b=0
xrb4 n3  n4  vss rppd w=1u l=15u b=0
xrb5 n4  n5  vss rppd w=1u l=15u b=0
xrb6 n5  n6  vss rppd w=1u l=15u b=0
xrb7 n6  n7  vss rppd w=1u l=15u b=0
xrb8 n7  n8  vss rppd w=1u l=15u b=0
xrb9 n8  vss vss rppd w=1u l=15u b=0
* cf2 4.06 pF (cmim 52u x 52u): tau = 3.6k x 4.06p, 14.8 ns at tt, 17.8 ns at ss_cold (res and cap
* wcs), from the AC pole of vg2 per vdd; 9 ohm at 4.4 GHz shunts the divider's noise before Rb2.
xcf2 vg2 vss cap_cmim w=52u l=52u
.ends biasdist
