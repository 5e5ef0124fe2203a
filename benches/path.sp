* Cruvia path bench: string, tap selector and unit selector

vdd vdd 0 {vdd}
vrp rp 0 0.45
rrp rp vrefp 500
vrn rn 0 0.15
rrn rn vrefn 500

* power-down from 6 us
vpd pd 0 pwl(0 0 6u 0 6.001u {vdd})
vpdb pdb 0 pwl(0 {vdd} 6u {vdd} 6.001u 0)

* Codes 1008 to 2 us, 511 to 4 us, 512 to 5 us and 513 to 6 us. The selects stand in for
* the logic on vddl. From 6.05 us they sit at vdd/2, as an unpowered output might.
vsa16 ssa16 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 6.05u 0 6.051u {vdd/2})
vsb15 ssb15 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 6.05u 0 6.051u {vdd/2})
vsa8 ssa8 0 pwl(0 0 2u 0 2.001u {vdd} 6.05u {vdd} 6.051u {vdd/2})
vsb7 ssb7 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 6.05u 0 6.051u {vdd/2})
vsb8 ssb8 0 pwl(0 0 4u 0 4.001u {vdd} 6.05u {vdd} 6.051u {vdd/2})
vufirst sufirst 0 pwl(0 0 5u 0 5.001u {vdd} 6.05u {vdd} 6.051u {vdd/2})
vumid sumid 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 6.05u 0 6.051u {vdd/2})
vulast sulast 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 6.05u 0 6.051u {vdd/2})
vidle sidle 0 pwl(0 0 6.05u 0 6.051u {vdd/2})

rsa0 sidle sa0 2k
rsa1 sidle sa1 2k
rsa2 sidle sa2 2k
rsa3 sidle sa3 2k
rsa4 sidle sa4 2k
rsa5 sidle sa5 2k
rsa6 sidle sa6 2k
rsa7 sidle sa7 2k
rsa8 ssa8 sa8 2k
rsa9 sidle sa9 2k
rsa10 sidle sa10 2k
rsa11 sidle sa11 2k
rsa12 sidle sa12 2k
rsa13 sidle sa13 2k
rsa14 sidle sa14 2k
rsa15 sidle sa15 2k
rsa16 ssa16 sa16 2k
rsb0 sidle sb0 2k
rsb1 sidle sb1 2k
rsb2 sidle sb2 2k
rsb3 sidle sb3 2k
rsb4 sidle sb4 2k
rsb5 sidle sb5 2k
rsb6 sidle sb6 2k
rsb7 ssb7 sb7 2k
rsb8 ssb8 sb8 2k
rsb9 sidle sb9 2k
rsb10 sidle sb10 2k
rsb11 sidle sb11 2k
rsb12 sidle sb12 2k
rsb13 sidle sb13 2k
rsb14 sidle sb14 2k
rsb15 ssb15 sb15 2k
ru0 sufirst u0 2k
ru1 sidle u1 2k
ru2 sidle u2 2k
ru3 sidle u3 2k
ru4 sidle u4 2k
ru5 sidle u5 2k
ru6 sidle u6 2k
ru7 sidle u7 2k
ru8 sidle u8 2k
ru9 sidle u9 2k
ru10 sidle u10 2k
ru11 sidle u11 2k
ru12 sidle u12 2k
ru13 sidle u13 2k
ru14 sidle u14 2k
ru15 sidle u15 2k
ru16 sumid u16 2k
ru17 sumid u17 2k
ru18 sumid u18 2k
ru19 sumid u19 2k
ru20 sumid u20 2k
ru21 sumid u21 2k
ru22 sumid u22 2k
ru23 sumid u23 2k
ru24 sumid u24 2k
ru25 sumid u25 2k
ru26 sumid u26 2k
ru27 sumid u27 2k
ru28 sumid u28 2k
ru29 sumid u29 2k
ru30 sumid u30 2k
ru31 sulast u31 2k

xstring vrefp vrefn pdb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 0 rstring
xtaps t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 pd pdb busa busb vdd 0 tapsel
xunits busa busb u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 pd pdb g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 vdd 0 finesel

