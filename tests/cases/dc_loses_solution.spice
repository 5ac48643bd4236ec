* a node that a square-law sink balances only while the source current is not negative
i1 0 n dc 1m
b1 n 0 i = 1m * (v(n) - 0.3) * (v(n) - 0.3)
.control
dc i1 1m -1m -0.1m
print v(n)
.endc
.end
