* Provant LNA: start-up of the bias after a supply ramp and after a re-enable (design review R6, R7)
* xdut: vdd ramps 0 to vdd in 1 us with en low; en rises at 1 us, falls at 10 us, rises at 12 us
* (1 ns edges through 1 kOhm). Full range, the corner's full-range codes; the code pins follow the
* ramping supply. err_pct is the larger error of the supply current 2 us after each enable (3 us and
* 14 us) against its mean over 19-20 us. The reference is the operating point with the supply and en
* steady at their final values (the sources' dc values), taken before the transient; err_pct is 100
* when the final mean is under half of it (a reference stuck at zero must fail).
.include ../ip/lna.spice
.include bondwire.spice
.include ../trim/codes.spice

.include pins.spice

vdd  vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xdut rfin rfout vdd 0 vss_in en listen cin0 cin1 cin2 cmid0 cmid1 cmid2 det_en az cmp_clk cmp_out lna
xbwin vss_in 0 bondwire n=2          $ the input loop's two ground bondwires, counted into Ls
vs   src 0 0
rs   src rfin 50
cpi  rfin 0 100f
cpo  rfout 0 100f
rl   rfout 0 50
ven  en_s 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd} 10u {vdd} 10.001u 0 12u 0 12.001u {vdd})
ren  en_s en 1k
xpins vdd listen cin0 cin1 cin2 cmid0 cmid1 cmid2 lna_pins listen_on=0 code_in={cin_full} code_mid={cmid_full}
xoff det_en az cmp_clk 0 search_off

* Trapezoidal integration in this deck: with a reference stuck at zero (the case this bench must
* catch), the stack's off nodes (sh, d1) float while vg2 falls after en goes low, and gear integration
* there took steps of picoseconds and timed out at ss_cold (5 minutes and more); trap ran the same case
* in 4 s and printed 100. The live design gives the same figures with either.
.option method=trap
* Only the supply current is kept. Steps of at most 20 ns: no RF is driven, and the slowest
* settling in the bias is ~0.3 us, so 20 ns resolves every edge's tail that the 2 us figure sees.
.save i(vdd)
.control
* Stop at 9 us, before en falls: if the current 2 us after the first enable is under half the
* operating-point current, the reference is stuck and err_pct is 100 (the figure that the final-mean rule
* below prints for a stuck reference); the run ends there. On the extraction, a reference stuck at zero
* left ngspice taking ever smaller steps at the re-enable edge (12.0019 us) until the 30-minute time-out,
* with trap and gear alike. Otherwise the run resumes to 20 us and both enables are judged.
* the reference: a steady copy of the whole LNA cost as much again in the transient (the sources'
* dc values give the same operating point; the transient starts from their values at t = 0)
* (kept in a variable: the transient's plot cannot see the op plot's vectors)
op
let idd_op = -1e3 * i(vdd)
set idd_op_var = "$&idd_op"
stop when time > 9u
tran 2n 20u 0 20n
* supply current as a positive vector, in mA
let idd_run = -1e3 * i(vdd)
let idd_op_ma = $idd_op_var
meas tran idd_3u_ma  find idd_run at=3u
let stuck = 0
if idd_3u_ma < 0.5 * idd_op_ma
  let stuck = 1
else
  delete all
  resume
end
if stuck > 0
  let err_pct = 100
  print idd_3u_ma idd_op_ma err_pct
else
  let idd_run = -1e3 * i(vdd)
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
  print idd_op_ma err_3u_pct err_14u_pct err_pct
end
.endc
.end
