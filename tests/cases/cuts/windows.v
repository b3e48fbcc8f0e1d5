// Small circuits for the cuts tests, each from the inputs to a flip-flop.
module cases (clk, rst, a, b, c, d, e, f, g);
 input clk;
 input rst;
 input a;
 input b;
 input c;
 input d;
 input e;
 input f;
 input g;

 // or3_1 into A1 of o21ai_1
 sg13g2_or3_1 u1 (.A(a), .B(b), .C(c), .X(n1));
 sg13g2_o21ai_1 u2 (.A1(n1), .A2(d), .B1(e), .Y(y1));
 sg13g2_dfrbpq_1 r1 (.D(y1), .CLK(clk), .RESET_B(rst), .Q(q1));

 // or2_1(b, c) into A1 of a22oi_1 with B1 = b and B2 = c
 sg13g2_or2_1 u3 (.A(b), .B(c), .X(n2));
 sg13g2_a22oi_1 u4 (.A1(n2), .A2(a), .B1(b), .B2(c), .Y(y2));
 sg13g2_dfrbpq_1 r2 (.D(y2), .CLK(clk), .RESET_B(rst), .Q(q2));

 // xnor2_1 into nand2_1
 sg13g2_xnor2_1 u5 (.A(a), .B(b), .Y(n3));
 sg13g2_nand2_1 u6 (.A(n3), .B(c), .Y(y3));
 sg13g2_dfrbpq_1 r3 (.D(y3), .CLK(clk), .RESET_B(rst), .Q(q3));

 // and2_1 into nand2_1
 sg13g2_and2_1 u7 (.A(a), .B(b), .X(n4));
 sg13g2_nand2_1 u8 (.A(n4), .B(c), .Y(y4));
 sg13g2_dfrbpq_1 r4 (.D(y4), .CLK(clk), .RESET_B(rst), .Q(q4));

 // and2_1 into nand2_1, its output also to an inverter
 sg13g2_and2_1 u9 (.A(a), .B(b), .X(n5));
 sg13g2_nand2_1 u10 (.A(n5), .B(c), .Y(y5));
 sg13g2_inv_1 u11 (.A(n5), .Y(y6));
 sg13g2_dfrbpq_1 r5 (.D(y5), .CLK(clk), .RESET_B(rst), .Q(q5));
 sg13g2_dfrbpq_1 r6 (.D(y6), .CLK(clk), .RESET_B(rst), .Q(q6));

 // seven inputs: and4_1 into nor4_1
 sg13g2_and4_1 u12 (.A(a), .B(b), .C(c), .D(d), .X(n7));
 sg13g2_nor4_1 u13 (.A(n7), .B(e), .C(f), .D(g), .Y(y7));
 sg13g2_dfrbpq_1 r7 (.D(y7), .CLK(clk), .RESET_B(rst), .Q(q7));

 // six inputs: and3_1 into nor4_1
 sg13g2_and3_1 u14 (.A(a), .B(b), .C(c), .X(n8));
 sg13g2_nor4_1 u15 (.A(n8), .B(d), .C(e), .D(f), .Y(y8));
 sg13g2_dfrbpq_1 r8 (.D(y8), .CLK(clk), .RESET_B(rst), .Q(q8));

 // a five-high pull-down: and4_1 into nand2_1
 sg13g2_and4_1 u16 (.A(a), .B(b), .C(c), .D(d), .X(n9));
 sg13g2_nand2_1 u17 (.A(n9), .B(e), .Y(y9));
 sg13g2_dfrbpq_1 r9 (.D(y9), .CLK(clk), .RESET_B(rst), .Q(q9));

 // a four-high pull-down: and4_1 into nor2_1
 sg13g2_and4_1 u18 (.A(a), .B(b), .C(c), .D(d), .X(n10));
 sg13g2_nor2_1 u19 (.A(n10), .B(e), .Y(y10));
 sg13g2_dfrbpq_1 r10 (.D(y10), .CLK(clk), .RESET_B(rst), .Q(q10));

 // or4_1 into nand2_1
 sg13g2_or4_1 u20 (.A(a), .B(b), .C(c), .D(d), .X(n11));
 sg13g2_nand2_1 u21 (.A(n11), .B(e), .Y(y11));
 sg13g2_dfrbpq_1 r11 (.D(y11), .CLK(clk), .RESET_B(rst), .Q(q11));

 // or3_1 into A1 of o21ai_1 on other nets and pins
 sg13g2_or3_1 u22 (.A(d), .B(e), .C(a), .X(n12));
 sg13g2_o21ai_1 u23 (.A1(b), .A2(n12), .B1(c), .Y(y12));
 sg13g2_dfrbpq_1 r12 (.D(y12), .CLK(clk), .RESET_B(rst), .Q(q12));

 // three stages: and2_1, or2_1 and nand2_1
 sg13g2_and2_1 u24 (.A(a), .B(b), .X(n13));
 sg13g2_or2_1 u25 (.A(n13), .B(c), .X(n14));
 sg13g2_nand2_1 u26 (.A(n14), .B(d), .Y(y13));
 sg13g2_dfrbpq_1 r13 (.D(y13), .CLK(clk), .RESET_B(rst), .Q(q13));

 // our aoi32_1: and2_1 into A1 of a22oi_1
 sg13g2_and2_1 u27 (.A(a), .B(b), .X(n15));
 sg13g2_a22oi_1 u28 (.A1(n15), .A2(c), .B1(d), .B2(e), .Y(y14));
 sg13g2_dfrbpq_1 r14 (.D(y14), .CLK(clk), .RESET_B(rst), .Q(q14));

 // a five-high pull-up: or4_1 into nor2_1
 sg13g2_or4_1 u29 (.A(a), .B(b), .C(c), .D(d), .X(n16));
 sg13g2_nor2_1 u30 (.A(n16), .B(e), .Y(y15));
 sg13g2_dfrbpq_1 r15 (.D(y15), .CLK(clk), .RESET_B(rst), .Q(q15));
endmodule
