* Cruvia span feedback: unity through a transmission gate, 2x through an rppd divider to vb
.subckt span vdd vss out fbd vb span pdb son sonb

* mode: sonb = nand(span, pdb), so a floating span draws nothing in power-down
xmg0 sonb span vdd vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L=0.3 for low off leakage
xmg1 sonb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same
xmg2 sonb span gm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xmg3 gm pdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ off in power-down
xmi0 son sonb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives about 30 fF of switch gates
xmi1 son sonb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same

* unity: out to fbd, about 2 kohm, a pole near 100 MHz with the 0.6 pF of pair gates
xmtn out sonb fbd vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtp out son fbd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 2x: 100 kohm a side, four 25 kohm segments each; 3 uA at most at 0.75 V out
xr1a out r1a vss rppd w=1u l=95.4u b=0
xr1b r1a r1b vss rppd w=1u l=95.4u b=0
xr1c r1b r1c vss rppd w=1u l=95.4u b=0
xr1d r1c fbd vss rppd w=1u l=95.4u b=0
xr2a fbd r2a vss rppd w=1u l=95.4u b=0
xr2b r2a r2b vss rppd w=1u l=95.4u b=0
xr2c r2b r2c vss rppd w=1u l=95.4u b=0
xr2d r2c foot vss rppd w=1u l=95.4u b=0

* 0.7 pF across the upper resistor matches the pair gates and wiring on fbd, so the
* feedback factor stays at one half well above the crossover
xc1 out fbd cap_cmim w=21.5u l=21.5u

* foot switch, about 0.3 kohm, a gain error only
xmfoot foot son vb vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends span
