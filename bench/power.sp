Provant LNA: supply power after start-up, full and listen ranges
* Two LNAs, each on its own supply: one in full range, one in listen. Each supply ramps 0 to vdd in 1 us,
* en rises at 1 us; the supply current is averaged over 3 to 4 us, after settling.
* p_mw (full) and p_listen_mw, in mW; listen_ratio = listen current over full current.
.include ../ip/lna.spice
.include ../trim/codes.spice
.param vdd=1.2
.func bit0(c) {c - 2*floor(c/2)}
.func bit1(c) {floor(c/2) - 2*floor(c/4)}
.func bit2(c) {floor(c/4) - 2*floor(c/8)}
vdd vdd 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vdd})
ven en_s 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_s en 1k
ren2 en_s enl 1k
rlisten listen 0 1k
rlistenl vddl listenl 1k
* codes: full range on the first LNA, listen codes on the second, levels following their supplies
bcin0 ci0_s 0 v = {bit0(cin_full)} * v(vdd)
rcin0 ci0_s cin0 1k
bcin1 ci1_s 0 v = {bit1(cin_full)} * v(vdd)
rcin1 ci1_s cin1 1k
bcin2 ci2_s 0 v = {bit2(cin_full)} * v(vdd)
rcin2 ci2_s cin2 1k
bcmid0 cm0_s 0 v = {bit0(cmid_full)} * v(vdd)
rcmid0 cm0_s cmid0 1k
bcmid1 cm1_s 0 v = {bit1(cmid_full)} * v(vdd)
rcmid1 cm1_s cmid1 1k
bcmid2 cm2_s 0 v = {bit2(cmid_full)} * v(vdd)
rcmid2 cm2_s cmid2 1k
blcin0 lci0_s 0 v = {bit0(cin_listen)} * v(vddl)
rlcin0 lci0_s lcin0 1k
blcin1 lci1_s 0 v = {bit1(cin_listen)} * v(vddl)
rlcin1 lci1_s lcin1 1k
blcin2 lci2_s 0 v = {bit2(cin_listen)} * v(vddl)
rlcin2 lci2_s lcin2 1k
blcmid0 lcm0_s 0 v = {bit0(cmid_listen)} * v(vddl)
rlcmid0 lcm0_s lcmid0 1k
blcmid1 lcm1_s 0 v = {bit1(cmid_listen)} * v(vddl)
rlcmid1 lcm1_s lcmid1 1k
blcmid2 lcm2_s 0 v = {bit2(cmid_listen)} * v(vddl)
rlcmid2 lcm2_s lcmid2 1k
rsrc rfin 0 50
cpad1 rfin 0 100f
xdut rfin rfout vdd 0 en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna
cpad2 rfout 0 100f
rload rfout 0 50
rsrcl rfinl 0 50
cpad1l rfinl 0 100f
xdutl rfinl rfoutl vddl 0 enl listenl lcin0 lcin1 lcin2 lcmid0 lcmid1 lcmid2 lna
cpad2l rfoutl 0 100f
rloadl rfoutl 0 50
.control
save i(vdd) i(vddl) v(vdd)
tran 1n 4u
meas tran ifull avg i(vdd) from=3u to=4u
meas tran ilisten avg i(vddl) from=3u to=4u
meas tran vsup avg v(vdd) from=3u to=4u
let p_mw = -ifull*vsup*1000
let p_listen_mw = -ilisten*vsup*1000
let listen_ratio = ilisten/ifull
print p_mw p_listen_mw listen_ratio
.endc
