// demo_predrv: output predriver logic for eight pads, one pad pitch wide (odslice demo block, issue 5).
//
// Per pad i the core gives data D[i] and output enable OE[i]. Globals: EN (bank enable), RST (forces every
// pad to Hi-Z), TEST / TDATA (test mode drives TDATA on every pad). Each pad gets
//   m_n[i]  = !(TEST ? TDATA : D[i])            (a mux built from an AOI/OAI cell, different per pad)
//   PG[i]   = !(data & enabled)                   PMOS gate: low pulls the pad up
//   NG[i]   = !data & enabled                     NMOS gate: high pulls the pad down
// so that the pad is Hi-Z (PG=1, NG=0) whenever it is not enabled. PG/NG of pads 0-5 leave through buffers;
// pads 6 and 7 use the pre-skewed tri-state predriver cells (PREDRV_X1, PREDRV_X4) on the same signals.
// Pads 6 and 7 retime their data at 3.3 V on CK (DFFR_X1 cleared by RST, DFF_X1) and latch OE[7] while CK is
// high (DLATCH_X1); PARN = !(D[0]^D[1]^D[2]^D[3]) is a parity status output (XOR2/XNOR2).
// The inputs come from the 1.2 V core: each passes a level shifter (LSUP_*) first, so the Metal3 VDD stripes carry
// the core-side current and the block's LVS sees VDD.
// Hand-written structural netlist: every odslice row cell is used at least once.
module demo_predrv (D, OE, EN, RST, TEST, TDATA, CK, PG, NG, OE_ANY, PARN);
  input  [7:0] D;
  input  [7:0] OE;
  input  EN, RST, TEST, TDATA, CK;
  output [7:0] PG;
  output [7:0] NG;
  output OE_ANY, PARN;

  wire en_n, rst_n, test_n, tdata_n, en_eff, en_eff_n, en_eff_b;
  wire tsel_hi, tsel_lo, tie0, tie1;
  wire [5:0] m_n, dm, oe_n, pg_i, ng_i;
  wire oe_e0_n, oe_e0, oe_e1_n, oe_e1, oe_none_lo, oe_none_hi;
  wire oe_e6_n, oe_e6, oe_e7_n, oe_e7, dm7, d6, d7;
  wire d6r, d7r, oe7l, p01, p23n;

  // ---- core -> VDDIO: every strip input through a level shifter (A on the core VDD) ------------
  // LSUP_X4 for the clock and TEST (the widest fan-outs), LSUP_EN_X1 for D[4] and D[5] gated by the bank enable
  // (pads 4 and 5 are Hi-Z while en_eff = 0, so the gated data changes no output), LSUP_X1 for the others.
  wire [7:0] d_h, oe_h;
  wire en_h, rst_h, test_h, tdata_h, ck_h;
  LSUP_X1 u_ls_d0 (.A(D[0]), .Y(d_h[0]));
  LSUP_X1 u_ls_d1 (.A(D[1]), .Y(d_h[1]));
  LSUP_X1 u_ls_d2 (.A(D[2]), .Y(d_h[2]));
  LSUP_X1 u_ls_d3 (.A(D[3]), .Y(d_h[3]));
  LSUP_EN_X1 u_ls_d4 (.A(D[4]), .EN(en_eff_b), .Y(d_h[4]));
  LSUP_EN_X1 u_ls_d5 (.A(D[5]), .EN(en_eff_b), .Y(d_h[5]));
  LSUP_X1 u_ls_d6 (.A(D[6]), .Y(d_h[6]));
  LSUP_X1 u_ls_d7 (.A(D[7]), .Y(d_h[7]));
  LSUP_X1 u_ls_oe0 (.A(OE[0]), .Y(oe_h[0]));
  LSUP_X1 u_ls_oe1 (.A(OE[1]), .Y(oe_h[1]));
  LSUP_X1 u_ls_oe2 (.A(OE[2]), .Y(oe_h[2]));
  LSUP_X1 u_ls_oe3 (.A(OE[3]), .Y(oe_h[3]));
  LSUP_X1 u_ls_oe4 (.A(OE[4]), .Y(oe_h[4]));
  LSUP_X1 u_ls_oe5 (.A(OE[5]), .Y(oe_h[5]));
  LSUP_X1 u_ls_oe6 (.A(OE[6]), .Y(oe_h[6]));
  LSUP_X1 u_ls_oe7 (.A(OE[7]), .Y(oe_h[7]));
  LSUP_X1 u_ls_en    (.A(EN),    .Y(en_h));
  LSUP_X1 u_ls_rst   (.A(RST),   .Y(rst_h));
  LSUP_X4 u_ls_test  (.A(TEST),  .Y(test_h));
  LSUP_X1 u_ls_tdata (.A(TDATA), .Y(tdata_h));
  LSUP_X4 u_ls_ck    (.A(CK),    .Y(ck_h));

  // ---- globals -------------------------------------------------------------------------------
  INV_X1  u_en_n    (.A(en_h),     .Y(en_n));
  INV_X1  u_rst_n   (.A(rst_h),    .Y(rst_n));
  INV_X2  u_test_n  (.A(test_h),   .Y(test_n));
  INV_X1  u_tdata_n (.A(tdata_h),  .Y(tdata_n));
  NOR2_X1 u_en_eff  (.A(en_n),   .B(rst_h),     .Y(en_eff));     // EN & !RST
  INV_X4  u_en_effn (.A(en_eff), .Y(en_eff_n));
  BUF_X2  u_en_effb (.A(en_eff), .Y(en_eff_b));
  NAND2_X1 u_tsel_hi (.A(tdata_n), .B(test_h),   .Y(tsel_hi));  // TDATA | !TEST
  NOR2_X1  u_tsel_lo (.A(tdata_n), .B(test_n), .Y(tsel_lo));  // TDATA & TEST
  TIELO   u_tie0 (.Y(tie0));                                   // spare force-low input of pad 4
  TIEHI   u_tie1 (.Y(tie1));                                   // spare enable input of pad 5

  // ---- test muxes: m_n = !(TEST ? TDATA : D) ---------------------------------------------------
  AOI22_X1  u_mux0 (.A1(d_h[0]), .A2(test_n), .B1(tdata_h), .B2(test_h), .Y(m_n[0]));
  OAI22_X1  u_mux1 (.A1(d_h[1]), .A2(test_h), .B1(tdata_h), .B2(test_n), .Y(m_n[1]));
  AOI21_X1  u_mux2 (.A1(d_h[2]), .A2(test_n), .B(tsel_lo), .Y(m_n[2]));
  OAI21_X1  u_mux3 (.A1(d_h[3]), .A2(test_h), .B(tsel_hi), .Y(m_n[3]));
  AOI211_X1 u_mux4 (.A1(d_h[4]), .A2(test_n), .B(tsel_lo), .C(tie0), .Y(m_n[4]));
  OAI211_X1 u_mux5 (.A1(d_h[5]), .A2(test_h), .B(tsel_hi), .C(tie1), .Y(m_n[5]));
  INV_X1 u_dm0 (.A(m_n[0]), .Y(dm[0]));
  INV_X1 u_dm1 (.A(m_n[1]), .Y(dm[1]));
  INV_X1 u_dm2 (.A(m_n[2]), .Y(dm[2]));
  INV_X1 u_dm3 (.A(m_n[3]), .Y(dm[3]));
  INV_X1 u_dm4 (.A(m_n[4]), .Y(dm[4]));
  INV_X1 u_dm5 (.A(m_n[5]), .Y(dm[5]));

  // ---- enables ---------------------------------------------------------------------------------
  NAND2_X4 u_oe0  (.A(oe_h[0]), .B(en_eff_b), .Y(oe_e0_n));
  INV_X1   u_oe0b (.A(oe_e0_n), .Y(oe_e0));
  NAND2_X1 u_oe1  (.A(oe_h[1]), .B(en_eff_b), .Y(oe_e1_n));
  INV_X1   u_oe1b (.A(oe_e1_n), .Y(oe_e1));
  INV_X1 u_oe2n (.A(oe_h[2]), .Y(oe_n[2]));
  INV_X1 u_oe3n (.A(oe_h[3]), .Y(oe_n[3]));
  INV_X1 u_oe4n (.A(oe_h[4]), .Y(oe_n[4]));
  INV_X1 u_oe5n (.A(oe_h[5]), .Y(oe_n[5]));

  // ---- gate drivers: PG = NAND(dm, enabled), NG = NOR(dm, !enabled) ------------------------
  NAND2_X1 u_pg0 (.A(dm[0]), .B(oe_e0),   .Y(pg_i[0]));
  NOR2_X4  u_ng0 (.A(dm[0]), .B(oe_e0_n), .Y(ng_i[0]));
  NAND2_X2 u_pg1 (.A(dm[1]), .B(oe_e1),   .Y(pg_i[1]));
  NOR2_X2  u_ng1 (.A(dm[1]), .B(oe_e1_n), .Y(ng_i[1]));
  NAND3_X1 u_pg2 (.A(dm[2]), .B(oe_h[2]),   .C(en_eff_b), .Y(pg_i[2]));
  NOR3_X1  u_ng2 (.A(dm[2]), .B(oe_n[2]), .C(en_eff_n), .Y(ng_i[2]));
  NAND3_X2 u_pg3 (.A(dm[3]), .B(oe_h[3]),   .C(en_eff_b), .Y(pg_i[3]));
  NOR3_X2  u_ng3 (.A(dm[3]), .B(oe_n[3]), .C(en_eff_n), .Y(ng_i[3]));
  NAND4_X1 u_pg4 (.A(dm[4]), .B(oe_h[4]),   .C(en_h),   .D(rst_n), .Y(pg_i[4]));
  NOR4_X1  u_ng4 (.A(dm[4]), .B(oe_n[4]), .C(en_n), .D(rst_h),   .Y(ng_i[4]));
  NAND4_X2 u_pg5 (.A(dm[5]), .B(oe_h[5]),   .C(en_h),   .D(rst_n), .Y(pg_i[5]));
  NOR4_X2  u_ng5 (.A(dm[5]), .B(oe_n[5]), .C(en_n), .D(rst_h),   .Y(ng_i[5]));

  // ---- output buffers --------------------------------------------------------------------------
  BUF_X16 u_pgb0 (.A(pg_i[0]), .Y(PG[0]));
  BUF_X8  u_ngb0 (.A(ng_i[0]), .Y(NG[0]));
  BUF_X4 u_pgb1 (.A(pg_i[1]), .Y(PG[1]));
  BUF_X4 u_ngb1 (.A(ng_i[1]), .Y(NG[1]));
  BUF_X2 u_pgb2 (.A(pg_i[2]), .Y(PG[2]));
  BUF_X2 u_ngb2 (.A(ng_i[2]), .Y(NG[2]));
  BUF_X2 u_pgb3 (.A(pg_i[3]), .Y(PG[3]));
  BUF_X2 u_ngb3 (.A(ng_i[3]), .Y(NG[3]));
  BUF_X1 u_pgb4 (.A(pg_i[4]), .Y(PG[4]));
  BUF_X1 u_ngb4 (.A(ng_i[4]), .Y(NG[4]));
  BUF_X1 u_pgb5 (.A(pg_i[5]), .Y(PG[5]));
  BUF_X1 u_ngb5 (.A(ng_i[5]), .Y(NG[5]));

  // ---- pads 6 and 7: data retimed on CK, the test mux, PREDRV cells --------------------------------
  DFFR_X1   u_r6 (.D(d_h[6]), .CK(ck_h), .RN(rst_n), .Q(d6r));
  DFF_X1    u_r7 (.D(d_h[7]), .CK(ck_h), .Q(d7r));
  DLATCH_X1 u_l7 (.D(oe_h[7]), .G(ck_h), .Q(oe7l));
  MUX2_X1   u_mux6 (.A(d6r), .B(tdata_h), .S(test_h), .Y(d6));                   // d6 = TEST ? TDATA : data
  OAI22_X1  u_mux7 (.A1(d7r), .A2(test_h), .B1(tdata_h), .B2(test_n), .Y(dm7));  // dm7 = !data
  NAND2_X1 u_oe6  (.A(oe_h[6]), .B(en_eff_b), .Y(oe_e6_n));
  INV_X1   u_oe6b (.A(oe_e6_n), .Y(oe_e6));
  NAND2_X1 u_oe7  (.A(oe7l), .B(en_eff_b), .Y(oe_e7_n));
  INV_X1   u_oe7b (.A(oe_e7_n), .Y(oe_e7));
  // PREDRV: PG = !(A & OE), NG = !(A | !OE) with A = data: the same PG/NG as pads 0-5
  INV_X8 u_d7 (.A(dm7), .Y(d7));
  PREDRV_X1 u_pd6 (.A(d6), .OE(oe_e6), .PG(PG[6]), .NG(NG[6]));
  PREDRV_X4 u_pd7 (.A(d7), .OE(oe_e7), .PG(PG[7]), .NG(NG[7]));

  // ---- status: some pad is enabled (NOR4 pair + NAND2 = OR of eight) ---------------------------
  NOR4_X1  u_oen_lo (.A(oe_h[0]), .B(oe_h[1]), .C(oe_h[2]), .D(oe_h[3]), .Y(oe_none_lo));
  NOR4_X2  u_oen_hi (.A(oe_h[4]), .B(oe_h[5]), .C(oe_h[6]), .D(oe_h[7]), .Y(oe_none_hi));
  NAND2_X1 u_oe_any (.A(oe_none_lo), .B(oe_none_hi), .Y(OE_ANY));

  // ---- parity status: PARN = !(d_h[0]^d_h[1]^d_h[2]^d_h[3]) -------------------------------------------------
  XOR2_X1  u_p01  (.A(d_h[0]), .B(d_h[1]), .Y(p01));
  XNOR2_X1 u_p23  (.A(d_h[2]), .B(d_h[3]), .Y(p23n));
  XOR2_X1  u_parn (.A(p01), .B(p23n), .Y(PARN));
endmodule
