// Small circuits for the cuts' edge and next-stage tests: windows that end at an output port, a buffer or a flip-flop.
module edges (clk, rst, a, b, c, d, e, y1, y6);
 input clk;
 input rst;
 input a;
 input b;
 input c;
 input d;
 input e;
 output y1;
 output y6;

 // or3_1 into o21ai_1, to an output port
 sg13g2_or3_1 u1 (.A(a), .B(b), .C(c), .X(n1));
 sg13g2_o21ai_1 u2 (.A1(n1), .A2(d), .B1(e), .Y(y1));

 // or3_1 into o21ai_1, into a buffer
 sg13g2_or3_1 u3 (.A(a), .B(b), .C(c), .X(n3));
 sg13g2_o21ai_1 u4 (.A1(n3), .A2(d), .B1(e), .Y(y4));
 sg13g2_buf_1 u5 (.A(y4), .X(z5));
 sg13g2_dfrbpq_1 r5 (.D(z5), .CLK(clk), .RESET_B(rst), .Q(q5));

 // or2_1 into a22oi_1, to an output port
 sg13g2_or2_1 u6 (.A(b), .B(c), .X(n6));
 sg13g2_a22oi_1 u7 (.A1(n6), .A2(a), .B1(b), .B2(c), .Y(y6));

 // or2_1 into a22oi_1, into a buffer
 sg13g2_or2_1 u8 (.A(b), .B(c), .X(n8));
 sg13g2_a22oi_1 u9 (.A1(n8), .A2(a), .B1(b), .B2(c), .Y(y9));
 sg13g2_buf_1 u10 (.A(y9), .X(z10));
 sg13g2_dfrbpq_1 r10 (.D(z10), .CLK(clk), .RESET_B(rst), .Q(q10));

 // or3_1 into o21ai_1, to a flip-flop
 sg13g2_or3_1 u11 (.A(a), .B(b), .C(c), .X(n11));
 sg13g2_o21ai_1 u12 (.A1(n11), .A2(d), .B1(e), .Y(y12));
 sg13g2_dfrbpq_1 r12 (.D(y12), .CLK(clk), .RESET_B(rst), .Q(q12));

 // or3_1 into o21ai_1, into A of an xor2_1
 sg13g2_or3_1 u13 (.A(a), .B(b), .C(c), .X(n13));
 sg13g2_o21ai_1 u14 (.A1(n13), .A2(d), .B1(e), .Y(y14));
 sg13g2_xor2_1 u15 (.A(y14), .B(b), .X(z15));
 sg13g2_dfrbpq_1 r15 (.D(z15), .CLK(clk), .RESET_B(rst), .Q(q15));

 // or2_1 into both A1 and B1 of a22oi_1
 sg13g2_or2_1 u16 (.A(a), .B(b), .X(n16));
 sg13g2_a22oi_1 u17 (.A1(n16), .A2(c), .B1(n16), .B2(d), .Y(y17));
 sg13g2_dfrbpq_1 r17 (.D(y17), .CLK(clk), .RESET_B(rst), .Q(q17));

 // or2_1 into a21oi_1 whose A2 is a again: b drops out of !(a + c)
 sg13g2_or2_1 u18 (.A(a), .B(b), .X(n18));
 sg13g2_a21oi_1 u19 (.A1(n18), .A2(a), .B1(c), .Y(y19));
 sg13g2_dfrbpq_1 r19 (.D(y19), .CLK(clk), .RESET_B(rst), .Q(q19));

 // or3_1 into o21ai_1, into D of a nor4_1
 sg13g2_or3_1 u20 (.A(a), .B(b), .C(c), .X(n20));
 sg13g2_o21ai_1 u21 (.A1(n20), .A2(d), .B1(e), .Y(y21));
 sg13g2_nor4_1 u22 (.A(b), .B(c), .C(d), .D(y21), .Y(z22));
 sg13g2_dfrbpq_1 r22 (.D(z22), .CLK(clk), .RESET_B(rst), .Q(q22));
endmodule
