Provant LNA: the start-up search's detector on the whole LNA (full range), tone and code steps at 4.4 GHz
* One 150 ns run at the chosen pair (cin, cmid) and its cmid neighbours, the detector on throughout:
*   0-30 ns -45 dBm, 30-60 ns -25 dBm at (cin, cmid); then at -35 dBm: 60-90 ns cmid - 1, 90-120 ns cmid,
*   120-150 ns cmid + 1, so that each pair is read after a step of one code (the fall from -25 dBm settles
*   in the first, and what is left of it reads cmid - 1 high: against the margin, not for it).
* vdet is averaged over the last 5 ns of each step (the detector settles in 30 ns); its level with no tone is
* the transient's first point (the operating point, before the tone). Before it, S21 at
* 4.4 GHz with det_en on and off at the chosen pair, and on at both neighbours, from the same port.
.include ../ip/lna.spice
.include bondwire.spice
.include ../trim/codes.spice
.include pins.spice
.param cin = {cin_full} cm = {cmid_full}
.param cmlo = {max(cm - 1, 0)} cmhi = {min(cm + 1, 7)}
* for the S-parameters alone: cmid offset (-1, 0, 1) and the detector's enable
.param dcm = 0 deton = 1
.param cmsp = {min(max(cm + dcm, 0), 7)}
.param a45 = {sqrt(8*50*10**(-4.5)/1000)} a35 = {sqrt(8*50*10**(-3.5)/1000)} a25 = {sqrt(8*50*10**(-2.5)/1000)}
.func lvl(b) {b * vdd}

vdd   vdd 0 {vdd}
ren   vdd en 1k
rls   listen 0 1k
vdet  det_s 0 dc {deton * vdd}
rdet  det_s det_en 1k
raz   az 0 1k
rclk  cmp_clk 0 1k
vci0  ci0_s 0 {lvl(bit0(cin))}
rci0  ci0_s cin0 1k
vci1  ci1_s 0 {lvl(bit1(cin))}
rci1  ci1_s cin1 1k
vci2  ci2_s 0 {lvl(bit2(cin))}
rci2  ci2_s cin2 1k
* cmid: the S-parameters' code as dc, the steps for the transient
vcm0  cm0_s 0 dc {lvl(bit0(cmsp))} pwl(0 {lvl(bit0(cm))} 60n {lvl(bit0(cm))} 60.2n {lvl(bit0(cmlo))} 90n {lvl(bit0(cmlo))} 90.2n {lvl(bit0(cm))} 120n {lvl(bit0(cm))} 120.2n {lvl(bit0(cmhi))})
rcm0  cm0_s cmid0 1k
vcm1  cm1_s 0 dc {lvl(bit1(cmsp))} pwl(0 {lvl(bit1(cm))} 60n {lvl(bit1(cm))} 60.2n {lvl(bit1(cmlo))} 90n {lvl(bit1(cmlo))} 90.2n {lvl(bit1(cm))} 120n {lvl(bit1(cm))} 120.2n {lvl(bit1(cmhi))})
rcm1  cm1_s cmid1 1k
vcm2  cm2_s 0 dc {lvl(bit2(cmsp))} pwl(0 {lvl(bit2(cm))} 60n {lvl(bit2(cm))} 60.2n {lvl(bit2(cmlo))} 90n {lvl(bit2(cmlo))} 90.2n {lvl(bit2(cm))} 120n {lvl(bit2(cm))} 120.2n {lvl(bit2(cmhi))})
rcm2  cm2_s cmid2 1k

* port 1 holds the source's 50 ohm in every analysis; btone adds the stepped tone in series (zero in AC)
vp1   emf 0 dc 0 ac 1 portnum 1 z0 50
btone rfin_s emf v = (time < 30n ? a45 : time < 60n ? a25 : a35) * sin(2*pi*4.4e9*time)
rser  rfin_s rfin 1m
cpi   rfin 0 100f
xdut  rfin rfout vdd 0 vss_in en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 det_en az cmp_clk cmp_out lna
xbwin vss_in 0 bondwire n=2
cpo   rfout 0 100f
vp2   rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 1 4.4e9 4.4e9
let s21_on = db(s_2_1)
set s_on = "$&s21_on"
alterparam deton = 0
reset
sp lin 1 4.4e9 4.4e9
let s21_off = db(s_2_1)
set s_off = "$&s21_off"
alterparam deton = 1
alterparam dcm = -1
reset
sp lin 1 4.4e9 4.4e9
let s21_lo = db(s_2_1)
set s_lo = "$&s21_lo"
alterparam dcm = 1
reset
sp lin 1 4.4e9 4.4e9
let s21_hi = db(s_2_1)
set s_hi = "$&s21_hi"
alterparam dcm = 0
reset
save v(xdut.vdet) i(vdd)
tran 10p 150n
meas tran v45 avg v(xdut.vdet) from=25n to=30n
meas tran v25 avg v(xdut.vdet) from=55n to=60n
meas tran vlo avg v(xdut.vdet) from=85n to=90n
meas tran v35 avg v(xdut.vdet) from=115n to=120n
meas tran vhi avg v(xdut.vdet) from=145n to=150n
meas tran idd_a avg i(vdd) from=115n to=120n
let pdet_lna_v0_mv = v(xdut.vdet)[0]*1000
let pdet_lna_v45_mv = v45*1000
let pdet_lna_v35_mv = v35*1000
let pdet_lna_v25_mv = v25*1000
let pdet_lna_slope_45_35_mv_db = (v35 - v45)*100
let pdet_lna_slope_35_25_mv_db = (v25 - v35)*100
let pdet_lna_step_lo_mv = (vlo - v35)*1000
let pdet_lna_step_hi_mv = (vhi - v35)*1000
let m1 = -pdet_lna_step_lo_mv
let m2 = -pdet_lna_step_hi_mv
let pdet_lna_pair_margin_mv = (m1 lt m2)*m1 + (m1 ge m2)*m2
let pdet_lna_s21_on_db = $s_on
let pdet_lna_s21_onoff_db = abs($s_on - $s_off)
let pdet_lna_s21_lo_db = $s_lo - $s_on
let pdet_lna_s21_hi_db = $s_hi - $s_on
let pdet_lna_idd_ma = -idd_a*1000
print pdet_lna_v0_mv pdet_lna_v45_mv pdet_lna_v35_mv pdet_lna_v25_mv pdet_lna_slope_45_35_mv_db pdet_lna_slope_35_25_mv_db
print pdet_lna_step_lo_mv pdet_lna_step_hi_mv pdet_lna_pair_margin_mv pdet_lna_s21_on_db pdet_lna_s21_onoff_db pdet_lna_s21_lo_db pdet_lna_s21_hi_db pdet_lna_idd_ma
.endc
.end
