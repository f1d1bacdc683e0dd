// one wait counter for every counted wait: loaded when a registered output changes, with the wait of the
// largest change (range W_RANGE, cin W_CIN, cmid W_CMID), held at W_EN while en is low; az and cmp_clk
// wait for it to run out, so a settled pair costs no wait and no wait is cut short by a smaller one.
//
// decided beyond the sequence (architecture.md, start-up search):
//   a search starts at the rising edge of cal & en & auto (a new edge restarts it); a full search clears
//     both ranges' registers, a quick one keeps them;
//   en or auto falling during a search ends it with done low, keeping the best pairs found so far (each
//     won its compares); it resumes only by a new start;
//   listen is not followed during a search; at done the range out takes listen again;
//   from reset until a search starts, auto = 1 passes the pins as auto = 0 does;
//   det_en rises at the start, W_DET clocks (100 ns) or more before the first az, and falls at the end;
//   cmp_out is registered at the clock edge where cmp_clk falls and decided on one clock later.
// clk runs whenever the LNA may be enabled: the pass-through is registered too.

module lna_cal #(parameter int unsigned W_EN = 250, W_RANGE = 200, W_CIN = 100, W_CMID = 5, W_AZ = 2, W_DET = 10) (
  input  logic clk, rst_n,
  input  logic en,
  input  logic cal, auto, quick,
  input  logic listen,
  input  logic [2:0] cin_pin, cmid_pin,
  input  logic cmp_out,
  output logic listen_lna,
  output logic [2:0] cin_lna, cmid_lna,
  output logic det_en, az, cmp_clk,
  output logic done);

  // every wait at least 1; W_DET: det_en's own wait before the first az, 100 ns
  localparam int unsigned M1 = W_EN > W_RANGE ? W_EN : W_RANGE;
  localparam int unsigned M2 = M1 > W_CIN ? M1 : W_CIN;
  localparam int unsigned M3 = M2 > W_CMID ? M2 : W_CMID;
  localparam int unsigned M4 = M3 > W_AZ ? M3 : W_AZ;
  localparam int unsigned W_MAX = M4 > W_DET ? M4 : W_DET;
  localparam int unsigned TW = W_MAX > 1 ? $clog2(W_MAX) : 1;
  // the counter holds the clocks left less one
  localparam logic [TW-1:0] L_EN = W_EN - 1, L_RANGE = W_RANGE - 1, L_CIN = W_CIN - 1, L_CMID = W_CMID - 1,
                            L_AZ = W_AZ - 1, L_DET = W_DET - 1;

  // the search's clocks: settle the best pair, az, settle the candidate, cmp_clk high, decide
  typedef enum logic [2:0] {IDLE, SETTLE_BEST, AZ, SETTLE_CAND, COMPARE, DECIDE} state_t;
  // a range's passes: cmid, cin upward, cmid again once cin moved
  typedef enum logic [1:0] {P_CMID, P_CIN, P_CMID2} phase_t;

  // input synchronisers: en, cal, auto, quick, listen
  logic [4:0] sync1, sync2;
  logic en_s, cal_s, auto_s, quick_s, listen_s;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin sync1 <= '0; sync2 <= '0; end
    else begin sync1 <= {en, cal, auto, quick, listen}; sync2 <= sync1; end
  assign {en_s, cal_s, auto_s, quick_s, listen_s} = sync2;

  // binary, not recoded one-hot by synthesis: the layout's budget is counted in cells
  (* fsm_encoding = "none" *) state_t state;
  (* fsm_encoding = "none" *) phase_t phase;
  state_t state_n;
  phase_t phase_n;
  logic range, range_n;              // 0 full, 1 listen
  logic quick_run, quick_run_n;
  logic [2:0] base, base_n;          // the cmid that the running pass started from
  logic [2:0] cand, cand_n;          // the candidate code (cmid or cin, by phase)
  logic [1:0][2:0] cin_reg, cmid_reg, cin_reg_n, cmid_reg_n;   // [range]
  logic found, found_n;              // a search has started since reset
  logic go_d, win;                   // win: cmp_out registered where cmp_clk fell
  logic done_n, det_en_n, az_n, cmp_clk_n, listen_n;
  logic [2:0] cin_n, cmid_n;
  logic [TW-1:0] wait_cnt, wait_n, wait_req;

  logic chg_l, chg_i, chg_m, load, ask_det, ask_az;
  logic go, start, wait_0, cand_on, last, next_pass, range_end, sel;
  assign go = cal_s & en_s & auto_s;
  assign start = go & ~go_d;
  assign wait_0 = wait_cnt == '0;
  // the candidate applied at the next clock: from az's end to the decision
  assign cand_on = det_en & en_s & auto_s & ~start & ((state == AZ & wait_0) | state == SETTLE_CAND | state == COMPARE);
  // the pass ends with the candidate before its base
  assign last = cand + 3'd1 == base;

  always_comb begin
    state_n = state; phase_n = phase; range_n = range; quick_run_n = quick_run;
    base_n = base; cand_n = cand;
    cin_reg_n = cin_reg; cmid_reg_n = cmid_reg; found_n = found;
    done_n = done; det_en_n = det_en; az_n = 1'b0; cmp_clk_n = 1'b0;
    wait_req = '0; ask_det = 1'b0; ask_az = 1'b0;
    next_pass = 1'b0;
    range_end = 1'b0;

    if (start) begin
      if (!quick_s) begin
        cin_reg_n = '0;
        cmid_reg_n = '0;
      end
      quick_run_n = quick_s;
      found_n = 1'b1;
      range_n = 1'b0;
      phase_n = P_CMID;
      next_pass = 1'b1;
      done_n = 1'b0;
      det_en_n = 1'b1;
      state_n = SETTLE_BEST;
      wait_req = L_DET; ask_det = 1'b1;
    end else if (state != IDLE && !(en_s && auto_s)) begin
      state_n = IDLE;
      det_en_n = 1'b0;
    end else begin
      case (state)
        SETTLE_BEST:
          if (wait_0) begin
            state_n = AZ;
            az_n = 1'b1;
            wait_req = L_AZ; ask_az = 1'b1;
          end
        AZ:
          if (wait_0) state_n = SETTLE_CAND;
          else az_n = 1'b1;
        SETTLE_CAND:
          if (wait_0) begin
            state_n = COMPARE;
            cmp_clk_n = 1'b1;
          end
        COMPARE:
          state_n = DECIDE;
        DECIDE: begin
          if (win) begin
            state_n = AZ;
            az_n = 1'b1;
            wait_req = L_AZ; ask_az = 1'b1;
          end else state_n = SETTLE_BEST;
          cand_n = cand + 3'd1;
          if (phase != P_CIN) begin
            if (win) cmid_reg_n[range] = cand;
            if (last) begin
              if (quick_run || phase == P_CMID2) range_end = 1'b1;
              else begin
                // cin's pass runs only in a full search, from cin 0
                phase_n = P_CIN;
                cand_n = 3'd1;
              end
            end
          end else begin
            if (win) cin_reg_n[range] = cand;
            if (!win || cand == 3'd7) begin
              // cin moved when it won now or its candidate passed 1
              if (win || cand != 3'd1) begin
                phase_n = P_CMID2;
                next_pass = 1'b1;
              end else range_end = 1'b1;
            end
          end
          if (range_end) begin
            az_n = 1'b0;
            wait_req = '0; ask_az = 1'b0;
            if (range == 1'b0) begin
              range_n = 1'b1;
              phase_n = P_CMID;
              next_pass = 1'b1;
              state_n = SETTLE_BEST;
            end else begin
              state_n = IDLE;
              done_n = 1'b1;
              det_en_n = 1'b0;
            end
          end
        end
        default: ;
      endcase
    end

    // a new cmid pass from the range's cmid (0 after a full search's clear)
    if (next_pass) begin
      base_n = cmid_reg_n[range_n];
      cand_n = base_n + 3'd1;
    end

    // the outputs: the search's pair, else the range's registers (auto, once found), else the pins
    sel = det_en_n ? range_n : listen_s;
    listen_n = sel;
    if (det_en_n || (auto_s && found_n)) begin
      cin_n = cin_reg_n[sel];
      cmid_n = cmid_reg_n[sel];
    end else begin
      cin_n = cin_pin;
      cmid_n = cmid_pin;
    end
    if (cand_on) begin
      if (phase == P_CIN) cin_n = cand;
      else cmid_n = cand;
    end

    // the wait counter: each change asks for its wait, loaded unless a longer one runs
    chg_l = listen_n != listen_lna;
    chg_i = cin_n != cin_lna;
    chg_m = cmid_n != cmid_lna;
    if (chg_l && L_RANGE > wait_req) wait_req = L_RANGE;
    if (chg_i && L_CIN > wait_req) wait_req = L_CIN;
    if (chg_m && L_CMID > wait_req) wait_req = L_CMID;
    // az is asked for when the counter has run out
    load = (chg_l && wait_cnt <= L_RANGE) || (chg_i && wait_cnt <= L_CIN) || (chg_m && wait_cnt <= L_CMID) ||
           (ask_det && wait_cnt <= L_DET) || ask_az;
    if (!en_s) wait_n = L_EN;
    else if (load) wait_n = wait_req;
    else if (wait_0) wait_n = '0;
    else wait_n = wait_cnt - 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      phase <= P_CMID;
      range <= 1'b0;
      quick_run <= 1'b0;
      base <= '0;
      cand <= '0;
      cin_reg <= '0;
      cmid_reg <= '0;
      found <= 1'b0;
      go_d <= 1'b0;
      win <= 1'b0;
      wait_cnt <= L_EN;
      listen_lna <= 1'b0;
      cin_lna <= '0;
      cmid_lna <= '0;
      det_en <= 1'b0;
      az <= 1'b0;
      cmp_clk <= 1'b0;
      done <= 1'b0;
    end else begin
      state <= state_n;
      phase <= phase_n;
      range <= range_n;
      quick_run <= quick_run_n;
      base <= base_n;
      cand <= cand_n;
      cin_reg <= cin_reg_n;
      cmid_reg <= cmid_reg_n;
      found <= found_n;
      go_d <= go;
      // cmp_out = 1: the candidate's tone at d2 is above the best's
      if (cmp_clk) win <= cmp_out;
      wait_cnt <= wait_n;
      listen_lna <= listen_n;
      cin_lna <= cin_n;
      cmid_lna <= cmid_n;
      det_en <= det_en_n;
      az <= az_n;
      cmp_clk <= cmp_clk_n;
      done <= done_n;
    end
endmodule
