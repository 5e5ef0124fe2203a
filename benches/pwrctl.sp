* Cruvia power control through power-down, wake-up and power-down again

* logic stand-in on vddl
* 20 toggling flip-flops on the clock and 100 inverters in five chains behind
* them, all switching every cycle, which is busier than the real sequencer.
.subckt logicload vddl vss clk rstn
xff0 q0 qn0 clk qn0 rstn vddl vss sg13g2_dfrbp_1
xff1 q1 qn1 clk qn1 rstn vddl vss sg13g2_dfrbp_1
xff2 q2 qn2 clk qn2 rstn vddl vss sg13g2_dfrbp_1
xff3 q3 qn3 clk qn3 rstn vddl vss sg13g2_dfrbp_1
xff4 q4 qn4 clk qn4 rstn vddl vss sg13g2_dfrbp_1
xff5 q5 qn5 clk qn5 rstn vddl vss sg13g2_dfrbp_1
xff6 q6 qn6 clk qn6 rstn vddl vss sg13g2_dfrbp_1
xff7 q7 qn7 clk qn7 rstn vddl vss sg13g2_dfrbp_1
xff8 q8 qn8 clk qn8 rstn vddl vss sg13g2_dfrbp_1
xff9 q9 qn9 clk qn9 rstn vddl vss sg13g2_dfrbp_1
xff10 q10 qn10 clk qn10 rstn vddl vss sg13g2_dfrbp_1
xff11 q11 qn11 clk qn11 rstn vddl vss sg13g2_dfrbp_1
xff12 q12 qn12 clk qn12 rstn vddl vss sg13g2_dfrbp_1
xff13 q13 qn13 clk qn13 rstn vddl vss sg13g2_dfrbp_1
xff14 q14 qn14 clk qn14 rstn vddl vss sg13g2_dfrbp_1
xff15 q15 qn15 clk qn15 rstn vddl vss sg13g2_dfrbp_1
xff16 q16 qn16 clk qn16 rstn vddl vss sg13g2_dfrbp_1
xff17 q17 qn17 clk qn17 rstn vddl vss sg13g2_dfrbp_1
xff18 q18 qn18 clk qn18 rstn vddl vss sg13g2_dfrbp_1
xff19 q19 qn19 clk qn19 rstn vddl vss sg13g2_dfrbp_1
xchain0 q0 vddl vss chain20
xchain1 q1 vddl vss chain20
xchain2 q2 vddl vss chain20
xchain3 q3 vddl vss chain20
xchain4 q4 vddl vss chain20
.ends

.subckt chain20 a vddl vss
xi1 n1 a vddl vss sg13g2_inv_1
xi2 n2 n1 vddl vss sg13g2_inv_1
xi3 n3 n2 vddl vss sg13g2_inv_1
xi4 n4 n3 vddl vss sg13g2_inv_1
xi5 n5 n4 vddl vss sg13g2_inv_1
xi6 n6 n5 vddl vss sg13g2_inv_1
xi7 n7 n6 vddl vss sg13g2_inv_1
xi8 n8 n7 vddl vss sg13g2_inv_1
xi9 n9 n8 vddl vss sg13g2_inv_1
xi10 n10 n9 vddl vss sg13g2_inv_1
xi11 n11 n10 vddl vss sg13g2_inv_1
xi12 n12 n11 vddl vss sg13g2_inv_1
xi13 n13 n12 vddl vss sg13g2_inv_1
xi14 n14 n13 vddl vss sg13g2_inv_1
xi15 n15 n14 vddl vss sg13g2_inv_1
xi16 n16 n15 vddl vss sg13g2_inv_1
xi17 n17 n16 vddl vss sg13g2_inv_1
xi18 n18 n17 vddl vss sg13g2_inv_1
xi19 n19 n18 vddl vss sg13g2_inv_1
xi20 n20 n19 vddl vss sg13g2_inv_1
.ends

* With Gear at reltol=1e-4, Newton stops converging at some clock and reset
* edges of this deck ('timestep too small'). A 100 pA current tolerance and a
* tighter truncation check let it run at every corner, and they move the
* printed figures by under 0.1 %.
.option trtol=1 abstol=1e-10

vdd vdd 0 {vdd}
xpwrctl vdd 0 pdin enb pd pdb bpd bpdb vddl rstn readyl ready pwrctl
cbpdload bpd 0 0.5p
cbpdbload bpdb 0 0.5p
xlogic vddl 0 clk rstn logicload

* block clamps, pin load
cpdload pd 0 0.5p
cpdbload pdb 0 0.5p
creadyload ready 0 0.5p

* PD pin: high, low at 0.3 us, high again at 1.6 us
vpdin pdin0 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0 1.6u 0 1.601u {vdd})
rpdin pdin0 pdin 1k
cpdin pdin 0 50f

* ENB pin, channel B on
venb enb0 0 {vdd}
renb enb0 enb 1k
cenb enb 0 50f

* clock, running throughout
vclk clk0 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
rclk clk0 clk 200
cclk clk 0 50f

* readyl from a tri-state driver on its own supply
* It holds readyl high through the first power-down, is low after wake-up
* until 1 us, high until 1.55 us, and then lets readyl float high through the
* second power-down.
vdrive drive 0 {vdd}
vready rdya0 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0 1u 0 1.001u {vdd})
rready rdya0 rdya 1k
vreadyoe rdyoe0 0 pwl(0 0 1.55u 0 1.551u {vdd})
rreadyoe rdyoe0 rdyoe 1k
xreadyl readyl rdya rdyoe drive 0 sg13g2_ebufn_2
creadyl readyl 0 20f

.control
save v(vdd) v(pdin) v(vddl) v(rstn) v(ready) v(readyl) i(vdd)
tran 1n 2.5u

meas tran vsup find v(vdd) at=0.9u
meas tran vddl_top find v(vddl) at=0.9u
let half = vsup/2
let high = 0.9*vsup
let rstn_half = vddl_top/2
meas tran vddl_rise trig v(pdin) val=$&half fall=1 targ v(vddl) val=$&high rise=1
meas tran rstn_delay trig v(pdin) val=$&half fall=1 targ v(rstn) val=$&rstn_half rise=1
meas tran vddl_low min v(vddl) from=0.4u to=1.55u
meas tran vddl_mean avg v(vddl) from=0.4u to=1.55u
meas tran ready_pd1 max v(ready) from=0 to=0.3u
meas tran ready_pd2 max v(ready) from=1.61u to=2.5u
meas tran ready_on min v(ready) from=1.1u to=1.55u
meas tran ipd avg i(vdd) from=2u to=2.5u

let vddl_rise_ns = vddl_rise*1e9
let rstn_delay_ns = rstn_delay*1e9
let vddl_droop_mv = (vsup - vddl_low)*1e3
let vddl_drop_mv = (vsup - vddl_mean)*1e3
let ready_low_pd = (ready_pd1 lt 0.1) and (ready_pd2 lt 0.1)
let ready_passes = ready_on gt high
let ipd_na = -ipd*1e9
echo "vddl_rise_ns = $&vddl_rise_ns"
echo "rstn_delay_ns = $&rstn_delay_ns"
echo "vddl_droop_mv = $&vddl_droop_mv"
echo "vddl_drop_mv = $&vddl_drop_mv"
echo "ready_low_pd = $&ready_low_pd"
echo "ready_passes = $&ready_passes"
echo "ipd_na = $&ipd_na"
.endc
.end
