Cruvia supply current in power-down with the clock running
.include common/macro.spice

* PD high from the start of the supply ramp, code 512 held at the pins of channel A. ENB is
* high, and channel B's code pins toggle between 341 and 682 every 2 us from 1 us on. SPAN
* is high, so the 2x switches and both refbufs must be off too.
vpd_source pd_bench 0 pwl(0 0 0.3u {vdd})
vcode0 codes0 0 0
vcode1 codes1 0 0
vcode2 codes2 0 0
vcode3 codes3 0 0
vcode4 codes4 0 0
vcode5 codes5 0 0
vcode6 codes6 0 0
vcode7 codes7 0 0
vcode8 codes8 0 0
vcode9 codes9 0 {vdd}

venb_source enb_bench 0 pwl(0 0 0.3u {vdd})
vspan_source span_bench 0 pwl(0 0 0.3u {vdd})
vcodeb0 codesb0 0 pulse(0 {vdd} 1u 1n 1n 2u 4u)
vcodeb1 codesb1 0 pulse(0 {vdd} 3u 1n 1n 2u 4u)
vcodeb2 codesb2 0 pulse(0 {vdd} 1u 1n 1n 2u 4u)
vcodeb3 codesb3 0 pulse(0 {vdd} 3u 1n 1n 2u 4u)
vcodeb4 codesb4 0 pulse(0 {vdd} 1u 1n 1n 2u 4u)
vcodeb5 codesb5 0 pulse(0 {vdd} 3u 1n 1n 2u 4u)
vcodeb6 codesb6 0 pulse(0 {vdd} 1u 1n 1n 2u 4u)
vcodeb7 codesb7 0 pulse(0 {vdd} 3u 1n 1n 2u 4u)
vcodeb8 codesb8 0 pulse(0 {vdd} 1u 1n 1n 2u 4u)
vcodeb9 codesb9 0 pulse(0 {vdd} 3u 1n 1n 2u 4u)

* The switched rail discharges through leakage first, so average late in the run.
* KLU, as in the other transient benches: at fast it gave the current of Sparse
* (0.3341 uA); see doc/design_notes.rst.
.option klu
.tran 5n 10u 0 50n uic
.meas tran ivdd avg i(vsupply) from=6u to=10u
.meas tran ivdd_ua param='-ivdd * 1e6'
.end
