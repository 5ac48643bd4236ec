* PMOS ratioed mirror: output over input current against nA/nB

* The mirror at the size of the OTA's load takes 17.5 nA, the current of the load's diode
* side, out of its diode side B. A VCVS holds the output drain DA at the diode's drain
* voltage through a 0 V source that measures the output current, and the inner nodes XA
* and XB are left to the cell. Both currents flow out of the drains, so both sources
* measure them from the drain towards ground.
vsupply vdd 0 {vdd}

xm dam xam gm xbm gm vdd vdd ratio_mirror_pmos_m
vinm gm inm 0
iinm inm 0 dc 17.5n
eoutm holdm 0 gm 0 1
voutm dam holdm 0

.control
op
let nominal = 2 / 2
let ratio_error_m = 100 * ((i(voutm) / i(vinm)) / nominal - 1)
echo "ratio_error_pct = $&ratio_error_m"
.endc
.end
