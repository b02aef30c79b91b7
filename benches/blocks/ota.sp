* ota placeholder
vx a 0 1
.control
op
let x = v(a)
print x
.endc
.end
