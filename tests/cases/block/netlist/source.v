// Three registers around a STAVE inverter and voter, its C input tied low
module tiny (clk, a, y, z);
  input clk;
  input [1:0] a;
  output y, z;

  wire [1:0] ra;
  wire na, m;

  assign z = ra[1];

  sg13g2_dfrbpq_1 r_a0 (.CLK(clk), .D(a[0]), .RESET_B(1'b1), .Q(ra[0]));
  sg13g2_dfrbpq_1 r_a1 (.CLK(clk), .D(a[1]), .RESET_B(1'b1), .Q(ra[1]));
  stave_inv_1 u_na (.Y(na), .A(ra[0]));
  stave_maj3_1 u_maj (.Y(m), .A(na), .B(ra[1]), .C(1'b0));
  sg13g2_dfrbpq_1 r_y (.CLK(clk), .D(m), .RESET_B(1'b1), .Q(y));
endmodule
