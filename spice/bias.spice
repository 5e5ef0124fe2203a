* Cruvia bias: beta multiplier, start-up, power-down clamps and sinks of both channels
.subckt bias vdd vss en boost pd pdb bpdb tail ib1 ib2 tailb ib1b ib2b ibr ibrb

* run = en and not pd
xpena runb en vdd vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L=0.3 cuts off-state leakage 8x
xpenb runb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same
xnena runb en runn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum L leaks least for NMOS
xnenb runn pdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ off in power-down, so a floating en draws nothing
xprun run runb vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives about 20 fF of clamp and switch gates
xnrun run runb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same

* boost gate = boost and not pd
xpbsa boostb boost vdd vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as the run gate
xpbsb boostb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same
xnbsa boostb boost boostn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same
xnbsb boostn pdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ off in power-down, so a floating boost draws nothing
xpbsi boostg boostb vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives one switch gate
xnbsi boostg boostb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same

* beta multiplier
xp1 nbias pbias vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1.7 uA at 0.19 V overdrive, long L for supply rejection
xp2 pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xp1
xn1a nbias nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit: 0.21 uA, moderate inversion, 4 um^2
xn1b nbias nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xn1c nbias nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xn1d nbias nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xn1e nbias nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xn1f nbias nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xn1g nbias nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xn1h nbias nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xn2 pbias nbias rtop vss sg13_lv_nmos w=64u l=4u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ 8x the eight units, weak inversion
xr rtop rbot vss rppd w=0.5u l=110u b=0 $ 57 kohm sets 1.7 uA a branch at typical
xnfoot rbot run vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.16 kohm, 0.3 % of the resistor, stacks xn2 off in power-down

* clamps
xpcp pbias run vdd vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L=0.3 keeps its leakage under 1 nA when open
xncn nbias runb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size
xpct tail run vdd vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lifts 5 pF to vdd in 30 ns, 1 nA into tail at fast when open

* start-up latch
* The latch draws nothing in either state. Power-down or en low resets it to
* start = 1, which pulls pbias down through xnkick as soon as run rises. Once
* the reference runs, xnsd drops start and xpyu raises started, which turns off
* the weak pull-up xpsua/xpsub.
xpsua startp started vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ two in series, 0.24 to 0.32 uA, under a third of xnsd
xpsub start started startp vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same
xnsd start nbias sdm vss sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ four units, 1 uA at typical to flip the latch
xnse sdm run vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stacks xnsd off in power-down
xpyu started pbias vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a quarter of xp2, so a ramp-induced pbias lag can't set the latch
xnyd started start vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak hold of started low
xnyr started runb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ reset
xcst vdd start cap_cmim w=7u l=7u $ 74 fF, start follows a fast supply ramp
xcsy started vss cap_cmim w=7u l=7u $ 74 fF, started stays low during a fast ramp
xnkick pbias start kickm vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tens of uA of kick, off once started
xnkicke kickm run vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ no kick current in power-down

* tail sink, 1 uA at typical, one unit is 0.25 uA
xntsw tail run tailm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, stacks the units off in power-down
xnt1 tailm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xnt2 tailm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xnt3 tailm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xnt4 tailm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit

* ib1 sink, 1 uA
xn1sw ib1 run ib1m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xni1a ib1m nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xni1b ib1m nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xni1c ib1m nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xni1d ib1m nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit

* ib2 sink, 1 uA
xn2sw ib2 run ib2m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xni2a ib2m nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xni2b ib2m nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xni2c ib2m nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xni2d ib2m nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit

* refbuf sink, 1 uA; refbuf opens its own end while SPAN is low
xnrsw ibr run ibrm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xnira ibrm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xnirb ibrm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xnirc ibrm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xnird ibrm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit

* wake boost on the tail line
xnbsw tail boostg boostm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch, about 1 kohm
xnb boostm nbias vss vss sg13_lv_nmos w=40u l=4u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u $ 40 unit fingers, 7.3 uA extra at slow with the tail line near 0.47 V

* channel B: run and boost gates take bpdb, which is low in power-down and while ENB is low
xpenab brunb en vdd vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as the run gate
xpenbb brunb bpdb vdd vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same
xnenab brunb en brunn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same
xnenbb brunn bpdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ off while parked, so a floating en draws nothing
xprunb brun brunb vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the run gate
xnrunb brun brunb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same
xpbsab bboostb boost vdd vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as the boost gate
xpbsbb bboostb bpdb vdd vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same
xnbsab bboostb boost bboostn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same
xnbsbb bboostn bpdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same
xpbsib bboostg bboostb vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same
xnbsib bboostg bboostb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same
xpctb tailb brun vdd vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xpct

* channel B tail sink, as channel A's
xntswb tailb brun tailbm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xnt1b tailbm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xnt2b tailbm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xnt3b tailbm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xnt4b tailbm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit

* channel B ib1 sink
xn1swb ib1b brun ib1bm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xni1ab ib1bm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xni1bb ib1bm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xni1cb ib1bm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xni1db ib1bm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit

* channel B ib2 sink
xn2swb ib2b brun ib2bm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xni2ab ib2bm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xni2bb ib2bm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xni2cb ib2bm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xni2db ib2bm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit

* channel B refbuf sink
xnrswb ibrb brun ibrbm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xnirab ibrbm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xnirbb ibrbm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xnircb ibrbm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xnirdb ibrbm nbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit

* channel B wake boost
xnbswb tailb bboostg bboostm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch
xnbb bboostm nbias vss vss sg13_lv_nmos w=40u l=4u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u $ as channel A's

ctail tail vss 50f $ wire estimate
cib1 ib1 vss 30f $ wire estimate
cib2 ib2 vss 30f $ wire estimate
ctailb tailb vss 50f $ wire estimate
cib1b ib1b vss 30f $ wire estimate
cib2b ib2b vss 30f $ wire estimate
cibr ibr vss 30f $ wire estimate
cibrb ibrb vss 30f $ wire estimate
.ends
