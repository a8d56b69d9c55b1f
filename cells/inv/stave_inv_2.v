// stave_inv_2: Y = ~A.
`timescale 1ns/1ps
module stave_inv_2 (Y, A);
  output Y;
  input A;
  assign Y = ~A;
endmodule
