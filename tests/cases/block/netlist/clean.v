// source.v as the flow writes it: clock tree (root listed last), ties, fill and decap
module tiny (a,
    clk,
    y,
    z);
 input [1:0] a;
 input clk;
 output y;
 output z;

 wire clknet_0_clk;
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;
 wire \ra[0] ;
 wire \ra[1] ;
 wire na;
 wire m;
 wire net;
 wire net1;
 wire net2;
 wire net3;

 sg13g2_buf_2 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk));
 sg13g2_buf_4 clkbuf_1_1__f_clk (.A(clknet_0_clk),
    .X(clknet_1_1__leaf_clk));
 sg13g2_buf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_dfrbpq_1 r_a0 (.RESET_B(net),
    .D(a[0]),
    .Q(\ra[0] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_tiehi r_a0_1 (.L_HI(net));
 sg13g2_dfrbpq_1 r_a1 (.RESET_B(net1),
    .D(a[1]),
    .Q(\ra[1] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_tiehi r_a1_2 (.L_HI(net1));
 stave_inv_1 u_na (.Y(na),
    .A(\ra[0] ));
 stave_maj3_1 u_maj (.Y(m),
    .A(na),
    .B(\ra[1] ),
    .C(net3));
 sg13g2_tielo u_maj_4 (.L_LO(net3));
 sg13g2_dfrbpq_1 r_y (.RESET_B(net2),
    .D(m),
    .Q(y),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_tiehi r_y_3 (.L_HI(net2));
 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_fill_2 FILLER_0_1 ();
 sg13g2_fill_2 FILLER_1_0 ();
 sg13g2_decap_4 FILLER_1_4 ();
 assign z = \ra[1] ;
endmodule
