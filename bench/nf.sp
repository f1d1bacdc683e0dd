Provant LNA: noise figure at 4.4 GHz, full range, the corner's trim codes
* The 50 ohm source and load are silent (noisy=0): ngspice would give a resistor the die temperature, and
* temp=16.85 gives it 317 K at any temperature (review R3). tools/post_nf.tcl takes
* F = 1 + inoise^2 / (4 k 290 K 50 ohm), and the share of the bias devices, chosen by their nets (review R4).
.include ../ip/lna.spice
.include bondwire.spice
.include ../trim/codes.spice
.param vdd=1.2 listen_on=0 code_in={cin_full} code_mid={cmid_full}
.include fixture.spice
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
cpad1 rfin 0 100f
xdut rfin rfout vdd 0 vss_in en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 det_en az cmp_clk cmp_out lna
xbwin vss_in 0 bondwire n=2          $ the input loop's two ground bondwires, counted into Ls
cpad2 rfout 0 100f
rload rfout 0 50 noisy=0
.control
op
let idd_ma = -i(vdd)*1000
print idd_ma
set numdgt=12
noise v(rfout) vsrc lin 1 4.4e9 4.4e9 1
print all > noise.txt
.endc
