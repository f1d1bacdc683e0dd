Provant LNA: input third-order intercept, full range, two tones at 4.39 and 4.41 GHz
* Each tone has -30 dBm of available power from the 50 ohm source. From the operating point, after 20 ns
* of settling, tools/post_tone.tcl takes the DFT of rfout over 20 to 120 ns (two periods of the 20 MHz
* spacing) at f1, f2, 2f1-f2 and 2f2-f1 and prints iip3_dbm.
.include ../ip/lna.spice
.include bondwire.spice
.include ../trim/codes.spice
.param vdd=1.2 listen_on=0 code_in={cin_full} code_mid={cmid_full}
.include fixture.spice
.param vtone = {sqrt(8*50*1e-6)}
vsrc emf1 0 dc 0 sin(0 {vtone} 4.39e9)
vsrc2 emf emf1 dc 0 sin(0 {vtone} 4.41e9)
rsrc emf rfin 50
cpad1 rfin 0 100f
xdut rfin rfout vdd 0 vss_in en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 det_en az cmp_clk cmp_out lna
xbwin vss_in 0 bondwire n=2          $ the input loop's two ground bondwires, counted into Ls
cpad2 rfout 0 100f
rload rfout 0 50
.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(emf) i(vdd)
op
let idd_ma = -i(vdd)*1000
print idd_ma
tran 5p 120n
wrdata tone.txt v(emf) v(rfout)
.endc
