* A bin whose upper length bound is not a number.

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_01v8 d g s b nfet_garbled_model l = {l} w = {w} nf = {nf}
.ends sky130_fd_pr__nfet_01v8

.model nfet_garbled_model.1 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 7E-6 version = 4.5

.model nfet_garbled_model.2 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-6garbled wmin = 4.2E-7
+ wmax = 7E-6 version = 4.5
