// Kit cells in place of the two STAVE cells of source.v
module stave_inv_1 (Y, A);
  output Y;
  input A;
  sg13g2_inv_1 k (.Y(Y), .A(A));
endmodule

module stave_maj3_1 (Y, A, B, C);
  output Y;
  input A, B, C;
  wire nab, nabc;
  sg13g2_nand2_1 k_ab (.Y(nab), .A(A), .B(B));
  sg13g2_o21ai_1 k_abc (.Y(nabc), .A1(A), .A2(B), .B1(C));
  sg13g2_nand2_1 k_y (.Y(Y), .A(nab), .B(nabc));
endmodule
