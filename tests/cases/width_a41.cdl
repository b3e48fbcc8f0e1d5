* Written by tunedgatecells net for the placer tests: !(a1*a2*a3*a4 + b1)
.SUBCKT width_a41 Y A1 A2 A3 A4 B1 VDD VSS
*.PININFO A1:I A2:I A3:I A4:I B1:I Y:O VDD:B VSS:B
MN0 Y A1 net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 net1 A2 net2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 net2 A3 net3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 net3 A4 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 Y B1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 net4 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 net4 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 net4 A3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 net4 A4 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Y B1 net4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
