* capbank_mid: the interstage trim bank. 3-bit binary switched cap_cmim from M1's drain d1 (top) to vss.
* It tunes the d1 tank (Lint with the capacitance at d1: M1's drain, Cc into M2's gate, wiring), so the
* code re-centres the interstage resonance, and with it the interstage gain, on 4.4 GHz. (A bank at the
* shared node in parallel with the bypass could not do this: more capacitance there only grounds M2's
* source better, so the gain would rise monotonically with code and the bank would correct nothing.)
* Bit k holds 2^k unit capacitors (separate instances) in series with an NMOS switch to vss; an off switch's
* node is pulled to vdd through rppd from the inverted code (reverse-biased junction, lower off capacitance).
* The d1 tank has a Q near 2 (M1 has no cascode: its output resistance at Vds 0.3 V and its Cgd feedback
* through the matched input load d1 to about 60 ohm), so a +-9 % bank moved the interstage gain by 0.05 dB
* only (run: sp_full at tt, 5 um units). Its 7 LSBs span 560 fF about a mean of 570 fF (from the unit and
* switch figures below), against a d1 tank (Lint with M1's drain, Cc in series with M2's gate, the bank) of
* about 1.2 pF.
* Review D6: with 8 x 8 um units (step 64 fF) slow transistors with low capacitors at 1.08 V, 85 C (crossing
* ss_rcbcs_hot) put the gain peak at code 5, 0.065 dB above code 7 (row mid_bank_centres, at least 0.2 dB;
* doc/crossings.md run F). Units 1.25 x larger with switches 1.25 x wider (same Q) put the peaks of the five
* corners and eight crossings at codes 1 to 3 (a bank's capacitance at code 0 grows with its step, since a
* switch of the same Q has the same off to unit capacitance ratio), each 0.245 dB or more above both ends, and
* 0.451 dB at ss_rcbcs_hot (run: sp_full on the extraction, doc/crossings.md run G). 9 x 8 um units read
* 0.276 dB there; 8 x 8 um 0.091 dB (with Rg2; signoff/lna.toml, row bank_mid_span).
* Unit: 10 um x 8 um cap_cmim (w east-west, the array's width grows, not its height), 121 fF. Unit switch
* 100 um (16 x 6.25 um fingers): Ron 9.2 ohm at ss, 85 C, gate 1.08 V (924 ohm um), so Q = 32 at 4.4 GHz;
* its off capacitance (0.62 fF/um, 62 fF) leaves 41 fF in series with an off unit, so one LSB steps d1 by
* about 80 fF.
* Ports: top vdd vss en c0 c1 c2 (c0 the LSB). Its code gates are ctl_inv and ctl_nor2 (ip/ctl_inv.spice,
* ip/ctl_nor2.spice, included by lna_core). With en = 0 every switch is on and every pull-up is at 0 V, so
* no wide switch leaks with vdd across it (1.0 uA at ff_hot before this gating).
.subckt capbank_mid top vdd vss en c0 c1 c2
xie enb en vdd vss ctl_inv   $ enb = not en, for the bits' pull-up gating
xb0 top vss vdd vss enb c0 capbank_mid_bit1
xb1 top vss vdd vss enb c1 capbank_mid_bit2
xb2 top vss vdd vss enb c2 capbank_mid_bit4
.ends capbank_mid

.subckt capbank_mid_bit1 top bot vdd vss enb c
xc1 top n1 cap_cmim w=10u l=8u   $ unit capacitor, one instance each
xsw n1 g bot vss sg13_lv_nmos w=100u l=0.13u ng=16   $ 1 x the unit switch (6.25 um fingers), so every bit has the same Q
xru n1 cb vss rppd w=0.5u l=20u b=19   $ about 210 kOhm (20 x 20 um serpentine): pulls an off switch node to vdd from cb; high enough to keep the off branch Q above 60
xi1 cb c enb vdd vss ctl_nor2   $ cb = not c while en = 1; 0 while en = 0, so no off switch holds vdd across it (leakage)
xi2 g cb vdd vss ctl_inv   $ g = c while en = 1; every switch on while en = 0
.ends capbank_mid_bit1

.subckt capbank_mid_bit2 top bot vdd vss enb c
xc1 top n1 cap_cmim w=10u l=8u   $ unit capacitor, one instance each
xc2 top n1 cap_cmim w=10u l=8u
xsw n1 g bot vss sg13_lv_nmos w=200u l=0.13u ng=32   $ 2 x the unit switch, so every bit has the same Q
xru n1 cb vss rppd w=0.5u l=20u b=19   $ about 210 kOhm (20 x 20 um serpentine): pulls an off switch node to vdd from cb; high enough to keep the off branch Q above 60
xi1 cb c enb vdd vss ctl_nor2   $ cb = not c while en = 1; 0 while en = 0, so no off switch holds vdd across it (leakage)
xi2 g cb vdd vss ctl_inv   $ g = c while en = 1; every switch on while en = 0
.ends capbank_mid_bit2

.subckt capbank_mid_bit4 top bot vdd vss enb c
xc1 top n1 cap_cmim w=10u l=8u   $ unit capacitor, one instance each
xc2 top n1 cap_cmim w=10u l=8u
xc3 top n1 cap_cmim w=10u l=8u
xc4 top n1 cap_cmim w=10u l=8u
xsw n1 g bot vss sg13_lv_nmos w=400u l=0.13u ng=64   $ 4 x the unit switch, so every bit has the same Q
xru n1 cb vss rppd w=0.5u l=20u b=19   $ about 210 kOhm (20 x 20 um serpentine): pulls an off switch node to vdd from cb; high enough to keep the off branch Q above 60
xi1 cb c enb vdd vss ctl_nor2   $ cb = not c while en = 1; 0 while en = 0, so no off switch holds vdd across it (leakage)
xi2 g cb vdd vss ctl_inv   $ g = c while en = 1; every switch on while en = 0
.ends capbank_mid_bit4
