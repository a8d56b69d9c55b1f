// The majority of three inputs, mapped onto the kit's cells for the comparison.
module maj3 (Y, A, B, C);
  output Y;
  input A, B, C;
  assign Y = (A&B)|(B&C)|(A&C);
endmodule
