* Stand-in cell whose transfer curve falls, recovers and falls again: four points of gain -1
.SUBCKT noise_dip Y A VDD VSS
B1 Y VSS V = V(VDD,VSS) * (1 - 0.35*(1 + tanh(20*(V(A,VSS) - 0.3))) + 0.15*(1 + tanh(20*(V(A,VSS) - 0.55))) - 0.3*(1 + tanh(20*(V(A,VSS) - 0.85))))
.ENDS
