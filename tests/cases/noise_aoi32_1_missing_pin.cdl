* aoi32_1 schematic whose .SUBCKT line lacks B2
.SUBCKT aoi32_1 Y A1 A2 A3 B1 VDD VSS
*.PININFO A1:I A2:I A3:I B1:I B2:I Y:O VDD:B VSS:B
MN0 Y A1 net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
