// lna_model.sv: the real-number model of the Provant LNA (ip/lna.spice) at a frequency, range, bank codes,
// supply and temperature: S21, S11, S22, NF and supply current, written as the circuit's small-signal
// equations. Icarus Verilog 13 (iverilog -g2012); no DPI, no C. The driver is model/lna_model_run.sv.
//
// Where the numbers come from (params.txt, written by the command bench tools/model.tcl, whose header lists every name):
// params.txt holds, per range and state, the drawn core's 8-port S-matrix at 4.4 GHz between the named nets
//     rfg g1 s1 d1 sh g2 d2 rfout
// measured in a fixture that keeps the real operating point (Ls, Lint, Lout carry the DC; 1 nF couplings
// at ports 2..7). The model de-embeds that fixture exactly and is left with the core's own admittance
// matrix Y at those nets. From Y it reads the circuit's elements:
//   stage 1 (g1, s1, d1: M1 behind Rg) and stage 2 (g2, sh, d2: M2): transconductances gm, gmb and gsx
//     (the non-reciprocal part of each 3x3, exactly), the gate-drain, gate-source and drain-source
//     branches (Cgd, Ct = Cgs1 + Cex + bank_gs + wiring, gds);
//   every other pair of nets as a two-terminal admittance (Cblk rfg-g1, Cc d1-g2, Ctap1 d2-rfout, Rdq1
//     d1-sh, ...) and every net's admittance to ground (bank_mid and junctions at d1, Cbyp at sh, Ctap2
//     at rfout, Rdq2 and M2's drain at d2, ...).
// The LNA is then those elements plus Lg (rfin-rfg), Ls (s1), Lint (d1-sh), Lout (d2), the 100 fF pads and
// the 50 ohm ports, solved as nodal equations Y V = I at the frequency.
//
// Away from 4.4 GHz each measured branch admittance is taken as G + jwC from its 4.4 GHz value (conductance
// constant, susceptance proportional to frequency), each stage's transconductances as one pole from their
// 4.4 GHz value (function gm_at_f: a flat real part missed S21 by 1.5 dB at 3.5 GHz on the schematic); the
// inductors are exact (series L and R, R = 2 pi ind_fq L / ind_q, as models/inductor_q10.spice).
// Supply and temperature: Y moves linearly from the k0 state with (vdd - vdd0) / dvdd times (Y_dv - Y_k0)
// and (temp - temp0) / dtemp times (Y_dt - Y_k0); the banks' changes are taken as fixed (not scaled with
// vdd or temp); the supply current moves the same way from idd_*_k0, idd_*_dv and idd_*_dt.
// Noise: see task noise_terms.

package lna_cx;
  // A complex number: its real part's IEEE double in bits 127:64, the imaginary part's in 63:0 (Icarus
  // keeps no reals in structs).
  typedef logic [127:0] cx;
  function automatic cx cx_of(input real re, input real im);
    return {$realtobits(re), $realtobits(im)};
  endfunction
  function automatic real cre(input cx a); return $bitstoreal(a[127:64]); endfunction
  function automatic real cim(input cx a); return $bitstoreal(a[63:0]); endfunction
  function automatic cx cadd(input cx a, input cx b); return cx_of(cre(a) + cre(b), cim(a) + cim(b)); endfunction
  function automatic cx csub(input cx a, input cx b); return cx_of(cre(a) - cre(b), cim(a) - cim(b)); endfunction
  function automatic cx cneg(input cx a); return cx_of(-cre(a), -cim(a)); endfunction
  function automatic cx cscale(input cx a, input real k); return cx_of(k * cre(a), k * cim(a)); endfunction
  function automatic cx cmul(input cx a, input cx b);
    return cx_of(cre(a) * cre(b) - cim(a) * cim(b), cre(a) * cim(b) + cim(a) * cre(b));
  endfunction
  function automatic real cabs2(input cx a); return cre(a) * cre(a) + cim(a) * cim(a); endfunction
  function automatic real cabs(input cx a); return $sqrt(cabs2(a)); endfunction
  function automatic cx cdiv(input cx a, input cx b);
    real d;
    d = cabs2(b);
    return cx_of((cre(a) * cre(b) + cim(a) * cim(b)) / d, (cim(a) * cre(b) - cre(a) * cim(b)) / d);
  endfunction
  function automatic cx cinv(input cx a); return cdiv(cx_of(1.0, 0.0), a); endfunction
  function automatic real db20(input cx a); return 10.0 * $log10(cabs2(a)); endfunction
  function automatic bit finite(input real x); return (x == x) && (x < 1e300) && (x > -1e300); endfunction
endpackage

