Cruvia crosstalk: one channel steps 0 to 1023 and back while the other holds its code
.include common/channels.spice

* a_moves = 1: channel A steps and B holds; a_moves = 0: the other way
.param a_moves=1

* The held channel holds 16, then 512, then 1008. The moving channel steps 0 to 1023 and
* back, 2 us a step, once at each held code; the held code changes 2 us after the falling
* edge, and the next step comes 1.5 us later, when the held line has settled.
.param held_a=16 held_b=512 held_c=1008
.param ha0 = {floor(held_a / 1) - 2 * floor(held_a / 2)}
.param ha1 = {floor(held_a / 2) - 2 * floor(held_a / 4)}
.param ha2 = {floor(held_a / 4) - 2 * floor(held_a / 8)}
.param ha3 = {floor(held_a / 8) - 2 * floor(held_a / 16)}
.param ha4 = {floor(held_a / 16) - 2 * floor(held_a / 32)}
.param ha5 = {floor(held_a / 32) - 2 * floor(held_a / 64)}
.param ha6 = {floor(held_a / 64) - 2 * floor(held_a / 128)}
.param ha7 = {floor(held_a / 128) - 2 * floor(held_a / 256)}
.param ha8 = {floor(held_a / 256) - 2 * floor(held_a / 512)}
.param ha9 = {floor(held_a / 512) - 2 * floor(held_a / 1024)}
.param hb0 = {floor(held_b / 1) - 2 * floor(held_b / 2)}
.param hb1 = {floor(held_b / 2) - 2 * floor(held_b / 4)}
.param hb2 = {floor(held_b / 4) - 2 * floor(held_b / 8)}
.param hb3 = {floor(held_b / 8) - 2 * floor(held_b / 16)}
.param hb4 = {floor(held_b / 16) - 2 * floor(held_b / 32)}
.param hb5 = {floor(held_b / 32) - 2 * floor(held_b / 64)}
.param hb6 = {floor(held_b / 64) - 2 * floor(held_b / 128)}
.param hb7 = {floor(held_b / 128) - 2 * floor(held_b / 256)}
.param hb8 = {floor(held_b / 256) - 2 * floor(held_b / 512)}
.param hb9 = {floor(held_b / 512) - 2 * floor(held_b / 1024)}
.param hc0 = {floor(held_c / 1) - 2 * floor(held_c / 2)}
.param hc1 = {floor(held_c / 2) - 2 * floor(held_c / 4)}
.param hc2 = {floor(held_c / 4) - 2 * floor(held_c / 8)}
.param hc3 = {floor(held_c / 8) - 2 * floor(held_c / 16)}
.param hc4 = {floor(held_c / 16) - 2 * floor(held_c / 32)}
.param hc5 = {floor(held_c / 32) - 2 * floor(held_c / 64)}
.param hc6 = {floor(held_c / 64) - 2 * floor(held_c / 128)}
.param hc7 = {floor(held_c / 128) - 2 * floor(held_c / 256)}
.param hc8 = {floor(held_c / 256) - 2 * floor(held_c / 512)}
.param hc9 = {floor(held_c / 512) - 2 * floor(held_c / 1024)}

* step of the moving channel, 1 ns edges
vstep step 0 pwl(0 0 0.2u 0 0.201u 1 2.2u 1 2.201u 0 5.7u 0 5.701u 1 7.7u 1 7.701u 0 11.2u 0
+ 11.201u 1 13.2u 1 13.201u 0)

* bits of the held code, and the code itself for measure.crosstalk (connected to nothing)
vheld0 held0 0 pwl(0 {ha0} 4.2u {ha0} 4.201u {hb0} 9.7u {hb0} 9.701u {hc0})
vheld1 held1 0 pwl(0 {ha1} 4.2u {ha1} 4.201u {hb1} 9.7u {hb1} 9.701u {hc1})
vheld2 held2 0 pwl(0 {ha2} 4.2u {ha2} 4.201u {hb2} 9.7u {hb2} 9.701u {hc2})
vheld3 held3 0 pwl(0 {ha3} 4.2u {ha3} 4.201u {hb3} 9.7u {hb3} 9.701u {hc3})
vheld4 held4 0 pwl(0 {ha4} 4.2u {ha4} 4.201u {hb4} 9.7u {hb4} 9.701u {hc4})
vheld5 held5 0 pwl(0 {ha5} 4.2u {ha5} 4.201u {hb5} 9.7u {hb5} 9.701u {hc5})
vheld6 held6 0 pwl(0 {ha6} 4.2u {ha6} 4.201u {hb6} 9.7u {hb6} 9.701u {hc6})
vheld7 held7 0 pwl(0 {ha7} 4.2u {ha7} 4.201u {hb7} 9.7u {hb7} 9.701u {hc7})
vheld8 held8 0 pwl(0 {ha8} 4.2u {ha8} 4.201u {hb8} 9.7u {hb8} 9.701u {hc8})
vheld9 held9 0 pwl(0 {ha9} 4.2u {ha9} 4.201u {hb9} 9.7u {hb9} 9.701u {hc9})
vheldcode heldcode 0 pwl(0 {held_a} 4.2u {held_a} 4.201u {held_b} 9.7u {held_b} 9.701u {held_c})

