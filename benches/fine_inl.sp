Cruvia fine-segment INL over the highest segment
.include common/static.spice

vcode ncode 0 992
vfeedback fb out 0

.dc vcode 992 1023 1
.control
set wr_singlescale
set wr_vecnames
save v(ncode) v(line)
run
let code = v(ncode)
let vout = v(line)
wrdata fine.dat code vout
.endc
.end