module lna_model;
  import lna_cx::*;

  localparam real PI = 3.14159265358979323846;
  localparam real KB = 1.380649e-23;      // Boltzmann constant, J/K
  localparam real T0 = 290.0;             // IEEE noise figure: the source at 290 K
  // The core's nets, in the order of the fixture's ports (port number - 1).
  localparam int RFG = 0, G1 = 1, S1 = 2, D1 = 3, SH = 4, G2 = 5, D2 = 6, RFOUT = 7;
  localparam int NN = 8;
  // States of each range: k0..k7 (both banks at code k), dv (supply step), dt (temperature step).
  localparam int DV = 8, DT = 9, NST = 10;
  localparam int NSC = 20;                // scalar parameters
  localparam int NOUT = 3;                // block-noise outputs: d1, d2, rfout

  // ---------------------------------------------------------------- parameters (params.txt)
  string sc_name[0:NSC-1];
  real   sc[0:NSC-1];
  int    sc_seen[0:NSC-1];
  localparam int P_VDD = 0, P_TEMP = 1, P_FREQ = 2, P_Z0 = 3, P_CPAD = 4, P_LG = 5, P_LS = 6, P_LINT = 7,
                 P_LOUT = 8, P_INDQ = 9, P_INDFQ = 10, P_CCOUP = 11, P_DVDD = 12, P_DTEMP = 13,
                 P_CIN_FULL = 14, P_CMID_FULL = 15, P_CIN_LISTEN = 16, P_CMID_LISTEN = 17,
                 P_LBW = 18, P_RBW = 19;
  cx   s_meas[0:1][0:NST-1][0:NN-1][0:NN-1];   // the fixture's S, [range][state][to port][from port]
  int  s_seen[0:1][0:NST-1][0:NN-1][0:NN-1];
  real idd_meas[0:1][0:NST-1], istack_meas[0:1][0:NST-1], vn2_meas[0:1][0:NOUT-1];
  int  idd_seen[0:1][0:NST-1], istack_seen[0:1][0:NST-1], vn2_seen[0:1][0:NOUT-1];

  // Named values after loading.
  real vdd0, temp0, f0, w0, z0, cpad, lg, ls, lint, lout, ind_q, ind_fq, ccoup, dvdd, dtemp, lbw, rbw;
  int  cin_chosen[0:1], cmid_chosen[0:1];

  function automatic string range_name(input int r);
    if (r == 0) return "full";
    return "listen";
  endfunction
  function automatic string state_name(input int st);
    if (st == DV) return "dv";
    if (st == DT) return "dt";
    return $sformatf("k%0d", st);
  endfunction
  function automatic string out_name(input int o);
    if (o == 0) return "d1";
    if (o == 1) return "d2";
    return "rfout";
  endfunction

  task automatic fail(input string why);
    $display("model: %s", why);
    $fatal(1, "model: %s", why);
  endtask

  // The k-th field of an underscore-separated name ("" if there is none).
  function automatic string field(input string s, input int k);
    int i, n, from;
    n = 0; from = 0;
    for (i = 0; i <= s.len(); i++) begin
      if (i == s.len() || s[i] == "_") begin
        if (n == k) return s.substr(from, i - 1);
        n++; from = i + 1;
      end
    end
    return "";
  endfunction
  function automatic int nfields(input string s);
    int i, n;
    n = 1;
    for (i = 0; i < s.len(); i++) if (s[i] == "_") n++;
    return n;
  endfunction
  // A port number 1..8 written plainly, else -1.
  function automatic int port_of(input string t);
    if (t.len() != 1 || t[0] < "1" || t[0] > "8") return -1;
    return t[0] - "0";
  endfunction
  // A plain decimal number (sign, digits, point, exponent), nothing else.
  function automatic bit is_number(input string t);
    int i, nd;
    i = 0; nd = 0;
    if (t.len() == 0) return 0;
    if (t[i] == "+" || t[i] == "-") i++;
    while (i < t.len() && t[i] >= "0" && t[i] <= "9") begin i++; nd++; end
    if (i < t.len() && t[i] == ".") begin
      i++;
      while (i < t.len() && t[i] >= "0" && t[i] <= "9") begin i++; nd++; end
    end
    if (nd == 0) return 0;
    if (i < t.len() && (t[i] == "e" || t[i] == "E")) begin
      i++; nd = 0;
      if (i < t.len() && (t[i] == "+" || t[i] == "-")) i++;
      while (i < t.len() && t[i] >= "0" && t[i] <= "9") begin i++; nd++; end
      if (nd == 0) return 0;
    end
    return i == t.len();
  endfunction
  function automatic real number(input string t);
    real v;
    void'($sscanf(t, "%g", v));
    return v;
  endfunction

  // Reads params.txt: every name of the interface exactly once, nothing else.
  task automatic load(input string path);
    int fd, lineno, n, nf, r, st, o, i, j, k;
    string line, name, a, b, extra, key, fr, fs, fi, fj;
    bit known;
    sc_name = '{"vdd", "temp", "freq", "z0", "cpad", "lg", "ls", "lint", "lout", "ind_q", "ind_fq", "ccoup",
                "dvdd", "dtemp", "cin_full", "cmid_full", "cin_listen", "cmid_listen", "lbw", "rbw"};
    for (k = 0; k < NSC; k++) sc_seen[k] = 0;
    for (r = 0; r < 2; r++) begin
      for (st = 0; st < NST; st++) begin
        idd_seen[r][st] = 0; istack_seen[r][st] = 0;
        for (i = 0; i < NN; i++) for (j = 0; j < NN; j++) s_seen[r][st][i][j] = 0;
      end
      for (o = 0; o < NOUT; o++) vn2_seen[r][o] = 0;
    end
    fd = $fopen(path, "r");
    if (fd == 0) fail($sformatf("cannot open params file '%s'", path));
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      lineno++;
      name = ""; a = ""; b = ""; extra = "";
      n = $sscanf(line, "%s %s %s %s", name, a, b, extra);
      if (n <= 0 || name.len() == 0 || name[0] == "#") continue;
      if (n == 4) fail($sformatf("%s line %0d: more than three fields for '%s'", path, lineno, name));
      for (k = 0; k < name.len(); k++)
        if (!((name[k] >= "a" && name[k] <= "z") || (name[k] >= "0" && name[k] <= "9")
              || name[k] == "_"))
          fail($sformatf("%s line %0d: '%s' is not a parameter name", path, lineno, name));
      known = 0;
      // scalars
      for (k = 0; k < NSC; k++) if (name == sc_name[k]) begin
        known = 1;
        if (n != 2 || !is_number(a)) fail($sformatf("%s line %0d: %s needs one number", path, lineno, name));
        sc[k] = number(a); sc_seen[k]++;
        if (sc_seen[k] > 1) fail($sformatf("%s: %s is repeated", path, name));
      end
      // per range: s_R_T_I_J, idd_R_T, istack_R_T, vn2_R_O
      nf = nfields(name);
      key = field(name, 0); fr = field(name, 1); fs = field(name, 2); fi = field(name, 3); fj = field(name, 4);
      for (r = 0; r < 2 && !known; r++) if (fr == range_name(r)) begin
        for (st = 0; st < NST && !known; st++) if (fs == state_name(st)) begin
          if (key == "s" && nf == 5 && port_of(fi) > 0 && port_of(fj) > 0) begin
            known = 1;
            i = port_of(fi) - 1; j = port_of(fj) - 1;
            if (n != 3 || !is_number(a) || !is_number(b))
              fail($sformatf("%s line %0d: %s needs two numbers (re im)", path, lineno, name));
            s_meas[r][st][i][j] = cx_of(number(a), number(b));
            s_seen[r][st][i][j]++;
            if (s_seen[r][st][i][j] > 1) fail($sformatf("%s: %s is repeated", path, name));
          end else if ((key == "idd" || key == "istack") && nf == 3) begin
            known = 1;
            if (n != 2 || !is_number(a)) fail($sformatf("%s line %0d: %s needs one number", path, lineno, name));
            if (key == "idd") begin
              idd_meas[r][st] = number(a); idd_seen[r][st]++;
              if (idd_seen[r][st] > 1) fail($sformatf("%s: %s is repeated", path, name));
            end else begin
              istack_meas[r][st] = number(a); istack_seen[r][st]++;
              if (istack_seen[r][st] > 1) fail($sformatf("%s: %s is repeated", path, name));
            end
          end
        end
        for (o = 0; o < NOUT && !known; o++)
          if (key == "vn2" && nf == 3 && fs == out_name(o)) begin
            known = 1;
            if (n != 2 || !is_number(a)) fail($sformatf("%s line %0d: %s needs one number", path, lineno, name));
            vn2_meas[r][o] = number(a); vn2_seen[r][o]++;
            if (vn2_seen[r][o] > 1) fail($sformatf("%s: %s is repeated", path, name));
          end
      end
      if (!known) fail($sformatf("%s line %0d: unknown parameter '%s'", path, lineno, name));
    end
    $fclose(fd);
    // every name present
    for (k = 0; k < NSC; k++) if (sc_seen[k] == 0) fail($sformatf("%s: missing parameter %s", path, sc_name[k]));
    for (r = 0; r < 2; r++) begin
      for (st = 0; st < NST; st++) begin
        for (i = 0; i < NN; i++) for (j = 0; j < NN; j++) if (s_seen[r][st][i][j] == 0)
          fail($sformatf("%s: missing parameter s_%s_%s_%0d_%0d", path, range_name(r), state_name(st), i + 1, j + 1));
        if (idd_seen[r][st] == 0) fail($sformatf("%s: missing parameter idd_%s_%s", path, range_name(r), state_name(st)));
        if (istack_seen[r][st] == 0) fail($sformatf("%s: missing parameter istack_%s_%s", path, range_name(r), state_name(st)));
      end
      for (o = 0; o < NOUT; o++) if (vn2_seen[r][o] == 0)
        fail($sformatf("%s: missing parameter vn2_%s_%s", path, range_name(r), out_name(o)));
    end
    vdd0 = sc[P_VDD]; temp0 = sc[P_TEMP]; f0 = sc[P_FREQ]; w0 = 2.0 * PI * f0; z0 = sc[P_Z0];
    cpad = sc[P_CPAD]; lg = sc[P_LG]; ls = sc[P_LS]; lint = sc[P_LINT]; lout = sc[P_LOUT];
    ind_q = sc[P_INDQ]; ind_fq = sc[P_INDFQ]; ccoup = sc[P_CCOUP]; dvdd = sc[P_DVDD]; dtemp = sc[P_DTEMP];
    lbw = sc[P_LBW]; rbw = sc[P_RBW];
    for (k = P_CIN_FULL; k <= P_CMID_LISTEN; k++)
      if (sc[k] != $rtoi(sc[k]) || sc[k] < 0 || sc[k] > 7) fail($sformatf("%s: %s = %g is not a code 0..7", path, sc_name[k], sc[k]));
    cin_chosen[0] = $rtoi(sc[P_CIN_FULL]);    cmid_chosen[0] = $rtoi(sc[P_CMID_FULL]);
    cin_chosen[1] = $rtoi(sc[P_CIN_LISTEN]);  cmid_chosen[1] = $rtoi(sc[P_CMID_LISTEN]);
    if (f0 <= 0 || z0 <= 0 || ind_q <= 0 || dvdd == 0 || dtemp == 0 || ccoup <= 0 || lbw < 0 || rbw < 0)
      fail($sformatf("%s: freq, z0, ind_q, ccoup must be positive, lbw and rbw not negative, and dvdd, dtemp non-zero", path));
  endtask

  // ---------------------------------------------------------------- dense complex solver
  // ga X = gb by Gaussian elimination with partial pivoting; gb holds X after. gn unknowns, gmr right sides.
  // The elimination runs on real and imaginary parts in plain real arrays (vvp is slow on the packed cx).
  cx  ga[0:15][0:15], gb[0:15][0:15];
  int gn, gmr;
  real ar[0:15][0:15], ai[0:15][0:15], br[0:15][0:15], bi[0:15][0:15];
  task automatic gauss(input string what);
    int i, j, k, p;
    real best, scale, t, fr, fi, d, pr, pi_;
    for (i = 0; i < gn; i++) begin
      for (j = 0; j < gn; j++) begin ar[i][j] = cre(ga[i][j]); ai[i][j] = cim(ga[i][j]); end
      for (j = 0; j < gmr; j++) begin br[i][j] = cre(gb[i][j]); bi[i][j] = cim(gb[i][j]); end
    end
    scale = 0;
    for (i = 0; i < gn; i++) for (j = 0; j < gn; j++)
      if (ar[i][j] * ar[i][j] + ai[i][j] * ai[i][j] > scale) scale = ar[i][j] * ar[i][j] + ai[i][j] * ai[i][j];
    for (k = 0; k < gn; k++) begin
      p = k; best = ar[k][k] * ar[k][k] + ai[k][k] * ai[k][k];
      for (i = k + 1; i < gn; i++) if (ar[i][k] * ar[i][k] + ai[i][k] * ai[i][k] > best) begin
        best = ar[i][k] * ar[i][k] + ai[i][k] * ai[i][k]; p = i;
      end
      if (!(best > 1e-26 * scale)) fail($sformatf("singular matrix (%s), pivot %0d", what, k));   // |pivot| <= 1e-13 max|a|
      if (p != k) begin
        for (j = 0; j < gn; j++) begin
          t = ar[k][j]; ar[k][j] = ar[p][j]; ar[p][j] = t;
          t = ai[k][j]; ai[k][j] = ai[p][j]; ai[p][j] = t;
        end
        for (j = 0; j < gmr; j++) begin
          t = br[k][j]; br[k][j] = br[p][j]; br[p][j] = t;
          t = bi[k][j]; bi[k][j] = bi[p][j]; bi[p][j] = t;
        end
      end
      // 1 / pivot
      d = ar[k][k] * ar[k][k] + ai[k][k] * ai[k][k];
      pr = ar[k][k] / d; pi_ = -ai[k][k] / d;
      for (i = k + 1; i < gn; i++) begin
        fr = ar[i][k] * pr - ai[i][k] * pi_;
        fi = ar[i][k] * pi_ + ai[i][k] * pr;
        for (j = k; j < gn; j++) begin
          ar[i][j] = ar[i][j] - (fr * ar[k][j] - fi * ai[k][j]);
          ai[i][j] = ai[i][j] - (fr * ai[k][j] + fi * ar[k][j]);
        end
        for (j = 0; j < gmr; j++) begin
          br[i][j] = br[i][j] - (fr * br[k][j] - fi * bi[k][j]);
          bi[i][j] = bi[i][j] - (fr * bi[k][j] + fi * br[k][j]);
        end
      end
    end
    for (k = gn - 1; k >= 0; k--) begin
      d = ar[k][k] * ar[k][k] + ai[k][k] * ai[k][k];
      pr = ar[k][k] / d; pi_ = -ai[k][k] / d;
      for (j = 0; j < gmr; j++) begin
        fr = br[k][j]; fi = bi[k][j];
        for (i = k + 1; i < gn; i++) begin
          fr = fr - (ar[k][i] * br[i][j] - ai[k][i] * bi[i][j]);
          fi = fi - (ar[k][i] * bi[i][j] + ai[k][i] * br[i][j]);
        end
        br[k][j] = fr * pr - fi * pi_;
        bi[k][j] = fr * pi_ + fi * pr;
      end
    end
    for (i = 0; i < gn; i++) for (j = 0; j < gmr; j++) gb[i][j] = cx_of(br[i][j], bi[i][j]);
  endtask

  // ---------------------------------------------------------------- de-embedding
  // The series R-L of models/inductor_q10.spice as an admittance at angular frequency w.
  function automatic cx y_ind(input real l, input real w);
    return cinv(cx_of(2.0 * PI * ind_fq * l / ind_q, w * l));
  endfunction
  // The degeneration in the LNA: the lumped Ls (as y_ind) in series with vss_in's bondwires to the board
  // (lbw, rbw: the block fixture has Ls alone, which the de-embedding takes out).
  function automatic cx y_deg(input real w);
    return cinv(cx_of(2.0 * PI * ind_fq * ls / ind_q + rbw, w * (ls + lbw)));
  endfunction
  // Two-terminal admittance y between nets a and b (b < 0: ground) into the matrix ga.
  task automatic stamp(input int a, input int b, input cx y);
    ga[a][a] = cadd(ga[a][a], y);
    if (b >= 0) begin
      ga[b][b] = cadd(ga[b][b], y);
      ga[a][b] = csub(ga[a][b], y);
      ga[b][a] = csub(ga[b][a], y);
    end
  endtask

  cx yd[0:1][0:NST-1][0:NN-1][0:NN-1];   // the core's own Y at the named nets, [range][state]
  // S -> Z = z0 (I - S)^-1 (I + S); Z minus 1/(j w ccoup) at ports 2..7; Y = Z^-1; Y minus the fixture's
  // inductors Ls (s1 to ground), Lint (d1 to sh), Lout (d2 to ground, vdd being AC ground).
  task automatic deembed(input int r, input int st);
    int i, j;
    gn = NN; gmr = NN;
    for (i = 0; i < NN; i++) for (j = 0; j < NN; j++) begin
      ga[i][j] = cneg(s_meas[r][st][i][j]);
      gb[i][j] = s_meas[r][st][i][j];
      if (i == j) begin
        ga[i][j] = cadd(ga[i][j], cx_of(1.0, 0.0));
        gb[i][j] = cadd(gb[i][j], cx_of(1.0, 0.0));
      end
    end
    gauss($sformatf("I - S, %s %s", range_name(r), state_name(st)));
    for (i = 0; i < NN; i++) for (j = 0; j < NN; j++) ga[i][j] = cscale(gb[i][j], z0);
    for (i = G1; i <= D2; i++) ga[i][i] = csub(ga[i][i], cx_of(0.0, -1.0 / (w0 * ccoup)));
    for (i = 0; i < NN; i++) for (j = 0; j < NN; j++) gb[i][j] = cx_of(i == j ? 1.0 : 0.0, 0.0);
    gauss($sformatf("Z, %s %s", range_name(r), state_name(st)));
    for (i = 0; i < NN; i++) for (j = 0; j < NN; j++) ga[i][j] = gb[i][j];
    stamp(S1, -1, cneg(y_ind(ls, w0)));
    stamp(D1, SH, cneg(y_ind(lint, w0)));
    stamp(D2, -1, cneg(y_ind(lout, w0)));
    for (i = 0; i < NN; i++) for (j = 0; j < NN; j++) yd[r][st][i][j] = ga[i][j];
  endtask

  // ---------------------------------------------------------------- the core at a range, codes, supply, temperature
  // Bank separation: bank_gs sits between g1 and s1, so its change from code 0 lies in the g1/s1 block;
  // bank_mid sits between d1 and ground, so its change lies in Y[d1][d1].
  function automatic bit in_gs(input int i, input int j); return (i == G1 || i == S1) && (j == G1 || j == S1); endfunction
  cx yc[0:NN-1][0:NN-1];
  task automatic core_y(input int r, input int cin, input int cmid, input real vdd, input real temp);
    int i, j;
    real av, at;
    av = (vdd - vdd0) / dvdd;
    at = (temp - temp0) / dtemp;
    for (i = 0; i < NN; i++) for (j = 0; j < NN; j++) begin
      yc[i][j] = cadd(yd[r][0][i][j], cadd(cscale(csub(yd[r][DV][i][j], yd[r][0][i][j]), av),
                                           cscale(csub(yd[r][DT][i][j], yd[r][0][i][j]), at)));
      if (in_gs(i, j)) yc[i][j] = cadd(yc[i][j], csub(yd[r][cin][i][j], yd[r][0][i][j]));        // dY_gs(cin)
      if (i == D1 && j == D1) yc[i][j] = cadd(yc[i][j], csub(yd[r][cmid][i][j], yd[r][0][i][j])); // dY_mid(cmid)
    end
  endtask
  function automatic real idd_at(input int r, input real vdd, input real temp);
    return idd_meas[r][0] + (vdd - vdd0) / dvdd * (idd_meas[r][DV] - idd_meas[r][0])
                          + (temp - temp0) / dtemp * (idd_meas[r][DT] - idd_meas[r][0]);
  endfunction

  // ---------------------------------------------------------------- element extraction
  // Stage i (0: M1 with Rg at g1, s1, d1; 1: M2 at g2, sh, d2).
  function automatic int sg(input int i); return i == 0 ? G1 : G2; endfunction
  function automatic int ss(input int i); return i == 0 ? S1 : SH; endfunction
  function automatic int sd(input int i); return i == 0 ? D1 : D2; endfunction
  function automatic bit internal_pair(input int a, input int b);
    int i;
    for (i = 0; i < 2; i++)
      if ((a == sg(i) || a == ss(i) || a == sd(i)) && (b == sg(i) || b == ss(i) || b == sd(i)) && a != b) return 1;
    return 0;
  endfunction
  // Each stage's non-reciprocal part, exactly, as three transconductances (drain current flows d to s):
  //   gm  : i(d -> s) = gm (v_g - v_s)     drain current per gate-source volt: gm = Y[d][g] - Y[g][d]
  //   gmb : i(d -> s) = gmb (0 - v_s)      the body (vss) effect:              gmb = Y[s][d] - Y[d][s] - gm
  //   gsx : i(s -> 0) = gsx v_g            what the gate moves at the source and not at the drain
  //                                        (Rg and the gate network):        gsx = Y[s][g] - Y[g][s] + gm
  // What is left, Y - N, is reciprocal: its pairs are branches y_ab = -(Y[a][b] + Y[b][a]) / 2 (so
  // Cgd = Im(-Y[g][d]) / w, Ct = Im(-Y[g1][s1]) / w, gds = Re(-Y[s][d])) and each net's branch to ground
  // is its row sum.
  cx gm[0:1], gmb[0:1], gsx[0:1];
  cx yb[0:NN-1][0:NN-1];      // branch between a and b (a != b, symmetric)
  cx yg[0:NN-1];              // branch from a to ground
  real reasm_res;             // largest |reassembled - Y| over the largest |Y|
  cx yn[0:NN-1][0:NN-1];
  task automatic stage_stamp(input int i, input cx g_m, input cx g_mb, input cx g_sx);
    int g, s, d;
    g = sg(i); s = ss(i); d = sd(i);
    yn[d][g] = cadd(yn[d][g], g_m);  yn[d][s] = csub(yn[d][s], g_m);
    yn[s][g] = csub(yn[s][g], g_m);  yn[s][s] = cadd(yn[s][s], g_m);
    yn[d][s] = csub(yn[d][s], g_mb); yn[s][s] = cadd(yn[s][s], g_mb);
    yn[s][g] = cadd(yn[s][g], g_sx);
  endtask
  task automatic elements();
    int i, j, g, s, d;
    real big;
    cx ys;
    for (i = 0; i < 2; i++) begin
      g = sg(i); s = ss(i); d = sd(i);
      gm[i]  = csub(yc[d][g], yc[g][d]);
      gmb[i] = csub(csub(yc[s][d], yc[d][s]), gm[i]);
      gsx[i] = cadd(csub(yc[s][g], yc[g][s]), gm[i]);
    end
    for (i = 0; i < NN; i++) for (j = 0; j < NN; j++) yn[i][j] = cx_of(0, 0);
    for (i = 0; i < 2; i++) stage_stamp(i, gm[i], gmb[i], gsx[i]);
    for (i = 0; i < NN; i++) begin
      yg[i] = cx_of(0, 0);
      for (j = 0; j < NN; j++) begin
        ys = cscale(cadd(csub(yc[i][j], yn[i][j]), csub(yc[j][i], yn[j][i])), 0.5);   // reciprocal part of Y - N
        yg[i] = cadd(yg[i], ys);
        if (i != j) yb[i][j] = cneg(ys);
      end
    end
    // reassembly: the branches and the stages give back Y (the check of the extraction; non-zero only
    // where the core is non-reciprocal outside the two stages)
    big = 0; reasm_res = 0;
    for (i = 0; i < NN; i++) for (j = 0; j < NN; j++) if (cabs(yc[i][j]) > big) big = cabs(yc[i][j]);
    for (i = 0; i < NN; i++) for (j = 0; j < NN; j++) begin
      ys = (i == j) ? yg[i] : cneg(yb[i][j]);
      if (i == j) for (g = 0; g < NN; g++) if (g != i) ys = cadd(ys, yb[i][g]);
      ys = cadd(ys, yn[i][j]);
      if (cabs(csub(ys, yc[i][j])) / big > reasm_res) reasm_res = cabs(csub(ys, yc[i][j])) / big;
    end
  endtask

  // ---------------------------------------------------------------- the LNA at frequency f
  // A measured admittance at frequency f: G + jwC from its 4.4 GHz value.
  function automatic cx at_f(input cx y, input real f); return cx_of(cre(y), cim(y) * f / f0); endfunction
  // A stage's transconductance at f: one pole, gm(f) = gm_0 / (1 + j f / f_p), i.e. 1 / gm = R + jX f / f0
  // from its 4.4 GHz value. The gate resistance in front of Cgs and the channel's delay roll gm off, so its
  // real part falls with frequency; G + jwC holds it flat (seen on the schematic at tt, full k0: stage 1's
  // gm at 5.5 GHz 37.46 - j14.02 mS measured, 37.42 - j13.98 one pole, 39.15 - j14.62 G + jwC).
  function automatic cx gm_at_f(input cx y, input real f);
    cx z;
    if (cabs2(y) == 0) return y;
    z = cinv(y);
    return cinv(cx_of(cre(z), cim(z) * f / f0));
  endfunction
  // Nodes of the LNA: 0 rfin, 1 + n for the core's net n.
  localparam int RFIN = 0, NL = NN + 1;
  function automatic int nd(input int net); return net + 1; endfunction
  // Loads ga with the LNA's nodal matrix at f: the core's elements, Lg, Ls, Lint, Lout, the pads and the
  // two 50 ohm ports.
  task automatic lna_matrix(input real f);
    int i, j;
    real w;
    cx g_m, g_mb, g_sx;
    w = 2.0 * PI * f;
    gn = NL;
    for (i = 0; i < NL; i++) for (j = 0; j < NL; j++) ga[i][j] = cx_of(0, 0);
    for (i = 0; i < NN; i++) begin
      stamp(nd(i), -1, at_f(yg[i], f));
      for (j = i + 1; j < NN; j++) stamp(nd(i), nd(j), at_f(yb[i][j], f));
    end
    for (i = 0; i < 2; i++) begin   // the stages' transconductances
      g_m = gm_at_f(gm[i], f); g_mb = gm_at_f(gmb[i], f); g_sx = gm_at_f(gsx[i], f);
      ga[nd(sd(i))][nd(sg(i))] = cadd(ga[nd(sd(i))][nd(sg(i))], g_m);
      ga[nd(sd(i))][nd(ss(i))] = csub(ga[nd(sd(i))][nd(ss(i))], cadd(g_m, g_mb));
      ga[nd(ss(i))][nd(sg(i))] = csub(ga[nd(ss(i))][nd(sg(i))], csub(g_m, g_sx));
      ga[nd(ss(i))][nd(ss(i))] = cadd(ga[nd(ss(i))][nd(ss(i))], cadd(g_m, g_mb));
    end
    stamp(RFIN, nd(RFG), y_ind(lg, w));                 // Lg, rfin to rfg
    stamp(nd(S1), -1, y_deg(w));                        // Ls and vss_in's bondwires, s1 to ground
    stamp(nd(D1), nd(SH), y_ind(lint, w));              // Lint, d1 to sh
    stamp(nd(D2), -1, y_ind(lout, w));                  // Lout, d2 to vdd (AC ground)
    stamp(RFIN, -1, cx_of(1.0 / z0, w * cpad));         // port 1 and its pad
    stamp(nd(RFOUT), -1, cx_of(1.0 / z0, w * cpad));    // port 2 and its pad
  endtask

  // Noise: the thermal noise 4kT Re(y) of every passive branch of the core at the temperature (not the
  // stages' own internal branches g-s, g-d, d-s: the channel's noise is in gamma), the inductors' series
  // R (4kT Re(y_L) as a current across the inductor), and each stage's drain noise 4kT gamma Re(gm) from d
  // to s. Left out: induced gate noise and its correlation with the drain noise, the bias circuits' own
  // noise (beyond what the two gammas absorb from the block noise data), flicker noise. A branch whose
  // real part is negative (an active remainder) makes no noise here.
  // zt: Z = Y^-1 of the network (gb after gauss with the identity), output node out:
  // v_out^2 = sum over sources of |Z[out][a] - Z[out][b]|^2 S_i.
  real nz_passive, nz_stage[0:1];
  function automatic real pair_gain(input int out, input int a, input int b);
    cx za, zb;
    za = (a >= 0) ? gb[out][a] : cx_of(0, 0);
    zb = (b >= 0) ? gb[out][b] : cx_of(0, 0);
    return cabs2(csub(za, zb));
  endfunction
  function automatic real pos(input real x); return x > 0 ? x : 0; endfunction
  // node(n): the network's node of core net n; inductors given as (node a, node b, L).
  task automatic noise_terms(input int out, input real f, input real temp, input int lna);
    int i, j, off;
    real w, kt4;
    w = 2.0 * PI * f;
    kt4 = 4.0 * KB * (temp + 273.15);
    off = lna ? 1 : 0;
    nz_passive = 0;
    for (i = 0; i < NN; i++) begin
      nz_passive += kt4 * pos(cre(at_f(yg[i], f))) * pair_gain(out, i + off, -1);
      for (j = i + 1; j < NN; j++) if (!internal_pair(i, j))
        nz_passive += kt4 * pos(cre(at_f(yb[i][j], f))) * pair_gain(out, i + off, j + off);
    end
    nz_passive += kt4 * cre(y_deg(w)) * pair_gain(out, S1 + off, -1);
    nz_passive += kt4 * cre(y_ind(lint, w)) * pair_gain(out, D1 + off, SH + off);
    nz_passive += kt4 * cre(y_ind(lout, w)) * pair_gain(out, D2 + off, -1);
    if (lna) nz_passive += kt4 * cre(y_ind(lg, w)) * pair_gain(out, RFIN, RFG + off);
    for (i = 0; i < 2; i++)
      nz_stage[i] = kt4 * pos(cre(gm_at_f(gm[i], f))) * pair_gain(out, sd(i) + off, ss(i) + off);
  endtask

  // gamma1, gamma2 of each range from the block noise data: the same terminated fixture as the bench
  // (the core at k0, Ls, Lint, Lout, every port a silent z0, ports 2..7 through ccoup), 4.4 GHz, the
  // corner's temperature. vn2 at d1's and d2's terminations = passive + gamma1 A1 + gamma2 A2, solved for
  // the gammas; the rfout termination is the check (noise_check_<range>_db, model over bench).
  real gamma_r[0:1][0:1], noise_check_db[0:1];
  task automatic fit_gamma(input int r);
    int i, j, o, node;
    real p[0:NOUT-1], a1[0:NOUT-1], a2[0:NOUT-1], h2, det, v;
    cx yt;
    core_y(r, 0, 0, vdd0, temp0);
    elements();
    gn = NN; gmr = NN;
    for (i = 0; i < NN; i++) for (j = 0; j < NN; j++) begin
      ga[i][j] = cx_of(0, 0);
      gb[i][j] = cx_of(i == j ? 1.0 : 0.0, 0);
    end
    for (i = 0; i < NN; i++) begin
      stamp(i, -1, yg[i]);
      for (j = i + 1; j < NN; j++) stamp(i, j, yb[i][j]);
    end
    for (i = 0; i < 2; i++) begin
      ga[sd(i)][sg(i)] = cadd(ga[sd(i)][sg(i)], gm[i]);
      ga[sd(i)][ss(i)] = csub(ga[sd(i)][ss(i)], cadd(gm[i], gmb[i]));
      ga[ss(i)][sg(i)] = csub(ga[ss(i)][sg(i)], csub(gm[i], gsx[i]));
      ga[ss(i)][ss(i)] = cadd(ga[ss(i)][ss(i)], cadd(gm[i], gmb[i]));
    end
    stamp(S1, -1, y_ind(ls, w0));
    stamp(D1, SH, y_ind(lint, w0));
    stamp(D2, -1, y_ind(lout, w0));
    yt = cinv(cx_of(z0, -1.0 / (w0 * ccoup)));        // z0 in series with ccoup
    stamp(RFG, -1, cx_of(1.0 / z0, 0));
    stamp(RFOUT, -1, cx_of(1.0 / z0, 0));
    for (i = G1; i <= D2; i++) stamp(i, -1, yt);
    gauss($sformatf("noise fixture, %s", range_name(r)));
    for (o = 0; o < NOUT; o++) begin
      node = o == 0 ? D1 : o == 1 ? D2 : RFOUT;
      h2 = (node == RFOUT) ? 1.0 : cabs2(cmul(yt, cx_of(z0, 0)));   // v across the termination / v(node)
      noise_terms(node, f0, temp0, 0);
      p[o] = h2 * nz_passive; a1[o] = h2 * nz_stage[0]; a2[o] = h2 * nz_stage[1];
    end
    det = a1[0] * a2[1] - a2[0] * a1[1];
    if (!(det != 0)) fail($sformatf("singular matrix (gamma fit, %s)", range_name(r)));
    gamma_r[r][0] = ((vn2_meas[r][0] - p[0]) * a2[1] - a2[0] * (vn2_meas[r][1] - p[1])) / det;
    gamma_r[r][1] = (a1[0] * (vn2_meas[r][1] - p[1]) - (vn2_meas[r][0] - p[0]) * a1[1]) / det;
    v = p[2] + gamma_r[r][0] * a1[2] + gamma_r[r][1] * a2[2];
    noise_check_db[r] = 10.0 * $log10(v / vn2_meas[r][2]);
  endtask

  // ---------------------------------------------------------------- results
  real s21_db, s11_db, s22_db, nf_db, idd_ma;
  cx   s21, s11, s22;
  // The LNA at range r, codes, supply, temperature and frequency: S21, S11, S22 (port 1 rfin, port 2 rfout,
  // z0 each, with the pads), NF (source at 290 K, the rest at temp), supply current.
  task automatic eval(input int r, input int cin, input int cmid, input real vdd, input real temp, input real f);
    int i, j;
    real src, tot;
    core_y(r, cin, cmid, vdd, temp);
    elements();
    lna_matrix(f);
    gmr = NL;
    for (i = 0; i < NL; i++) for (j = 0; j < NL; j++) gb[i][j] = cx_of(i == j ? 1.0 : 0.0, 0);
    gauss($sformatf("LNA, %s cin %0d cmid %0d", range_name(r), cin, cmid));
    // Norton source 1/z0 into port 1 (EMF 1 V): S11 = 2 V1 - 1, S21 = 2 V2; likewise from port 2.
    s11 = csub(cscale(gb[RFIN][RFIN], 2.0 / z0), cx_of(1, 0));
    s21 = cscale(gb[nd(RFOUT)][RFIN], 2.0 / z0);
    s22 = csub(cscale(gb[nd(RFOUT)][nd(RFOUT)], 2.0 / z0), cx_of(1, 0));
    s21_db = db20(s21); s11_db = db20(s11); s22_db = db20(s22);
    noise_terms(nd(RFOUT), f, temp, 1);
    src = 4.0 * KB * T0 / z0 * cabs2(gb[nd(RFOUT)][RFIN]);
    tot = nz_passive + gamma_r[r][0] * nz_stage[0] + gamma_r[r][1] * nz_stage[1];
    nf_db = 10.0 * $log10(1.0 + tot / src);
    idd_ma = 1e3 * idd_at(r, vdd, temp);
    if (!(finite(s21_db) && finite(s11_db) && finite(s22_db) && finite(nf_db) && finite(idd_ma)))
      fail($sformatf("non-finite result at %s cin %0d cmid %0d vdd %g temp %g f %g", range_name(r), cin, cmid, vdd, temp, f));
  endtask

  // Check figures of the bank separation and the banks' spans.
  real sep_res, span_gs, span_mid;
  function automatic real ct_of(input int r, input int st); return -cim(yd[r][st][G1][S1]) / w0; endfunction
  function automatic real cd1_of(input int r, input int st); return cim(yd[r][st][D1][D1]) / w0; endfunction
  task automatic bank_checks();
    int r, k, i, j;
    real big;
    sep_res = 0;
    for (r = 0; r < 2; r++) begin
      big = 0;
      for (i = 0; i < NN; i++) for (j = 0; j < NN; j++) if (cabs(yd[r][0][i][j]) > big) big = cabs(yd[r][0][i][j]);
      for (k = 1; k < 8; k++) for (i = 0; i < NN; i++) for (j = 0; j < NN; j++)
        if (!in_gs(i, j) && !(i == D1 && j == D1))
          if (cabs(csub(yd[r][k][i][j], yd[r][0][i][j])) / big > sep_res) sep_res = cabs(csub(yd[r][k][i][j], yd[r][0][i][j])) / big;
    end
    span_gs  = 100.0 * (ct_of(0, 7) - ct_of(0, 0)) / (ct_of(0, 7) + ct_of(0, 0));
    span_mid = 100.0 * (cd1_of(0, 7) - cd1_of(0, 0)) / (cd1_of(0, 7) + cd1_of(0, 0));
  endtask

  // Loads the file, de-embeds every state, fits the gammas, checks the banks.
  task automatic setup(input string path);
    int r, st;
    load(path);
    for (r = 0; r < 2; r++) for (st = 0; st < NST; st++) deembed(r, st);
    for (r = 0; r < 2; r++) fit_gamma(r);
    bank_checks();
  endtask
endmodule
