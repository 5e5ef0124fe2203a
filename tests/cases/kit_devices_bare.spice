* One of each element that the analog blocks must not hold
.subckt bare a b vdd vss
rkeep a vss 1g
vref a vss 0.3
iref vdd a 1u
eamp b vss a vss 10
bfun b vss v=v(a)
sswitch a b vdd vss model
ccouple a b 1p
xother a b opamp
ldrop a b 1n
.ends bare
