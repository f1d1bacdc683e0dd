Provant LNA: S-parameters, listen range, the corner's listen trim codes
* 50 ohm ports through 100 fF of pad at rfin and rfout, 2 to 7 GHz (sp.txt, read by tools/post_sp.tcl).
.include ../ip/lna.spice
.include bondwire.spice
.include ../trim/codes.spice
.param vdd=1.2 listen_on=1 code_in={cin_listen} code_mid={cmid_listen}
.include fixture.spice
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
cpad1 rfin 0 100f
xdut rfin rfout vdd 0 vss_in en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 det_en az cmp_clk cmp_out lna
xbwin vss_in 0 bondwire n=2          $ the input loop's two ground bondwires, counted into Ls
cpad2 rfout 0 100f
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
set wr_singlescale
set wr_vecnames
op
let idd_ma = -i(vdd)*1000
print idd_ma
sp lin 101 2e9 7e9
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
