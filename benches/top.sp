Cruvia whole macro woken from power-down by its sequencer, then stepped
* Supply ramp with PD high, release at 0.5 us with code 0 and the line at 0 V; then
* codes 1023 and 0 for 2 us each from 4.8 us, after READY at every corner, and 256, 512,
* 768 and 1008 for 1.2 us each.
* measure.top finds the edges from the recorded inputs. Channel B is on and holds code 512
* throughout. SPAN is low.

.include common/wake.spice

* Second-order Gear: no flip-flop is left in the matrix, so the first-order setting of the
* configuration is not needed here. KLU: bench active took 32.6 minutes at typical against
* 37.5 with Sparse (pulse clock, idle machine).
.option maxord=2 klu

* PD and SPAN pins
vpd_source pd_bench 0 pwl(0 0 0.3u {vdd} 0.5u {vdd} 0.501u 0)
vspan_source span_bench 0 0

.include common/top_codes.spice

* A maximum step of 5 ns gives the settling time within 1 ns of a 2 ns run; at 20 ns it
* reads about 2 % short.
.ic v(line)=0 v(out)=0
.tran 2n 13.6u 0 5n uic
.control
set wr_singlescale
set wr_vecnames
save v(line) v(pd) v(ready) v(xdut.xcore.tail) v(xdut.out_en) v(xdut.vddl) v(out) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
run
let points = length(time)
echo time points $&points
unlet points
linearize
let vload = v(line)
let vpd = v(pd)
let vready = v(ready)
let vtail = v(xdut.xcore.tail)
let vouten = v(xdut.out_en)
let vvddl = v(xdut.vddl)
let vout = v(out)
let vcode0 = v(code0)
let vcode1 = v(code1)
let vcode2 = v(code2)
let vcode3 = v(code3)
let vcode4 = v(code4)
let vcode5 = v(code5)
let vcode6 = v(code6)
let vcode7 = v(code7)
let vcode8 = v(code8)
let vcode9 = v(code9)
wrdata top.dat vload vpd vready vtail vouten vvddl vout vcode0 vcode1 vcode2 vcode3 vcode4 vcode5 vcode6 vcode7 vcode8 vcode9
.endc
.end
