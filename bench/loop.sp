Provant LNA: the start-up search's loop at 4.4 GHz, lna_cal (Icarus under d_cosim) with the whole LNA
* Quick mode from the held full-range pair (cin, cmid - 1) of the trim table: candidate cmid wins, cmid + 1
* loses, and lna_cal must keep cmid. A -35 dBm tone from t = 0; the operating point holds the held pair, the
* settled bias and the detector on (bench/loop_top.sv cuts the waits for en and the detector to one clock).
* Clock 100 MHz, first rising edge at 1 ns. The figures are read at the edges that lna_cal drives: the
* detector's level just before each az falls and just before each cmp_clk rises, the comparator's output
* just before each cmp_clk falls, and lna_cal's full-range cmid register at the end (the kept code). cmp_clk's
* edges are read from 5 ns on, past the pulse at 0.2-2.2 ns that clears cmpaz's hold latch (bench/loop_top.sv).
.include ../ip/lna.spice
.include bondwire.spice
.include ../trim/codes.spice
.include pins.spice
.param cin = {cin_full} cm = {cmid_full}
.param hcm = {max(cm - 1, 0)}
.param atone = {sqrt(8*50*10**(-3.5)/1000)}
.func lvl(b) {b * vdd}
.include loop_circuit.spice

.control
shell iverilog -g2012 -o loop_top $ROOT/rtl/lna_cal.sv $ROOT/bench/loop_top.sv
save v(vdd) v(cmx) v(xdut.vdet) v(cmp_out) v(az) v(cmp_clk) v(kf0) v(kf1) v(kf2)
tran 10p 200n
let vh = v(vdd)[0]/2
let cmexp = floor(v(cmx)[0] + 0.5)
set vh = "$&vh"
meas tran t_az1 when v(az)=$vh fall=1
meas tran t_clk1 when v(cmp_clk)=$vh rise=1 td=5n
meas tran t_dec1 when v(cmp_clk)=$vh fall=1 td=5n
meas tran t_az2 when v(az)=$vh fall=2
meas tran t_clk2 when v(cmp_clk)=$vh rise=2 td=5n
meas tran t_dec2 when v(cmp_clk)=$vh fall=2 td=5n
let ta1 = t_az1 - 0.1n
let tc1 = t_clk1 - 0.1n
let td1 = t_dec1 - 0.1n
let ta2 = t_az2 - 0.1n
let tc2 = t_clk2 - 0.1n
let td2 = t_dec2 - 0.1n
let tend = 199.5n
meas tran vd_az1 find v(xdut.vdet) at=$&ta1
meas tran vd_c1 find v(xdut.vdet) at=$&tc1
meas tran dec1 find v(cmp_out) at=$&td1
meas tran vd_az2 find v(xdut.vdet) at=$&ta2
meas tran vd_c2 find v(xdut.vdet) at=$&tc2
meas tran dec2 find v(cmp_out) at=$&td2
meas tran k0 find v(kf0) at=$&tend
meas tran k1 find v(kf1) at=$&tend
meas tran k2 find v(kf2) at=$&tend
let loop_t_az1_ns = t_az1*1e9
let loop_t_dec1_ns = t_dec1*1e9
let loop_t_az2_ns = t_az2*1e9
let loop_t_dec2_ns = t_dec2*1e9
let loop_step_win_mv = (vd_c1 - vd_az1)*1000
let loop_step_loss_mv = (vd_c2 - vd_az2)*1000
let loop_win1 = dec1 gt vh
let loop_win2 = dec2 gt vh
let loop_kept_cmid = (k0 gt vh) + 2*(k1 gt vh) + 4*(k2 gt vh)
let loop_kept_error = abs(loop_kept_cmid - cmexp)
print loop_t_az1_ns loop_t_dec1_ns loop_t_az2_ns loop_t_dec2_ns
print loop_step_win_mv loop_step_loss_mv loop_win1 loop_win2 loop_kept_cmid loop_kept_error
.endc
.end
