Cruvia INL of codes 0 to 63 against the line through codes 0 and 1023
.include common/static.spice

* one sweep of codes 0 to 63, whose last point jumps to code 1023 for the end of the line
vsweep nsweep 0 0
bcode_map ncode 0 v = v(nsweep) > 63.5 ? 1023 : v(nsweep)
vfeedback fb out 0

* KLU is about a third faster on this circuit, and this deck runs no .noise. Its default
* pivot threshold lets the Newton steps scatter by millivolts until one is small by chance
* (bench transfer took a code 1 LSB high that way), so the threshold is 0.1.
.option klu pivrel=0.1

.dc vsweep 0 64 1
.control
set wr_singlescale
set wr_vecnames
save v(ncode) v(line)
run
let code = v(ncode)
let vout = v(line)
wrdata low.dat code vout
.endc
.end
