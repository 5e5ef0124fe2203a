* Cruvia output channel: tap and unit selection, amplifier, output stage and span feedback
* vdd and vss come first. Near the end of a long instance line two levels down, ngspice's
* parameter substitution turns a node named vdd (also the supply parameter) into {vdd}.
.subckt cruvia_channel vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8
+ sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11
+ sb12 sb13 sb14 sb15 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19
+ u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 out fb fbd tail ib1 ib2 ibr out_en pd pdb
+ span

* tap and unit selection
xtaps t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12
+ sa13 sa14 sa15 sa16 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
+ pd pdb busa busb vdd vss tapsel
xfine busa busb u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20
+ u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 pd pdb g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11
+ g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 vdd vss
+ finesel

* interpolating amplifier; fb is tied to fbd one level up
xpairs vdd vss tail fb x g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18
+ g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 pairs
xout vdd vss x out ib1 ib2 out_en pd pdb son sonb classab

* feedback, unity or 2x, and the 2x reference at tap t0
xspan vdd vss out fbd vb span pdb son sonb span
xrefbuf vdd vss t0 vb vb ibr son sonb refbuf
.ends cruvia_channel
