* bulk-driven pair: drain-current imbalance at each size

* Each pair carries twice its nominal 50 nA from an ideal tail, with both wells at VDD/2,
* the gate at VSS and both drains held at 0.1 V, where the OTA's folding nodes sit.
vsupply vdd 0 {vdd}
vwells wells 0 {vdd/2}

xs d1s d2s 0 ss wells wells 0 bulk_pair_s
itails vdd ss dc 100n
vd1s d1s 0 0.1
vd2s d2s 0 0.1

xm d1m d2m 0 sm wells wells 0 bulk_pair_m
itailm vdd sm dc 100n
vd1m d1m 0 0.1
vd2m d2m 0 0.1

xl d1l d2l 0 sl wells wells 0 bulk_pair_l
itaill vdd sl dc 100n
vd1l d1l 0 0.1
vd2l d2l 0 0.1

.control
op
let imbalance_s = 100 * (i(vd1s) / i(vd2s) - 1)
let imbalance_m = 100 * (i(vd1m) / i(vd2m) - 1)
let imbalance_l = 100 * (i(vd1l) / i(vd2l) - 1)
echo "imbalance_pct = $&imbalance_s"
echo "imbalance_pct = $&imbalance_m"
echo "imbalance_pct = $&imbalance_l"
echo "imbalance_s_pct = $&imbalance_s"
echo "imbalance_m_pct = $&imbalance_m"
echo "imbalance_l_pct = $&imbalance_l"
.endc
.end
