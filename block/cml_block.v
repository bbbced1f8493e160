// First routed block of elementcml

module cml_block (
  input  A_P,
  input  A_N,
  output YA_P,
  output YA_N,
  output YB_P,
  output YB_N,
  input  C,
  input  D,
  output Z,
  // bias nets, block pins until CML_BIAS is drawn
  input  VBN,
  input  VBP,
  input  VBPT
);

  wire a1_p, a1_n, a2_p, a2_n, a3_p, a3_n, a4_p, a4_n, a5_p, a5_n;
  wire a6_p, a6_n, a7_p, a7_n, a8_p, a8_n, a9_p, a9_n;
  wire b1_p, b1_n, b2_p, b2_n, b3_p, b3_n;
  wire c1, c2;

  // main chain
  CML_BUF_X1 u_a0 (.A_P(A_P),  .A_N(A_N),  .Y_P(a1_p), .Y_N(a1_n), .VBN(VBN), .VBP(VBP), .VBPT(VBPT));
  CML_BUF_X1 u_a1 (.A_P(a1_p), .A_N(a1_n), .Y_P(a2_p), .Y_N(a2_n), .VBN(VBN), .VBP(VBP), .VBPT(VBPT));
  CML_BUF_X1 u_a2 (.A_P(a2_p), .A_N(a2_n), .Y_P(a3_p), .Y_N(a3_n), .VBN(VBN), .VBP(VBP), .VBPT(VBPT));
  CML_BUF_X1 u_a3 (.A_P(a3_p), .A_N(a3_n), .Y_P(a4_p), .Y_N(a4_n), .VBN(VBN), .VBP(VBP), .VBPT(VBPT));
  CML_BUF_X1 u_a4 (.A_P(a4_p), .A_N(a4_n), .Y_P(a5_p), .Y_N(a5_n), .VBN(VBN), .VBP(VBP), .VBPT(VBPT));
  CML_BUF_X1 u_a5 (.A_P(a5_p), .A_N(a5_n), .Y_P(a6_p), .Y_N(a6_n), .VBN(VBN), .VBP(VBP), .VBPT(VBPT));
  CML_BUF_X1 u_a6 (.A_P(a6_p), .A_N(a6_n), .Y_P(a7_p), .Y_N(a7_n), .VBN(VBN), .VBP(VBP), .VBPT(VBPT));
  CML_BUF_X1 u_a7 (.A_P(a7_p), .A_N(a7_n), .Y_P(a8_p), .Y_N(a8_n), .VBN(VBN), .VBP(VBP), .VBPT(VBPT));
  CML_BUF_X1 u_a8 (.A_P(a8_p), .A_N(a8_n), .Y_P(a9_p), .Y_N(a9_n), .VBN(VBN), .VBP(VBP), .VBPT(VBPT));
  CML_BUF_X1 u_a9 (.A_P(a9_p), .A_N(a9_n), .Y_P(YA_P), .Y_N(YA_N), .VBN(VBN), .VBP(VBP), .VBPT(VBPT));

  // branch from the fourth stage, which drives two loads
  CML_BUF_X1 u_b0 (.A_P(a4_p), .A_N(a4_n), .Y_P(b1_p), .Y_N(b1_n), .VBN(VBN), .VBP(VBP), .VBPT(VBPT));
  CML_BUF_X1 u_b1 (.A_P(b1_p), .A_N(b1_n), .Y_P(b2_p), .Y_N(b2_n), .VBN(VBN), .VBP(VBP), .VBPT(VBPT));
  CML_BUF_X1 u_b2 (.A_P(b2_p), .A_N(b2_n), .Y_P(b3_p), .Y_N(b3_n), .VBN(VBN), .VBP(VBP), .VBPT(VBPT));
  CML_BUF_X1 u_b3 (.A_P(b3_p), .A_N(b3_n), .Y_P(YB_P), .Y_N(YB_N), .VBN(VBN), .VBP(VBP), .VBPT(VBPT));

  // CMOS path of kit cells
  sg13g2_inv_1   u_c0 (.A(C),  .Y(c1));
  sg13g2_nand2_1 u_c1 (.A(c1), .B(D), .Y(c2));
  sg13g2_buf_1   u_c2 (.A(c2), .X(Z));

endmodule
