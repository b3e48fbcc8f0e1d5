* Stand-in inverter switching at 0.5 V: its low margin is the smaller
.SUBCKT noise_left Y A VDD VSS
B1 Y VSS V = V(VDD,VSS)/2 * (1 - tanh(10*(V(A,VSS) - 0.5)))
.ENDS
