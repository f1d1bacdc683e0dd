Provant LNA: internal stability, the response of rfout to a kick
* Review R8: K and Delta see only the ports, so an internal mode is shown to die here. From the operating
* point, at 2 ns, a 10 mV step of the 50 ohm source (20 ps edge) and a 20 mV step of the supply (20 ps edge)
* kick every mode at once; rfout is recorded to 62 ns, for both ranges and the four extreme code pairs
* (kick_<range>_<cin>_<cmid>.txt). tools/post_kick.tcl judges the envelope after the ordinary ringing:
* it must keep falling, window by window, to the numerical floor.
.include ../ip/lna.spice
.include bondwire.spice
.include pins.spice
.param vdd=1.2 listen_on=0 code_in=0 code_mid=0
vdd vdd 0 pwl(0 {vdd} 2n {vdd} 2.02n {vdd+0.02})
ren vdd en 1k
xpins vdd listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna_pins listen_on={listen_on} code_in={code_in} code_mid={code_mid}
vsrc emf 0 pwl(0 0 2n 0 2.02n 10m)
rsrc emf rfin 50
cpad1 rfin 0 100f
xdut rfin rfout vdd 0 vss_in en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna
xbwin vss_in 0 bondwire n=2          $ the input loop's two ground bondwires, counted into Ls
cpad2 rfout 0 100f
rload rfout 0 50
.control
set wr_singlescale
set wr_vecnames
save v(rfout)
foreach r 0 1
  foreach ci 0 7
    foreach cm 0 7
      alterparam listen_on = $r
      alterparam code_in = $ci
      alterparam code_mid = $cm
      reset
      tran 8p 62n
      wrdata kick_r{$r}_{$ci}_{$cm}.txt v(rfout)
    end
  end
end
.endc
