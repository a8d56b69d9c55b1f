module stave_central (ci,
    clk,
    cout,
    a,
    b,
    s);
 input ci;
 input clk;
 output cout;
 input [3:0] a;
 input [3:0] b;
 output [3:0] s;

 wire clknet_0_clk;
 wire \r_a0.Q ;
 wire \r_a1.Q ;
 wire \r_a2.Q ;
 wire \r_a3.Q ;
 wire \r_b0.Q ;
 wire \r_b1.Q ;
 wire \r_b2.Q ;
 wire \r_b3.Q ;
 wire \r_ci.Q ;
 wire \r_co.D ;
 wire \r_s0.D ;
 wire \r_s0.Q ;
 wire \r_s1.D ;
 wire \r_s1.Q ;
 wire \r_s2.D ;
 wire \r_s2.Q ;
 wire \r_s3.D ;
 wire \r_s3.Q ;
 wire \u_maj0.Y ;
 wire \u_maj0.nab ;
 wire \u_maj0.nabc ;
 wire \u_maj1.Y ;
 wire \u_maj1.nab ;
 wire \u_maj1.nabc ;
 wire \u_maj2.Y ;
 wire \u_maj2.nab ;
 wire \u_maj2.nabc ;
 wire \u_maj3.nab ;
 wire \u_maj3.nabc ;
 wire \u_nab0.Y ;
 wire \u_nab1.Y ;
 wire \u_nab2.Y ;
 wire \u_nab3.Y ;
 wire \u_nc0.Y ;
 wire \u_nc1.Y ;
 wire \u_nc2.Y ;
 wire \u_nc3.Y ;
 wire \u_nor0.A ;
 wire \u_nor0.Y ;
 wire \u_nor1.A ;
 wire \u_nor1.Y ;
 wire \u_nor2.A ;
 wire \u_nor2.Y ;
 wire \u_nor3.A ;
 wire \u_nor3.Y ;
 wire \u_np0.A ;
 wire \u_np0.Y ;
 wire \u_np1.A ;
 wire \u_np1.Y ;
 wire \u_np2.A ;
 wire \u_np2.Y ;
 wire \u_np3.A ;
 wire \u_np3.Y ;
 wire \u_p0.A ;
 wire \u_p0.B ;
 wire \u_p1.A ;
 wire \u_p1.B ;
 wire \u_p2.A ;
 wire \u_p2.B ;
 wire \u_p3.A ;
 wire \u_p3.B ;
 wire net;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net13;
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;

 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_2 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk));
 sg13g2_buf_2 clkbuf_1_1__f_clk (.A(clknet_0_clk),
    .X(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \r_a0.k  (.RESET_B(net),
    .D(a[0]),
    .Q(\r_a0.Q ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_tiehi \r_a0.k_1  (.L_HI(net));
 sg13g2_dfrbpq_1 \r_a1.k  (.RESET_B(net1),
    .D(a[1]),
    .Q(\r_a1.Q ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_tiehi \r_a1.k_2  (.L_HI(net1));
 sg13g2_dfrbpq_1 \r_a2.k  (.RESET_B(net2),
    .D(a[2]),
    .Q(\r_a2.Q ),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_tiehi \r_a2.k_3  (.L_HI(net2));
 sg13g2_dfrbpq_1 \r_a3.k  (.RESET_B(net3),
    .D(a[3]),
    .Q(\r_a3.Q ),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_tiehi \r_a3.k_4  (.L_HI(net3));
 sg13g2_dfrbpq_1 \r_b0.k  (.RESET_B(net4),
    .D(b[0]),
    .Q(\r_b0.Q ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_tiehi \r_b0.k_5  (.L_HI(net4));
 sg13g2_dfrbpq_1 \r_b1.k  (.RESET_B(net5),
    .D(b[1]),
    .Q(\r_b1.Q ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_tiehi \r_b1.k_6  (.L_HI(net5));
 sg13g2_dfrbpq_1 \r_b2.k  (.RESET_B(net6),
    .D(b[2]),
    .Q(\r_b2.Q ),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_tiehi \r_b2.k_7  (.L_HI(net6));
 sg13g2_dfrbpq_1 \r_b3.k  (.RESET_B(net7),
    .D(b[3]),
    .Q(\r_b3.Q ),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_tiehi \r_b3.k_8  (.L_HI(net7));
 sg13g2_dfrbpq_1 \r_ci.k  (.RESET_B(net8),
    .D(ci),
    .Q(\r_ci.Q ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_tiehi \r_ci.k_9  (.L_HI(net8));
 sg13g2_dfrbpq_1 \r_co.k  (.RESET_B(net9),
    .D(\r_co.D ),
    .Q(cout),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_tiehi \r_co.k_10  (.L_HI(net9));
 sg13g2_dfrbpq_1 \r_s0.k  (.RESET_B(net10),
    .D(\r_s0.D ),
    .Q(\r_s0.Q ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_tiehi \r_s0.k_11  (.L_HI(net10));
 sg13g2_dfrbpq_1 \r_s1.k  (.RESET_B(net11),
    .D(\r_s1.D ),
    .Q(\r_s1.Q ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_tiehi \r_s1.k_12  (.L_HI(net11));
 sg13g2_dfrbpq_1 \r_s2.k  (.RESET_B(net12),
    .D(\r_s2.D ),
    .Q(\r_s2.Q ),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_tiehi \r_s2.k_13  (.L_HI(net12));
 sg13g2_dfrbpq_1 \r_s3.k  (.RESET_B(net13),
    .D(\r_s3.D ),
    .Q(\r_s3.Q ),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_tiehi \r_s3.k_14  (.L_HI(net13));
 sg13g2_nand2_1 \u_maj0.k_ab  (.Y(\u_maj0.nab ),
    .A(\r_a0.Q ),
    .B(\r_b0.Q ));
 sg13g2_o21ai_1 \u_maj0.k_abc  (.B1(\r_ci.Q ),
    .Y(\u_maj0.nabc ),
    .A1(\r_a0.Q ),
    .A2(\r_b0.Q ));
 sg13g2_nand2_1 \u_maj0.k_y  (.Y(\u_maj0.Y ),
    .A(\u_maj0.nab ),
    .B(\u_maj0.nabc ));
 sg13g2_nand2_1 \u_maj1.k_ab  (.Y(\u_maj1.nab ),
    .A(\r_a1.Q ),
    .B(\r_b1.Q ));
 sg13g2_o21ai_1 \u_maj1.k_abc  (.B1(\u_maj0.Y ),
    .Y(\u_maj1.nabc ),
    .A1(\r_a1.Q ),
    .A2(\r_b1.Q ));
 sg13g2_nand2_1 \u_maj1.k_y  (.Y(\u_maj1.Y ),
    .A(\u_maj1.nab ),
    .B(\u_maj1.nabc ));
 sg13g2_nand2_1 \u_maj2.k_ab  (.Y(\u_maj2.nab ),
    .A(\r_a2.Q ),
    .B(\r_b2.Q ));
 sg13g2_o21ai_1 \u_maj2.k_abc  (.B1(\u_maj1.Y ),
    .Y(\u_maj2.nabc ),
    .A1(\r_a2.Q ),
    .A2(\r_b2.Q ));
 sg13g2_nand2_1 \u_maj2.k_y  (.Y(\u_maj2.Y ),
    .A(\u_maj2.nab ),
    .B(\u_maj2.nabc ));
 sg13g2_nand2_1 \u_maj3.k_ab  (.Y(\u_maj3.nab ),
    .A(\r_a3.Q ),
    .B(\r_b3.Q ));
 sg13g2_o21ai_1 \u_maj3.k_abc  (.B1(\u_maj2.Y ),
    .Y(\u_maj3.nabc ),
    .A1(\r_a3.Q ),
    .A2(\r_b3.Q ));
 sg13g2_nand2_1 \u_maj3.k_y  (.Y(\r_co.D ),
    .A(\u_maj3.nab ),
    .B(\u_maj3.nabc ));
 sg13g2_nand2_1 \u_nab0.k  (.Y(\u_nab0.Y ),
    .A(\r_a0.Q ),
    .B(\r_b0.Q ));
 sg13g2_nand2_1 \u_nab1.k  (.Y(\u_nab1.Y ),
    .A(\r_a1.Q ),
    .B(\r_b1.Q ));
 sg13g2_nand2_1 \u_nab2.k  (.Y(\u_nab2.Y ),
    .A(\r_a2.Q ),
    .B(\r_b2.Q ));
 sg13g2_nand2_1 \u_nab3.k  (.Y(\u_nab3.Y ),
    .A(\r_a3.Q ),
    .B(\r_b3.Q ));
 sg13g2_inv_1 \u_nc0.k  (.Y(\u_nc0.Y ),
    .A(\r_ci.Q ));
 sg13g2_inv_1 \u_nc1.k  (.Y(\u_nc1.Y ),
    .A(\u_maj0.Y ));
 sg13g2_inv_1 \u_nc2.k  (.Y(\u_nc2.Y ),
    .A(\u_maj1.Y ));
 sg13g2_inv_1 \u_nc3.k  (.Y(\u_nc3.Y ),
    .A(\u_maj2.Y ));
 sg13g2_inv_1 \u_nor0.k  (.Y(\u_nor0.Y ),
    .A(\u_nor0.A ));
 sg13g2_inv_1 \u_nor1.k  (.Y(\u_nor1.Y ),
    .A(\u_nor1.A ));
 sg13g2_inv_1 \u_nor2.k  (.Y(\u_nor2.Y ),
    .A(\u_nor2.A ));
 sg13g2_inv_1 \u_nor3.k  (.Y(\u_nor3.Y ),
    .A(\u_nor3.A ));
 sg13g2_inv_2 \u_np0.k  (.Y(\u_np0.Y ),
    .A(\u_np0.A ));
 sg13g2_inv_1 \u_np1.k  (.Y(\u_np1.Y ),
    .A(\u_np1.A ));
 sg13g2_inv_2 \u_np2.k  (.Y(\u_np2.Y ),
    .A(\u_np2.A ));
 sg13g2_inv_1 \u_np3.k  (.Y(\u_np3.Y ),
    .A(\u_np3.A ));
 sg13g2_nand2_1 \u_or0.k  (.Y(\u_nor0.A ),
    .A(\u_np0.Y ),
    .B(\u_nc0.Y ));
 sg13g2_nand2_1 \u_or1.k  (.Y(\u_nor1.A ),
    .A(\u_np1.Y ),
    .B(\u_nc1.Y ));
 sg13g2_nand2_1 \u_or2.k  (.Y(\u_nor2.A ),
    .A(\u_np2.Y ),
    .B(\u_nc2.Y ));
 sg13g2_nand2_1 \u_or3.k  (.Y(\u_nor3.A ),
    .A(\u_np3.Y ),
    .B(\u_nc3.Y ));
 sg13g2_nand2_2 \u_p0.k  (.Y(\u_np0.A ),
    .A(\u_p0.A ),
    .B(\u_p0.B ));
 sg13g2_nand2_1 \u_p1.k  (.Y(\u_np1.A ),
    .A(\u_p1.A ),
    .B(\u_p1.B ));
 sg13g2_nand2_2 \u_p2.k  (.Y(\u_np2.A ),
    .A(\u_p2.A ),
    .B(\u_p2.B ));
 sg13g2_nand2_1 \u_p3.k  (.Y(\u_np3.A ),
    .A(\u_p3.A ),
    .B(\u_p3.B ));
 sg13g2_a21oi_1 \u_s0.k  (.A1(\u_np0.A ),
    .A2(\r_ci.Q ),
    .Y(\r_s0.D ),
    .B1(\u_nor0.Y ));
 sg13g2_a21oi_1 \u_s1.k  (.A1(\u_np1.A ),
    .A2(\u_maj0.Y ),
    .Y(\r_s1.D ),
    .B1(\u_nor1.Y ));
 sg13g2_a21oi_1 \u_s2.k  (.A1(\u_np2.A ),
    .A2(\u_maj1.Y ),
    .Y(\r_s2.D ),
    .B1(\u_nor2.Y ));
 sg13g2_a21oi_1 \u_s3.k  (.A1(\u_np3.A ),
    .A2(\u_maj2.Y ),
    .Y(\r_s3.D ),
    .B1(\u_nor3.Y ));
 sg13g2_nand2_1 \u_xa0.k  (.Y(\u_p0.A ),
    .A(\r_a0.Q ),
    .B(\u_nab0.Y ));
 sg13g2_nand2_1 \u_xa1.k  (.Y(\u_p1.A ),
    .A(\r_a1.Q ),
    .B(\u_nab1.Y ));
 sg13g2_nand2_1 \u_xa2.k  (.Y(\u_p2.A ),
    .A(\r_a2.Q ),
    .B(\u_nab2.Y ));
 sg13g2_nand2_1 \u_xa3.k  (.Y(\u_p3.A ),
    .A(\r_a3.Q ),
    .B(\u_nab3.Y ));
 sg13g2_nand2_1 \u_xb0.k  (.Y(\u_p0.B ),
    .A(\r_b0.Q ),
    .B(\u_nab0.Y ));
 sg13g2_nand2_1 \u_xb1.k  (.Y(\u_p1.B ),
    .A(\r_b1.Q ),
    .B(\u_nab1.Y ));
 sg13g2_nand2_1 \u_xb2.k  (.Y(\u_p2.B ),
    .A(\r_b2.Q ),
    .B(\u_nab2.Y ));
 sg13g2_nand2_1 \u_xb3.k  (.Y(\u_p3.B ),
    .A(\r_b3.Q ),
    .B(\u_nab3.Y ));
 assign s[0] = \r_s0.Q ;
 assign s[1] = \r_s1.Q ;
 assign s[2] = \r_s2.Q ;
 assign s[3] = \r_s3.Q ;
endmodule
