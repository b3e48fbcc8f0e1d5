* aoi222_1 = !(a1*a2 + b1*b2 + c1*c2); no gate order gives both rows an unbroken Euler path
.SUBCKT aoi222_1 Y A1 A2 B1 B2 C1 C2 VDD VSS
*.PININFO A1:I A2:I B1:I B2:I C1:I C2:I Y:O VDD:B VSS:B
MN0 Y A1 net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 net1 A2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y B1 net2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 net2 B2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 Y C1 net3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 net3 C2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 net4 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 net4 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 net5 B1 net4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 net5 B2 net4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Y C1 net5 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 Y C2 net5 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
