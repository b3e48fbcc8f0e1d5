* Port line of the kit's and2, a non-inverting cell
.SUBCKT sg13g2_and2_1 X A B VDD VSS
.ENDS
