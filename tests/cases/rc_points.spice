* an RC low-pass after one pulse, for the count of transient time points
v1 a 0 pulse(0 1 1u 1u 1u 10u 20u)
r1 a b 1k
c1 b 0 1n
.control
tran 1u 100u
let points = length(time)
print points
.endc
.end
