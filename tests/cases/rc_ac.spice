* an RC low-pass swept over 9 decades at 100 points a decade
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1n
.control
ac dec 100 1 1e9
let points = length(frequency)
print points
.endc
.end
