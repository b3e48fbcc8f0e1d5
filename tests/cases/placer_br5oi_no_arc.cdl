* br5oi_1's bridge network without its arc E in the pull-down: E has a PMOS device only
.SUBCKT br5oi_1 Y A B C D E VDD VSS
*.PININFO A:I B:I C:I D:I E:I Y:O VDD:B VSS:B
MN0 Y A net1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 net1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y C net2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 net2 D VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A net3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 net3 C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y B net4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 net4 E net3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 net4 D VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
