* Stand-in cell whose gain never reaches -1
.SUBCKT noise_flat Y A VDD VSS
B1 Y VSS V = V(VDD,VSS) - 0.9*V(A,VSS)
.ENDS
