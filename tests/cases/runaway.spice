* a capacitor charged by a current that grows with the square of its voltage runs away in finite time
i1 0 n 1m
b1 n 0 i = -1m * (v(n) - 0.3) * (v(n) - 0.3)
c1 n 0 1n
.control
tran 10n 10u uic
.endc
.end
