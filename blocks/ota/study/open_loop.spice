* open-loop study bench, filled in by bulkdrive.study
@MODELS@
.temp @TEMP@
@DESIGN@

* The DC loop holds OUT at VDD/2 and splits its correction e evenly between the inputs, so
* the input common mode stays at vicm. The inductor and capacitor open the loop for AC.
vsupply vdd 0 @VDD@
ibias ibias 0 dc 35n
lloop out fb 1e12
cloop fb 0 1e3
bloop e 0 v = {1000 * (@VDD@ / 2 - v(fb))}
bpos inp0 0 v = {@VICM@ + 0.5 * v(e)}
bneg inn0 0 v = {@VICM@ - 0.5 * v(e)}
vacp inp inp0 dc 0 ac @ACP@
vacn inn inn0 dc 0 ac @ACN@
cload out 0 15p
xdut inp inn out ibias vdd 0 @CELL@

.control
set numdgt=7
op
let idd = -i(vsupply)
let vout = v(out)
let offset = v(e)
echo "idd = $&idd"
echo "vout = $&vout"
echo "e = $&offset"
@NODES@
@DUMP@
ac dec 20 1e-4 1e7
let magnitude = mag(v(out))
let floored = magnitude * (magnitude ge 1e-30) + 1e-30 * (magnitude lt 1e-30)
let gain = db(floored)
let phase = 180 / pi * cph(v(out))
meas ac gain_db find gain at=1e-3
meas ac phase_deg find phase at=1e-3
meas ac gain_100hz_db find gain at=100
let first_stage = db(mag(v(xdut.y)))
meas ac first_stage_db find first_stage at=1e-3
let last = gain[length(gain) - 1]
if vecmax(gain) > 0 & last < 0
  meas ac ugf_hz when gain=0
  meas ac phase_ugf find phase when gain=0
  let pm = 180 + phase_ugf
  echo "pm_deg = $&pm"
end
noise v(out) vacp lin 1 1 1
let noise_density = inoise_spectrum
echo "vn_1hz = $&noise_density"
.endc
.end
