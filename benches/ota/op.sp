* OTA supply current with OUT held at VDD/2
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
set numdgt=7
op
let idd_a = -i(vsupply)
let e_v = v(e)
let vout_v = v(out)
print idd_a e_v vout_v
.endc
.end
