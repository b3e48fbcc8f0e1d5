* aoi32_1 without MN0 (A1's NMOS device): net1 is left at a row end that no other device reaches

.SUBCKT aoi32_1 Y A1 A2 A3 B1 B2 VDD VSS
MN1 net1 A2 net2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 net2 A3 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 Y B1 net3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 net3 B2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 net4 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 net4 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 net4 A3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Y B1 net4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Y B2 net4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
