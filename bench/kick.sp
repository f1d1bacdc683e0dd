Provant LNA: internal stability, the response of rfout to a kick
* Review R8: K and Delta see only the ports, so an internal mode is shown to die here. From the operating
* point, at 1 ns, a 10 mV step of the 50 ohm source (20 ps edge) and a 20 mV step of the supply (20 ps edge)
* kick every mode at once; rfout is recorded to 25 ns, for both ranges and the four extreme code pairs
* (kick_<range>_<cin>_<cmid>.txt). tools/post_kick.tcl judges the envelope after the ordinary ringing
* (from 8 ns after the kick, 2 ns windows to 24 ns after it): it must keep falling, window by window, to the
* numerical floor.
* Integration: trapezoidal, set here after the configuration's gear. Gear (BDF2) damps an undamped 5 GHz
* mode numerically with a time constant of 9.3 ns at 8 ps steps, so a mode that grows with a 50 ns time
* constant (review R8's case) was judged stable: tests/cases/kick_growth.cir read decay 0.29 with no rising
* step under gear at 8 ps, and decay 1.30 with 7 rising steps (growing) under trap at 16 ps. Trap has no such
* damping, so the steps may be 16 ps (the judge takes up to 20 ps): 4.4 to 5.5 GHz at 11 or more points a period.
* Cut for CI time (review D7; the deck before took 62 ns at 8 ps, 9 min a corner on the extraction): the kick
* at 1 ns, not 2 ns (the operating point needs no quiet time before it), and the judged span 8 to 24 ns after
* the kick, not 8 to 60 ns: eight windows, in which a mode of review R8's kind (50 ns growth) rises 4 % a
* window and is counted at every window where it stands above the 10 uV floor. What the 60 ns run saw
* beyond that: a growing mode that starts under the floor 8 ns after the kick and crosses it between 24 and
* 60 ns after it, that is one kicked to under 1/1000 of the kick's size.
.option method=trap
.include ../ip/lna.spice
.include bondwire.spice
.include pins.spice
.param vdd=1.2 listen_on=0 code_in=0 code_mid=0
vdd vdd 0 pwl(0 {vdd} 1n {vdd} 1.02n {vdd+0.02})
ren vdd en 1k
xpins vdd listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna_pins listen_on={listen_on} code_in={code_in} code_mid={code_mid}
xoff det_en az cmp_clk 0 search_off
vsrc emf 0 pwl(0 0 1n 0 1.02n 10m)
rsrc emf rfin 50
cpad1 rfin 0 100f
xdut rfin rfout vdd 0 vss_in en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 det_en az cmp_clk cmp_out lna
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
      tran 16p 25n 0 16p
      wrdata kick_r{$r}_{$ci}_{$cm}.txt v(rfout)
    end
  end
end
.endc
