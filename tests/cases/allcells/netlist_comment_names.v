module small (a, y);
 input a;
 output y;
 wire \n/*x ;
 aoi32_1 u_1 (.A1(a), .A2(a), .A3(a), .B1(a), .B2(a), .Y(\n/*x ));
 aoi32_1 u_2 (.A1(a), .A2(a), .A3(a), .B1(a), .B2(a), .Y(\n*/y ));
 wire \n*/y ; // a comment
 (* keep *) assign y = a;
endmodule