* code bits at supply level
bcode0 codes0 0 v = vdd * (a_moves * v(step) + (1 - a_moves) * v(held0))
bcode1 codes1 0 v = vdd * (a_moves * v(step) + (1 - a_moves) * v(held1))
bcode2 codes2 0 v = vdd * (a_moves * v(step) + (1 - a_moves) * v(held2))
bcode3 codes3 0 v = vdd * (a_moves * v(step) + (1 - a_moves) * v(held3))
bcode4 codes4 0 v = vdd * (a_moves * v(step) + (1 - a_moves) * v(held4))
bcode5 codes5 0 v = vdd * (a_moves * v(step) + (1 - a_moves) * v(held5))
bcode6 codes6 0 v = vdd * (a_moves * v(step) + (1 - a_moves) * v(held6))
bcode7 codes7 0 v = vdd * (a_moves * v(step) + (1 - a_moves) * v(held7))
bcode8 codes8 0 v = vdd * (a_moves * v(step) + (1 - a_moves) * v(held8))
bcode9 codes9 0 v = vdd * (a_moves * v(step) + (1 - a_moves) * v(held9))
bcodeb0 codesb0 0 v = vdd * ((1 - a_moves) * v(step) + a_moves * v(held0))
bcodeb1 codesb1 0 v = vdd * ((1 - a_moves) * v(step) + a_moves * v(held1))
bcodeb2 codesb2 0 v = vdd * ((1 - a_moves) * v(step) + a_moves * v(held2))
bcodeb3 codesb3 0 v = vdd * ((1 - a_moves) * v(step) + a_moves * v(held3))
bcodeb4 codesb4 0 v = vdd * ((1 - a_moves) * v(step) + a_moves * v(held4))
bcodeb5 codesb5 0 v = vdd * ((1 - a_moves) * v(step) + a_moves * v(held5))
bcodeb6 codesb6 0 v = vdd * ((1 - a_moves) * v(step) + a_moves * v(held6))
bcodeb7 codesb7 0 v = vdd * ((1 - a_moves) * v(step) + a_moves * v(held7))
bcodeb8 codesb8 0 v = vdd * ((1 - a_moves) * v(step) + a_moves * v(held8))
bcodeb9 codesb9 0 v = vdd * ((1 - a_moves) * v(step) + a_moves * v(held9))

* A maximum step of 5 ns takes half the time of 2 ns and read the bare structure's worst
* peak 0.5 % higher (4.52 against 4.50 LSB at typical). 10 ns takes a quarter fewer Newton
* iterations again, and read the bare structure's held-1008 case at typical within 0.03 %
* of 5 ns (peak and settling). KLU took a fifth less time than Sparse on one case at typical
* (3.7 against 4.6 minutes, idle machine).
.option maxord=2 klu
.tran 2n 15.2u 0 10n
.control
* operating point from a ramped transient, as in common/fine_sweep.spice
optran 0 0 0 10n 6u 2u
set wr_singlescale
set wr_vecnames
save v(line) v(lineb) v(step) v(heldcode) v(xcore.t0) v(xcore.t16) v(xcore.t31) v(xcore.t32)
run
let points = length(time)
echo time points $&points
unlet points
linearize
let vline = v(line)
let vlineb = v(lineb)
let vstep = v(step)
let vheld = v(heldcode)
let vt0 = v(xcore.t0)
let vt16 = v(xcore.t16)
let vt31 = v(xcore.t31)
let vt32 = v(xcore.t32)
wrdata crosstalk.dat vline vlineb vstep vheld vt0 vt16 vt31 vt32
.endc
.end
