* Static harness with both channels, each decoder on a steady logic rail
* The including deck drives the code bits on codes0 to codes9 (channel A) and codesb0 to
* codesb9 (channel B), and loads the two lines. Both channels close their own feedback,
* unity or 2x as span_mode says; a 2x deck sets span_mode to 1 after this file.

vsupply vdd 0 {vdd}

* references through their source resistance, with the pin capacitance
vrefp_source refp_bench 0 0.45
rrefp refp_bench vrefp 500
vrefn_source refn_bench 0 0.15
rrefn refn_bench vrefn 500
crefp vrefp 0 1p
crefn vrefn 0 1p

* enables held active, channel B on
vpd_source pd_bench 0 0
rpd pd_bench pd 1k
vpdb_source pdb_bench 0 {vdd}
rpdb pdb_bench pdb 1k
vbpd_source bpd_bench 0 0
rbpd bpd_bench bpd 1k
vbpdb_source bpdb_bench 0 {vdd}
rbpdb bpdb_bench bpdb 1k
vbias_en_source bias_en_bench 0 {vdd}
rbias_en bias_en_bench bias_en 1k
vboost_source boost_bench 0 0
rboost boost_bench boost 1k
vout_en_source out_en_bench 0 {vdd}
rout_en out_en_bench out_en 1k
.param span_mode=0
vspan_source span_bench 0 {span_mode * vdd}
rspan span_bench span 1k
cspan span 0 50f

xdecode code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 sa0 sa1 sa2 sa3 sa4 sa5
+ sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9
+ sb10 sb11 sb12 sb13 sb14 sb15 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16
+ u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 vdd 0 cruvia_decode
xdecodeb codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 codeb8 codeb9 bsa0 bsa1
+ bsa2 bsa3 bsa4 bsa5 bsa6 bsa7 bsa8 bsa9 bsa10 bsa11 bsa12 bsa13 bsa14 bsa15 bsa16 bsb0
+ bsb1 bsb2 bsb3 bsb4 bsb5 bsb6 bsb7 bsb8 bsb9 bsb10 bsb11 bsb12 bsb13 bsb14 bsb15 bu0 bu1
+ bu2 bu3 bu4 bu5 bu6 bu7 bu8 bu9 bu10 bu11 bu12 bu13 bu14 bu15 bu16 bu17 bu18 bu19 bu20
+ bu21 bu22 bu23 bu24 bu25 bu26 bu27 bu28 bu29 bu30 bu31 vdd 0 cruvia_decode
xcore vdd 0 vrefp vrefn out fb fb outb fbb fbb sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11
+ sa12 sa13 sa14 sa15 sa16 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14
+ sb15 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23
+ u24 u25 u26 u27 u28 u29 u30 u31 bsa0 bsa1 bsa2 bsa3 bsa4 bsa5 bsa6 bsa7 bsa8 bsa9 bsa10
+ bsa11 bsa12 bsa13 bsa14 bsa15 bsa16 bsb0 bsb1 bsb2 bsb3 bsb4 bsb5 bsb6 bsb7 bsb8 bsb9
+ bsb10 bsb11 bsb12 bsb13 bsb14 bsb15 bu0 bu1 bu2 bu3 bu4 bu5 bu6 bu7 bu8 bu9 bu10 bu11 bu12
+ bu13 bu14 bu15 bu16 bu17 bu18 bu19 bu20 bu21 bu22 bu23 bu24 bu25 bu26 bu27 bu28 bu29 bu30
+ bu31 bias_en boost out_en pd pdb bpd bpdb span cruvia_core

.include code_pins.spice

* reference lines of the column ADCs
rline out line 1k
cline line 0 10p
rlineb outb lineb 1k
clineb lineb 0 10p

.include ../../spice/cruvia_core.spice
.include ../../spice/cruvia_channel.spice
