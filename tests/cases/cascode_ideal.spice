* Ideal stand-ins for the cascode bench tests. Each row is a linear device: a VCCS of gm from
* its gate and one of gmb from its body, ro across it, and a current source that puts its
* threshold at 0.2 V. With the gate held, the composite's output resistance is
* ro_upper + ro_lower (1 + (gm_upper + gmb_upper) ro_upper), and that of the lower row alone
* ro_lower. At 100 MOhm for both ro and a gmb of 100 nS, the ratio is 2 + (gm_upper + 100 nS)
* 100 MOhm, 42 for s, 62 for m and 82 for l.

.subckt cascode_s D G X S B
gupper D X G X 300n
gupperbody D X B X 100n
rupper D X 100meg
iupper X D 60n
glower X S G S 500n
rlower X S 100meg
ilower S X 100n
.ends cascode_s

.subckt cascode_m D G X S B
gupper D X G X 500n
gupperbody D X B X 100n
rupper D X 100meg
iupper X D 100n
glower X S G S 500n
rlower X S 100meg
ilower S X 100n
.ends cascode_m

.subckt cascode_l D G X S B
gupper D X G X 700n
gupperbody D X B X 100n
rupper D X 100meg
iupper X D 140n
glower X S G S 500n
rlower X S 100meg
ilower S X 100n
.ends cascode_l
