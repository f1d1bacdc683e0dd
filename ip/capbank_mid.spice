* capbank_mid: the interstage trim bank. 3-bit binary switched cap_cmim from M1's drain d1 (top) to vss.
* It tunes the d1 tank (Lint with the capacitance at d1: M1's drain, Cc into M2's gate, wiring), so the
* code re-centres the interstage resonance, and with it the interstage gain, on 4.4 GHz. (A bank at the
* shared node in parallel with the bypass could not do this: more capacitance there only grounds M2's
* source better, so the gain would rise monotonically with code and the bank would correct nothing.)
* Bit k holds 2^k unit capacitors (separate instances) in series with an NMOS switch to vss; an off switch's
* node is pulled to vdd through rppd from the inverted code (reverse-biased junction, lower off capacitance).
* Unit: 5 um x 5 um cap_cmim, 38.3 fF. Unit switch 31 um: Ron 30 ohm at ss, 85 C, gate 1.08 V, so Q = 31 at
* 4.4 GHz; off capacitance 19 fF leaves 13 fF in series with an off unit, so one LSB steps d1 by about 25 fF,
* and the 7 steps span about +-12 % of the d1 tank's capacitance.
* Ports: top vdd vss c0 c1 c2 (c0 the LSB). Its code buffers are ctl_inv (ip/ctl_inv.spice, included by lna_core).
.subckt capbank_mid top vdd vss c0 c1 c2
xb0 top vss vdd vss c0 capbank_mid_bit1
xb1 top vss vdd vss c1 capbank_mid_bit2
xb2 top vss vdd vss c2 capbank_mid_bit4
.ends capbank_mid

.subckt capbank_mid_bit1 top bot vdd vss c
xc1 top n1 cap_cmim w=5.0u l=5.0u   $ unit capacitor, one instance each
xsw n1 g bot vss sg13_lv_nmos w=31u l=0.13u ng=2   $ 1 x the unit switch, so every bit has the same Q
xru n1 cb vss rppd w=0.5u l=20u b=19   $ about 210 kOhm (20 x 20 um serpentine): pulls an off switch node to vdd from cb; high enough to keep the off branch Q above 60
xi1 cb c vdd vss ctl_inv   $ cb = not c
xi2 g cb vdd vss ctl_inv   $ g = c, buffered
.ends capbank_mid_bit1

.subckt capbank_mid_bit2 top bot vdd vss c
xc1 top n1 cap_cmim w=5.0u l=5.0u   $ unit capacitor, one instance each
xc2 top n1 cap_cmim w=5.0u l=5.0u
xsw n1 g bot vss sg13_lv_nmos w=62u l=0.13u ng=4   $ 2 x the unit switch, so every bit has the same Q
xru n1 cb vss rppd w=0.5u l=20u b=19   $ about 210 kOhm (20 x 20 um serpentine): pulls an off switch node to vdd from cb; high enough to keep the off branch Q above 60
xi1 cb c vdd vss ctl_inv   $ cb = not c
xi2 g cb vdd vss ctl_inv   $ g = c, buffered
.ends capbank_mid_bit2

.subckt capbank_mid_bit4 top bot vdd vss c
xc1 top n1 cap_cmim w=5.0u l=5.0u   $ unit capacitor, one instance each
xc2 top n1 cap_cmim w=5.0u l=5.0u
xc3 top n1 cap_cmim w=5.0u l=5.0u
xc4 top n1 cap_cmim w=5.0u l=5.0u
xsw n1 g bot vss sg13_lv_nmos w=124u l=0.13u ng=8   $ 4 x the unit switch, so every bit has the same Q
xru n1 cb vss rppd w=0.5u l=20u b=19   $ about 210 kOhm (20 x 20 um serpentine): pulls an off switch node to vdd from cb; high enough to keep the off branch Q above 60
xi1 cb c vdd vss ctl_inv   $ cb = not c
xi2 g cb vdd vss ctl_inv   $ g = c, buffered
.ends capbank_mid_bit4
