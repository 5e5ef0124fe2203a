Cruvia 10-bit transfer over all 1024 codes
.include common/static.spice

vcode ncode 0 0
vfeedback fb out 0

* one sweep, so each code starts from the previous code's solution; KLU is about a third
* faster on this circuit, and this deck runs no .noise
.option klu
.dc vcode 0 1023 1
.control
set wr_singlescale
set wr_vecnames
save v(ncode) v(line)
run
let code = v(ncode)
let vout = v(line)
wrdata transfer.dat code vout
.endc
.end
