* The R-C cells in the form the library emits, kit devices, until the cells are merged.

.subckt rc_comp_s A B VSS
XR A top VSS sky130_fd_pr__res_xhigh_po w=0.35 l=42.5
XC1 top B sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC2 top B sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends rc_comp_s

.subckt rc_comp_m A B VSS
XR A top VSS sky130_fd_pr__res_xhigh_po w=0.35 l=170
XC1 top B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 top B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends rc_comp_m

.subckt rc_comp_l A B VSS
XR A top VSS sky130_fd_pr__res_xhigh_po w=0.35 l=680
XC1 top B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 top B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 top B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 top B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 top B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 top B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 top B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 top B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends rc_comp_l
