* bulk-driven pair: gm/ID and gmb/ID of one device at the pair bench's point

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../../build/netlist/bulk_pair_s.spice
.include ../../../build/netlist/bulk_pair_m.spice
.include ../../../build/netlist/bulk_pair_l.spice

vsupply vdd 0 0.6
vwells wells 0 0.3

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
set num_threads=1
op
let gm_over_id_s = @m.xs.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xs.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let gm_over_id_m = @m.xm.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xm.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let gm_over_id_l = @m.xl.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xl.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let gmb_over_id_m = @m.xm.xm1.msky130_fd_pr__pfet_01v8_lvt[gmbs] / @m.xm.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
print gm_over_id_s gm_over_id_m gm_over_id_l gmb_over_id_m
.endc
.end
