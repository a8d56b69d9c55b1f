// stave_aoi21_1: Y = ~((A1&A2)|B).
`timescale 1ns/1ps
module stave_aoi21_1 (Y, A1, A2, B);
  output Y;
  input A1, A2, B;
  assign Y = ~((A1&A2)|B);
endmodule
