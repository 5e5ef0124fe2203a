Cruvia midscale offset with mismatch
.include common/static.spice

vcode ncode 0 512
vfeedback fb out 0

* code 512 sits on tap 16, ideally 0.30 V with equal reference resistances
.op
.control
run
let vos = (v(line) - 0.30) * 1000
print vos
echo "vos_mv = $&vos"
.endc
.end
