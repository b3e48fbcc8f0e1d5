* Hand-written two-input NAND whose inputs C and D have the nodes c and d
.subckt nand_cd_1 Y C D VDD VSS
XN0 Y C net1 VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 net1 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 Y D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends nand_cd_1
