* transistor with a model that does not exist
v1 a 0 1
m1 a a 0 0 nomodel w=1u l=1u
.control
op
let x = 1
echo "zidra: x = $&x"
quit
.endc
.end
