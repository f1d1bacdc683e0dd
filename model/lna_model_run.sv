// lna_model_run.sv: the driver of model/lna_model.sv (its input, params.txt, is described in tools/model.tcl).
//   vvp model.vvp +params=FILE                              point mode: `name = number` lines at the corner's
//                                                           vdd, temp and chosen codes, 4.4 GHz
//   vvp model.vvp +params=FILE +mode=sweep +vdd=V +temp=C   CSV of both ranges x 64 code pairs on stdout
//   vvp model.vvp +params=FILE +mode=band [+vdd=V +temp=C]  CSV of S21/S11/S22/NF from 2 to 7 GHz, both
//                                                           ranges at the chosen codes (datasheet curves);
//                                                           away from 4.4 GHz the elements follow G + jwC and
//                                                           one-pole gm (lna_model.sv): on the schematic at tt,
//                                                           S21 within 0.2 dB of the transistors at 4.3 and
//                                                           4.5 GHz, 1.1-1.3 dB off at 3.5 and 5.5 GHz
// Exit 0 on success; on a bad parameter file, a singular matrix or a non-finite result, a line starting
// `model: ` and a non-zero exit ($fatal).
module lna_model_run;
  import lna_cx::*;
  lna_model m ();

  string path, mode;
  real vdd, temp, f;
  int r, ci, cm, k;

  function automatic string fig(input string name, input real v); return $sformatf("%s = %.9g", name, v); endfunction

  task automatic point();
    real w, ct, cd1, cd2, ctap1, ctap2, fin, ceff;
    cx zin;
    for (r = 0; r < 2; r++) begin
      m.eval(r, m.cin_chosen[r], m.cmid_chosen[r], m.vdd0, m.temp0, m.f0);
      $display(fig({"model_s21_", m.range_name(r), "_db"}, m.s21_db));
      $display(fig({"model_s11_", m.range_name(r), "_db"}, m.s11_db));
      $display(fig({"model_s22_", m.range_name(r), "_db"}, m.s22_db));
      $display(fig({"model_nf_", m.range_name(r), "_db"}, m.nf_db));
      $display(fig({"model_idd_", m.range_name(r), "_ma"}, m.idd_ma));
    end
    $display(fig("span_gs_pct", m.span_gs));
    $display(fig("span_mid_pct", m.span_mid));
    // Design readouts: full range at its chosen codes (the core's elements at 4.4 GHz).
    m.eval(0, m.cin_chosen[0], m.cmid_chosen[0], m.vdd0, m.temp0, m.f0);
    w = m.w0;
    ct = cim(m.yb[m.G1][m.S1]) / w;                      // Ct = -Im Y[g1][s1] / w
    cd1 = cim(m.yc[m.D1][m.D1]) / w;                     // d1's capacitance, the other nets held at AC ground
    cd2 = cim(m.yc[m.D2][m.D2]) / w;                     // d2's, rfout held at AC ground
    ctap1 = cim(m.yb[m.D2][m.RFOUT]) / w;
    ctap2 = cim(m.yg[m.RFOUT]) / w;
    // The input loop as the network sees it: Z into rfg (the core with Ls, its output loaded as in the bench)
    // = R + jX, taken from the solved LNA: the impedance at rfin less the source port and pad, less Lg.
    // As a series circuit, X = w Ls - 1 / (w Ceff): Ceff is the capacitance that Lg + Ls resonate, Ct plus
    // what the gate sees besides (M1's Cgd multiplied by the stage's gain, g1's wiring, Cblk in series).
    // Ls here is the whole degeneration: the lumped Ls and vss_in's bondwires (lbw) in series.
    zin = csub(cinv(csub(cinv(m.gb[m.RFIN][m.RFIN]), cx_of(1.0 / m.z0, w * m.cpad))), cinv(m.y_ind(m.lg, w)));
    ceff = 1.0 / (w * (w * (m.ls + m.lbw) - cim(zin)));
    fin = 1.0 / (2.0 * m.PI * $sqrt((m.lg + m.ls + m.lbw) * ceff));
    $display(fig("gm1_ms", 1e3 * cre(m.gm[0])));
    $display(fig("gm2_ms", 1e3 * cre(m.gm[1])));
    $display(fig("gmb2_ms", 1e3 * cre(m.gmb[1])));
    $display(fig("gds1_ms", 1e3 * cre(m.yb[m.S1][m.D1])));
    $display(fig("gds2_ms", 1e3 * cre(m.yb[m.SH][m.D2])));
    $display(fig("cgd1_ff", 1e15 * cim(m.yb[m.G1][m.D1]) / w));
    $display(fig("cgs2_ff", 1e15 * cim(m.yb[m.G2][m.SH]) / w));
    $display(fig("cgd2_ff", 1e15 * cim(m.yb[m.G2][m.D2]) / w));
    $display(fig("ct_ff", 1e15 * ct));
    $display(fig("ct_loss_ohm", cre(cinv(m.yb[m.G1][m.S1]))));   // series R of the g1-s1 branch (Rg, switches)
    $display(fig("ceff_in_ff", 1e15 * ceff));                      // the input loop's capacitance (above)
    $display(fig("f_in_ghz", 1e-9 * fin));                         // 1 / (2 pi sqrt((Lg + Ls) Ceff))
    $display(fig("rezin_ohm", cre(zin)));                          // Re Z into rfg, from the network
    $display(fig("gm1_ls_ceff_ohm", cre(m.gm[0]) * (m.ls + m.lbw) / ceff));  // its textbook part, gm1 Ls / Ceff (the rest: Rg, losses)
    $display(fig("cblk_ff", 1e15 * cim(m.yb[m.RFG][m.G1]) / w));
    $display(fig("cd1_ff", 1e15 * cd1));
    $display(fig("f_d1_ghz", 1e-9 / (2.0 * m.PI * $sqrt(m.lint * cd1))));
    $display(fig("rdq1_kohm", 1e-3 / cre(m.yb[m.D1][m.SH])));
    $display(fig("cc_ff", 1e15 * cim(m.yb[m.D1][m.G2]) / w));
    $display(fig("cbyp_pf", 1e12 * cim(m.yg[m.SH]) / w));
    $display(fig("cd2_ff", 1e15 * cd2));
    $display(fig("f_d2_ghz", 1e-9 / (2.0 * m.PI * $sqrt(m.lout * cd2))));
    $display(fig("rd2_kohm", 1e-3 / cre(m.yg[m.D2])));              // d2 to AC ground: Rdq2 and the rest
    $display(fig("ctap1_ff", 1e15 * ctap1));
    $display(fig("ctap2_ff", 1e15 * ctap2));
    $display(fig("tap_ratio", ctap1 / (ctap1 + ctap2 + m.cpad)));   // Ctap1 / (Ctap1 + Ctap2 + Cpad)
    $display(fig("gamma1_full", m.gamma_r[0][0]));
    $display(fig("gamma2_full", m.gamma_r[0][1]));
    $display(fig("gamma1_listen", m.gamma_r[1][0]));
    $display(fig("gamma2_listen", m.gamma_r[1][1]));
    $display(fig("noise_check_full_db", m.noise_check_db[0]));
    $display(fig("noise_check_listen_db", m.noise_check_db[1]));
    $display(fig("reasm_residual", m.reasm_res));
    $display(fig("sep_residual", m.sep_res));
  endtask

  initial begin
    if (!$value$plusargs("params=%s", path)) m.fail("no +params=FILE");
    if (!$value$plusargs("mode=%s", mode)) mode = "point";
    m.setup(path);
    if (!$value$plusargs("vdd=%f", vdd)) vdd = m.vdd0;
    if (!$value$plusargs("temp=%f", temp)) temp = m.temp0;
    if (mode == "point") point();
    else if (mode == "sweep") begin
      $display("range,cin,cmid,vdd,temp,s21_db,s11_db,s22_db,nf_db,idd_ma");
      for (r = 0; r < 2; r++) for (ci = 0; ci < 8; ci++) for (cm = 0; cm < 8; cm++) begin
        m.eval(r, ci, cm, vdd, temp, m.f0);
        $display("%s,%0d,%0d,%.4g,%.4g,%.4f,%.4f,%.4f,%.4f,%.4f", m.range_name(r), ci, cm, vdd, temp,
                 m.s21_db, m.s11_db, m.s22_db, m.nf_db, m.idd_ma);
      end
    end else if (mode == "band") begin
      $display("range,cin,cmid,vdd,temp,freq_ghz,s21_db,s11_db,s22_db,nf_db");
      for (r = 0; r < 2; r++) for (k = 0; k <= 100; k++) begin
        f = 2e9 + k * 5e7;
        m.eval(r, m.cin_chosen[r], m.cmid_chosen[r], vdd, temp, f);
        $display("%s,%0d,%0d,%.4g,%.4g,%.4f,%.4f,%.4f,%.4f,%.4f", m.range_name(r), m.cin_chosen[r],
                 m.cmid_chosen[r], vdd, temp, 1e-9 * f, m.s21_db, m.s11_db, m.s22_db, m.nf_db);
      end
    end else m.fail({"unknown +mode=", mode, " (point, sweep or band)"});
    $finish(0);
  end
endmodule
