Provant LNA in its package: S-parameters at 4.4 GHz and stability from 0.1 to 20 GHz, chosen and extreme codes
* The fixture of sp_full.sp and stab.sp (50 ohm ports through 100 fF of pad at rfin and rfout, on the board's
* ground), with the die behind its bond wires (package.spice: vdd one pad of 1 nH and 0.1 ohm; vss eight pads,
* 8 x 0.5 nH and 0.05 ohm; vss_in two pads, 2 x 0.5 nH and 0.05 ohm). Design review D2, S2.
* sp.txt, full range at the corner's chosen codes, 2 to 7 GHz: tools/post_sp.tcl prints s21_db, s11_db at
* 4.4 GHz (and s22_db, flatness_db). stab_*.txt, 0.1 to 20 GHz at 200 points a decade, both ranges, the
* chosen pair of each and the four extreme pairs (0,0) (0,7) (7,0) (7,7): tools/post_stab.tcl prints the
* least K (k_min) and the largest |Delta| (delta_max) over all ten.
.include ../ip/lna.spice
.include ../trim/codes.spice
.include bondwire.spice
.include package.spice
.param vdd=1.2 listen_on=0 code_in={cin_full} code_mid={cmid_full}
.include fixture.spice
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
cpad1 rfin 0 100f
xdut rfin rfout vdd en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna_package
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
