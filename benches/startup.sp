* Cruvia bias start-up after a supply ramp, wake boost and power-down leakage

* bias with stand-ins for its loads
* The tail diode stands for the amplifier's (eight unit tails), the 5 pF for
* the 32 tail gates. ib2 sees two stacked diodes, like a Monticelli bias branch,
* so its sink is checked at low headroom as well. Channel B is on, with the same loads
* straight on vdd; only channel A's currents are measured. The refbuf sinks of both
* channels draw through diodes, as in 2x.
.subckt biasload vdd vss en boost pd pdb tailsrc ib1src ib2src
xbias vdd vss en boost pd pdb pdb tail ib1 ib2 tailb ib1b ib2b ibr ibrb bias
* refbuf reference diodes, both channels in 2x
xdibr ibr ibr vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdibrb ibrb ibrb vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdtailb tailb tailb vdd vdd sg13_lv_pmos w=16u l=7u ng=8 as=3.64p ad=3.04p ps=37.6u pd=30.1u
ctailb tailb vdd 5p
xdib1b ib1b ib1b vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdib2ab ib2b ib2b ib2bx ib2bx sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdib2bb ib2bx ib2bx vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdtail tail tail tailsrc vdd sg13_lv_pmos w=16u l=7u ng=8 as=3.64p ad=3.04p ps=37.6u pd=30.1u
ctail tail vdd 5p
xdib1 ib1 ib1 ib1src vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdib2a ib2 ib2 ib2x ib2x sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdib2b ib2x ib2x ib2src vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends

* ramped copy, pd low and en high throughout
.param tramp=2u
vramp supply 0 pwl(0 0 {tramp} {vdd})
ren supply en 1k
rpdb supply pdb 1k
rpd pd 0 1k
rboost boost 0 1k
xramp supply 0 en boost pd pdb tailr ib1r ib2r biasload
vtailr supply tailr 0
vib1r supply ib1r 0
vib2r supply ib2r 0

* reference copy, steered to the intended operating point
vsteady steady 0 {vdd}
rens steady ens 1k
rpdbs steady pdbs 1k
rpds pds 0 1k
rboosts boosts 0 1k
xsteady steady 0 ens boosts pds pdbs tails ib1s ib2s biasload
vtails steady tails 0
vib1s steady ib1s 0
vib2s steady ib2s 0
.nodeset v(xsteady.xbias.pbias)={vdd-0.45} v(xsteady.xbias.nbias)=0.27
.nodeset v(xsteady.xbias.start)=0 v(xsteady.xbias.started)={vdd}

* wake copy: release at 5 us, boost for 1 us, power-down again at 14 us
vwake wake 0 {vdd}
vpdw pdw0 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 14u 0 14.001u {vdd})
rpdw pdw0 pdw 1k
vpdbw pdbw0 0 pwl(0 0 5u 0 5.001u {vdd} 14u {vdd} 14.001u 0)
rpdbw pdbw0 pdbw 1k
* en and boost sit at mid-rail while the logic rail is off, the worst case
* for a crowbar current
venw enw0 0 pwl(0 0.6 5.2u 0.6 5.201u {vdd} 14u {vdd} 14.001u 0.6)
renw enw0 enw 1k
vboostw boostw0 0 pwl(0 0.6 5.2u 0.6 5.201u {vdd} 6.2u {vdd} 6.201u 0)
rboostw boostw0 boostw 1k
xwake wake 0 enw boostw pdw pdbw tailw ib1w ib2w biasload
vtailw wake tailw 0
vib1w wake ib1w 0
vib2w wake ib2w 0

.control
save i(vtailr) i(vtails) i(vib1s) i(vib2s) i(vtailw) i(vwake) v(xwake.tail)
op
let tail_op = i(vtails)
let tail_ua = tail_op*1e6
let ib1_ua = i(vib1s)*1e6
let ib2_ua = i(vib2s)*1e6
echo "tail_ua = $&tail_ua"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
* A reference copy that fell into the zero-current state would make every
* ratio meaningless, so it voids them.
if tail_op lt 0.25e-6
  let tail_op = 1
end
set tail_op = $&tail_op

tran 10n 22u 0 20n
meas tran tail_2us find i(vtailr) at=22u
meas tran boost_end find i(vtailw) at=6.19u
meas tran tail_wake find i(vtailw) at=13.9u
meas tran ipd avg i(vwake) from=16u to=22u
let ratio = tail_2us/$tail_op
echo "bias_ratio = $&ratio"
let boost_ua = (boost_end - tail_wake)*1e6
let settle_level = 1.01*tail_wake
meas tran tail_back when i(vtailw)=$&settle_level fall=1 td=6.2u
let tail_settle_us = (tail_back - 6.2e-6)*1e6
let ipd_na = -ipd*1e9
echo "boost_ua = $&boost_ua"
echo "tail_settle_us = $&tail_settle_us"
echo "ipd_na = $&ipd_na"

alterparam tramp=200u
reset
tran 100n 240u 0 200n
meas tran tail_200us find i(vtailr) at=240u
let ratio = tail_200us/$tail_op
echo "bias_ratio = $&ratio"
.endc
.end
