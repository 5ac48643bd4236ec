* loop gain of the cross-coupled mirrors, filled in by bulkdrive.loop
@MODELS@
.temp @TEMP@
@DESIGN@

vsupply vdd 0 @VDD@
ibias ibias 0 dc 35n
cload out 0 15p
xdut inp inn out ibias vdd 0 ota

* DC loop of the ac bench
* It holds OUT at VDD/2 with the input difference split evenly about vicm, so the return
* ratios are taken at the ac bench's operating point.
vcommon common 0 @VICM@
vmiddle middle 0 {@VDD@ / 2}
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
let vout = v(out)
let e_v = v(e)
echo "vout = $&vout"
echo "e = $&e_v"
@DUMP@
@BREAKS@
.endc
.end
