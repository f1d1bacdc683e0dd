Provant LNA: stability factors from 0.1 to 20 GHz, both ranges, chosen and extreme code pairs
* S-parameters at 200 points a decade, written for each case as stab_<range>_<cin>_<cmid>.txt; the chosen
* pair of each range and the four extreme pairs (0,0) (0,7) (7,0) (7,7). tools/post_stab.tcl prints the
* least Rollett K and the largest |Delta| over all of them.
.include ../ip/lna.spice
.include bondwire.spice
.include ../trim/codes.spice
.param vdd=1.2 listen_on=0 code_in={cin_full} code_mid={cmid_full}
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
sp dec 200 0.1e9 20.3e9
wrdata stab_full_chosen.txt s_1_1 s_2_1 s_1_2 s_2_2
foreach r 0 1
  foreach ci 0 7
    foreach cm 0 7
      alterparam listen_on = $r
      alterparam code_in = $ci
      alterparam code_mid = $cm
      reset
      sp dec 200 0.1e9 20.3e9
      wrdata stab_r{$r}_{$ci}_{$cm}.txt s_1_1 s_2_1 s_1_2 s_2_2
    end
  end
end
alterparam listen_on = 1
alterparam code_in = {cin_listen}
alterparam code_mid = {cmid_listen}
reset
sp dec 200 0.1e9 20.3e9
wrdata stab_listen_chosen.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
