* Code pins of bench top and bench top_2x, channel B on, and the reset guard
* Included after the deck's PD and SPAN pins; channel A holds 0 at the release at 0.5 us,
* steps to 1023 and back to 0 from 4.8 us, then holds 256, 512, 768 and 1008 for 1.2 us each.

* code bits
vcode0 codes0 0 pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0)
vcode1 codes1 0 pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0)
vcode2 codes2 0 pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0)
vcode3 codes3 0 pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0)
vcode4 codes4 0 pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0 12.4u 0 12.401u {vdd})
vcode5 codes5 0 pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0 12.4u 0 12.401u {vdd})
vcode6 codes6 0 pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0 12.4u 0 12.401u {vdd})
vcode7 codes7 0 pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0 12.4u 0 12.401u {vdd})
vcode8 codes8 0 pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0 8.8u 0 8.801u {vdd} 10u {vdd} 10.001u 0 11.2u 0 11.201u {vdd})
vcode9 codes9 0 pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0 10u 0 10.001u {vdd})

* channel B on, code 512
venb_source enb_bench 0 pwl(0 0 0.3u {vdd})
vcodeb0 codesb0 0 0
vcodeb1 codesb1 0 0
vcodeb2 codesb2 0 0
vcodeb3 codesb3 0 0
vcodeb4 codesb4 0 0
vcodeb5 codesb5 0 0
vcodeb6 codesb6 0 0
vcodeb7 codesb7 0 0
vcodeb8 codesb8 0 0
vcodeb9 codesb9 0 pwl(0 0 0.3u {vdd})

* The logic reset's release near 0.67 us stopped the run at typical ("timestep too small"
* at 6e-21 s, see doc/design_notes.rst). A guard holds the step to 2.5 ns from 0.4 to 1.6 us:
* its corners, on a node of its own, fall every 2.5 ns there and ngspice places a time
* point on each.
vguard guard 0 pulse(0 1 0.4u 2.5n 2.5n 0 5n 240)
rguard guard 0 1meg
