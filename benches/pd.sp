Cruvia supply current in power-down with the clock running
.include common/macro.spice

* PD high from the start of the supply ramp, code 512 held at the pins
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

* The switched rail discharges through leakage first, so average late in the run.
.tran 5n 10u 0 50n uic
.meas tran ivdd avg i(vsupply) from=6u to=10u
.meas tran ivdd_ua param='-ivdd * 1e6'
.end
