* Cruvia power control: PD buffers, channel B enable, logic rail header, logic reset and READY driver
.subckt pwrctl vdd vss pdin enb pd pdb bpd bpdb vddl rstn readyl ready

* PD input buffers
xpia pdn pdin vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ L=0.3 cuts PMOS off-state leakage 8x
xnia pdn pdin vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum L leaks least for NMOS
xpib pdp pdn vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the first stage
xnib pdp pdn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same

* pd and pdb to every block
xppd pd pdn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.65 pF in 1 ns, leaks only while active
xnpd pd pdn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.65 pF in 1 ns, 4 nA at fast in power-down
xppb pdb pdp vdd vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.65 pF in 2.6 ns, L=0.3 keeps it near 2 nA at fast in power-down
xnpb pdb pdp vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.65 pF in 1 ns
cpd pd vss 150f $ wire estimate
cpdb pdb vss 150f $ wire estimate

* channel B's pd and pdb: bpdb = enb and pdb
* The pdb device at the foot of the NAND is off in power-down, so a floating ENB
* draws nothing there.
xpea benb enb vdd vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L=0.3 for leakage
xpeb benb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same
xnea benb enb benm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum L leaks least for NMOS
xneb benm pdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same
xpbb bpdb benb vdd vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xppb
xnbb bpdb benb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xnpb
xpbd bpd bpdb vdd vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xppb
xnbd bpd bpdb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xnpd
cbpd bpd vss 150f $ wire estimate
cbpdb bpdb vss 150f $ wire estimate

* logic rail header
* Two stacked PMOS of 0.3 um give the least leakage for their on-resistance
* (4 nA at fast, 0.43 kohm). The clock-edge current spikes of the logic come
* from the local decoupling, so the header only carries the average current.
xphg hgate pdn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ turns the header off in 0.4 ns
xnhg hgate pdn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns the header on in 0.4 ns, 2 nA at fast in power-down
xph1 hmid hgate vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ stack of two, 0.43 kohm on and 4 nA off at fast
xph2 vddl hgate hmid vdd sg13_lv_pmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ same
xnvc vddl hgate vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds vddl at 0 in power-down

* logic rail decoupling
* PMOS gate capacitors leak 6x less than NMOS ones (0.07 uA each at fast) and
* only while the rail is up. L=1 keeps the channel fast enough for 100 ps
* current spikes.
xdc1 vddl vss vddl vddl sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ 2 pF
xdc2 vddl vss vddl vddl sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ 2 pF
xdc3 vddl vss vddl vddl sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ 2 pF
xdc4 vddl vss vddl vddl sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ 2 pF
xdc5 vddl vss vddl vddl sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ 2 pF

* reset delay
xrdly vddl rdly vss rppd w=0.5u l=200u b=0 $ 104 kohm, with 1.5 pF 170 ns to the trip point at typical
xcdly rdly vss cap_cmim w=31.6u l=31.6u $ 1.5 pF
xnrdly rdly hgate vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ empties 1.5 pF in tens of ns
xcrdb rdlyb vss cap_cmim w=12.9u l=12.9u $ 0.25 pF, slows the trigger's flip to a few ns, so transient steps can follow it

* Schmitt trigger on vddl, trips near 0.65 vddl on the way up
xpst1 stp rdly vddl vddl sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size
xpst2 rdlyb rdly stp vddl sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size
xnst2 rdlyb rdly stn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size
xnst1 stn rdly vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size
xnstf vddl rdlyb stn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback, sets the upper trip point
xpstf vss rdlyb stp vddl sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback, sets the lower trip point

* rstn
xprs rstn rdlyb vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 20 reset pins and wire, about 0.2 pF, in 1 ns
xnrs rstn rdlyb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same
xnrk rstn hgate vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds rstn low while vddl is off
crstn rstn vss 150f $ wire estimate, the reset line to the sequencer's flip-flops

* READY = readyl and rstn and not pd
* In power-down the pdb device at the foot of the stack is off, so a floating
* readyl draws nothing.
xpra readyb readyl vdd vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L=0.3 for leakage
xprb readyb rstn vdd vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same
xprc readyb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same
xnra readyb readyl readya vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three in series
xnrb readya rstn readyc vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same
xnrc readyc pdb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same
xpro ready readyb vdd vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.5 pF pin load in 4 ns, 1 nA at fast in power-down
xnro ready readyb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same
.ends
