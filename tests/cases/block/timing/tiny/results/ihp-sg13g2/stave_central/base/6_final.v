module stave_central (clk, a, b, c, y);
 input clk;
 input a;
 input b;
 input c;
 output y;

 wire na;

 stave_inv_1 u_na (.A(a),
    .Y(na));
 stave_maj3_1 u_maj (.A(na),
    .B(b),
    .C(c),
    .Y(y));
endmodule
