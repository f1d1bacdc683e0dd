* capbank_mid: the interstage trim bank. 3-bit binary switched cap_cmim from M1's drain d1 (top) to vss.
* It tunes the d1 tank (Lint with the capacitance at d1: M1's drain, Cc into M2's gate, wiring), so the
* code re-centres the interstage resonance, and with it the interstage gain, on 4.4 GHz. (A bank at the
* shared node in parallel with the bypass could not do this: more capacitance there only grounds M2's
* source better, so the gain would rise monotonically with code and the bank would correct nothing.)
* Bit k holds 2^k unit capacitors (separate instances) in series with an NMOS switch to vss; an off switch's
* node is pulled to vdd through rppd from the inverted code (reverse-biased junction, lower off capacitance).
* The d1 tank has a Q near 2 (M1 has no cascode: its output resistance at Vds 0.3 V and its Cgd feedback
* through the matched input load d1 to about 60 ohm), so a +-9 % bank moved the interstage gain by 0.05 dB
* only (run: sp_full at tt, 5 um units). The bank therefore spans about +-20 % of the d1 capacitance, which
* puts the gain peak inside the code range at every corner (0.23 to 0.69 dB above the better end; run:
* sp_full at the five corners, Lint 1.2 nH).
* Unit: 8 um x 8 um cap_cmim, 97 fF. Unit switch 80 um: Ron 11.5 ohm at ss, 85 C, gate 1.08 V (924 ohm um),
* so Q = 32 at 4.4 GHz; its off capacitance (50 fF) leaves 33 fF in series with an off unit, so one LSB
* steps d1 by about 64 fF.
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
xc1 top n1 cap_cmim w=8u l=8u   $ unit capacitor, one instance each
xsw n1 g bot vss sg13_lv_nmos w=80u l=0.13u ng=16   $ 1 x the unit switch (5 um fingers), so every bit has the same Q
xru n1 cb vss rppd w=0.5u l=20u b=19   $ about 210 kOhm (20 x 20 um serpentine): pulls an off switch node to vdd from cb; high enough to keep the off branch Q above 60
xi1 cb c enb vdd vss ctl_nor2   $ cb = not c while en = 1; 0 while en = 0, so no off switch holds vdd across it (leakage)
xi2 g cb vdd vss ctl_inv   $ g = c while en = 1; every switch on while en = 0
.ends capbank_mid_bit1

.subckt capbank_mid_bit2 top bot vdd vss enb c
xc1 top n1 cap_cmim w=8u l=8u   $ unit capacitor, one instance each
xc2 top n1 cap_cmim w=8u l=8u
xsw n1 g bot vss sg13_lv_nmos w=160u l=0.13u ng=32   $ 2 x the unit switch, so every bit has the same Q
xru n1 cb vss rppd w=0.5u l=20u b=19   $ about 210 kOhm (20 x 20 um serpentine): pulls an off switch node to vdd from cb; high enough to keep the off branch Q above 60
xi1 cb c enb vdd vss ctl_nor2   $ cb = not c while en = 1; 0 while en = 0, so no off switch holds vdd across it (leakage)
xi2 g cb vdd vss ctl_inv   $ g = c while en = 1; every switch on while en = 0
.ends capbank_mid_bit2

.subckt capbank_mid_bit4 top bot vdd vss enb c
xc1 top n1 cap_cmim w=8u l=8u   $ unit capacitor, one instance each
xc2 top n1 cap_cmim w=8u l=8u
xc3 top n1 cap_cmim w=8u l=8u
xc4 top n1 cap_cmim w=8u l=8u
xsw n1 g bot vss sg13_lv_nmos w=320u l=0.13u ng=64   $ 4 x the unit switch, so every bit has the same Q
xru n1 cb vss rppd w=0.5u l=20u b=19   $ about 210 kOhm (20 x 20 um serpentine): pulls an off switch node to vdd from cb; high enough to keep the off branch Q above 60
xi1 cb c enb vdd vss ctl_nor2   $ cb = not c while en = 1; 0 while en = 0, so no off switch holds vdd across it (leakage)
xi2 g cb vdd vss ctl_inv   $ g = c while en = 1; every switch on while en = 0
.ends capbank_mid_bit4
