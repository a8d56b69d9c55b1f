// stave_inv_1: Y = ~A.
`timescale 1ns/1ps
module stave_inv_1 (Y, A);
  output Y;
  input A;
  assign Y = ~A;
endmodule
