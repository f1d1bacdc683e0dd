// lna: model/lna_model.sv at the corner's supply and temperature, 4.4 GHz; a code moves the tone at d2 at
// once (the bias's settling is the settle bench's).
// detector at its budget: a square law that compresses, v = VS P / (P + PS), PS at -35 dBm at the range's
// best pair, VS so that the slope at -45 and at -25 dBm is the floor, 3 mV/dB; first order, 1 % in 30 ns;
// 0 V while det_en is low.
// comparator at its budget (0.05 dB of the floor slope, 0.15 mV, no wrong decision over 16 samples): an
// offset residue of 0.075 mV of a seeded sign a run (one die) and 0.025 mV rms of noise a decision, so
// residue + 3 sigma = 0.15 mV; out valid from 5 ns after cmp_clk rises to 1 ns after it falls, x otherwise.
// runs: tones -45 and -25 dBm, seeds 1..N (20): reset, en and cal together, auto = 1, to done.
//   vvp search.vvp +params=FILE [+seeds=N]
`timescale 1ns/1ps
module search_run;
  import lna_cx::*;

  localparam real SLOPE = 3e-3;                 // V/dB at -45 and -25 dBm
  localparam real TAU = 30.0 / 4.605170186;     // ns
  localparam real OFFSET = 0.075e-3, SIGMA = 0.025e-3;   // V
  localparam int TIMEOUT = 20000;               // clocks for one search

  lna_model m ();

  logic clk = 1'b0, rst_n = 1'b1, en = 1'b0, cal = 1'b0, auto = 1'b0, quick = 1'b0, listen = 1'b0;
  logic cmp_out = 1'bx;
  logic [2:0] cin_pin = 3'd0, cmid_pin = 3'd0;
  logic listen_lna, det_en, az, cmp_clk, done;
  logic [2:0] cin_lna, cmid_lna;
  lna_cal dut (.*);
  always #5 clk = ~clk;

  // the LNA at the corner
  real s21[0:1][0:7][0:7], s11[0:1][0:7][0:7], pd2[0:1][0:7][0:7];   // dB, dB, |v(d2)|^2 (V^2 per A^2)
  real best_s21[0:1], p_sat[0:1], v_sat[0:1], d2_spread[0:1];
  int best_ci[0:1], best_cm[0:1];
  task automatic corner_tables();
    real r_best;
    for (int r = 0; r < 2; r++) begin
      best_s21[r] = -1e9;
      for (int ci = 0; ci < 8; ci++) for (int cm = 0; cm < 8; cm++) begin
        m.eval(r, ci, cm, m.vdd0, m.temp0, m.f0);
        s21[r][ci][cm] = m.s21_db;
        s11[r][ci][cm] = m.s11_db;
        pd2[r][ci][cm] = cabs2(m.gb[m.nd(m.D2)][m.RFIN]);
        if (m.s21_db > best_s21[r]) begin best_s21[r] = m.s21_db; best_ci[r] = ci; best_cm[r] = cm; end
      end
      // slope dv/dB = ln10 / 10 VS P PS / (P + PS)^2; with PS = 10 P(-45 dBm) it is ln10 / 10 VS 10 / 121 at
      // both -45 and -25 dBm
      p_sat[r] = 10.0 * pd2[r][best_ci[r]][best_cm[r]];
      v_sat[r] = SLOPE * 10.0 / $ln(10.0) * 121.0 / 10.0;
      // how far the d2 power departs from S21 over the pairs (the taps between d2 and rfout are fixed)
      r_best = 10.0 * $log10(pd2[r][best_ci[r]][best_cm[r]]) - best_s21[r];
      d2_spread[r] = 0;
      for (int ci = 0; ci < 8; ci++) for (int cm = 0; cm < 8; cm++)
        if ($abs(10.0 * $log10(pd2[r][ci][cm]) - s21[r][ci][cm] - r_best) > d2_spread[r])
          d2_spread[r] = $abs(10.0 * $log10(pd2[r][ci][cm]) - s21[r][ci][cm] - r_best);
    end
  endtask

  // the detector
  real tone = 1.0;                 // tone power over -45 dBm
  real v0 = 0.0, t0 = 0.0, target = 0.0;
  function automatic real v_now(input real t); return target + (v0 - target) * $exp(-(t - t0) / TAU); endfunction
  function automatic real level();
    real p;
    if (det_en !== 1'b1) return 0.0;
    p = pd2[listen_lna][cin_lna][cmid_lna] * tone;
    return v_sat[listen_lna] * p / (p + p_sat[listen_lna]);
  endfunction
  always @(listen_lna or cin_lna or cmid_lna or det_en) begin
    v0 = v_now($realtime);
    t0 = $realtime;
    target = level();
  end

  // the comparator
  int seed;
  real offset, stored;
  int az_r, az_ci, az_cm, wrong = 0, compares = 0;
  real least_step = 1e9;           // dB, the closest compare
  function automatic real gauss();
    real u1, u2;
    u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    u2 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
  endfunction
  always @(negedge az) stored = v_now($realtime);
  always @(negedge clk) if (az) begin az_r = listen_lna; az_ci = cin_lna; az_cm = cmid_lna; end
  always @(posedge cmp_clk) begin
    real d;
    bit win;
    d = v_now($realtime) - stored + offset + SIGMA * gauss();
    win = d > 0;
    compares++;
    if (win != (pd2[listen_lna][cin_lna][cmid_lna] > pd2[az_r][az_ci][az_cm])) wrong++;
    if ($abs(10.0 * $log10(pd2[listen_lna][cin_lna][cmid_lna] / pd2[az_r][az_ci][az_cm])) < least_step)
      least_step = $abs(10.0 * $log10(pd2[listen_lna][cin_lna][cmid_lna] / pd2[az_r][az_ci][az_cm]));
    cmp_out = 1'bx;
    cmp_out <= #5 win;
  end
  always @(negedge cmp_clk) cmp_out <= #1 1'bx;

  task automatic clocks(input int n); repeat (n) @(negedge clk); endtask

  string path;
  int nseeds, c0, cycles, runs = 0, worst_cycles = 0;
  int found_ci[0:1], found_cm[0:1], hits[0:1];
  real shortfall, worst_short = 0.0, worst_s11 = -1e9, worst_s11_listen = -1e9;
  initial begin
    if (!$value$plusargs("params=%s", path)) begin
      $display("search_run: no +params=FILE");
      $fatal(1);
    end
    if (!$value$plusargs("seeds=%d", nseeds)) nseeds = 20;
    m.setup(path);
    corner_tables();
    hits[0] = 0; hits[1] = 0;
    for (int tn = 0; tn < 2; tn++) for (int s = 1; s <= nseeds; s++) begin
      tone = tn == 0 ? 1.0 : 100.0;
      seed = 7919 * s + tn;
      offset = ($random(seed) & 1) ? OFFSET : -OFFSET;
      en = 1'b0; cal = 1'b0; auto = 1'b1; listen = 1'b0;
      #1 rst_n = 1'b0;
      clocks(3);
      #2 rst_n = 1'b1;
      clocks(3);
      #2 en = 1'b1; cal = 1'b1; c0 = $rtoi($realtime);
      clocks(4);
      #2 cal = 1'b0;
      cycles = 0;
      while (!det_en && cycles < 20) begin clocks(1); cycles++; end
      while (!(done && !det_en) && cycles < TIMEOUT) begin clocks(1); cycles++; end
      if (!(done && !det_en)) begin
        $display("search_run: no done after %0d clocks (tone %0d dBm, seed %0d)", TIMEOUT, tn == 0 ? -45 : -25, s);
        $fatal(1);
      end
      cycles = ($rtoi($realtime) - c0) / 10;
      if (cycles > worst_cycles) worst_cycles = cycles;
      for (int r = 0; r < 2; r++) begin
        #2 listen = r;
        clocks(5);
        if (listen_lna !== r[0]) begin
          $display("search_run: the range out does not follow listen = %0d", r);
          $fatal(1);
        end
        found_ci[r] = cin_lna; found_cm[r] = cmid_lna;
        shortfall = best_s21[r] - s21[r][found_ci[r]][found_cm[r]];
        if (shortfall > worst_short) worst_short = shortfall;
        if (found_ci[r] == best_ci[r] && found_cm[r] == best_cm[r]) hits[r]++;
        if (r == 0 && s11[0][found_ci[0]][found_cm[0]] > worst_s11) worst_s11 = s11[0][found_ci[0]][found_cm[0]];
        if (r == 1 && s11[1][found_ci[1]][found_cm[1]] > worst_s11_listen) worst_s11_listen = s11[1][found_ci[1]][found_cm[1]];
      end
      runs++;
      $display("run tone %0d dBm seed %0d: full (%0d,%0d) listen (%0d,%0d), %0d clocks", tn == 0 ? -45 : -25, s,
               found_ci[0], found_cm[0], found_ci[1], found_cm[1], cycles);
    end
    for (int r = 0; r < 2; r++)
      $display("best of 64, %s: (%0d,%0d) S21 %.3f dB; found in %0d of %0d runs", m.range_name(r), best_ci[r], best_cm[r],
               best_s21[r], hits[r], runs);
    $display("search_shortfall_db = %.4f", worst_short);
    $display("search_s11_db = %.3f", worst_s11);
    $display("search_s11_listen_db = %.3f", worst_s11_listen);
    $display("search_time_us = %.2f", worst_cycles * 0.01);
    $display("search_runs = %0d", runs);
    $display("search_compares = %0d", compares);
    $display("search_wrong_decisions = %0d", wrong);
    $display("search_least_step_db = %.4f", least_step);
    $display("search_d2_spread_db = %.4f", d2_spread[0] > d2_spread[1] ? d2_spread[0] : d2_spread[1]);
    $display("search_run: end");
    $finish(0);
  end
endmodule
