* Highest segment, codes 992 to 1023, in unity feedback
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
