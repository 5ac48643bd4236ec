* well of the loads in the CMRR study's attempt 1c, with OUT held at VDD/2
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
let forward_v = v(vdd) - v(xdut.well)
* The detector M20 carries the pull-up M21's current and the junction current of the well.
let well_current_a = @m.xdut.xm20.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xdut.xm21.msky130_fd_pr__pfet_01v8_lvt[id]
print forward_v well_current_a
.endc
.end
