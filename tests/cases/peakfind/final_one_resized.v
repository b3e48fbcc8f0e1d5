// A final netlist in the form that OpenROAD's write_verilog gives, for tests/test_peakfind_repair.py: aoi32_1 _10_ resized, a kit cell resized and a buffer added.
module peakfind (clk,
    rst_n,
    a,
    b,
    c,
    y);
 input clk;
 input rst_n;
 input a;
 input b;
 input c;
 output y;

 wire _00_;
 wire _01_;
 wire _02_;
 wire net1;

 aoi32_2 _10_ (.Y(_00_),
    .A1(a),
    .A2(b),
    .A3(c),
    .B1(b),
    .B2(c));
 oai32_1 _11_ (.Y(_01_),
    .A1(_00_),
    .A2(a),
    .A3(b),
    .B1(c),
    .B2(a));
 sg13g2_nand2_2 _12_ (.Y(_02_),
    .A(_01_),
    .B(c));
 sg13g2_buf_2 rebuffer1 (.A(_02_),
    .X(net1));
 sg13g2_dfrbpq_1 \held[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(net1),
    .Q(y),
    .CLK(clk));
endmodule
