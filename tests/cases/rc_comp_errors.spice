* R-C stand-ins for the R-C bench tests, the kit devices of rc_comp_kit.spice with R and C
* scaled by 1 + error/100 at every corner. The tests rewrite the .param line.
.param rc_error_r_s=0 rc_error_r_m=0 rc_error_r_l=0 rc_error_c_s=0 rc_error_c_m=0 rc_error_c_l=0

* In series with the resistor, a VCVS drops error/100 of the resistor's own drop. Across the
* MIM units, a CCCS carries error/100 of their current.

.subckt rc_comp_s A B VSS
XR A body VSS sky130_fd_pr__res_xhigh_po w=0.35 l=42.5
eextra body top A body {rc_error_r_s / 100}
vsense top plate 0
XC1 plate B sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC2 plate B sky130_fd_pr__cap_mim_m3_1 w=15 l=15
fextra top B vsense {rc_error_c_s / 100}
.ends rc_comp_s

.subckt rc_comp_m A B VSS
XR A body VSS sky130_fd_pr__res_xhigh_po w=0.35 l=170
eextra body top A body {rc_error_r_m / 100}
vsense top plate 0
XC1 plate B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 plate B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
fextra top B vsense {rc_error_c_m / 100}
.ends rc_comp_m

.subckt rc_comp_l A B VSS
XR A body VSS sky130_fd_pr__res_xhigh_po w=0.35 l=680
eextra body top A body {rc_error_r_l / 100}
vsense top plate 0
XC1 plate B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 plate B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 plate B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 plate B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 plate B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 plate B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 plate B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 plate B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
fextra top B vsense {rc_error_c_l / 100}
.ends rc_comp_l
