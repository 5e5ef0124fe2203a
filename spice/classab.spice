* Cruvia amplifier class-AB output stage
.subckt classab vdd vss x out ib1 ib2 en pd pdb son sonb

* reference diodes for ib1 and ib2, 1 uA each, 18 um^2 at 0.2 V overdrive for match
xmb1 ib1 ib1 vdd vdd sg13_lv_pmos w=3u l=6u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmb2 ib2 ib2 vdd vdd sg13_lv_pmos w=3u l=6u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* floating source feed into y, two reference copies for 2 uA
xmsy0 y ib1 vdd vdd sg13_lv_pmos w=3u l=6u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmsy1 y ib1 vdd vdd sg13_lv_pmos w=3u l=6u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* floating source return from x, 2 uA; 36 um^2 a device, weak inversion so that 0.15 V at x suffices
xmsn nb ib1 vdd vdd sg13_lv_pmos w=3u l=6u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmnb nb nb vss vss sg13_lv_nmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmkx0 x nb vss vss sg13_lv_nmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmkx1 x nb vss vss sg13_lv_nmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* nmos stacked branch, 1 uA: one output nmos finger under a floating nmos copy
xmss vbn ib2 vdd vdd sg13_lv_pmos w=3u l=6u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmfnr vbn vbn nr vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmnr nr nr vss vss sg13_lv_nmos w=5u l=1.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* pmos stacked branch, 1 uA: one output pmos finger over a floating pmos copy
xmpr pr pr vdd vdd sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmfpr vbp vbp pr vdd sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmks vbk nb vss vss sg13_lv_nmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* The switch opens the sink while vbp is clamped, because the long sink leaks 30 nA at 85 C.
xmsk vbp act vbk vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* floating source, 1 uA a side at rest; 4 um and 2 um lengths keep drain-induced shifts of Iq small
xmfn yf vbn x vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmfp x vbp y vdd sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* The switch opens the floating nmos while y and x are clamped, for the same leakage reason.
xmsf yf dis y vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output, 16 stack fingers each for 20 uA at rest in weak inversion
xmno out x vss vss sg13_lv_nmos w=80u l=1.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xmpo out y vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* miller compensation, 4.3 pF; 1.9 kohm sits above 1/gm of the output, so the zero gives
* phase lead that makes up for the drawn array's wiring
xrz out cz vss rppd w=1u l=7u b=0
xcc cz x cap_cmim w=37.8u l=37.8u $ first half, 2.15 pF, always in

* The second half is switched out in 2x, where the feedback factor is one half, so beta
* GBW and the slew rate stay near unity mode. Its switch sits on the x side and its free
* plate is held at vss while open, so no node floats.
xcch cz czh cap_cmim w=37.8u l=37.8u $ second half
xmcs czh sonb x vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.3 kohm, small beside rz
xmch czh son vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the open half

* enable, dis = nand(en, pdb) so that a floating en draws nothing, act = nor(dis, pd)
xmle0 dis en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmle1 dis pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmle2 dis en nen vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmle3 nen pdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmla0 nact dis vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmla1 act pd nact vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmla2 act dis vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmla3 act pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* clamps, 0.5 um long for low leakage: output gates off while disabled, references off in power-down
xmcx x dis vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcn vbn dis vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcy y act vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcp vbp act vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc1 ib1 pdb vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc2 ib2 pdb vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimate
cout out vss 200f
.ends classab
