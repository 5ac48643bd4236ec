* ratioed mirror: output over input current against nA/nB at each size

* Each mirror takes 40 nA, the current of the OTA's mirror 7, into its diode side B. A
* VCVS holds the output drain DA at the diode's drain voltage through a 0 V source that
* measures the output current, and the inner nodes XA and XB are left to the cell.
vsupply vdd 0 {vdd}

xs das xas gs xbs gs 0 0 ratio_mirror_s
iins vdd ins dc 40n
vins ins gs 0
eouts holds 0 gs 0 1
vouts holds das 0

xm dam xam gm xbm gm 0 0 ratio_mirror_m
iinm vdd inm dc 40n
vinm inm gm 0
eoutm holdm 0 gm 0 1
voutm holdm dam 0

xl dal xal gl xbl gl 0 0 ratio_mirror_l
iinl vdd inl dc 40n
vinl inl gl 0
eoutl holdl 0 gl 0 1
voutl holdl dal 0

.control
op
let nominal = 14 / 11
let ratio_error_s = 100 * ((i(vouts) / i(vins)) / nominal - 1)
let ratio_error_m = 100 * ((i(voutm) / i(vinm)) / nominal - 1)
let ratio_error_l = 100 * ((i(voutl) / i(vinl)) / nominal - 1)
echo "ratio_error_pct = $&ratio_error_s"
echo "ratio_error_pct = $&ratio_error_m"
echo "ratio_error_pct = $&ratio_error_l"
echo "ratio_error_s_pct = $&ratio_error_s"
echo "ratio_error_m_pct = $&ratio_error_m"
echo "ratio_error_l_pct = $&ratio_error_l"
.endc
.end
