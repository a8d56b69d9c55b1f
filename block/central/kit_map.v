// Kit counterparts of the STAVE row cells, flattened by synthesis in the comparison block.
module stave_inv_1 (Y, A);
  output Y;
  input A;
  sg13g2_inv_1 k (.Y(Y), .A(A));
endmodule

module stave_inv_2 (Y, A);
  output Y;
  input A;
  sg13g2_inv_2 k (.Y(Y), .A(A));
endmodule

module stave_nand2_1 (Y, A, B);
  output Y;
  input A, B;
  sg13g2_nand2_1 k (.Y(Y), .A(A), .B(B));
endmodule

module stave_nand2_2 (Y, A, B);
  output Y;
  input A, B;
  sg13g2_nand2_2 k (.Y(Y), .A(A), .B(B));
endmodule

module stave_aoi21_1 (Y, A1, A2, B);
  output Y;
  input A1, A2, B;
  sg13g2_a21oi_1 k (.Y(Y), .A1(A1), .A2(A2), .B1(B));
endmodule

// Y = !(!(A & B) & !((A | B) & C))
module stave_maj3_1 (Y, A, B, C);
  output Y;
  input A, B, C;
  wire nab, nabc;
  sg13g2_nand2_1 k_ab (.Y(nab), .A(A), .B(B));
  sg13g2_o21ai_1 k_abc (.Y(nabc), .A1(A), .A2(B), .B1(C));
  sg13g2_nand2_1 k_y (.Y(Y), .A(nab), .B(nabc));
endmodule

// The kit has no flip-flop without a reset, so RESET_B is held inactive.
module stave_dff_1 (Q, CLK, D);
  output Q;
  input CLK, D;
  sg13g2_dfrbpq_1 k (.Q(Q), .CLK(CLK), .D(D), .RESET_B(1'b1));
endmodule
