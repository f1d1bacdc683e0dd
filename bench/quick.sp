Provant LNA: the start-up search's quick mode at 4.4 GHz on transistors, lna_cal (Icarus under d_cosim) with the whole LNA
* Quick mode (cmid alone, eight candidates, both ranges) from a held pair four cmid codes away from the trim
* table's in both ranges, at a -35 dBm tone. The tone is gated off while more than 150 ns of a counted wait
* remain (the range change's 2 us; bench/loop_top.sv) and is on at every az and compare. About 3.6 us of
* transient, 1.7 us of it with the tone: an hour or more of one core on the extraction, so a make target
* (make quick) and not a row. Prints each compare's candidate, the detector's step from az to compare and
* the comparator's decision, and the cmid kept in each range against the trim table's.
.include ../ip/lna.spice
.include bondwire.spice
.include ../trim/codes.spice
.include pins.spice
.param cin = {cin_full} cm = {cmid_full}
.param hcm = {cm + 4 - 8*floor((cm + 4)/8)}
.param atone = {sqrt(8*50*10**(-3.5)/1000)}
.func lvl(b) {b * vdd}
.include loop_circuit.spice
vcml  cml 0 {cmid_listen}
rcml  cml 0 1meg
vhld  hld 0 {hcm}
rhld  hld 0 1meg

.control
shell iverilog -g2012 -o loop_top $ROOT/rtl/lna_cal.sv $ROOT/bench/loop_top.sv
save v(vdd) v(cmx) v(cml) v(hld) v(xdut.vdet) v(cmp_out) v(az) v(cmp_clk) v(done) v(listen) v(cmid0) v(cmid1) v(cmid2) v(kf0) v(kf1) v(kf2) v(kl0) v(kl1) v(kl2)
tran 10p 3.9u
let vh = v(vdd)[0]/2
set vh = "$&vh"
let quick_held_cmid = floor(v(hld)[0] + 0.5)
let quick_trim_full = floor(v(cmx)[0] + 0.5)
let quick_trim_listen = floor(v(cml)[0] + 0.5)
meas tran t_done when v(done)=$vh rise=1
let td = t_done + 1n
meas tran f0 find v(kf0) at=$&td
meas tran f1 find v(kf1) at=$&td
meas tran f2 find v(kf2) at=$&td
meas tran l0 find v(kl0) at=$&td
meas tran l1 find v(kl1) at=$&td
meas tran l2 find v(kl2) at=$&td
let quick_done_us = t_done*1e6
let quick_kept_full = (f0 gt vh) + 2*(f1 gt vh) + 4*(f2 gt vh)
let quick_kept_listen = (l0 gt vh) + 2*(l1 gt vh) + 4*(l2 gt vh)
let quick_error_full = abs(quick_kept_full - quick_trim_full)
let quick_error_listen = abs(quick_kept_listen - quick_trim_listen)
print quick_held_cmid quick_trim_full quick_trim_listen quick_kept_full quick_kept_listen quick_error_full quick_error_listen quick_done_us
* each compare: the candidate on the pins at cmp_clk, the detector's step from the end of az, the decision
let n = 1
repeat 14
  meas tran ta when v(az)=$vh fall=$&n
  meas tran tc when v(cmp_clk)=$vh rise=$&n td=5n
  meas tran tf when v(cmp_clk)=$vh fall=$&n td=5n
  let a1 = ta - 0.1n
  let c1 = tc - 0.1n
  let f1 = tf - 0.1n
  meas tran va find v(xdut.vdet) at=$&a1
  meas tran vc find v(xdut.vdet) at=$&c1
  meas tran dc find v(cmp_out) at=$&f1
  meas tran p0 find v(cmid0) at=$&c1
  meas tran p1 find v(cmid1) at=$&c1
  meas tran p2 find v(cmid2) at=$&c1
  meas tran lr find v(listen) at=$&c1
  let cand = (p0 gt vh) + 2*(p1 gt vh) + 4*(p2 gt vh)
  let rng = lr gt vh
  let step = (vc - va)*1000
  let win = dc gt vh
  let tcu = tc*1e6
  set idx = "$&n"
  set rv = "$&rng"
  set cv = "$&cand"
  set sv = "$&step"
  set wv = "$&win"
  set tv = "$&tcu"
  echo "quick_compare_$idx: range $rv candidate $cv step_mv $sv win $wv at_us $tv"
  let n = n + 1
end
.endc
.end
