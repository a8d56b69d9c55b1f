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

 wire \c[0] ;
 wire \c[1] ;
 wire \c[2] ;
 wire \c[3] ;
 wire \c[4] ;
 wire \nab[0] ;
 wire \nab[1] ;
 wire \nab[2] ;
 wire \nab[3] ;
 wire \nc[0] ;
 wire \nc[1] ;
 wire \nc[2] ;
 wire \nc[3] ;
 wire \np[0] ;
 wire \np[1] ;
 wire \np[2] ;
 wire \np[3] ;
 wire \p[0] ;
 wire \p[1] ;
 wire \p[2] ;
 wire \p[3] ;
 wire \pnor[0] ;
 wire \pnor[1] ;
 wire \pnor[2] ;
 wire \pnor[3] ;
 wire \por[0] ;
 wire \por[1] ;
 wire \por[2] ;
 wire \por[3] ;
 wire \ra[0] ;
 wire \ra[1] ;
 wire \ra[2] ;
 wire \ra[3] ;
 wire \rb[0] ;
 wire \rb[1] ;
 wire \rb[2] ;
 wire \rb[3] ;
 wire \sum[0] ;
 wire \sum[1] ;
 wire \sum[2] ;
 wire \sum[3] ;
 wire \xa[0] ;
 wire \xa[1] ;
 wire \xa[2] ;
 wire \xa[3] ;
 wire \xb[0] ;
 wire \xb[1] ;
 wire \xb[2] ;
 wire \xb[3] ;
 wire clknet_0_clk;
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;

 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_2 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk));
 sg13g2_buf_2 clkbuf_1_1__f_clk (.A(clknet_0_clk),
    .X(clknet_1_1__leaf_clk));
 stave_dff_1 r_a0 (.Q(\ra[0] ),
    .CLK(clknet_1_0__leaf_clk),
    .D(a[0]));
 stave_dff_1 r_a1 (.Q(\ra[1] ),
    .CLK(clknet_1_0__leaf_clk),
    .D(a[1]));
 stave_dff_1 r_a2 (.Q(\ra[2] ),
    .CLK(clknet_1_0__leaf_clk),
    .D(a[2]));
 stave_dff_1 r_a3 (.Q(\ra[3] ),
    .CLK(clknet_1_1__leaf_clk),
    .D(a[3]));
 stave_dff_1 r_b0 (.Q(\rb[0] ),
    .CLK(clknet_1_0__leaf_clk),
    .D(b[0]));
 stave_dff_1 r_b1 (.Q(\rb[1] ),
    .CLK(clknet_1_0__leaf_clk),
    .D(b[1]));
 stave_dff_1 r_b2 (.Q(\rb[2] ),
    .CLK(clknet_1_1__leaf_clk),
    .D(b[2]));
 stave_dff_1 r_b3 (.Q(\rb[3] ),
    .CLK(clknet_1_1__leaf_clk),
    .D(b[3]));
 stave_dff_1 r_ci (.Q(\c[0] ),
    .CLK(clknet_1_0__leaf_clk),
    .D(ci));
 stave_dff_1 r_co (.Q(cout),
    .CLK(clknet_1_1__leaf_clk),
    .D(\c[4] ));
 stave_dff_1 r_s0 (.Q(s[0]),
    .CLK(clknet_1_0__leaf_clk),
    .D(\sum[0] ));
 stave_dff_1 r_s1 (.Q(s[1]),
    .CLK(clknet_1_1__leaf_clk),
    .D(\sum[1] ));
 stave_dff_1 r_s2 (.Q(s[2]),
    .CLK(clknet_1_1__leaf_clk),
    .D(\sum[2] ));
 stave_dff_1 r_s3 (.Q(s[3]),
    .CLK(clknet_1_1__leaf_clk),
    .D(\sum[3] ));
 stave_maj3_1 u_maj0 (.Y(\c[1] ),
    .A(\ra[0] ),
    .B(\rb[0] ),
    .C(\c[0] ));
 stave_maj3_1 u_maj1 (.Y(\c[2] ),
    .A(\ra[1] ),
    .B(\rb[1] ),
    .C(\c[1] ));
 stave_maj3_1 u_maj2 (.Y(\c[3] ),
    .A(\ra[2] ),
    .B(\rb[2] ),
    .C(\c[2] ));
 stave_maj3_1 u_maj3 (.Y(\c[4] ),
    .A(\ra[3] ),
    .B(\rb[3] ),
    .C(\c[3] ));
 stave_nand2_1 u_nab0 (.Y(\nab[0] ),
    .A(\ra[0] ),
    .B(\rb[0] ));
 stave_nand2_1 u_nab1 (.Y(\nab[1] ),
    .A(\ra[1] ),
    .B(\rb[1] ));
 stave_nand2_1 u_nab2 (.Y(\nab[2] ),
    .A(\ra[2] ),
    .B(\rb[2] ));
 stave_nand2_1 u_nab3 (.Y(\nab[3] ),
    .A(\ra[3] ),
    .B(\rb[3] ));
 stave_inv_1 u_nc0 (.Y(\nc[0] ),
    .A(\c[0] ));
 stave_inv_1 u_nc1 (.Y(\nc[1] ),
    .A(\c[1] ));
 stave_inv_1 u_nc2 (.Y(\nc[2] ),
    .A(\c[2] ));
 stave_inv_1 u_nc3 (.Y(\nc[3] ),
    .A(\c[3] ));
 stave_inv_1 u_nor0 (.Y(\pnor[0] ),
    .A(\por[0] ));
 stave_inv_1 u_nor1 (.Y(\pnor[1] ),
    .A(\por[1] ));
 stave_inv_1 u_nor2 (.Y(\pnor[2] ),
    .A(\por[2] ));
 stave_inv_1 u_nor3 (.Y(\pnor[3] ),
    .A(\por[3] ));
 stave_inv_2 u_np0 (.Y(\np[0] ),
    .A(\p[0] ));
 stave_inv_1 u_np1 (.Y(\np[1] ),
    .A(\p[1] ));
 stave_inv_2 u_np2 (.Y(\np[2] ),
    .A(\p[2] ));
 stave_inv_1 u_np3 (.Y(\np[3] ),
    .A(\p[3] ));
 stave_nand2_1 u_or0 (.Y(\por[0] ),
    .A(\np[0] ),
    .B(\nc[0] ));
 stave_nand2_1 u_or1 (.Y(\por[1] ),
    .A(\np[1] ),
    .B(\nc[1] ));
 stave_nand2_1 u_or2 (.Y(\por[2] ),
    .A(\np[2] ),
    .B(\nc[2] ));
 stave_nand2_1 u_or3 (.Y(\por[3] ),
    .A(\np[3] ),
    .B(\nc[3] ));
 stave_nand2_2 u_p0 (.Y(\p[0] ),
    .A(\xa[0] ),
    .B(\xb[0] ));
 stave_nand2_1 u_p1 (.Y(\p[1] ),
    .A(\xa[1] ),
    .B(\xb[1] ));
 stave_nand2_2 u_p2 (.Y(\p[2] ),
    .A(\xa[2] ),
    .B(\xb[2] ));
 stave_nand2_1 u_p3 (.Y(\p[3] ),
    .A(\xa[3] ),
    .B(\xb[3] ));
 stave_aoi21_1 u_s0 (.Y(\sum[0] ),
    .A1(\p[0] ),
    .A2(\c[0] ),
    .B(\pnor[0] ));
 stave_aoi21_1 u_s1 (.Y(\sum[1] ),
    .A1(\p[1] ),
    .A2(\c[1] ),
    .B(\pnor[1] ));
 stave_aoi21_1 u_s2 (.Y(\sum[2] ),
    .A1(\p[2] ),
    .A2(\c[2] ),
    .B(\pnor[2] ));
 stave_aoi21_1 u_s3 (.Y(\sum[3] ),
    .A1(\p[3] ),
    .A2(\c[3] ),
    .B(\pnor[3] ));
 stave_nand2_1 u_xa0 (.Y(\xa[0] ),
    .A(\ra[0] ),
    .B(\nab[0] ));
 stave_nand2_1 u_xa1 (.Y(\xa[1] ),
    .A(\ra[1] ),
    .B(\nab[1] ));
 stave_nand2_1 u_xa2 (.Y(\xa[2] ),
    .A(\ra[2] ),
    .B(\nab[2] ));
 stave_nand2_1 u_xa3 (.Y(\xa[3] ),
    .A(\ra[3] ),
    .B(\nab[3] ));
 stave_nand2_1 u_xb0 (.Y(\xb[0] ),
    .A(\rb[0] ),
    .B(\nab[0] ));
 stave_nand2_1 u_xb1 (.Y(\xb[1] ),
    .A(\rb[1] ),
    .B(\nab[1] ));
 stave_nand2_1 u_xb2 (.Y(\xb[2] ),
    .A(\rb[2] ),
    .B(\nab[2] ));
 stave_nand2_1 u_xb3 (.Y(\xb[3] ),
    .A(\rb[3] ),
    .B(\nab[3] ));
endmodule
