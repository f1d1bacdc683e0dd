Provant LNA: the whole circuit from a supply ramp and enable amplifies a 4.4 GHz tone (full range)
* vdd ramps 0 to vdd in 1 us; en rises at 1 us (1 ns edge, through 1 kOhm); the codes follow the supply.
* A -40 dBm tone (available power from the 50 ohm source) starts at 4 us. tools/post_tone.tcl takes the
* DFT of rfout and of the source's open-circuit voltage over whole periods from 4.005 to 4.015 us and prints
* gain_db = 20 log10(2 |Vout| / |Vemf|), the transducer gain into 50 ohm. idle_pp_mv is rfout's
* peak-to-peak over 3.5 to 3.99 us, before the tone: an idle oscillation would show there.
* The run stops 16 ns after the tone starts and the DFT takes 4.005 to 4.015 us (44 periods): the tone's
* picosecond steps cost most of the run, and the tanks' turn-on transient (Q 2 to 5: 0.4 ns) has died by
* 5 ns. On the extraction at tt one run to 4.04 us read 21.5188 dB over 4.01-4.04 us and 21.5213 dB over
* 4.005-4.015 us. The ramp, the enable, the 3 us of settling before the tone and the idle window are kept.
.include ../ip/lna.spice
.include bondwire.spice
.include ../trim/codes.spice
.include pins.spice
.param vdd=1.2 code_in={cin_full} code_mid={cmid_full}
.param vemf = {sqrt(8*50*1e-7)}
vdd vdd 0 pwl(0 0 1u {vdd})
ven en_s 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_s en 1k
xpins vdd listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna_pins listen_on=0 code_in={code_in} code_mid={code_mid}
xoff det_en az cmp_clk 0 search_off
vsrc emf 0 dc 0 sin(0 {vemf} 4.4e9 4u)
rsrc emf rfin 50
cpad1 rfin 0 100f
xdut rfin rfout vdd 0 vss_in en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 det_en az cmp_clk cmp_out lna
xbwin vss_in 0 bondwire n=2          $ the input loop's two ground bondwires, counted into Ls
cpad2 rfout 0 100f
rload rfout 0 50
.control
save v(rfout) v(emf) i(vdd)
tran 1n 4.016u
meas tran idle_pp pp v(rfout) from=3.5u to=3.99u
meas tran idd_a avg i(vdd) from=3.5u to=3.99u
let idle_pp_mv = idle_pp*1000
let idd_ma = -idd_a*1000
print idle_pp_mv idd_ma
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(emf) v(rfout)
.endc
