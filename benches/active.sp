Cruvia supply current at midscale after READY, then power-down and a second wake
.include common/macro.spice

* released at 0.5 us, back in power-down from 8 us to 10 us, released again; code 512
vpd_source pd_bench 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 8u 0 8.001u {vdd} 10u {vdd} 10.001u 0)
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

.tran 2n 15u 0 20n

* current after READY
.meas tran ready_at when v(ready)='vdd / 2' rise=1
.meas tran ivdd avg i(vsupply) from=6u to=8u
.meas tran ivdd_ua param='-ivdd * 1e6'

* READY must fall with PD and stay low while the logic rail is off
.meas tran ready_pd_max max v(ready) from=8.2u to=10u
.meas tran ready_pd_max_pct param='ready_pd_max / vdd * 100'

* second wake
.meas tran ready_again when v(ready)='vdd / 2' rise=2
.meas tran rewake_ready_us param='(ready_again - 10u) * 1e6'
.end
