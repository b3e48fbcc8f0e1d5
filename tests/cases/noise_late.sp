* Stand-in inverter switching at 1.15 V: its gain is still below -1 at the supply
.SUBCKT noise_late Y A VDD VSS
B1 Y VSS V = V(VDD,VSS)/2 * (1 - tanh(10*(V(A,VSS) - 1.15)))
.ENDS
