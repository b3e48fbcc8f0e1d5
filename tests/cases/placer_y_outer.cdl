* Written by tunedgatecells net for the placer tests; y_outer_1 = !((a1+a2)*b1)
.SUBCKT y_outer_1 Y A1 A2 B1 VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 Y A1 net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y A2 net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 net1 B1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 net2 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y A2 net2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y B1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
