* Written by tunedgatecells net for the placer tests
.SUBCKT oai32_1 Y A1 A2 A3 B1 B2 VDD VSS
*.PININFO A1:I A2:I A3:I B1:I B2:I Y:O VDD:B VSS:B
MN0 Y A1 net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y A2 net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y A3 net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 net1 B1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 net1 B2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 net2 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 net3 A2 net2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y A3 net3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 net4 B1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Y B2 net4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
