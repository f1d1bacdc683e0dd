* loop_circuit: lna_cal (bench/loop_top.sv, compiled by the including deck into loop_top) under d_cosim with
* the whole LNA, for bench/loop.sp and bench/quick.sp. The deck sets cin and cm (the trim table's pair),
* hcm (the held cmid) and atone (the tone's open-circuit peak, V).
.model dcos d_cosim simulation="ivlng" sim_args=["loop_top"] delay=10p
.model tod adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model toa dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
* the tone's gate: 0 to 1 over 2 ns
.model tog dac_bridge out_low=0 out_high=1 t_rise=2n t_fall=2n
* a code bit leaves lna_cal as its xor with the held bit: the bridge turns it back into the pin's level
.model tci0 dac_bridge out_low={lvl(bit0(cin))} out_high={lvl(1 - bit0(cin))} t_rise=50p t_fall=50p
.model tci1 dac_bridge out_low={lvl(bit1(cin))} out_high={lvl(1 - bit1(cin))} t_rise=50p t_fall=50p
.model tci2 dac_bridge out_low={lvl(bit2(cin))} out_high={lvl(1 - bit2(cin))} t_rise=50p t_fall=50p
.model tcm0 dac_bridge out_low={lvl(bit0(hcm))} out_high={lvl(1 - bit0(hcm))} t_rise=50p t_fall=50p
.model tcm1 dac_bridge out_low={lvl(bit1(hcm))} out_high={lvl(1 - bit1(hcm))} t_rise=50p t_fall=50p
.model tcm2 dac_bridge out_low={lvl(bit2(hcm))} out_high={lvl(1 - bit2(hcm))} t_rise=50p t_fall=50p

vdd   vdd 0 {vdd}
ren   vdd en 1k
vclk  clk 0 pulse(0 {vdd} 0.95n 100p 100p 4.9n 10n)
* reset: a falling edge at 0.03 ns (lna_cal's reset is asynchronous, on its falling edge)
vrst  rst 0 pwl(0 {vdd} 0.03n {vdd} 0.031n 0 0.06n 0 0.061n {vdd})
vhci0 hci0 0 {lvl(bit0(cin))}
vhci1 hci1 0 {lvl(bit1(cin))}
vhci2 hci2 0 {lvl(bit2(cin))}
vhcm0 hcm0 0 {lvl(bit0(hcm))}
vhcm1 hcm1 0 {lvl(bit1(hcm))}
vhcm2 hcm2 0 {lvl(bit2(hcm))}
* the trim table's cmid, read back in the control block (rounded there: the source reads 2.000000000002)
vcmx  cmx 0 {cm}
rcmx  cmx 0 1meg
ain   [clk rst cmp_out hci0 hci1 hci2 hcm0 hcm1 hcm2] [dclk drst dcmp dhci0 dhci1 dhci2 dhcm0 dhcm1 dhcm2] tod
acal  [dclk drst dcmp dhci0 dhci1 dhci2 dhcm0 dhcm1 dhcm2] [dxci0 dxci1 dxci2 dxcm0 dxcm1 dxcm2 dlsn daz dclkc ddet ddone dtone dkf0 dkf1 dkf2 dkl0 dkl1 dkl2] dcos
aci0  [dxci0] [ci0_s] tci0
aci1  [dxci1] [ci1_s] tci1
aci2  [dxci2] [ci2_s] tci2
acm0  [dxcm0] [cm0_s] tcm0
acm1  [dxcm1] [cm1_s] tcm1
acm2  [dxcm2] [cm2_s] tcm2
actl  [dlsn daz dclkc ddet ddone] [lsn_s az cmp_clk det_dig done] toa
atone [dtone] [tone_on] tog
akept [dkf0 dkf1 dkf2 dkl0 dkl1 dkl2] [kf0 kf1 kf2 kl0 kl1 kl2] toa
rci0  ci0_s cin0 1k
rci1  ci1_s cin1 1k
rci2  ci2_s cin2 1k
rcm0  cm0_s cmid0 1k
rcm1  cm1_s cmid1 1k
rcm2  cm2_s cmid2 1k
rlsn  lsn_s listen 1k
* the detector on from the operating point (lna_cal's det_en, det_dig, rises at the start)
rdet  vdd det_en 1k
rdd   det_dig 0 1meg
rdn   done 0 1meg
rtg   tone_on 0 1meg
rkf0  kf0 0 1meg
rkf1  kf1 0 1meg
rkf2  kf2 0 1meg
rkl0  kl0 0 1meg
rkl1  kl1 0 1meg
rkl2  kl2 0 1meg

btone emf 0 v = {atone} * v(tone_on) * sin(2*pi*4.4e9*time)
rsrc  emf rfin 50
cpi   rfin 0 100f
xdut  rfin rfout vdd 0 vss_in en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 det_en az cmp_clk cmp_out lna
xbwin vss_in 0 bondwire n=2
cpo   rfout 0 100f
rl    rfout 0 50

