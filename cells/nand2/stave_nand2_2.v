// stave_nand2_2: Y = ~(A&B).
`timescale 1ns/1ps
module stave_nand2_2 (Y, A, B);
  output Y;
  input A, B;
  assign Y = ~(A&B);
endmodule
