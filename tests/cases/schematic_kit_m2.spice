* A kit device with m=2 inside the ota subcircuit, which the check refuses
.subckt ota INP INN OUT IBIAS VDD VSS
XM13 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=72 nf=8 mult=1 m=1
XM14 OUT y VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=14 nf=2
+ mult=1 m=2
.ends
