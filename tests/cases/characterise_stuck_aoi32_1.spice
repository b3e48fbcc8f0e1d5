* Stand-in for aoi32_1 whose output is held at VDD, so no arc ever switches
.subckt aoi32_1 Y A1 A2 A3 B1 B2 VDD VSS
RY Y VDD 1
RA1 A1 VSS 1e9
RA2 A2 VSS 1e9
RA3 A3 VSS 1e9
RB1 B1 VSS 1e9
RB2 B2 VSS 1e9
.ends aoi32_1
