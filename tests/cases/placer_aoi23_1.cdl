* Written by tunedgatecells net for the placer tests
.SUBCKT aoi23_1 Y A1 A2 B1 B2 B3 VDD VSS
*.PININFO A1:I A2:I B1:I B2:I B3:I Y:O VDD:B VSS:B
MN0 Y A1 net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 net1 A2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y B1 net2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 net2 B2 net3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 net3 B3 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 net4 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 net4 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y B1 net4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Y B2 net4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Y B3 net4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