* Each g_j drives one 4 x 2 um PMOS gate of a unit pair. The partner gate sits on fb at the
* ideal output and the two share a 125 nA tail, well on the common source, drains to ground.
vload load 0 {vdd}
vfb fb 0 pwl(0 0.4453 2u 0.4453 2.001u 0.2997 4u 0.2997 4.001u 0.3 5u 0.3 5.001u 0.3003)
it0 load c0 125n
xl0 0 g0 c0 c0 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf0 0 fb c0 c0 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it1 load c1 125n
xl1 0 g1 c1 c1 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf1 0 fb c1 c1 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it2 load c2 125n
xl2 0 g2 c2 c2 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf2 0 fb c2 c2 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it3 load c3 125n
xl3 0 g3 c3 c3 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf3 0 fb c3 c3 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it4 load c4 125n
xl4 0 g4 c4 c4 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf4 0 fb c4 c4 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it5 load c5 125n
xl5 0 g5 c5 c5 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf5 0 fb c5 c5 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it6 load c6 125n
xl6 0 g6 c6 c6 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf6 0 fb c6 c6 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it7 load c7 125n
xl7 0 g7 c7 c7 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf7 0 fb c7 c7 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it8 load c8 125n
xl8 0 g8 c8 c8 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf8 0 fb c8 c8 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it9 load c9 125n
xl9 0 g9 c9 c9 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf9 0 fb c9 c9 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it10 load c10 125n
xl10 0 g10 c10 c10 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf10 0 fb c10 c10 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it11 load c11 125n
xl11 0 g11 c11 c11 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf11 0 fb c11 c11 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it12 load c12 125n
xl12 0 g12 c12 c12 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf12 0 fb c12 c12 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it13 load c13 125n
xl13 0 g13 c13 c13 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf13 0 fb c13 c13 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it14 load c14 125n
xl14 0 g14 c14 c14 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf14 0 fb c14 c14 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it15 load c15 125n
xl15 0 g15 c15 c15 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf15 0 fb c15 c15 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it16 load c16 125n
xl16 0 g16 c16 c16 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf16 0 fb c16 c16 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it17 load c17 125n
xl17 0 g17 c17 c17 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf17 0 fb c17 c17 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it18 load c18 125n
xl18 0 g18 c18 c18 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf18 0 fb c18 c18 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it19 load c19 125n
xl19 0 g19 c19 c19 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf19 0 fb c19 c19 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it20 load c20 125n
xl20 0 g20 c20 c20 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf20 0 fb c20 c20 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it21 load c21 125n
xl21 0 g21 c21 c21 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf21 0 fb c21 c21 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it22 load c22 125n
xl22 0 g22 c22 c22 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf22 0 fb c22 c22 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it23 load c23 125n
xl23 0 g23 c23 c23 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf23 0 fb c23 c23 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it24 load c24 125n
xl24 0 g24 c24 c24 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf24 0 fb c24 c24 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it25 load c25 125n
xl25 0 g25 c25 c25 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf25 0 fb c25 c25 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it26 load c26 125n
xl26 0 g26 c26 c26 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf26 0 fb c26 c26 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it27 load c27 125n
xl27 0 g27 c27 c27 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf27 0 fb c27 c27 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it28 load c28 125n
xl28 0 g28 c28 c28 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf28 0 fb c28 c28 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it29 load c29 125n
xl29 0 g29 c29 c29 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf29 0 fb c29 c29 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it30 load c30 125n
xl30 0 g30 c30 c30 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf30 0 fb c30 c30 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
it31 load c31 125n
xl31 0 g31 c31 c31 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf31 0 fb c31 c31 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
save v(busa) v(busb) v(vrefp) v(vrefn) v(t0) v(t15) v(t16) v(t17) v(t31) v(t32) v(g0) v(g31) i(vdd) i(vrp)
tran 0.2n 10u 0 1n

