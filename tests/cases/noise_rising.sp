* Stand-in !(a + b*c) whose A threshold is 0.5 V with B low and 0.7 V with B high
.SUBCKT noise_rising Y A B C VDD VSS
B1 Y VSS V = V(VDD,VSS)/2 * (1 - tanh(10*(V(A,VSS) - 0.5 - 0.2*V(B,VSS)/V(VDD,VSS)))) * (1 - (1 + tanh(10*(V(B,VSS) - 0.6)))*(1 + tanh(10*(V(C,VSS) - 0.6)))/4)
.ENDS
