* common-mode gain of the OTA with one threshold moved, filled in by bulkdrive.cmrr
@MODELS@
.temp @TEMP@
@DESIGN@

vsupply vdd 0 @VDD@
ibias ibias 0 dc 35n
cload out 0 15p
xdut inp inn out ibias vdd 0 ota

* DC loop and drive of the cmrr bench
vcommon common 0 dc @VICM@ ac 0
vmiddle middle 0 {@VDD@ / 2}
lloop out filtered 1e12
cloop filtered 0 1e5
bloop e 0 v = {0.3 * tanh(1000 * (v(middle) - v(filtered)) / 0.3)}
bplus driveplus 0 v = {v(common) + 0.5 * v(e)}
bminus driveminus 0 v = {v(common) - 0.5 * v(e)}
vsignal sourceplus driveplus dc 0 ac 1
rplus sourceplus inp 1k
rminus driveminus inn 1k

.control
set numdgt=7
* The first op only makes the device's delvto readable.
op
@SHIFT@
op
let e_v = v(e)
let vout = v(out)
let tail = v(xdut.tail)
echo "e = $&e_v"
echo "vout = $&vout"
echo "tail = $&tail"
@DUMP@

* differential gain at 1 mHz
ac dec 1 1e-3 1e-2
let differential_real = real(v(out)[0])
let differential_imag = imag(v(out)[0])
set differential_real = $&differential_real
set differential_imag = $&differential_imag
let gain_db = db(v(out)[0])
echo "gain_db = $&gain_db"

* common-mode gain over differential gain
alter vsignal acmag=0
alter vcommon acmag=1
ac dec 1 1e-3 1e-2
let differential = $differential_real + j($differential_imag)
let cm_ratio = real(v(out)[0] / differential)
echo "cm_ratio = $&cm_ratio"
.endc
.end
