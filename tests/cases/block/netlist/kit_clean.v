// source.v through map.v as the flow writes it: flattened names, clock tree root listed first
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
 wire \u_maj.A ;
 wire \u_maj.B ;
 wire \u_maj.nab ;
 wire \u_maj.nabc ;
 wire \u_na.A ;
 wire m;
 wire net;
 wire net1;
 wire net2;
 wire net3;

 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_2 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk));
 sg13g2_buf_2 clkbuf_1_1__f_clk (.A(clknet_0_clk),
    .X(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 r_a0 (.RESET_B(net),
    .D(a[0]),
    .Q(\u_na.A ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_tiehi r_a0_1 (.L_HI(net));
 sg13g2_dfrbpq_1 r_a1 (.RESET_B(net1),
    .D(a[1]),
    .Q(\u_maj.B ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_tiehi r_a1_2 (.L_HI(net1));
 sg13g2_inv_1 \u_na.k  (.Y(\u_maj.A ),
    .A(\u_na.A ));
 sg13g2_nand2_1 \u_maj.k_ab  (.Y(\u_maj.nab ),
    .A(\u_maj.A ),
    .B(\u_maj.B ));
 sg13g2_o21ai_1 \u_maj.k_abc  (.B1(net3),
    .Y(\u_maj.nabc ),
    .A1(\u_maj.A ),
    .A2(\u_maj.B ));
 sg13g2_tielo \u_maj.k_abc_4  (.L_LO(net3));
 sg13g2_nand2_1 \u_maj.k_y  (.Y(m),
    .A(\u_maj.nab ),
    .B(\u_maj.nabc ));
 sg13g2_dfrbpq_1 r_y (.RESET_B(net2),
    .D(m),
    .Q(y),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_tiehi r_y_3 (.L_HI(net2));
 assign z = \u_maj.B ;
endmodule
