Cruvia whole macro in 2x span woken from power-down by its sequencer, then stepped
* Supply ramp with PD high, release at 0.5 us with code 0 and the line at 0 V; then
* codes 1023 and 0 for 2 us each from 4.8 us, after READY at every corner, and 256, 512,
* 768 and 1008 for 1.2 us each.
* measure.top finds the edges from the recorded inputs. Channel B is on and holds code 512
* throughout. SPAN is high from the supply ramp on, so the line spans 0.15 to 0.75 V.

.include common/wake.spice

* Second-order Gear: no flip-flop is left in the matrix, so the first-order setting of the
* configuration is not needed here. KLU: bench active took 32.6 minutes at typical against
* 37.5 with Sparse (pulse clock, idle machine).
.option maxord=2 klu

* PD and SPAN pins
vpd_source pd_bench 0 pwl(0 0 0.3u {vdd} 0.5u {vdd} 0.501u 0)
vspan_source span_bench 0 pwl(0 0 0.3u {vdd})

* code bits
vcode0 codes0 0 pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0)
vcode1 codes1 0 pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0)
vcode2 codes2 0 pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0)
vcode3 codes3 0 pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0)
vcode4 codes4 0 pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0 12.4u 0 12.401u {vdd})
vcode5 codes5 0 pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0 12.4u 0 12.401u {vdd})
vcode6 codes6 0 pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0 12.4u 0 12.401u {vdd})
vcode7 codes7 0 pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0 12.4u 0 12.401u {vdd})
vcode8 codes8 0 pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0 8.8u 0 8.801u {vdd} 10u {vdd} 10.001u 0 11.2u 0 11.201u {vdd})
vcode9 codes9 0 pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0 10u 0 10.001u {vdd})

* channel B on, code 512
venb_source enb_bench 0 pwl(0 0 0.3u {vdd})
vcodeb0 codesb0 0 0
vcodeb1 codesb1 0 0
vcodeb2 codesb2 0 0
vcodeb3 codesb3 0 0
vcodeb4 codesb4 0 0
vcodeb5 codesb5 0 0
vcodeb6 codesb6 0 0
vcodeb7 codesb7 0 0
vcodeb8 codesb8 0 0
vcodeb9 codesb9 0 pwl(0 0 0.3u {vdd})

* The logic reset's release near 0.67 us stopped the run at typical ("timestep too small"
* at 6e-21 s, see doc/design_notes.rst). A guard holds the step to 2.5 ns from 0.4 to 1.6 us:
* its corners, on a node of its own, fall every 2.5 ns there and ngspice places a time
* point on each.
vguard guard 0 pulse(0 1 0.4u 2.5n 2.5n 0 5n 240)
rguard guard 0 1meg

* A maximum step of 5 ns gives the settling time within 1 ns of a 2 ns run; at 20 ns it
* reads about 2 % short.
.ic v(line)=0 v(out)=0
.tran 2n 13.6u 0 5n uic
.control
set wr_singlescale
set wr_vecnames
save v(line) v(pd) v(ready) v(xdut.xcore.tail) v(xdut.out_en) v(xdut.vddl) v(out) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) i(vsupply)
run

* supply current with both channels at midscale; no figure if the measure fails, since a
* failed measure keeps its old value
let ivdd = 1
meas tran ivdd avg i(vsupply) from=10.6u to=11.2u
if ivdd < 0
  let ivdd_ua = -ivdd * 1e6
  echo "ivdd_ua = $&ivdd_ua"
else
  echo error: no supply current measured
end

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
