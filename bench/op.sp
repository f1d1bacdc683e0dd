* Provant LNA: operating point of the whole IP in both ranges (headroom rows, design review R1, R2)
* Instances on one supply level: xdut in full range (listen = 0), xdutl in listen (listen = 1), and
* xdutoff powered down (en = 0, full-range codes) for the off current; each with its own supply
* source, its corner's trim codes, 50 ohm ports with 100 fF pads, control pins driven through 1 kOhm.
.include ../ip/lna.spice
.include ../trim/codes.spice

* bit k of a code: vdd * (floor(code / 2^k) mod 2)
.func bit(c, k) {floor(c / 2**k) - 2 * floor(c / 2**(k + 1))}

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}

* ---- full range -----------------------------------------------------------------------------------
xdut rfin rfout vdd 0 en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna
vs   src 0 0
rs   src rfin 50
cpi  rfin 0 100f
cpo  rfout 0 100f
rl   rfout 0 50
ven  en_s   0 {vdd}
vls  ls_s   0 0
vc0  cin0_s 0 {vdd * bit(cin_full, 0)}
vc1  cin1_s 0 {vdd * bit(cin_full, 1)}
vc2  cin2_s 0 {vdd * bit(cin_full, 2)}
vm0  cmid0_s 0 {vdd * bit(cmid_full, 0)}
vm1  cmid1_s 0 {vdd * bit(cmid_full, 1)}
vm2  cmid2_s 0 {vdd * bit(cmid_full, 2)}
ren  en_s en 1k
rls  ls_s listen 1k
rc0  cin0_s cin0 1k
rc1  cin1_s cin1 1k
rc2  cin2_s cin2 1k
rm0  cmid0_s cmid0 1k
rm1  cmid1_s cmid1 1k
rm2  cmid2_s cmid2 1k

* ---- listen range ---------------------------------------------------------------------------------
xdutl rfinl rfoutl vddl 0 enl listenl cin0l cin1l cin2l cmid0l cmid1l cmid2l lna
vsl   srcl 0 0
rsl   srcl rfinl 50
cpil  rfinl 0 100f
cpol  rfoutl 0 100f
rll   rfoutl 0 50
venl  enl_s   0 {vdd}
vlsl  lsl_s   0 {vdd}
vc0l  cin0l_s 0 {vdd * bit(cin_listen, 0)}
vc1l  cin1l_s 0 {vdd * bit(cin_listen, 1)}
vc2l  cin2l_s 0 {vdd * bit(cin_listen, 2)}
vm0l  cmid0l_s 0 {vdd * bit(cmid_listen, 0)}
vm1l  cmid1l_s 0 {vdd * bit(cmid_listen, 1)}
vm2l  cmid2l_s 0 {vdd * bit(cmid_listen, 2)}
renl  enl_s enl 1k
rlsl  lsl_s listenl 1k
rc0l  cin0l_s cin0l 1k
rc1l  cin1l_s cin1l 1k
rc2l  cin2l_s cin2l 1k
rm0l  cmid0l_s cmid0l 1k
rm1l  cmid1l_s cmid1l 1k
rm2l  cmid2l_s cmid2l 1k

* ---- powered down (en = 0) ----------------------------------------------------------------------------
vddo  vddo 0 {vdd}
xdutoff rfino rfouto vddo 0 eno listeno cin0o cin1o cin2o cmid0o cmid1o cmid2o lna
vso   srco 0 0
rso   srco rfino 50
cpio  rfino 0 100f
cpoo  rfouto 0 100f
rlo   rfouto 0 50
veno  eno_s   0 0
vlso  lso_s   0 0
vc0o  cin0o_s 0 {vdd * bit(cin_full, 0)}
vc1o  cin1o_s 0 {vdd * bit(cin_full, 1)}
vc2o  cin2o_s 0 {vdd * bit(cin_full, 2)}
vm0o  cmid0o_s 0 {vdd * bit(cmid_full, 0)}
vm1o  cmid1o_s 0 {vdd * bit(cmid_full, 1)}
vm2o  cmid2o_s 0 {vdd * bit(cmid_full, 2)}
reno  eno_s eno 1k
rlso  lso_s listeno 1k
rc0o  cin0o_s cin0o 1k
rc1o  cin1o_s cin1o 1k
rc2o  cin2o_s cin2o 1k
rm0o  cmid0o_s cmid0o 1k
rm1o  cmid1o_s cmid1o 1k
rm2o  cmid2o_s cmid2o 1k

.control
op
* the stack current is the current of the source inductor Ls (outside the core, so its name holds
* on an extracted core too)
let istack_ma        = 1e3 * i(l.xdut.xls.l1)
let istack_listen_ma = 1e3 * i(l.xdutl.xls.l1)
let idd_ma           = -1e3 * i(vdd)
let idd_listen_ma    = -1e3 * i(vddl)
let idd_off_ua       = -1e6 * i(vddo)
let vds1_v           = v(xdut.d1) - v(xdut.s1)
let vds1_listen_v    = v(xdutl.d1) - v(xdutl.s1)
let vds2_v           = v(xdut.d2) - v(xdut.sh)
let vds2_listen_v    = v(xdutl.d2) - v(xdutl.sh)
let vdd_vg2_v        = v(vdd) - v(xdut.xcore.vg2)
let vdd_vg2_listen_v = v(vddl) - v(xdutl.xcore.vg2)
let sh_v             = v(xdut.sh)
let sh_listen_v      = v(xdutl.sh)
let vg1_v            = v(xdut.xcore.vg1)
let vg1_listen_v     = v(xdutl.xcore.vg1)
let g1_v             = v(xdut.xcore.g1)
let g2_v             = v(xdut.xcore.g2)
let vds1_min_v       = vds1_v
if vds1_listen_v < vds1_min_v
  let vds1_min_v = vds1_listen_v
end
let vds2_min_v       = vds2_v
if vds2_listen_v < vds2_min_v
  let vds2_min_v = vds2_listen_v
end
let listen_ratio     = istack_listen_ma / istack_ma
print istack_ma istack_listen_ma listen_ratio idd_ma idd_listen_ma idd_off_ua
print vds1_v vds1_listen_v vds2_v vds2_listen_v
print vdd_vg2_v vdd_vg2_listen_v sh_v sh_listen_v
print vg1_v vg1_listen_v g1_v g2_v
print vds1_min_v vds2_min_v
.endc
.end
