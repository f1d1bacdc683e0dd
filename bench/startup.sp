* Provant LNA: start-up of the bias after a supply ramp and after a re-enable (design review R6, R7)
* xdut: vdd ramps 0 to vdd in 1 us with en low; en rises at 1 us, falls at 10 us, rises at 12 us
* (1 ns edges through 1 kOhm). Full range, the corner's full-range codes; the code pins follow the
* ramping supply. err_pct is the larger error of the supply current 2 us after each enable (3 us and
* 14 us) against its mean over 19-20 us. xref sits on a steady supply with en high from the start:
* its current at the operating point is the reference, and err_pct is 100 when xdut's final mean is
* under half of it (a reference stuck at zero must fail).
.include ../ip/lna.spice
.include ../trim/codes.spice

* bit k of a code, 0 or 1: floor(code / 2^k) mod 2
.func bit(c, k) {floor(c / 2**k) - 2 * floor(c / 2**(k + 1))}

* ---- the ramped instance ---------------------------------------------------------------------------
vdd  vdd 0 pwl(0 0 1u {vdd})
xdut rfin rfout vdd 0 en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna
vs   src 0 0
rs   src rfin 50
cpi  rfin 0 100f
cpo  rfout 0 100f
rl   rfout 0 50
ven  en_s 0 pwl(0 0 1u 0 1.001u {vdd} 10u {vdd} 10.001u 0 12u 0 12.001u {vdd})
vls  ls_s 0 0
ec0  cin0_s  0 vdd 0 {bit(cin_full, 0)}
ec1  cin1_s  0 vdd 0 {bit(cin_full, 1)}
ec2  cin2_s  0 vdd 0 {bit(cin_full, 2)}
em0  cmid0_s 0 vdd 0 {bit(cmid_full, 0)}
em1  cmid1_s 0 vdd 0 {bit(cmid_full, 1)}
em2  cmid2_s 0 vdd 0 {bit(cmid_full, 2)}
ren  en_s en 1k
rls  ls_s listen 1k
rc0  cin0_s cin0 1k
rc1  cin1_s cin1 1k
rc2  cin2_s cin2 1k
rm0  cmid0_s cmid0 1k
rm1  cmid1_s cmid1 1k
rm2  cmid2_s cmid2 1k

* ---- the steady instance (operating-point current) -------------------------------------------------
vddr vddr 0 {vdd}
xref rfinr rfoutr vddr 0 enr listenr cin0r cin1r cin2r cmid0r cmid1r cmid2r lna
vsr  srcr 0 0
rsr  srcr rfinr 50
cpir rfinr 0 100f
cpor rfoutr 0 100f
rlr  rfoutr 0 50
venr enr_s 0 {vdd}
vlsr lsr_s 0 0
vc0r cin0r_s  0 {vdd * bit(cin_full, 0)}
vc1r cin1r_s  0 {vdd * bit(cin_full, 1)}
vc2r cin2r_s  0 {vdd * bit(cin_full, 2)}
vm0r cmid0r_s 0 {vdd * bit(cmid_full, 0)}
vm1r cmid1r_s 0 {vdd * bit(cmid_full, 1)}
vm2r cmid2r_s 0 {vdd * bit(cmid_full, 2)}
renr enr_s enr 1k
rlsr lsr_s listenr 1k
rc0r cin0r_s cin0r 1k
rc1r cin1r_s cin1r 1k
rc2r cin2r_s cin2r 1k
rm0r cmid0r_s cmid0r 1k
rm1r cmid1r_s cmid1r 1k
rm2r cmid2r_s cmid2r 1k

* Trapezoidal integration in this deck: with a reference stuck at zero (the case this bench must
* catch), the stack's off nodes (sh, d1) float while vg2 falls after en goes low, and gear integration
* there took steps of picoseconds and timed out at ss_cold (5 minutes and more); trap ran the same case
* in 4 s and printed 100. The live design gives the same figures with either.
.option method=trap
* Only the two supply currents are kept. Steps of at most 20 ns: no RF is driven, and the slowest
* settling in the bias is ~0.3 us, so 20 ns resolves every edge's tail that the 2 us figure sees.
.save i(vdd) i(vddr)
.control
tran 2n 20u 0 20n
* supply currents as positive vectors, in mA
let iddr_ma = -1e3 * i(vddr)
let idd_run = -1e3 * i(vdd)
meas tran idd_op_ma  find iddr_ma at=0
meas tran idd_3u_ma  find idd_run at=3u
meas tran idd_14u_ma find idd_run at=14u
meas tran idd_ma     avg  idd_run from=19u to=20u
let err_3u_pct  = 100 * abs(idd_3u_ma - idd_ma) / idd_ma
let err_14u_pct = 100 * abs(idd_14u_ma - idd_ma) / idd_ma
let err_pct = err_3u_pct
if err_14u_pct > err_3u_pct
  let err_pct = err_14u_pct
end
if idd_ma < 0.5 * idd_op_ma
  let err_pct = 100
end
print err_3u_pct err_14u_pct err_pct
.endc
.end
