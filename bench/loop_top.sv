`timescale 1ns/1ps
// the loop bench's digital side (bench/loop.sp): lna_cal in quick mode from a held pair, under ngspice's
// d_cosim. The analog side starts from an operating point with the held pair applied, the bias settled and
// the detector on, so the waits for en (W_EN) and for the detector (W_DET) are cut to one clock; az, cmid
// and compare keep lna_cal's own counts.
// Every output starts at 0 in ngspice's operating point, so each code bit leaves as its xor with the held
// bit (hci, hcm) and the deck's bridge of that bit undoes it: the pins sit at the held pair from the start.
module loop_top (
  input  logic clk, rst_n, cmp_out,
  input  logic hci0, hci1, hci2, hcm0, hcm1, hcm2,
  output logic xci0, xci1, xci2, xcm0, xcm1, xcm2,
  output logic listen, az, cmp_clk, det_en, done, tone_on,
  output logic kf0, kf1, kf2, kl0, kl1, kl2);

  logic ready = 1'b0;
  logic cal_clk, init_clk = 1'b0;
  logic [2:0] cin, cmid, hcin, hcmid;
  assign hcin = {hci2, hci1, hci0};
  assign hcmid = {hcm2, hcm1, hcm0};

  lna_cal #(.W_EN(1), .W_DET(1)) dut (
    .clk(clk), .rst_n(rst_n), .en(1'b1), .cal(ready), .auto(1'b1), .quick(1'b1), .listen(1'b0),
    .cin_pin(hcin), .cmid_pin(hcmid), .cmp_out(cmp_out),
    .listen_lna(listen), .cin_lna(cin), .cmid_lna(cmid),
    .det_en(det_en), .az(az), .cmp_clk(cal_clk), .done(done));

  // after the reset pulse (0.03-0.06 ns): the held pair in both ranges' registers and on the pins, and the
  // start (en, cal, auto, quick high) already through the input synchronisers
  initial begin
    #0.1;
    dut.cin_reg[0] = hcin;
    dut.cmid_reg[0] = hcmid;
    dut.cin_reg[1] = hcin;
    dut.cmid_reg[1] = hcmid;
    dut.cin_lna = hcin;
    dut.cmid_lna = hcmid;
    dut.sync1 = 5'b11110;
    dut.sync2 = 5'b11110;
    ready = 1'b1;
  end

  // the deck gates its tone off while more than 150 ns of a counted wait remain (a range change's 2 us): the
  // tone is back for the detector 120 ns before the wait ends, and is on at every az and compare; it rises
  // once the held pair is in (at 0.1 ns): d_cosim passes an output on only when it changes
  assign tone_on = ready && !(dut.wait_cnt > 15);

  // one cmp_clk pulse at 0.2-2.2 ns clears cmpaz's hold latch, which the operating point leaves either way
  // with det_en already high (in the product det_en low clears it before the search)
  initial begin
    #0.2 init_clk = 1'b1;
    #2 init_clk = 1'b0;
  end
  assign cmp_clk = cal_clk | init_clk;

  assign {xci2, xci1, xci0} = ready ? cin ^ hcin : 3'b000;
  assign {xcm2, xcm1, xcm0} = ready ? cmid ^ hcmid : 3'b000;
  // the kept cmid of each range, read by the deck
  assign {kf2, kf1, kf0} = dut.cmid_reg[0];
  assign {kl2, kl1, kl0} = dut.cmid_reg[1];
endmodule
