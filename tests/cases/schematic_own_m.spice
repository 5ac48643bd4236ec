* An instance of our own subcircuit with m=, which the check refuses
.subckt unit A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=14 nf=2 mult=1 m=1
.ends
.subckt ota INP INN OUT IBIAS VDD VSS
XU1 OUT INP VSS unit m=1
.ends
