* a node whose Newton solve creeps down a 21st power from a first guess near 1000 V
i1 0 n 1
b1 n 0 i = 1e-3 * v(n) + pwr(v(n), 21)
.control
op
print v(n)
rusage totiter
.endc
.end
