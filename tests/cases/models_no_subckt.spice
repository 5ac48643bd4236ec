* Bins with no subcircuit that names their model.

.model nfet_no_subckt_model.1 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 7E-6 version = 4.5
