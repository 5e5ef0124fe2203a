Cruvia amplifier DC bench: fine INL, offset, headroom and supply current
vdd vdd 0 {vdd}

* enables and bias currents
ven en 0 {vdd}
vpdb pdb 0 {vdd}
vpd pd 0 0
itail tail 0 1u
iib1 ib1 0 1u
iib2 ib2 0 1u

* bus sources, each through about the string and switch resistance
vl vl 0 0.440625
vh vh 0 0.45
rl vl bl 1k
rh vh bh 1k

* unit selector, unit j on bus H when j < k
vk k 0 0
bsel0 g0 0 v = v(k) > 0.5 ? v(bh) : v(bl)
bsel1 g1 0 v = v(k) > 1.5 ? v(bh) : v(bl)
bsel2 g2 0 v = v(k) > 2.5 ? v(bh) : v(bl)
bsel3 g3 0 v = v(k) > 3.5 ? v(bh) : v(bl)
bsel4 g4 0 v = v(k) > 4.5 ? v(bh) : v(bl)
bsel5 g5 0 v = v(k) > 5.5 ? v(bh) : v(bl)
bsel6 g6 0 v = v(k) > 6.5 ? v(bh) : v(bl)
bsel7 g7 0 v = v(k) > 7.5 ? v(bh) : v(bl)
bsel8 g8 0 v = v(k) > 8.5 ? v(bh) : v(bl)
bsel9 g9 0 v = v(k) > 9.5 ? v(bh) : v(bl)
bsel10 g10 0 v = v(k) > 10.5 ? v(bh) : v(bl)
bsel11 g11 0 v = v(k) > 11.5 ? v(bh) : v(bl)
bsel12 g12 0 v = v(k) > 12.5 ? v(bh) : v(bl)
bsel13 g13 0 v = v(k) > 13.5 ? v(bh) : v(bl)
bsel14 g14 0 v = v(k) > 14.5 ? v(bh) : v(bl)
bsel15 g15 0 v = v(k) > 15.5 ? v(bh) : v(bl)
bsel16 g16 0 v = v(k) > 16.5 ? v(bh) : v(bl)
bsel17 g17 0 v = v(k) > 17.5 ? v(bh) : v(bl)
bsel18 g18 0 v = v(k) > 18.5 ? v(bh) : v(bl)
bsel19 g19 0 v = v(k) > 19.5 ? v(bh) : v(bl)
bsel20 g20 0 v = v(k) > 20.5 ? v(bh) : v(bl)
bsel21 g21 0 v = v(k) > 21.5 ? v(bh) : v(bl)
bsel22 g22 0 v = v(k) > 22.5 ? v(bh) : v(bl)
bsel23 g23 0 v = v(k) > 23.5 ? v(bh) : v(bl)
bsel24 g24 0 v = v(k) > 24.5 ? v(bh) : v(bl)
bsel25 g25 0 v = v(k) > 25.5 ? v(bh) : v(bl)
bsel26 g26 0 v = v(k) > 26.5 ? v(bh) : v(bl)
bsel27 g27 0 v = v(k) > 27.5 ? v(bh) : v(bl)
bsel28 g28 0 v = v(k) > 28.5 ? v(bh) : v(bl)
bsel29 g29 0 v = v(k) > 29.5 ? v(bh) : v(bl)
bsel30 g30 0 v = v(k) > 30.5 ? v(bh) : v(bl)
bsel31 g31 0 v = v(k) > 31.5 ? v(bh) : v(bl)

* amplifier in unity gain with the line load
xp vdd 0 tail out x g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 pairs
xc vdd 0 x out ib1 ib2 en pd pdb 0 vdd classab
rline out line 1k
cline line 0 10p

.control
* highest segment, k = 0 to 32, endpoint fit over k = 0 to 31
save out
dc vk 0 32 1
let k = vector(33)
let step = (v(out)[31] - v(out)[0]) / 31
let inl = (v(out) - v(out)[0] - k * step) / step
let fine_inl = vecmax(abs(inl[0,31]))
let step_uv = step * 1e6
echo "fine_inl_lsb = $&fine_inl"
echo "step_uv = $&step_uv"

* amplifier share of the full-scale INL, every unit on one input from 0.15 V to 0.45 V
alter vk dc = 0
save out bl
dc vl 0.15 0.45 0.01
let error = v(out) - v(bl)
let span = length(error) - 1
let slope = (error[span] - error[0]) / span
let index = vector(span + 1)
let amp_inl = vecmax(abs(error - error[0] - index * slope)) / 293e-6
echo "amp_inl_lsb = $&amp_inl"

* offset at midscale, top and bottom
save out xp.mir x xp.xu0.src
alter vl dc = 0.45
alter vh dc = 0.45
op
let vos_top = (v(out) - 0.45) * 1000
echo "vos_top_mv = $&vos_top"
alter vl dc = 0.3
alter vh dc = 0.3
op
let vos = (v(out) - 0.3) * 1000
echo "vos_mv = $&vos"

* mirror and pair headroom at the bottom input
alter vl dc = 0.15
alter vh dc = 0.15
op
let vos_bottom = (v(out) - 0.15) * 1000
let low = 500 * (v(xp.mir) + v(x) - abs(v(xp.mir) - v(x)))
let high = 500 * (v(xp.mir) + v(x) + abs(v(xp.mir) - v(x)))
let vds_diode = 1000 * v(xp.mir)
let vds_x = 1000 * v(x)
let vsd_pair = 1000 * v(xp.xu0.src) - high
echo "vos_bottom_mv = $&vos_bottom"
echo "vds_mirror_min_mv = $&low"
echo "vds_mirror_diode_mv = $&vds_diode"
echo "vds_mirror_out_mv = $&vds_x"
echo "vsd_pair_min_mv = $&vsd_pair"

* supply current at midscale, from a transient
alter vl dc = 0.3
alter vh dc = 0.3
save vdd#branch
tran 10n 3u
let supply = -i(vdd)
meas tran supply_avg avg supply from = 2u to = 3u
let ivdd = 1e6 * supply_avg
echo "ivdd_ua = $&ivdd"
.endc

.end
