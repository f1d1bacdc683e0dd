* Provant LNA: operating point of the whole IP in both ranges (headroom rows, design review R1, R2)
* One instance, three operating points: full range (listen = 0), listen (listen = 1), and powered down
* (en = 0). One instance keeps one mismatch draw for all three (signoff keeps a run's mismatch across
* alterparam and reset), so the listen ratio is that of one die. The corner's trim codes of each
* range, 50 ohm ports with 100 fF pads, control pins driven through 1 kOhm.
.include ../ip/lna.spice
.include bondwire.spice
.include ../trim/codes.spice

.include pins.spice

* range (0 full, 1 listen) and enable (1 on, 0 off), changed between the operating points
.param lsn = 0
.param enon = 1
.param cin  = {lsn > 0.5 ? cin_listen : cin_full}
.param cmid = {lsn > 0.5 ? cmid_listen : cmid_full}

vdd  vdd 0 {vdd}
xdut rfin rfout vdd 0 vss_in en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 det_en az cmp_clk cmp_out lna
xbwin vss_in 0 bondwire n=2          $ the input loop's two ground bondwires, counted into Ls
vs   src 0 0
rs   src rfin 50
cpi  rfin 0 100f
cpo  rfout 0 100f
rl   rfout 0 50
ven  en_s 0 {vdd * enon}
ren  en_s en 1k
xpins vdd listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna_pins listen_on={lsn} code_in={cin} code_mid={cmid}
xoff det_en az cmp_clk 0 search_off

.control
* ---- full range
op
* the stack current is the current of the source inductor Ls (outside the core, so its name holds
* on an extracted core too)
let a = 1e3 * i(l.xdut.xls.l1)
set f_istack = "$&a"
let a = -1e3 * i(vdd)
set f_idd = "$&a"
let a = v(xdut.d1) - v(xdut.s1)
set f_vds1 = "$&a"
let a = v(xdut.d2) - v(xdut.sh)
set f_vds2 = "$&a"
let a = v(vdd) - v(xdut.xcore.vg2)
set f_vg2 = "$&a"
let a = v(xdut.sh)
set f_sh = "$&a"
let a = v(xdut.xcore.vg1)
set f_vg1 = "$&a"
let a = v(xdut.xcore.g1)
set f_g1 = "$&a"
let a = v(xdut.xcore.g2)
set f_g2 = "$&a"
* ---- listen range
alterparam lsn = 1
reset
op
let a = 1e3 * i(l.xdut.xls.l1)
set l_istack = "$&a"
let a = -1e3 * i(vdd)
set l_idd = "$&a"
let a = v(xdut.d1) - v(xdut.s1)
set l_vds1 = "$&a"
let a = v(xdut.d2) - v(xdut.sh)
set l_vds2 = "$&a"
let a = v(vdd) - v(xdut.xcore.vg2)
set l_vg2 = "$&a"
let a = v(xdut.sh)
set l_sh = "$&a"
let a = v(xdut.xcore.vg1)
set l_vg1 = "$&a"
* ---- powered down, full-range codes
alterparam lsn = 0
alterparam enon = 0
reset
op
let idd_off_ua       = -1e6 * i(vdd)
let istack_ma        = $f_istack
let istack_listen_ma = $l_istack
let listen_ratio     = istack_listen_ma / istack_ma
let idd_ma           = $f_idd
let idd_listen_ma    = $l_idd
let vds1_v           = $f_vds1
let vds1_listen_v    = $l_vds1
let vds2_v           = $f_vds2
let vds2_listen_v    = $l_vds2
let vdd_vg2_v        = $f_vg2
let vdd_vg2_listen_v = $l_vg2
let sh_v             = $f_sh
let sh_listen_v      = $l_sh
let vg1_v            = $f_vg1
let vg1_listen_v     = $l_vg1
let g1_v             = $f_g1
let g2_v             = $f_g2
let vds1_min_v       = vds1_v
if vds1_listen_v < vds1_min_v
  let vds1_min_v = vds1_listen_v
end
let vds2_min_v       = vds2_v
if vds2_listen_v < vds2_min_v
  let vds2_min_v = vds2_listen_v
end
print istack_ma istack_listen_ma listen_ratio idd_ma idd_listen_ma idd_off_ua
print vds1_v vds1_listen_v vds2_v vds2_listen_v
print vdd_vg2_v vdd_vg2_listen_v sh_v sh_listen_v
print vg1_v vg1_listen_v g1_v g2_v
print vds1_min_v vds2_min_v
.endc
.end
