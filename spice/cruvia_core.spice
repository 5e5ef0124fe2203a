* Cruvia analog core: shared string and bias, channels A and B
.subckt cruvia_core vdd vss vrefp vrefn out fb fbd outb fbb fbdb sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8
+ sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11
+ sb12 sb13 sb14 sb15 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19
+ u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 bsa0 bsa1 bsa2 bsa3 bsa4 bsa5 bsa6 bsa7
+ bsa8 bsa9 bsa10 bsa11 bsa12 bsa13 bsa14 bsa15 bsa16 bsb0 bsb1 bsb2 bsb3 bsb4 bsb5 bsb6
+ bsb7 bsb8 bsb9 bsb10 bsb11 bsb12 bsb13 bsb14 bsb15 bu0 bu1 bu2 bu3 bu4 bu5 bu6 bu7 bu8 bu9
+ bu10 bu11 bu12 bu13 bu14 bu15 bu16 bu17 bu18 bu19 bu20 bu21 bu22 bu23 bu24 bu25 bu26 bu27
+ bu28 bu29 bu30 bu31 bias_en boost out_en pd pdb bpd bpdb span

* reference string, shared
xstring vrefp vrefn pdb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18
+ t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 vss rstring

* bias; channel B's sinks are off while bpdb is low
xbias vdd vss bias_en boost pd pdb bpdb tail ib1 ib2 tailb ib1b ib2b ibr ibrb bias

* channel A
xa vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11
+ sa12 sa13 sa14 sa15 sa16 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14
+ sb15 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23
+ u24 u25 u26 u27 u28 u29 u30 u31 out fb fbd tail ib1 ib2 ibr out_en pd pdb span cruvia_channel

* channel B, parked as in power-down while bpdb is low
xb vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 bsa0 bsa1 bsa2 bsa3 bsa4 bsa5 bsa6 bsa7 bsa8 bsa9
+ bsa10 bsa11 bsa12 bsa13 bsa14 bsa15 bsa16 bsb0 bsb1 bsb2 bsb3 bsb4 bsb5 bsb6 bsb7 bsb8
+ bsb9 bsb10 bsb11 bsb12 bsb13 bsb14 bsb15 bu0 bu1 bu2 bu3 bu4 bu5 bu6 bu7 bu8 bu9 bu10 bu11
+ bu12 bu13 bu14 bu15 bu16 bu17 bu18 bu19 bu20 bu21 bu22 bu23 bu24 bu25 bu26 bu27 bu28 bu29
+ bu30 bu31 outb fbb fbdb tailb ib1b ib2b ibrb out_en bpd bpdb span cruvia_channel
.ends cruvia_core
