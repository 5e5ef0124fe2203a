* Cruvia reference buffer: unity-gain follower of tap t0 onto vb, the 2x divider foot
* sense is the feedback gate, tied to vb one level up so that a testbench can break the loop.
.subckt refbuf vdd vss in sense vb ibr son sonb

* reference diode, 1 uA from the bias sink
xmsw ibr son pbias vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens when off, so the sink starves
xmd pbias pbias vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit, 0.76 V gate drive keeps the copies' off leakage in pA

* tail, 2 uA
xmt0 tail pbias vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xmt1 tail pbias vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit

* input pair
xmp1 x in tail vdd sg13_lv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ 160 um^2 for low 1/f noise, 22 uS
xmp2 dm sense tail vdd sg13_lv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ matches xmp1

* self-cascode mirror, the lower device in triode under a wide upper one
xmn2t dm dm m2 vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 8x the W/L of xmn2b sets m2 near 0.17 V
xmn2b m2 dm vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long and narrow, low noise gm
xmn1t x dm m1 vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ matches xmn2t
xmn1b m1 dm vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmn2b

* second stage, 4 uA source, sinks up to 7 uA with the divider current
xmo vb x vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ narrow, so x sits high enough for the mirror at fast; saturated at 0.15 V drain
xml0 vb pbias vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xml1 vb pbias vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xml2 vb pbias vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
xml3 vb pbias vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit

* miller compensation
xrz vb cz vss rppd w=1u l=70u b=0 $ 18 kohm, about twice 1/gm of xmo, puts the zero in the left half plane
xcc cz x cap_cmim w=28u l=28u $ 1.2 pF, 2.3 MHz crossover

* off clamps
xcpb pbias son vdd vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L=0.3 for low leakage when open
xcibr ibr sonb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ takes the starved sink's pull
xctail tail sonb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ low, so the pair can't conduct
xcx x sonb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xcdm dm sonb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xcm1 m1 sonb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xcm2 m2 sonb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xcvb vb sonb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parks vb, 3.75 uA from the divider at 0.1 V drop
.ends refbuf
