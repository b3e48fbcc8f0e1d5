module small (a, y);
 input a;
 output y;
 wire \n[0] ;
 aoi32_1 \u_aoi32_1[1] (.A1(a), .A2(a), .A3(a), .B1(a), .B2(a), .Y(y));
 aoi32_1 \u_aoi32_1[2] (.A1(a), .A2(a), .A3(a), .B1(a), .B2(a), .Y(y));
 aoi32_1 \u_aoi32_1[3] (.A1(a), .A2(a), .A3(a), .B1(a), .B2(a), .Y(y));
 oai32_1 u_oai32_1_1 (.A1(a),
    .A2(a), .A3(a), .B1(a), .B2(a), .Y(\n[0] ));
 oai32_1 u_oai32_1_2 (.A1(a),
    .A2(a), .A3(a), .B1(a), .B2(a), .Y(\n[0] ));
 oai32_1 u_oai32_1_3 (.A1(a),
    .A2(a), .A3(a), .B1(a), .B2(a), .Y(\n[0] ));
 oai32_1 u_oai32_1_4 (.A1(a),
    .A2(a), .A3(a), .B1(a), .B2(a), .Y(\n[0] ));
 sg13g2_fill_1 FILLER_0 ();
 assign y = a;
endmodule
