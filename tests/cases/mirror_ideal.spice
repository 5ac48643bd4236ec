* Ideal stand-ins for the ratioed mirrors in the mirror bench tests. At equal drain voltages
* each copies its input at nA/nB times 1 + error/100. The tests rewrite the .param line.
.param mirror_error_s=0 mirror_error_m=0 mirror_error_l=0 mirror_error_pmos_m=0

* Side B is 1 MOhm from DB through XB to S, and side A a VCCS from XA to S that copies the
* current of side B at the ratio. The 1 kOhm resistors put XA and XB on the paths, as the
* upper devices do, and a 10 MOhm output conductance from DA against DB moves the output
* current wherever the bench does not hold DA at the voltage of DB.
.subckt ratio_mirror_s DA XA DB XB G S B
rupper_b DB XB 1k
rlower_b XB S 1meg
rupper_a DA XA 1k
glower_a XA S XB S {14 / 11 * (1 + mirror_error_s / 100) / 1meg}
gdrain_a DA S DA DB {1 / 10meg}
.ends ratio_mirror_s

.subckt ratio_mirror_m DA XA DB XB G S B
rupper_b DB XB 1k
rlower_b XB S 1meg
rupper_a DA XA 1k
glower_a XA S XB S {14 / 11 * (1 + mirror_error_m / 100) / 1meg}
gdrain_a DA S DA DB {1 / 10meg}
.ends ratio_mirror_m

.subckt ratio_mirror_l DA XA DB XB G S B
rupper_b DB XB 1k
rlower_b XB S 1meg
rupper_a DA XA 1k
glower_a XA S XB S {14 / 11 * (1 + mirror_error_l / 100) / 1meg}
gdrain_a DA S DA DB {1 / 10meg}
.ends ratio_mirror_l

* The PMOS stand-in is the same from S, at VDD, down to the drains, at a ratio of 1.
.subckt ratio_mirror_pmos_m DA XA DB XB G S B
rupper_b XB DB 1k
rlower_b S XB 1meg
rupper_a XA DA 1k
glower_a S XA S XB {(1 + mirror_error_pmos_m / 100) / 1meg}
gdrain_a S DA DB DA {1 / 10meg}
.ends ratio_mirror_pmos_m
