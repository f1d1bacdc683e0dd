* capbank_gs: the input trim bank. 3-bit binary switched cap_cmim between M1's gate (top) and source (bot).
* It trims Ct = Cgs1 + Cex, which sets the input resonance with Lg + Ls and Re(Zin) = gm1 Ls / Ct: the code
* re-centres the input match against process, supply and temperature (and the cap_cmim's own +-10 %).
* Bit k holds 2^k unit capacitors (separate instances, so each draws its own mismatch) in series with an NMOS
* switch to bot. An off switch has its floating node pulled to vdd through rppd from the inverted code, so its
* drain junction stays reverse biased (lower off capacitance, no forward conduction on the swing); an on switch
* sees that resistor tied to 0 V, so no static current flows. Codes are static 1.2 V CMOS pins, buffered here.
* Unit: 3.4 um x 3.4 um cap_cmim, 17.9 fF (1.5 fF/um2 plus edge). Unit switch 14 um: Ron 66 ohm at ss, 85 C,
* gate 1.08 V (924 ohm um, simulated), so Q = 1/(w Cu Ron) = 30 at 4.4 GHz; its off capacitance (0.62 fF/um,
* 8.7 fF) leaves 5.8 fF in series with an off unit, so one LSB steps Ct by about 12 fF.
* Ports: top bot vdd vss en c0 c1 c2 (c0 the LSB). Its code gates are ctl_inv and ctl_nor2 (ip/ctl_inv.spice,
* ip/ctl_nor2.spice, included by lna_core). With en = 0 every switch is on and every pull-up is at 0 V, so
* no wide switch leaks with vdd across it (1.0 uA at ff_hot before this gating).
.subckt capbank_gs top bot vdd vss en c0 c1 c2
xie enb en vdd vss ctl_inv   $ enb = not en, for the bits' pull-up gating
xb0 top bot vdd vss enb c0 capbank_gs_bit1
xb1 top bot vdd vss enb c1 capbank_gs_bit2
xb2 top bot vdd vss enb c2 capbank_gs_bit4
.ends capbank_gs

.subckt capbank_gs_bit1 top bot vdd vss enb c
xc1 top n1 cap_cmim w=3.4u l=3.4u   $ unit capacitor, one instance each
xsw n1 g bot vss sg13_lv_nmos w=14u l=0.13u ng=2   $ 1 x the unit switch, so every bit has the same Q
xru n1 cb vss rppd w=0.5u l=20u b=19   $ about 210 kOhm (20 x 20 um serpentine): pulls an off switch node to vdd from cb; high enough to keep the off branch Q above 60
xi1 cb c enb vdd vss ctl_nor2   $ cb = not c while en = 1; 0 while en = 0, so no off switch holds vdd across it (leakage)
xi2 g cb vdd vss ctl_inv   $ g = c while en = 1; every switch on while en = 0
.ends capbank_gs_bit1

.subckt capbank_gs_bit2 top bot vdd vss enb c
xc1 top n1 cap_cmim w=3.4u l=3.4u   $ unit capacitor, one instance each
xc2 top n1 cap_cmim w=3.4u l=3.4u
xsw n1 g bot vss sg13_lv_nmos w=28u l=0.13u ng=4   $ 2 x the unit switch, so every bit has the same Q
xru n1 cb vss rppd w=0.5u l=20u b=19   $ about 210 kOhm (20 x 20 um serpentine): pulls an off switch node to vdd from cb; high enough to keep the off branch Q above 60
xi1 cb c enb vdd vss ctl_nor2   $ cb = not c while en = 1; 0 while en = 0, so no off switch holds vdd across it (leakage)
xi2 g cb vdd vss ctl_inv   $ g = c while en = 1; every switch on while en = 0
.ends capbank_gs_bit2

.subckt capbank_gs_bit4 top bot vdd vss enb c
xc1 top n1 cap_cmim w=3.4u l=3.4u   $ unit capacitor, one instance each
xc2 top n1 cap_cmim w=3.4u l=3.4u
xc3 top n1 cap_cmim w=3.4u l=3.4u
xc4 top n1 cap_cmim w=3.4u l=3.4u
xsw n1 g bot vss sg13_lv_nmos w=56u l=0.13u ng=8   $ 4 x the unit switch, so every bit has the same Q
xru n1 cb vss rppd w=0.5u l=20u b=19   $ about 210 kOhm (20 x 20 um serpentine): pulls an off switch node to vdd from cb; high enough to keep the off branch Q above 60
xi1 cb c enb vdd vss ctl_nor2   $ cb = not c while en = 1; 0 while en = 0, so no off switch holds vdd across it (leakage)
xi2 g cb vdd vss ctl_inv   $ g = c while en = 1; every switch on while en = 0
.ends capbank_gs_bit4
