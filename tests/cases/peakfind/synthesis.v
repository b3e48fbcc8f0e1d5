/* A synthesis netlist in the form that Yosys's write_verilog gives, for tests/test_peakfind_repair.py. */

(* top =  1  *)
(* src = "rtl/peakfind.v:5.1-82.10" *)
module peakfind(clk, rst_n, a, b, c, y);
  (* src = "rtl/peakfind.v:6.22-6.25" *)
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output y;
  wire y;
  wire _00_;
  wire _01_;
  wire _02_;
  wire _03_;
  aoi32_1 _10_ (
    .A1(a),
    .A2(b),
    .A3(c),
    .B1(b),
    .B2(c),
    .Y(_00_)
  );
  oai32_1 _11_ (
    .A1(_00_),
    .A2(a),
    .A3(b),
    .B1(c),
    .B2(a),
    .Y(_01_)
  );
  sg13g2_nand2_1 _12_ (
    .A(_01_),
    .B(c),
    .Y(_02_)
  );
  (* src = "rtl/peakfind.v:70.3-75.6" *)
  sg13g2_dfrbpq_1 \held[0]$_DFF_PN0_  (
    .CLK(clk),
    .D(_03_),
    .Q(y),
    .RESET_B(rst_n)
  );
  assign _03_ = _02_;
endmodule
