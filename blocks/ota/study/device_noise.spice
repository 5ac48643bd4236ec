* gate-referred noise of single devices at their operating points in the sized OTA
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
vdd vdd 0 0.6

* input device, 52.5 nA
xin din gin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8
iin din 0 52.5n
lin din gdc 1e12
cin gdc vdd 1e3
vgin gin gdc dc 0 ac 1

* lower fold device, 48.2 nA
xlo dlo glo 0 0 sky130_fd_pr__nfet_01v8_lvt w=22 l=2 nf=11
ilo vdd dlo 48.2n
llo dlo gldc 1e12
clo gldc 0 1e3
vglo glo gldc dc 0 ac 1

* PMOS bias unit, 17.5 nA
xbu dbu gbu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=2 nf=1
ibu dbu 0 17.5n
lbu dbu gbdc 1e12
cbu gbdc vdd 1e3
vgbu gbu gbdc dc 0 ac 1

.control
op
let gm_in = @m.xin.msky130_fd_pr__pfet_01v8_lvt[gm]
let gmb_in = @m.xin.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let gm_lower = @m.xlo.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_unit = @m.xbu.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "gm_in = $&gm_in"
echo "gmb_in = $&gmb_in"
echo "gm_lower = $&gm_lower"
echo "gm_unit = $&gm_unit"
noise v(din) vgin lin 1 1 1
let vn = inoise_spectrum
echo "vn_in = $&vn"
noise v(dlo) vglo lin 1 1 1
let vn = inoise_spectrum
echo "vn_lower = $&vn"
noise v(dbu) vgbu lin 1 1 1
let vn = inoise_spectrum
echo "vn_unit = $&vn"
.endc
.end
