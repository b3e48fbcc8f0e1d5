* Stand-in inverter switching at 0.72 V: its high margin is the smaller
.SUBCKT noise_right Y A VDD VSS
B1 Y VSS V = V(VDD,VSS)/2 * (1 - tanh(10*(V(A,VSS) - 0.72)))
.ENDS