* bus error against the line through t0 and t32, in LSB of the 0.3 V span
let lsb = 0.3/1024
let span = v(t32) - v(t0)
let ea32 = (v(busa) - v(t32))/lsb
let eb31 = (v(busb) - v(t0) - span*31/32)/lsb
let ea16 = (v(busa) - v(t0) - span*16/32)/lsb
let eb15 = (v(busb) - v(t0) - span*15/32)/lsb
let eb17 = (v(busb) - v(t0) - span*17/32)/lsb
meas tran err_a32 avg ea32 from=1.8u to=1.98u
meas tran err_b31 avg eb31 from=1.8u to=1.98u
meas tran err_a16 avg ea16 from=3.8u to=3.98u
meas tran err_b15 avg eb15 from=3.8u to=3.98u
meas tran err_a16x avg ea16 from=4.8u to=4.98u
meas tran err_b17 avg eb17 from=4.8u to=4.98u
meas tran err_b17x avg eb17 from=5.8u to=5.98u
let bus_err_lsb = max(max(abs(err_a32), abs(err_b31)), max(abs(err_a16), abs(err_b15)))
let bus_err_lsb = max(bus_err_lsb, max(max(abs(err_a16x), abs(err_b17)), abs(err_b17x)))
echo "bus_err_lsb = $&bus_err_lsb"

* settling to 0.1 LSB: segment change 511 to 512 at 4 us, unit step 512 to 513 at 5 us, jump 1008 to 511 at 2 us
meas tran fa2 avg v(busa) from=3.8u to=3.98u
meas tran fb2 avg v(busb) from=3.8u to=3.98u
meas tran fa3 avg v(busa) from=4.8u to=4.98u
meas tran fb3 avg v(busb) from=4.8u to=4.98u
meas tran fa4 avg v(busa) from=5.8u to=5.98u
meas tran fb4 avg v(busb) from=5.8u to=5.98u
meas tran fg4 avg v(g0) from=5.8u to=5.98u
let da2 = abs(v(busa) - fa2)/lsb
let db2 = abs(v(busb) - fb2)/lsb
let da3 = abs(v(busa) - fa3)/lsb
let db3 = abs(v(busb) - fb3)/lsb
let da4 = abs(v(busa) - fa4)/lsb
let db4 = abs(v(busb) - fb4)/lsb
let dg4 = abs(v(g0) - fg4)/lsb
meas tran ta2 when da2=0.1 cross=last from=2u to=3.98u
meas tran tb2 when db2=0.1 cross=last from=2u to=3.98u
meas tran ta3 when da3=0.1 cross=last from=4u to=4.98u
meas tran tb3 when db3=0.1 cross=last from=4u to=4.98u
meas tran ta4 when da4=0.1 cross=last from=5u to=5.98u
meas tran tb4 when db4=0.1 cross=last from=5u to=5.98u
meas tran tg4 when dg4=0.1 cross=last from=5u to=5.98u
meas tran glitch_a max da4 from=5u to=5.5u
let bus_settle_ns = (max(ta3, tb3) - 4u)*1e9
let unit_settle_ns = (max(max(ta4, tb4), tg4) - 5u)*1e9
let jump_settle_ns = (max(ta2, tb2) - 2u)*1e9
let glitch_lsb = glitch_a
echo "bus_settle_ns = $&bus_settle_ns"
echo "unit_settle_ns = $&unit_settle_ns"
echo "glitch_lsb = $&glitch_lsb"
echo "jump_settle_ns = $&jump_settle_ns"

* reference current and end switches in operation
meas tran irp avg i(vrp) from=3.5u to=3.98u
let droptop = v(vrefp) - v(t32)
let dropbot = v(t0) - v(vrefn)
meas tran dtop avg droptop from=3.5u to=3.98u
meas tran dbot avg dropbot from=3.5u to=3.98u
let iref_ua = abs(irp)*1e6
let ron_top_ohm = dtop/abs(irp)
let ron_bot_ohm = dbot/abs(irp)
echo "iref_ua = $&iref_ua"
echo "ron_top_ohm = $&ron_top_ohm"
echo "ron_bot_ohm = $&ron_bot_ohm"

* power-down, string open
meas tran idd_pd avg i(vdd) from=9u to=10u
meas tran irp_pd avg i(vrp) from=9u to=10u
meas tran busa_pd avg v(busa) from=9u to=10u
meas tran busb_pd avg v(busb) from=9u to=10u
meas tran g0_pd avg v(g0) from=9u to=10u
let ipd_na = abs(idd_pd)*1e9
let iref_pd_na = abs(irp_pd)*1e9
let park_mv = max(max(abs(busa_pd), abs(busb_pd)), abs(g0_pd))*1e3
echo "ipd_na = $&ipd_na"
echo "iref_pd_na = $&iref_pd_na"
echo "park_mv = $&park_mv"
.endc
.end
