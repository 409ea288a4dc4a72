* divider prints its current
v1 a 0 1
r1 a 0 1k
.control
op
let x = i(v1)
echo "zidra: x = $&x"
quit
.endc
.end
