opamp probe
.param x=1
vd vdd 0 {vdd}
r1 vdd 0 1k
.control
op
let a = 1
print a
.endc
.end
