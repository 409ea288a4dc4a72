* ramp never reaches its target
v1 a 0 pwl(0 0 1n 1)
r1 a 0 1k
.control
tran 10p 2n
meas tran x when v(a)=5
echo "zidra: x = $&x"
quit
.endc
.end
