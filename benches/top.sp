Cruvia whole macro woken from power-down by its sequencer, then stepped
* Release at 0.5 us with code 0 and the line at 0 V; then codes 1023, 0, 256, 512, 768
* and 1008, 3 us each. measure.top finds the edges from the recorded inputs.

.include common/macro.spice

* PD pin
vpd_source pd_bench 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
* code bits
vcode0 codes0 0 pwl(0 0 6u 0 6.001u {vdd} 9u {vdd} 9.001u 0)
vcode1 codes1 0 pwl(0 0 6u 0 6.001u {vdd} 9u {vdd} 9.001u 0)
vcode2 codes2 0 pwl(0 0 6u 0 6.001u {vdd} 9u {vdd} 9.001u 0)
vcode3 codes3 0 pwl(0 0 6u 0 6.001u {vdd} 9u {vdd} 9.001u 0)
vcode4 codes4 0 pwl(0 0 6u 0 6.001u {vdd} 9u {vdd} 9.001u 0 21u 0 21.001u {vdd})
vcode5 codes5 0 pwl(0 0 6u 0 6.001u {vdd} 9u {vdd} 9.001u 0 21u 0 21.001u {vdd})
vcode6 codes6 0 pwl(0 0 6u 0 6.001u {vdd} 9u {vdd} 9.001u 0 21u 0 21.001u {vdd})
vcode7 codes7 0 pwl(0 0 6u 0 6.001u {vdd} 9u {vdd} 9.001u 0 21u 0 21.001u {vdd})
vcode8 codes8 0 pwl(0 0 6u 0 6.001u {vdd} 9u {vdd} 9.001u 0 12u 0 12.001u {vdd} 15u {vdd} 15.001u 0 18u 0 18.001u {vdd})
vcode9 codes9 0 pwl(0 0 6u 0 6.001u {vdd} 9u {vdd} 9.001u 0 15u 0 15.001u {vdd})

.ic v(line)=0 v(out)=0
.tran 2n 24u 0 20n
.control
set wr_singlescale
set wr_vecnames
save v(line) v(pd) v(ready) v(xdut.xcore.tail) v(xdut.out_en) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
run
linearize
let vload = v(line)
let vpd = v(pd)
let vready = v(ready)
let vtail = v(xdut.xcore.tail)
let vouten = v(xdut.out_en)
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
wrdata top.dat vload vpd vready vtail vouten vcode0 vcode1 vcode2 vcode3 vcode4 vcode5 vcode6 vcode7 vcode8 vcode9
.endc
.end
