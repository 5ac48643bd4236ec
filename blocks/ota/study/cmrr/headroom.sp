* OTA headroom with OUT held at VDD/2, for the CMRR study
.param vicm={vdd/2}

vsupply vdd 0 {vdd}
ibias ibias 0 dc 35n
cload out 0 15p
xdut inp inn out ibias vdd 0 ota

* DC loop, as in the ac bench
vcommon common 0 {vicm}
vmiddle middle 0 {vdd/2}
lloop out filtered 1e12
cloop filtered 0 1e5
bloop e 0 v = {0.3 * tanh(1000 * (v(middle) - v(filtered)) / 0.3)}
bplus driveplus 0 v = {v(common) + 0.5 * v(e)}
bminus driveminus 0 v = {v(common) - 0.5 * v(e)}
rplus driveplus inp 1k
rminus driveminus inn 1k

.control
set numdgt=4
op
let x_v = v(xdut.x)
let y_v = v(xdut.y)
let p2_v = v(xdut.p2)
let y_over_p2 = v(xdut.y) - v(xdut.p2)
let vdd_over_y = v(vdd) - v(xdut.y)
let inner_over_y = v(xdut.yi) - v(xdut.y)
let vdd_over_x = v(vdd) - v(xdut.x)
print x_v y_v p2_v y_over_p2 vdd_over_y inner_over_y vdd_over_x
.endc
.end
