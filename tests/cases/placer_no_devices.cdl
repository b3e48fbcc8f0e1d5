* subcircuit with ports and no devices
.SUBCKT inv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
