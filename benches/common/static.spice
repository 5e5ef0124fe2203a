* Static harness: string, bias and channel A with its decoder on a steady logic rail
* The including deck sets the code on node ncode (a source named vcode) and ties fb to fbd.
* SPAN follows span_mode, which a 2x deck sets to 1 after this file.

vsupply vdd 0 {vdd}

* references through their source resistance, with the pin capacitance
* Every pin has some capacitance, because in a transient a node fed through a resistor
* onto bare PSP gates stalls the step control at an edge.
vrefp_source refp_bench 0 0.45
rrefp refp_bench vrefp 500
vrefn_source refn_bench 0 0.15
rrefn refn_bench vrefn 500
crefp vrefp 0 1p
crefn vrefn 0 1p

* code bits at supply level, each through 1 kohm
* Between two integer codes each bit moves linearly from its value at the lower code to
* its value at the next, so a transient that ramps ncode by one gives real edges.
.func lower(code) {floor(code + 1e-6)}
.func share(code) {max(code - floor(code + 1e-6), 0)}
.func bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}
bcode0 codes0 0 v = vdd * ((1 - share(v(ncode))) * bit(lower(v(ncode)), 1) +
+ share(v(ncode)) * bit(lower(v(ncode)) + 1, 1))
rcode0 codes0 code0 1k
ccode0 code0 0 50f
bcode1 codes1 0 v = vdd * ((1 - share(v(ncode))) * bit(lower(v(ncode)), 2) +
+ share(v(ncode)) * bit(lower(v(ncode)) + 1, 2))
rcode1 codes1 code1 1k
ccode1 code1 0 50f
bcode2 codes2 0 v = vdd * ((1 - share(v(ncode))) * bit(lower(v(ncode)), 4) +
+ share(v(ncode)) * bit(lower(v(ncode)) + 1, 4))
rcode2 codes2 code2 1k
ccode2 code2 0 50f
bcode3 codes3 0 v = vdd * ((1 - share(v(ncode))) * bit(lower(v(ncode)), 8) +
+ share(v(ncode)) * bit(lower(v(ncode)) + 1, 8))
rcode3 codes3 code3 1k
ccode3 code3 0 50f
bcode4 codes4 0 v = vdd * ((1 - share(v(ncode))) * bit(lower(v(ncode)), 16) +
+ share(v(ncode)) * bit(lower(v(ncode)) + 1, 16))
rcode4 codes4 code4 1k
ccode4 code4 0 50f
bcode5 codes5 0 v = vdd * ((1 - share(v(ncode))) * bit(lower(v(ncode)), 32) +
+ share(v(ncode)) * bit(lower(v(ncode)) + 1, 32))
rcode5 codes5 code5 1k
ccode5 code5 0 50f
bcode6 codes6 0 v = vdd * ((1 - share(v(ncode))) * bit(lower(v(ncode)), 64) +
+ share(v(ncode)) * bit(lower(v(ncode)) + 1, 64))
rcode6 codes6 code6 1k
ccode6 code6 0 50f
bcode7 codes7 0 v = vdd * ((1 - share(v(ncode))) * bit(lower(v(ncode)), 128) +
+ share(v(ncode)) * bit(lower(v(ncode)) + 1, 128))
rcode7 codes7 code7 1k
ccode7 code7 0 50f
bcode8 codes8 0 v = vdd * ((1 - share(v(ncode))) * bit(lower(v(ncode)), 256) +
+ share(v(ncode)) * bit(lower(v(ncode)) + 1, 256))
rcode8 codes8 code8 1k
ccode8 code8 0 50f
bcode9 codes9 0 v = vdd * ((1 - share(v(ncode))) * bit(lower(v(ncode)), 512) +
+ share(v(ncode)) * bit(lower(v(ncode)) + 1, 512))
rcode9 codes9 code9 1k
ccode9 code9 0 50f

* enables held active; the sequencer can't hold a DC solution
vpd_source pd_bench 0 0
rpd pd_bench pd 1k
cpd pd 0 50f
vpdb_source pdb_bench 0 {vdd}
rpdb pdb_bench pdb 1k
cpdb pdb 0 50f
vbias_en_source bias_en_bench 0 {vdd}
rbias_en bias_en_bench bias_en 1k
cbias_en bias_en 0 50f
vboost_source boost_bench 0 0
rboost boost_bench boost 1k
cboost boost 0 50f
vout_en_source out_en_bench 0 {vdd}
rout_en out_en_bench out_en 1k
cout_en out_en 0 50f
.param span_mode=0
vspan_source span_bench 0 {span_mode * vdd}
rspan span_bench span 1k
cspan span 0 50f

xdecode code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 sa0 sa1 sa2 sa3 sa4 sa5
+ sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9
+ sb10 sb11 sb12 sb13 sb14 sb15 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16
+ u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 vdd 0 cruvia_decode
xcore vdd 0 vrefp vrefn out fb fbd sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13
+ sa14 sa15 sa16 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 u0 u1
+ u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25
+ u26 u27 u28 u29 u30 u31 bias_en boost out_en pd pdb span cruvia_core_a

* reference line of the column ADCs
rline out line 1k
cline line 0 10p

* Channel B is left out: parked, its tap switches would only add leakage to the string.
* Its parked output stage would clamp ib1b and ib2b to the supply, so they are tied there,
* and its refbuf would open ibrb, which is tied to vss.
* Left open they float on off switches, and the DC sweeps lose convergence.
.subckt cruvia_core_a vdd vss vrefp vrefn out fb fbd sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9
+ sa10 sa11 sa12 sa13 sa14 sa15 sa16 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12
+ sb13 sb14 sb15 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20
+ u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 bias_en boost out_en pd pdb span
xstring vrefp vrefn pdb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18
+ t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 vss rstring
xbias vdd vss bias_en boost pd pdb vss tail ib1 ib2 tailb vdd vdd ibr vss bias
xa vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11
+ sa12 sa13 sa14 sa15 sa16 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14
+ sb15 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23
+ u24 u25 u26 u27 u28 u29 u30 u31 out fb fbd tail ib1 ib2 ibr out_en pd pdb span cruvia_channel
.ends cruvia_core_a

.include ../../spice/cruvia_channel.spice
