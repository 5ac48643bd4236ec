* OTA sized for sky130 at 0.6 V, 35 nA bias and 15 pF load
*
* Mirrors are built of equal units: the PMOS bias unit is 9/2 (17.5 nA), the lower NMOS unit
* is 2/2, so nf counts units. The input gates sit on the fold node P1, which keeps the tail
* node off both rails over the process and temperature corners.

.subckt ota_sized inp inn out ibias vdd vss

* bias, 2:6:1:1:8 units of 9/2
xmb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=2 nf=2
xm0 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=2 nf=6
xm01 g7 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=2 nf=1
xm02 g8 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=2 nf=1

* input pair on the wells
xm1 p1 p1 tail inn sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8
xm2 p2 p1 tail inp sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8

* mirror 7, lower row M7a:M7b 11:9, upper row M3:M5 1:1
xm7a p1 g7 vss vss sky130_fd_pr__nfet_01v8_lvt w=22 l=2 nf=11
xm7b p2 g7 vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=2 nf=9
xm3 x g7 p1 vss sky130_fd_pr__nfet_01v8_lvt w=33 l=1 nf=3
xm5 g7 g7 p2 vss sky130_fd_pr__nfet_01v8_lvt w=33 l=1 nf=3

* mirror 8, lower row M8a:M8b 11:9, upper row M4:M6 1:1
xm8a p2 g8 vss vss sky130_fd_pr__nfet_01v8_lvt w=22 l=2 nf=11
xm8b p1 g8 vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=2 nf=9
xm4 y g8 p2 vss sky130_fd_pr__nfet_01v8_lvt w=33 l=1 nf=3
xm6 g8 g8 p1 vss sky130_fd_pr__nfet_01v8_lvt w=33 l=1 nf=3

* load composites, M11 and M9 as the diode
xm11 xi x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=2 nf=2
xm9 x x xi vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=4
xm12 yi x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=2 nf=2
xm10 y x yi vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=4

* output stage
xm13 out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=8
xm14 out y vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 nf=2

* compensation, Rc about 1.25 MOhm in series with two 30 x 30 um MIM units
xrc y c vss sky130_fd_pr__res_xhigh_po w=0.35 l=170
xcc1 c out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 c out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends ota_sized
