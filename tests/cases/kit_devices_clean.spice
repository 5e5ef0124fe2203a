* Kit devices, a nested block and marked wire estimates only
.subckt leaf a b vdd vss
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u
xr1 a b vss rppd w=1u l=4u b=0 $ resistor from the kit
xc1 a vss cap_cmim w=5u l=5u
ca a vss 20f $ wire estimate
.ends leaf

.subckt top a b
+ vdd vss
xleaf a b vdd vss leaf
xlogic a b cruvia_decode

* wire estimate
cb b vss 10f
ca a vss 10f
.ends top
