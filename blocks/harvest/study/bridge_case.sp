* harvesting node: cross-coupled bridge with and without a reverse-blocking device

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option method=gear

.subckt bridge in_a in_b out
xpull_a in_a in_b out out sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xpull_b in_b in_a out out sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xsink_a in_a in_b 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xsink_b in_b in_a 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
.ends

* The source floats like the harvester's transducer. The bridge is its only path to ground.

* plain bridge
vplain plain_source plain_in_b sin(0 1 100k)
rplain plain_source plain_in_a 10k
xplain plain_in_a plain_in_b plain_store bridge
vplain_sense plain_store plain_cap 0
cplain plain_cap 0 1n ic=0

* bridge with a blocking device
vblocked blocked_source blocked_in_b sin(0 1 100k)
rblocked blocked_source blocked_in_a 10k
xblocked blocked_in_a blocked_in_b blocked_rail bridge
* The blocking device's well sits on the store, so its drain junction never forward-biases when the rail falls.
xblock blocked_store blocked_store blocked_rail blocked_store sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
vblocked_sense blocked_store blocked_cap 0
cblocked blocked_cap 0 1n ic=0

.control
set num_threads=1
tran 50n 500u uic

* first time at 0.6 V, lowest level after it
* A vector search instead of meas: it gives -1 when the store never gets there, where meas would fail.
let plain_above = v(plain_store) ge 0.6
let plain_reached = vecmax(plain_above)
let plain_first = plain_reached * vecmin(time + 1 - plain_above)
let plain_first_us = plain_first * 1e6 - (1 - plain_reached)
let plain_min_after = plain_reached * vecmin(v(plain_store) + 10 * (time lt plain_first)) - (1 - plain_reached)
let blocked_above = v(blocked_store) ge 0.6
let blocked_reached = vecmax(blocked_above)
let blocked_first = blocked_reached * vecmin(time + 1 - blocked_above)
let blocked_first_us = blocked_first * 1e6 - (1 - blocked_reached)
let blocked_min_after = blocked_reached * vecmin(v(blocked_store) + 10 * (time lt blocked_first)) - (1 - blocked_reached)

* store over the last 100 us
meas tran plain_min min v(plain_store) from=400u to=500u
meas tran plain_max max v(plain_store) from=400u to=500u
meas tran plain_mean avg v(plain_store) from=400u to=500u
meas tran blocked_min min v(blocked_store) from=400u to=500u
meas tran blocked_max max v(blocked_store) from=400u to=500u
meas tran blocked_mean avg v(blocked_store) from=400u to=500u

* charge in and out of the store over the last 100 us
let plain_in = (i(vplain_sense) gt 0) * i(vplain_sense)
let plain_back = (i(vplain_sense) lt 0) * (-i(vplain_sense))
let blocked_in = (i(vblocked_sense) gt 0) * i(vblocked_sense)
let blocked_back = (i(vblocked_sense) lt 0) * (-i(vblocked_sense))
meas tran plain_charge_in integ plain_in from=400u to=500u
meas tran plain_charge_back integ plain_back from=400u to=500u
meas tran blocked_charge_in integ blocked_in from=400u to=500u
meas tran blocked_charge_back integ blocked_back from=400u to=500u

* largest forward drop across the blocking device
let blocked_forward = v(blocked_rail) - v(blocked_store)
meas tran blocked_drop max blocked_forward from=400u to=500u

let plain_charge_in_nc = plain_charge_in * 1e9
let plain_charge_back_nc = plain_charge_back * 1e9
let blocked_charge_in_nc = blocked_charge_in * 1e9
let blocked_charge_back_nc = blocked_charge_back * 1e9

echo "plain_first_0v6_us = $&plain_first_us"
echo "plain_min_after_0v6 = $&plain_min_after"
echo "plain_min = $&plain_min"
echo "plain_max = $&plain_max"
echo "plain_mean = $&plain_mean"
echo "plain_charge_in_nc = $&plain_charge_in_nc"
echo "plain_charge_back_nc = $&plain_charge_back_nc"
echo "blocked_first_0v6_us = $&blocked_first_us"
echo "blocked_min_after_0v6 = $&blocked_min_after"
echo "blocked_min = $&blocked_min"
echo "blocked_max = $&blocked_max"
echo "blocked_mean = $&blocked_mean"
echo "blocked_charge_in_nc = $&blocked_charge_in_nc"
echo "blocked_charge_back_nc = $&blocked_charge_back_nc"
echo "blocked_drop = $&blocked_drop"
.endc
.end
