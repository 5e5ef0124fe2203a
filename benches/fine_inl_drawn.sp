Cruvia fine-segment INL over the highest segment, pairs drawn
.include common/static.spice
.include common/schematic_blocks.spice

vcode ncode 0 992
vfeedback fb out 0

* With pairs and the decoder's kit cells extracted, SPARSE lost the slow corner's sweep at one code
* (gmin and source stepping failed, and the transient op ran for over 10 minutes).
* KLU with the pivot threshold of low_codes converges at every code.
.option klu pivrel=0.1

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
