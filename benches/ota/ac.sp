* OTA open-loop gain, unity-gain frequency and phase margin
.param vicm={vdd/2}

vsupply vdd 0 {vdd}
ibias ibias 0 dc 35n
cload out 0 15p
xdut inp inn out ibias vdd 0 ota

* references for the control section
vcommon common 0 {vicm}
vmiddle middle 0 {vdd/2}

* DC loop
* It finds the input difference e that holds OUT at VDD/2 and splits it evenly, so the
* input common mode stays at vicm whatever the offset. The inductor and capacitor pass DC
* and cut the loop off below the lowest frequency of the sweep. tanh limits e to 0.3 V, so
* a dead OTA gives a bounded operating point instead of driving its wells far off the rails.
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
op
let vinp_v = v(inp)
let vinn_v = v(inn)
let e_v = v(e)
let vout_v = v(out)
print vinp_v vinn_v e_v vout_v
let common_error = abs((v(inp) + v(inn)) / 2 - v(common))
let output_error = abs(v(out) - v(middle))
let point_held = (common_error le 0.02) & (output_error le 0.01)
set point_held = $&point_held

ac dec 20 1e-3 1e8
let magnitude = mag(v(out))
let floored = magnitude * (magnitude ge 1e-30) + 1e-30 * (magnitude lt 1e-30)
let gain = db(floored)
let phase = 180 / pi * cph(v(out))
let loop = mag(v(e)) / (mag(v(inp) - v(inn)) + 1e-30)
let loop_gain = vecmax(loop)
let phase_low_deg = phase[0]
print loop_gain phase_low_deg

* held operating point
* The gain counts only with the input common mode within 20 mV of vicm, OUT within 10 mV
* of VDD/2, a DC loop that leaves the measured gain alone (loop gain under 1e-3), and INP
* as the non-inverting input. The operating point alone cannot show the last: the loop
* also settles with an inverting amplifier, at a point that is not stable.
let held = $point_held & (loop_gain lt 1e-3) & (abs(phase_low_deg) lt 90)
let gain_db = gain[0] * held - 600 * (1 - held)
print gain_db

let gain_last = gain[length(gain) - 1]
if held & (gain[0] > 0) & (gain_last < 0)
  meas ac ugf_hz when gain=0 fall=last
  meas ac phase_at_ugf find phase when gain=0 fall=last
  let pm_deg = 180 + phase_at_ugf
  print pm_deg
end
.endc
.end
