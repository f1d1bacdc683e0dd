* lna_package: the LNA in its package (architecture.md, Package, decoupling and current density; design
* review D2, S2). The board holds the supply, the RF ports, their pads and the control-pin drivers on its
* ground, node 0; the die reaches it through bond wires (bench/bondwire.spice, each 0.5 nH and 0.05 ohm
* unless stated):
*   vdd     one pad, one wire of 1 nH and 0.1 ohm from the board's supply vdd to the die's vdd_die
*   vss     eight pads, eight wires (n=8, downbonds to the package's ground paddle): the die's ground vss_die
*           (the core's vss: decoupling, Cbyp, Ctap2, the bias, the output's return) to the board's ground.
*           Two wires (0.25 nH) left K at -0.3 to 0.2 at the five corners: M1's drain current returns
*           through Cbyp to vss and so crosses both grounds' wires (doc/failures.md); eight (62 pH) hold K >= 1.3
*   vss_in  two pads, two wires (n=2): the input loop's return (Ls, bank_gs's side, the input pad's ground)
*           to the board's ground, as in every bench (counted into Ls)
*   det_en, az, cmp_clk: held low on the die (lna_cal once done), search_off to vss_die
*   rfin, rfout, en, listen and the six code pins: on the board's nets as they are (the RF pads' 100 fF
*           and the ports are the bench's, on node 0)
* Ports: rfin rfout vdd (the board's supply) en listen cin0 cin1 cin2 cmid0 cmid1 cmid2. The deck includes
* the lna (ip/lna.spice) and bench/bondwire.spice beside this file.
.subckt lna_package rfin rfout vdd en listen cin0 cin1 cin2 cmid0 cmid1 cmid2
xbwvdd vdd vdd_die bondwire n=1 lw=1n rw=0.1
xbwvss vss_die 0 bondwire n=8
xbwin vss_in 0 bondwire n=2
xlna rfin rfout vdd_die vss_die vss_in en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 det_en az cmp_clk cmp_out lna
xoff det_en az cmp_clk vss_die search_off
.ends lna_package
