Provant LNA: settling of the bias and the tanks after the steps that the start-up search makes
* no tone; the supply steady from the start, en rising at 0.1 us, then a single-bit step of cin (0 to 1),
* the most significant bit of cmid (the chosen code to code + 4), listen on and listen off; tools/post_settle.tcl
* takes the time until g1, d1 and the stack current stay within their bounds after each step
.include ../ip/lna.spice
.include bondwire.spice
.include ../trim/codes.spice
.include pins.spice

.param t_en = 0.1u t_cin = 4.1u t_cmid = 6.6u t_lon = 7.6u t_loff = 10.6u
.param cm = {cmid_full}
.func lvl(b) {b * vdd}

vdd   vdd 0 {vdd}
ven   en_s 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
ren   en_s en 1k
vls   ls_s 0 pwl(0 0 {t_lon} 0 {t_lon + 1n} {vdd} {t_loff} {vdd} {t_loff + 1n} 0)
rls   ls_s listen 1k
vci0  ci0_s 0 pwl(0 0 {t_cin} 0 {t_cin + 1n} {vdd})
rci0  ci0_s cin0 1k
vci1  ci1_s 0 0
rci1  ci1_s cin1 1k
vci2  ci2_s 0 0
rci2  ci2_s cin2 1k
vcm0  cm0_s 0 {lvl(bit0(cm))}
rcm0  cm0_s cmid0 1k
vcm1  cm1_s 0 {lvl(bit1(cm))}
rcm1  cm1_s cmid1 1k
vcm2  cm2_s 0 pwl(0 {lvl(bit2(cm))} {t_cmid} {lvl(bit2(cm))} {t_cmid + 1n} {lvl(1 - bit2(cm))})
rcm2  cm2_s cmid2 1k

rdet  vdd det_en 1k                 $ the detector on, as during a search
raz   az 0 1k
rclk  cmp_clk 0 1k
xdut  rfin rfout vdd 0 vss_in en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 det_en az cmp_clk cmp_out lna
vstk  vss_in vss_bw 0
xbwin vss_bw 0 bondwire n=2
rs    rfin 0 50
cpi   rfin 0 100f
cpo   rfout 0 100f
rl    rfout 0 50

.save v(xdut.xcore.g1) v(xdut.d1) i(vstk)
.control
tran 1n 13.6u 0 20n
let g1 = v(xdut.xcore.g1)
let d1 = v(xdut.d1)
let istack = i(vstk)
set wr_singlescale
set wr_vecnames
wrdata settle.txt g1 d1 istack
.endc
.end
