// comparator: ideal (a win when the candidate's tone at d2 is above the one at az); out is x but from 5 ns
// after cmp_clk rises to 1 ns after it falls, so a read outside that window shows as an unknown output.
// found pairs against the sequence written plainly (ref_range) on the model's d2 power, on it tilted so
// that cin climbs, and on seeded random tables; the monitor checks every clock for unknown outputs once
// reset has been low and for the protocol of interface.md.
//   vvp logic.vvp +params=FILE      FILE: a params.txt of model/lna_model.sv (tests/cases/lna_params_tt.txt)
`timescale 1ns/1ps
module lna_cal_tb;
  import lna_cx::*;
  localparam int W_EN = 250, W_RANGE = 200, W_CIN = 100, W_CMID = 5, W_AZ = 2, W_DET = 10;
  localparam int TIMEOUT = 20000;              // clocks for one search

  logic clk = 1'b0, rst_n, en = 1'b0, cal = 1'b0, auto = 1'b0, quick = 1'b0, listen = 1'b0;
  logic cmp_out = 1'bx;
  logic [2:0] cin_pin = 3'd0, cmid_pin = 3'd0;
  logic listen_lna, det_en, az, cmp_clk, done;
  logic [2:0] cin_lna, cmid_lna;

  lna_cal #(.W_EN(W_EN), .W_RANGE(W_RANGE), .W_CIN(W_CIN), .W_CMID(W_CMID), .W_AZ(W_AZ)) dut (.*);
  lna_model m ();

  always #5 clk = ~clk;

  int failures = 0, unknowns = 0, checks = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // ---------------------------------------------------------------- the objective and the comparator
  real model_obj[0:1][0:7][0:7];   // 10 log10 |v(d2)|^2 from the model, dB
  real obj[0:1][0:7][0:7];         // the table the comparator sees now
  real stored;
  always @(negedge clk) if (az) stored = obj[listen_lna][cin_lna][cmid_lna];
  always @(posedge cmp_clk) begin
    cmp_out = 1'bx;
    cmp_out <= #5 obj[listen_lna][cin_lna][cmid_lna] > stored;
  end
  always @(negedge cmp_clk) cmp_out <= #1 1'bx;

  task automatic load_model(input string path);
    m.setup(path);
    for (int r = 0; r < 2; r++) for (int ci = 0; ci < 8; ci++) for (int cm = 0; cm < 8; cm++) begin
      m.eval(r, ci, cm, m.vdd0, m.temp0, m.f0);
      model_obj[r][ci][cm] = 10.0 * $log10(cabs2(m.gb[m.nd(m.D2)][m.RFIN]));
    end
  endtask
  // tilt: dB added per cin code, bend: dB taken per cin code squared (a peak inside the range)
  task automatic set_model(input real tilt, input real bend);
    for (int r = 0; r < 2; r++) for (int ci = 0; ci < 8; ci++) for (int cm = 0; cm < 8; cm++)
      obj[r][ci][cm] = model_obj[r][ci][cm] + tilt * ci - bend * ci * ci;
  endtask
  task automatic set_random(input int seed);
    int s;
    s = seed;
    for (int r = 0; r < 2; r++) for (int ci = 0; ci < 8; ci++) for (int cm = 0; cm < 8; cm++)
      obj[r][ci][cm] = ($random(s) % 100000) * 1e-4 + 1e-9 * (64 * ci + 8 * cm + r);
  endtask

  // ---------------------------------------------------------------- the sequence, written plainly
  task automatic ref_range(input int r, input bit q, inout int ci, inout int cm, inout int ncmp);
    int base, c;
    bit moved;
    if (!q) begin ci = 0; cm = 0; end
    base = cm;
    for (int k = 1; k < 8; k++) begin
      c = (base + k) % 8; ncmp++;
      if (obj[r][ci][c] > obj[r][ci][cm]) cm = c;
    end
    if (q) return;
    moved = 0;
    while (ci < 7) begin
      ncmp++;
      if (obj[r][ci + 1][cm] > obj[r][ci][cm]) begin ci++; moved = 1; end
      else break;
    end
    if (moved) begin
      base = cm;
      for (int k = 1; k < 8; k++) begin
        c = (base + k) % 8; ncmp++;
        if (obj[r][ci][c] > obj[r][ci][cm]) cm = c;
      end
    end
  endtask

  // ---------------------------------------------------------------- the monitor
  int cyc = 0;
  bit mon_on = 0, seen_reset = 0;
  logic p_listen, p_az, p_cmp, p_det, p_en, p_rst, p_cal;
  logic [2:0] p_cin, p_cmid;
  int need_chg = 0, need_en = 0, need_det = 0, cmp_fall = 0, cal_at = -100, az_rise = 0, cand_at = 0, cand_wait = 0, cmp_rise = 0;
  bit in_cand = 0;
  int ncmp_mon = 0, naz_mon = 0, az_en_slack = 0;
  function automatic int imax(input int a, input int b); return a > b ? a : b; endfunction
  always @(negedge rst_n) seen_reset = 1;
  always @(negedge clk) begin
    bit chg_l, chg_i, chg_m, bound_en;
    int bound;
    cyc++;
    if (seen_reset) begin
      // the xor of all bits is x when any bit is x or z (Icarus 13's $isunknown of a concatenation reads 1 always)
      if ((^{listen_lna, cin_lna, cmid_lna, det_en, az, cmp_clk, done}) === 1'bx) begin
        unknowns++;
        if (unknowns <= 10) $display("UNKNOWN at %0t ns: listen_lna %b cin %b cmid %b det_en %b az %b cmp_clk %b done %b",
                                     $time, listen_lna, cin_lna, cmid_lna, det_en, az, cmp_clk, done);
      end else if (mon_on && rst_n && p_rst) begin
        chg_l = listen_lna != p_listen; chg_i = cin_lna != p_cin; chg_m = cmid_lna != p_cmid;
        if (chg_l) need_chg = imax(need_chg, cyc + W_RANGE);
        if (chg_i) need_chg = imax(need_chg, cyc + W_CIN);
        if (chg_m) need_chg = imax(need_chg, cyc + W_CMID);
        if (en && !p_en) need_en = cyc + W_EN;
        if (det_en && !p_det) need_det = cyc + W_DET;
        check(!(az || cmp_clk) || det_en, "az or cmp_clk while det_en is low");
        check(!(az && cmp_clk), "az and cmp_clk together");
        // a cal edge restarts the search: the candidate in flight is dropped (through the synchroniser)
        if (cal && !p_cal) cal_at = cyc;
        if (!det_en || cyc - cal_at <= 4) in_cand = 0;
        if (!cmp_clk && p_cmp) cmp_fall = cyc;
        if (az && !p_az) begin
          naz_mon++;
          // not before the candidate's compare is decided, one clock after cmp_clk's fall (az may rise then
          // after a win)
          bound = imax(imax(need_chg, cmp_fall + 1), imax(need_en, need_det));
          bound_en = need_en >= need_chg && need_en >= need_det;
          check(cyc >= bound, $sformatf("az %0d clocks before the bias or codes settled", bound - cyc));
          if (bound_en) az_en_slack = imax(az_en_slack, cyc - bound);
          check(cyc - bound <= (bound_en ? 4 : 0), $sformatf("az %0d clocks after the counted wait", cyc - bound));
          check(!(chg_l || chg_i || chg_m), "az rose with a code change");
          az_rise = cyc;
        end
        if (az && p_az) check(!(chg_l || chg_i || chg_m), "a code changed during az");
        if (!az && p_az && det_en) begin
          check(cyc - az_rise == W_AZ, $sformatf("az high %0d clocks", cyc - az_rise));
          check(!chg_l && (chg_i != chg_m), "the candidate is not one code's change at az's fall");
          in_cand = 1; cand_at = cyc; cand_wait = chg_i ? W_CIN : W_CMID;
        end else if (in_cand && !(p_cmp && !cmp_clk)) begin
          check(!(chg_l || chg_i || chg_m), "a code changed between the candidate and its compare");
        end
        if (cmp_clk && !p_cmp) begin
          check(in_cand, "cmp_clk without a candidate");
          check(cyc == cand_at + cand_wait, $sformatf("cmp_clk %0d clocks after the candidate, not %0d", cyc - cand_at, cand_wait));
          cmp_rise = cyc;
        end
        if (!cmp_clk && p_cmp) begin
          check(cyc == cmp_rise + 1, "cmp_clk high more than one clock");
          in_cand = 0; ncmp_mon++;
        end
      end
      if (!rst_n) begin in_cand = 0; need_chg = 0; need_det = 0; end
      if (rst_n && !p_rst) need_en = en ? cyc + W_EN : 0;
    end
    p_listen = listen_lna; p_cin = cin_lna; p_cmid = cmid_lna; p_az = az; p_cmp = cmp_clk; p_det = det_en;
    p_en = en; p_rst = rst_n; p_cal = cal;
  end

  // ---------------------------------------------------------------- drivers
  task automatic clocks(input int n); repeat (n) @(negedge clk); endtask
  // inputs change off the clock's edges (they are synchronised inside)
  task automatic set_in(output logic x, input logic v); @(negedge clk); #2 x = v; endtask
  task automatic pulse_cal();
    @(negedge clk); #2 cal = 1'b1;
    clocks(4); #2 cal = 1'b0;
  endtask
  // waits for a search that has started (det_en high) to end with done; cycles from c0
  task automatic wait_done(input int c0, output int cycles, output bit ok);
    int t;
    t = 0;
    while (!det_en && t < 20) begin clocks(1); t++; end
    while (!(done && !det_en) && t < TIMEOUT) begin clocks(1); t++; end
    ok = done && !det_en;
    cycles = cyc - c0;
  endtask
  // the registers as the outputs show them with auto = 1 and the search idle
  task automatic read_codes(output int cf, output int mf, output int cl, output int ml);
    logic keep;
    keep = listen;
    set_in(listen, 1'b0); clocks(4); cf = cin_lna; mf = cmid_lna;
    check(listen_lna == 1'b0, "listen_lna does not follow listen = 0");
    set_in(listen, 1'b1); clocks(4); cl = cin_lna; ml = cmid_lna;
    check(listen_lna == 1'b1, "listen_lna does not follow listen = 1");
    set_in(listen, keep); clocks(4);
  endtask
  // expected registers, as the sequence leaves them
  int xf_cin = 0, xf_cmid = 0, xl_cin = 0, xl_cmid = 0, xcmp = 0;
  task automatic expect_search(input bit q);
    xcmp = 0;
    ref_range(0, q, xf_cin, xf_cmid, xcmp);
    ref_range(1, q, xl_cin, xl_cmid, xcmp);
  endtask
  task automatic check_codes(input string what);
    int cf, mf, cl, ml;
    read_codes(cf, mf, cl, ml);
    check(cf == xf_cin && mf == xf_cmid && cl == xl_cin && ml == xl_cmid,
          $sformatf("%s: found full (%0d,%0d) listen (%0d,%0d), the sequence gives full (%0d,%0d) listen (%0d,%0d)",
                    what, cf, mf, cl, ml, xf_cin, xf_cmid, xl_cin, xl_cmid));
  endtask
  // one whole search from a cal pulse with en settled; checks pairs and the number of compares
  task automatic search(input bit q, input string what, output int cycles);
    int c0, n0;
    bit ok;
    expect_search(q);
    set_in(quick, q);
    n0 = ncmp_mon; c0 = cyc;
    pulse_cal();
    wait_done(c0, cycles, ok);
    check(ok, {what, ": no done"});
    check(ncmp_mon - n0 == xcmp, $sformatf("%s: %0d compares, the sequence makes %0d", what, ncmp_mon - n0, xcmp));
    check_codes(what);
    set_in(quick, 1'b0);
  endtask

  // ---------------------------------------------------------------- the tests
  string path;
  int cal_cycles = 0, quick_cycles = 0, restart_cycles = 0, cyc_tmp, searches = 0;
  int cf, mf, cl, ml, c0, n0;
  bit ok;
  initial begin
    if (!$value$plusargs("params=%s", path)) begin
      $display("lna_cal_tb: no +params=FILE");
      $fatal(1);
    end
    load_model(path);
    set_model(0.0, 0.0);
    // power-up: reset low with every input unknown; the outputs are known at once and stay so
    {en, cal, auto, quick, listen, cin_pin, cmid_pin} = 'x;
    rst_n = 1'b0;
    #1 check((^{listen_lna, cin_lna, cmid_lna, det_en, az, cmp_clk, done}) !== 1'bx, "an unknown output in reset");
    clocks(4);
    #2 {en, cal, auto, quick, listen, cin_pin, cmid_pin} = '0;
    clocks(3);
    #2 rst_n = 1'b1;
    clocks(3);
    mon_on = 1;

    // pass-through with auto = 0, and nothing else moves
    for (int k = 0; k < 24; k++) begin
      @(negedge clk); #3 cin_pin = $urandom % 8; cmid_pin = $urandom % 8; listen = $urandom % 2; en = k % 3 != 0;
      clocks(4);
      check(cin_lna == cin_pin && cmid_lna == cmid_pin && listen_lna == listen,
            $sformatf("auto = 0 passes cin %0d cmid %0d listen %0d, not the pins %0d %0d %0d",
                      cin_lna, cmid_lna, listen_lna, cin_pin, cmid_pin, listen));
      check(!det_en && !az && !cmp_clk && !done, "auto = 0: det_en, az, cmp_clk or done high");
    end
    // cal with auto = 0 starts nothing
    set_in(en, 1'b1); pulse_cal(); clocks(40);
    check(!det_en && !done, "cal with auto = 0 started a search");
    // auto = 1 before any search since reset: the pins pass
    set_in(auto, 1'b1);
    for (int k = 0; k < 8; k++) begin
      @(negedge clk); #3 cin_pin = $urandom % 8; cmid_pin = $urandom % 8; listen = k % 2;
      clocks(4);
      check(cin_lna == cin_pin && cmid_lna == cmid_pin && listen_lna == listen && !det_en && !done,
            "auto = 1 before a search: the pins do not pass");
    end
    set_in(auto, 1'b0);

    // the full search at the model's corner, en and cal raised together from en low
    set_in(en, 1'b0); set_in(listen, 1'b0); set_in(auto, 1'b1); clocks(10);
    expect_search(0);
    n0 = ncmp_mon;
    @(negedge clk); #2 en = 1'b1; cal = 1'b1; c0 = cyc;
    clocks(4); #2 cal = 1'b0;
    wait_done(c0, cal_cycles, ok);
    searches++;
    check(ok, "model search: no done");
    check(ncmp_mon - n0 == xcmp, $sformatf("model search: %0d compares, the sequence makes %0d", ncmp_mon - n0, xcmp));
    check(listen_lna == listen, "at done the range out does not take listen");
    check_codes("model search");
    $display("model search: full (%0d,%0d) listen (%0d,%0d), %0d compares, %0d clocks", xf_cin, xf_cmid, xl_cin, xl_cmid, xcmp, cal_cycles);

    // the model tilted so that cin climbs: to a peak inside, and to 7
    set_model(1.2, 0.15);
    search(0, "cin climbs to a peak", cyc_tmp); searches++;
    check(xf_cin > 0 && xf_cin < 7, $sformatf("the tilted table's full cin is %0d, not inside", xf_cin));
    set_model(2.0, 0.0);
    search(0, "cin climbs to 7", cyc_tmp); searches++;
    check(xf_cin == 7 && xl_cin == 7, "the steep table does not take cin to 7");

    // seeded random tables
    for (int s = 1; s <= 8; s++) begin
      set_random(s);
      search(0, $sformatf("random table %0d", s), cyc_tmp); searches++;
    end

    // quick mode: cmid alone from the held codes, both ranges
    set_model(1.2, 0.15);
    search(0, "before quick", cyc_tmp); searches++;
    for (int r = 0; r < 2; r++) for (int ci = 0; ci < 8; ci++) for (int cm = 0; cm < 8; cm++)
      obj[r][ci][cm] = model_obj[r][ci][(cm + 5) % 8] + 1.2 * ci - 0.15 * ci * ci;   // the cmid peak moved
    search(1, "quick", quick_cycles); searches++;
    set_random(11);
    search(1, "quick on a random table", cyc_tmp); searches++;

    // auto = 1 and idle: the range that listen selects, its registers
    for (int k = 0; k < 6; k++) begin
      set_in(listen, k % 2); clocks(4);
      check(listen_lna == listen && cin_lna == (listen ? xl_cin : xf_cin) && cmid_lna == (listen ? xl_cmid : xf_cmid),
            "auto = 1 idle: the outputs are not the registers of listen's range");
    end

    // listen changes during a search are not followed; at done the range out takes listen
    set_model(1.2, 0.15);
    expect_search(0);
    set_in(listen, 1'b0);
    n0 = ncmp_mon; c0 = cyc;
    pulse_cal();
    for (int k = 0; k < 12; k++) begin clocks(97 + 13 * k); #2 listen = ~listen; end
    wait_done(c0, cyc_tmp, ok); searches++;
    check(ok && ncmp_mon - n0 == xcmp, "listen toggled during a search: no done or other compares");
    clocks(4);
    check(listen_lna == listen, "after done with listen toggled, the range out is not listen");
    check_codes("listen toggled during a search");

    // the codes are kept across en, done stays, and en rising starts nothing
    set_in(en, 1'b0); clocks(100);
    check(!det_en && done, "en low after done: det_en high or done low");
    set_in(en, 1'b1); clocks(600);
    check(!det_en && done, "en rising after done started a search or cleared done");
    check_codes("kept across en");

    // en falling during a search ends it with done low, keeping the registers; en rising starts nothing
    set_random(21);
    pulse_cal(); clocks(700);
    check(det_en, "no search running");
    set_in(en, 1'b0); clocks(4);
    check(!det_en && !az && !cmp_clk && !done, "en low during a search: it did not end with done low");
    read_codes(cf, mf, cl, ml);
    set_in(en, 1'b1); clocks(600);
    check(!det_en && !done, "en rising after an ended search started one");
    read_codes(xf_cin, xf_cmid, xl_cin, xl_cmid);
    check(cf == xf_cin && mf == xf_cmid && cl == xl_cin && ml == xl_cmid, "the registers moved over en low");
    search(0, "full search after en fell", cyc_tmp); searches++;

    // auto falling during a search ends it; the pins pass
    set_random(22);
    pulse_cal(); clocks(500);
    set_in(auto, 1'b0); clocks(4);
    check(!det_en && !done && cin_lna == cin_pin && cmid_lna == cmid_pin, "auto low during a search: not ended, or pins not passed");
    set_in(auto, 1'b1);

    // a new cal restarts: registers cleared, the whole sequence again
    set_random(23);
    expect_search(0);
    pulse_cal(); clocks(300);
    check(det_en, "no search running before the restart");
    n0 = ncmp_mon; c0 = cyc;
    pulse_cal();
    wait_done(c0, restart_cycles, ok); searches++;
    check(ok && ncmp_mon - n0 == xcmp, $sformatf("restart: no done, or %0d compares, not %0d", ncmp_mon - n0, xcmp));
    check_codes("restart by a new cal");

    // cal while en is low starts nothing; en rising with cal still high starts the search
    set_in(en, 1'b0); clocks(10);
    set_in(cal, 1'b1); clocks(40);
    check(!det_en, "cal with en low started a search");
    set_model(0.0, 0.0);
    expect_search(0);
    c0 = cyc;
    set_in(en, 1'b1);
    wait_done(c0, cyc_tmp, ok); searches++;
    set_in(cal, 1'b0);
    check(ok, "en rising with cal high: no search");
    check_codes("en rising with cal high");

    // reset during a search: no unknown output, the outputs cleared at once, done low; then auto = 1 passes
    // the pins until a search starts, and a quick search starts from cleared registers
    @(negedge clk); #2 cin_pin = 3'd5; cmid_pin = 3'd3;
    pulse_cal(); clocks(300);
    @(negedge clk); #3 rst_n = 1'b0;
    #1 check(!det_en && !az && !cmp_clk && !done && !listen_lna && cin_lna == 0 && cmid_lna == 0, "reset does not clear the outputs at once");
    clocks(3); #2 rst_n = 1'b1;
    clocks(6);
    check(!det_en && !done, "after reset: det_en or done high");
    for (int k = 0; k < 4; k++) begin
      set_in(listen, k % 2); clocks(4);
      check(listen_lna == listen && cin_lna == cin_pin && cmid_lna == cmid_pin, "after reset, auto = 1 before a search: the pins do not pass");
    end
    set_model(1.2, 0.15);
    xf_cin = 0; xf_cmid = 0; xl_cin = 0; xl_cmid = 0;
    search(1, "quick search after reset", cyc_tmp); searches++;
    set_in(auto, 1'b0); clocks(4);
    check(cin_lna == cin_pin && cmid_lna == cmid_pin, "auto = 0 after a search: the pins do not pass");
    clocks(20);

    $display("searches = %0d", searches);
    $display("compares = %0d", ncmp_mon);
    $display("cal_cycles = %0d", cal_cycles);
    $display("cal_time_us = %.2f", cal_cycles * 0.01);
    $display("quick_cycles = %0d", quick_cycles);
    $display("restart_cycles = %0d", restart_cycles);
    $display("en_wait_slack_cycles = %0d", az_en_slack);
    $display("checks = %0d", checks);
    $display("unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $display("lna_cal_tb: end");
    $finish(0);
  end
endmodule
