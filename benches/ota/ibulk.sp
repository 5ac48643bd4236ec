* OTA input (bulk) current over the input common mode, OUT held at VDD/2
.param vicm={vdd/2}
* The largest current lies at a rail, so seven steps find it: on the schematic they give the
* same figures as sixty. The extracted netlist needs gmin stepping at every point of the sweep.
.param vicm_step=0.1

vsupply vdd 0 {vdd}
ibias ibias 0 dc 35n
cload out 0 15p
xdut inp inn out ibias vdd 0 ota

* references for the control section
vcommon common 0 {vicm}
vmiddle middle 0 {vdd/2}
vstep step 0 {vicm_step}

* DC loop, as in the ac bench
lloop out filtered 1e12
cloop filtered 0 1e5
bloop e 0 v = {0.3 * tanh(1000 * (v(middle) - v(filtered)) / 0.3)}
bplus driveplus 0 v = {v(common) + 0.5 * v(e)}
bminus driveminus 0 v = {v(common) - 0.5 * v(e)}
rplus driveplus sourceplus 1k
rminus driveminus sourceminus 1k
vsenseplus sourceplus inp 0
vsenseminus sourceminus inn 0

* The currents are near 1 pA, the default abstol, so the deck sets it far below them. The
* default gmin of 1e-12 S across every junction would add about 0.6 pA at VDD, so it goes too.
.options abstol=1e-16 gmin=1e-18

.control
set numdgt=7
op
let top = v(vdd)
let step = v(step)
dc vcommon 0 $&top $&step

* currents into INP and INN
let into_plus = i(vsenseplus)
let into_minus = i(vsenseminus)
let last = length(into_plus) - 1
let ibulk_plus_low_a = into_plus[0]
let ibulk_minus_low_a = into_minus[0]
let ibulk_plus_high_a = into_plus[last]
let ibulk_minus_high_a = into_minus[last]
let vicm_high_v = v(common)[last]
print ibulk_plus_low_a ibulk_minus_low_a ibulk_plus_high_a ibulk_minus_high_a vicm_high_v

* largest magnitude into either input
let plus = vecmax(abs(into_plus))
let minus = vecmax(abs(into_minus))
let ibulk_max_a = plus * (plus ge minus) + minus * (plus lt minus)
print ibulk_max_a
.endc
.end
