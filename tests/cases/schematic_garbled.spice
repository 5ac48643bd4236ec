* An instance line with a word after its parameters, which the reader refuses
.subckt ota INP INN OUT IBIAS VDD VSS
XM14 OUT y VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=14 nf=2 VSS m=1
.ends
