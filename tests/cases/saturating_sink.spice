* a 2 A source into a node whose only sink saturates at 1 A, so no DC point exists
i1 0 n 2
b1 n 0 i = tanh(v(n))
.control
op
print v(n)
.endc
.end
