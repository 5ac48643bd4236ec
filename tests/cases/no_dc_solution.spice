* a current source into a node whose other element can only push more current in, so no DC point exists
i1 0 n 1m
b1 n 0 i = -1m * (v(n) - 0.3) * (v(n) - 0.3)
.control
op
print v(n)
.endc
.end
