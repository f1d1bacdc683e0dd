* lna: the Provant 4.4 GHz current-reused LNA, top level. The drawn core (lna_core) plus the four lumped
* inductors outside it (models/inductor_q10.spice: series L and R, Q = 10 at 4.4 GHz).
* Ports: rfin rfout vdd vss vss_in en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 det_en az cmp_clk cmp_out.
*   vss: the core's ground (bias, decoupling, Cbyp, Ctap2, the output's return), on its own bondwires.
*   vss_in: the input loop's ground, Ls's return, on two bondwires of its own (review S2): one wire shared with
*   the output's return would put the 50 ohm load's current in series with the input loop. The two wires
*   (0.25 nH, 0.025 ohm together; bench/bondwire.spice) are counted into Ls, so the lumped Ls below is the
*   degeneration less 0.25 nH. The core keeps vss alone: two grounds that both tap the substrate are one net
*   to the extraction, so vss_in enters no core device (M1's source returns through s1 and Ls).
*   en = 1 runs the IP, en = 0 draws under 1 uA; listen = 1 selects the low-power listen range.
*   cin2..0: input bank code (bank_gs), cmid2..0: interstage bank code (bank_mid); binary, bit 0 the LSB,
*   1.2 V CMOS levels, static while the IP runs.
*   det_en az cmp_clk in, cmp_out out: the start-up search's detector and comparator at d2, driven by lna_cal
*   (rtl/lna_cal.sv); det_en = 0 holds both off (under 10 nA each) and leaves d2's load as it is on.
.include ../models/inductor_q10.spice
.include lna_core.spice
.include pdet.spice
.include cmpaz.spice
.subckt lna rfin rfout vdd vss vss_in en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 det_en az cmp_clk cmp_out
xlg rfin rfg ind_q10 l=4.5n     $ gate inductor: with Ls, resonates the input loop's capacitance at 4.4 GHz; 4.5 nH centres S11 in both views of the RF transistors and on the package (Rg 10 ohm, Rg2 20 ohm; 3.75-4.55 nH swept on the extraction)
xls s1 vss_in ind_q10 l=0.3n    $ source degeneration: Re(Zin) = Rg + gm1 Ls / Ct, Ls = this 0.3 nH plus vss_in's two bondwires (0.25 nH), 0.55 nH in all: with Rg cut to 10 ohm, more Ls keeps Re(Zin) near 50 ohm (0.15-0.45 nH swept on the extraction)
xlint d1 sh ind_q10 l=1.2n      $ interstage inductor: with bank_mid at code 3 the gain peaks at every corner (1.1 nH put the peak at code 5); carries the stack current
xlout vdd d2 ind_q10 l=1.15n    $ output inductor: the d2 tank, tapped to 50 ohm by Ctap1/Ctap2; carries the stack current
xcore rfg s1 d1 sh d2 rfout vdd vss en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna_core
xpdet d2 vdet vdd vss det_en pdet                  $ tone power at d2, off the drawn core for now
xcmp vdet cmp_out vdd vss det_en az cmp_clk cmpaz  $ auto-zeroed comparator of the detector's output
.ends lna
