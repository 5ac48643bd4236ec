* cascode composite: output resistance over that of its lower device alone at each size

* Each composite sinks 17.7 nA at D, the current of the OTA's M3 at tt_27, and 31.5 nA more
* at X, where the OTA's input pair folds in, so that the lower row carries the 49.2 nA of M7a.
* The three sizes have the same W/L in each row, so the same currents put them at the same
* inversion level. D sits at 0.31 V, the OTA's node x at tt_27. A second instance of each size
* with D tied to X leaves the upper row without current, so it is the lower row alone at the
* same 49.2 nA and at the composite's drain voltage.
.param drain_current=17.7n fold_current=31.5n drain_voltage=0.31

vdrain drainref 0 {drain_voltage}

* DC servos
* Each source forces the current into D, and its servo moves the gate until D sits at
* drain_voltage. The inductor and capacitor pass DC and hold the gate still at the AC
* frequency, and tanh keeps the gate between 0 and 0.6 V. The source's AC current of 1 A
* makes v(D) the output resistance.
xs drain_s gate_s inner_s 0 0 cascode_s
idrain_s 0 drain_s dc {drain_current} ac 1
ifold_s 0 inner_s dc {fold_current}
bservo_s error_s 0 v = {0.3 + 0.3 * tanh(1000 * (v(drain_s) - v(drainref)) / 0.3)}
lservo_s error_s gate_s 1e12
cservo_s gate_s 0 1e5

xlone_s lone_s lonegate_s lone_s 0 0 cascode_s
idrain_lone_s 0 lone_s dc {drain_current} ac 1
ifold_lone_s 0 lone_s dc {fold_current}
bservo_lone_s error_lone_s 0 v = {0.3 + 0.3 * tanh(1000 * (v(lone_s) - v(drainref)) / 0.3)}
lservo_lone_s error_lone_s lonegate_s 1e12
cservo_lone_s lonegate_s 0 1e5

xm drain_m gate_m inner_m 0 0 cascode_m
idrain_m 0 drain_m dc {drain_current} ac 1
ifold_m 0 inner_m dc {fold_current}
bservo_m error_m 0 v = {0.3 + 0.3 * tanh(1000 * (v(drain_m) - v(drainref)) / 0.3)}
lservo_m error_m gate_m 1e12
cservo_m gate_m 0 1e5

xlone_m lone_m lonegate_m lone_m 0 0 cascode_m
idrain_lone_m 0 lone_m dc {drain_current} ac 1
ifold_lone_m 0 lone_m dc {fold_current}
bservo_lone_m error_lone_m 0 v = {0.3 + 0.3 * tanh(1000 * (v(lone_m) - v(drainref)) / 0.3)}
lservo_lone_m error_lone_m lonegate_m 1e12
cservo_lone_m lonegate_m 0 1e5

xl drain_l gate_l inner_l 0 0 cascode_l
idrain_l 0 drain_l dc {drain_current} ac 1
ifold_l 0 inner_l dc {fold_current}
bservo_l error_l 0 v = {0.3 + 0.3 * tanh(1000 * (v(drain_l) - v(drainref)) / 0.3)}
lservo_l error_l gate_l 1e12
cservo_l gate_l 0 1e5

xlone_l lone_l lonegate_l lone_l 0 0 cascode_l
idrain_lone_l 0 lone_l dc {drain_current} ac 1
ifold_lone_l 0 lone_l dc {fold_current}
bservo_lone_l error_lone_l 0 v = {0.3 + 0.3 * tanh(1000 * (v(lone_l) - v(drainref)) / 0.3)}
lservo_lone_l error_lone_l lonegate_l 1e12
cservo_lone_l lonegate_l 0 1e5

.control
set numdgt=7
op

* held operating point
* A size's figure counts only with both drains within 1 mV of drain_voltage and both gates
* off the servo's rails. Otherwise it prints nan, which signoff takes as no value, so that a
* size cannot drop out of the row unseen.
let drains_s = (abs(v(drain_s) - v(drainref)) lt 1e-3) & (abs(v(lone_s) - v(drainref)) lt 1e-3)
let gates_s = (v(gate_s) gt 0.01) & (v(gate_s) lt 0.59) & (v(lonegate_s) gt 0.01) & (v(lonegate_s) lt 0.59)
let held_s = drains_s & gates_s
let drains_m = (abs(v(drain_m) - v(drainref)) lt 1e-3) & (abs(v(lone_m) - v(drainref)) lt 1e-3)
let gates_m = (v(gate_m) gt 0.01) & (v(gate_m) lt 0.59) & (v(lonegate_m) gt 0.01) & (v(lonegate_m) lt 0.59)
let held_m = drains_m & gates_m
let drains_l = (abs(v(drain_l) - v(drainref)) lt 1e-3) & (abs(v(lone_l) - v(drainref)) lt 1e-3)
let gates_l = (v(gate_l) gt 0.01) & (v(gate_l) lt 0.59) & (v(lonegate_l) gt 0.01) & (v(lonegate_l) lt 0.59)
let held_l = drains_l & gates_l
set held_s = $&held_s
set held_m = $&held_m
set held_l = $&held_l

* output resistances at 1 Hz
ac lin 1 1 1
let rout_ratio_s = real(v(drain_s)) / real(v(lone_s))
let rout_ratio_m = real(v(drain_m)) / real(v(lone_m))
let rout_ratio_l = real(v(drain_l)) / real(v(lone_l))
if $held_s
  echo "rout_ratio = $&rout_ratio_s"
  echo "rout_ratio_s = $&rout_ratio_s"
else
  echo "rout_ratio = nan"
  echo "rout_ratio_s = nan"
end
if $held_m
  echo "rout_ratio = $&rout_ratio_m"
  echo "rout_ratio_m = $&rout_ratio_m"
else
  echo "rout_ratio = nan"
  echo "rout_ratio_m = nan"
end
if $held_l
  echo "rout_ratio = $&rout_ratio_l"
  echo "rout_ratio_l = $&rout_ratio_l"
else
  echo "rout_ratio = nan"
  echo "rout_ratio_l = nan"
end
.endc
.end
