Cruvia crosstalk: one channel steps 0 to 1023 and back while the other holds its code
.include common/channels.spice

* a_moves = 1: channel A steps and B holds the code held; a_moves = 0: the other way
.param a_moves=1 held=16

* bits of the held code
.param held0 = {floor(held / 1) - 2 * floor(held / 2)}
.param held1 = {floor(held / 2) - 2 * floor(held / 4)}
.param held2 = {floor(held / 4) - 2 * floor(held / 8)}
.param held3 = {floor(held / 8) - 2 * floor(held / 16)}
.param held4 = {floor(held / 16) - 2 * floor(held / 32)}
.param held5 = {floor(held / 32) - 2 * floor(held / 64)}
.param held6 = {floor(held / 64) - 2 * floor(held / 128)}
.param held7 = {floor(held / 128) - 2 * floor(held / 256)}
.param held8 = {floor(held / 256) - 2 * floor(held / 512)}
.param held9 = {floor(held / 512) - 2 * floor(held / 1024)}

* step of the moving channel, 1 ns edges
vstep step 0 pwl(0 0 0.2u 0 0.201u 1 2.2u 1 2.201u 0)

* code bits at supply level
bcode0 codes0 0 v = vdd * (a_moves * v(step) + (1 - a_moves) * held0)
bcode1 codes1 0 v = vdd * (a_moves * v(step) + (1 - a_moves) * held1)
bcode2 codes2 0 v = vdd * (a_moves * v(step) + (1 - a_moves) * held2)
bcode3 codes3 0 v = vdd * (a_moves * v(step) + (1 - a_moves) * held3)
bcode4 codes4 0 v = vdd * (a_moves * v(step) + (1 - a_moves) * held4)
bcode5 codes5 0 v = vdd * (a_moves * v(step) + (1 - a_moves) * held5)
bcode6 codes6 0 v = vdd * (a_moves * v(step) + (1 - a_moves) * held6)
bcode7 codes7 0 v = vdd * (a_moves * v(step) + (1 - a_moves) * held7)
bcode8 codes8 0 v = vdd * (a_moves * v(step) + (1 - a_moves) * held8)
bcode9 codes9 0 v = vdd * (a_moves * v(step) + (1 - a_moves) * held9)
bcodeb0 codesb0 0 v = vdd * ((1 - a_moves) * v(step) + a_moves * held0)
bcodeb1 codesb1 0 v = vdd * ((1 - a_moves) * v(step) + a_moves * held1)
bcodeb2 codesb2 0 v = vdd * ((1 - a_moves) * v(step) + a_moves * held2)
bcodeb3 codesb3 0 v = vdd * ((1 - a_moves) * v(step) + a_moves * held3)
bcodeb4 codesb4 0 v = vdd * ((1 - a_moves) * v(step) + a_moves * held4)
bcodeb5 codesb5 0 v = vdd * ((1 - a_moves) * v(step) + a_moves * held5)
bcodeb6 codesb6 0 v = vdd * ((1 - a_moves) * v(step) + a_moves * held6)
bcodeb7 codesb7 0 v = vdd * ((1 - a_moves) * v(step) + a_moves * held7)
bcodeb8 codesb8 0 v = vdd * ((1 - a_moves) * v(step) + a_moves * held8)
bcodeb9 codesb9 0 v = vdd * ((1 - a_moves) * v(step) + a_moves * held9)

* A maximum step of 5 ns takes half the time of 2 ns and read the bare structure's worst
* peak 0.5 % higher (4.52 against 4.50 LSB at typical). 10 ns takes a quarter fewer Newton
* iterations again, and read the bare structure's held-1008 case at typical within 0.03 %
* of 5 ns (peak and settling).
.option maxord=2
.tran 2n 4.2u 0 10n
.control
* operating point from a ramped transient, as in common/fine_sweep.spice
optran 0 0 0 10n 6u 2u
set wr_singlescale
set wr_vecnames
save v(line) v(lineb) v(step) v(xcore.t0) v(xcore.t16) v(xcore.t31) v(xcore.t32)
run
let points = length(time)
echo time points $&points
unlet points
linearize
let vline = v(line)
let vlineb = v(lineb)
let vstep = v(step)
let vt0 = v(xcore.t0)
let vt16 = v(xcore.t16)
let vt31 = v(xcore.t31)
let vt32 = v(xcore.t32)
wrdata crosstalk.dat vline vlineb vstep vt0 vt16 vt31 vt32
.endc
.end
