* R-C compensation cell: R and C against the kit's own devices at each size

* Each cell and its reference, the kit's xhigh_po resistor and MIM units at the cell's W and
* L, share one AC source at A, and each has a 0 V source of its own at B, with VSS at ground.
* R and C come from Z = v(A) / i(B), so capacitance from A or B to VSS does not count, at one
* frequency near the size's corner 1/(2 pi R C) at tt, where Re Z and Im Z are about equal.
* The reference is the same corner's device, because the resistor's corners alone move R by
* 15 %.

vdrive_s drive_s 0 dc 0 ac 1
xs drive_s return_s 0 rc_comp_s
vreturn_s return_s 0 0
xresistor_s drive_s top_s 0 sky130_fd_pr__res_xhigh_po w=0.35 l=42.5
xcapacitor_s_0 top_s reference_s sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcapacitor_s_1 top_s reference_s sky130_fd_pr__cap_mim_m3_1 w=15 l=15
vreference_s reference_s 0 0

vdrive_m drive_m 0 dc 0 ac 1
xm drive_m return_m 0 rc_comp_m
vreturn_m return_m 0 0
xresistor_m drive_m top_m 0 sky130_fd_pr__res_xhigh_po w=0.35 l=170
xcapacitor_m_0 top_m reference_m sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcapacitor_m_1 top_m reference_m sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vreference_m reference_m 0 0

vdrive_l drive_l 0 dc 0 ac 1
xl drive_l return_l 0 rc_comp_l
vreturn_l return_l 0 0
xresistor_l drive_l top_l 0 sky130_fd_pr__res_xhigh_po w=0.35 l=680
xcapacitor_l_0 top_l reference_l sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcapacitor_l_1 top_l reference_l sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcapacitor_l_2 top_l reference_l sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcapacitor_l_3 top_l reference_l sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcapacitor_l_4 top_l reference_l sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcapacitor_l_5 top_l reference_l sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcapacitor_l_6 top_l reference_l sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcapacitor_l_7 top_l reference_l sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vreference_l reference_l 0 0

.control
set numdgt=7

* s size at 550 kHz, its corner 554 kHz at tt
ac lin 1 550k 550k
let omega = 2 * pi * real(frequency)
let cell = v(drive_s) / i(vreturn_s)
let reference = v(drive_s) / i(vreference_s)
let r_s = real(cell)
let c_s = -1 / (omega * imag(cell))
let r_error_s = 100 * (r_s / real(reference) - 1)
let c_error_s = 100 * (c_s / (-1 / (omega * imag(reference))) - 1)
let r_s_kohm = r_s / 1e3
let c_s_pf = c_s / 1e-12
echo "r_error_pct = $&r_error_s"
echo "c_error_pct = $&c_error_s"
echo "r_error_s_pct = $&r_error_s"
echo "c_error_s_pct = $&c_error_s"
echo "r_s_kohm = $&r_s_kohm"
echo "c_s_pf = $&c_s_pf"

* m size at 35 kHz, its corner 34.9 kHz at tt
ac lin 1 35k 35k
let omega = 2 * pi * real(frequency)
let cell = v(drive_m) / i(vreturn_m)
let reference = v(drive_m) / i(vreference_m)
let r_m = real(cell)
let c_m = -1 / (omega * imag(cell))
let r_error_m = 100 * (r_m / real(reference) - 1)
let c_error_m = 100 * (c_m / (-1 / (omega * imag(reference))) - 1)
let r_m_kohm = r_m / 1e3
let c_m_pf = c_m / 1e-12
echo "r_error_pct = $&r_error_m"
echo "c_error_pct = $&c_error_m"
echo "r_error_m_pct = $&r_error_m"
echo "c_error_m_pct = $&c_error_m"
echo "r_m_kohm = $&r_m_kohm"
echo "c_m_pf = $&c_m_pf"

* l size at 2.2 kHz, its corner 2.18 kHz at tt
ac lin 1 2.2k 2.2k
let omega = 2 * pi * real(frequency)
let cell = v(drive_l) / i(vreturn_l)
let reference = v(drive_l) / i(vreference_l)
let r_l = real(cell)
let c_l = -1 / (omega * imag(cell))
let r_error_l = 100 * (r_l / real(reference) - 1)
let c_error_l = 100 * (c_l / (-1 / (omega * imag(reference))) - 1)
let r_l_kohm = r_l / 1e3
let c_l_pf = c_l / 1e-12
echo "r_error_pct = $&r_error_l"
echo "c_error_pct = $&c_error_l"
echo "r_error_l_pct = $&r_error_l"
echo "c_error_l_pct = $&c_error_l"
echo "r_l_kohm = $&r_l_kohm"
echo "c_l_pf = $&c_l_pf"
.endc
.end
