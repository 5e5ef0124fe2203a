Cruvia supply current at midscale after READY, then power-down and a second wake
.include common/wake.spice

* Second-order Gear: no flip-flop is left in the matrix, so the first-order setting of the
* configuration is not needed here. KLU: bench active took 32.6 minutes at typical against
* 37.5 with Sparse (pulse clock, idle machine).
.option maxord=2 klu

* supply ramp with PD high, released at 0.5 us, back in power-down from 5.3 us to 6.3 us,
* released again; code 512 on both channels. ENB is high for the first wake and falls
* at 5.8 us, inside the power-down, so the second wake runs with channel B parked. SPAN
* rises at 5.8 us as well, so the second wake also changes the mode to 2x.
vpd_source pd_bench 0 pwl(0 0 0.3u {vdd} 0.5u {vdd} 0.501u 0 5.3u 0 5.301u {vdd} 6.3u {vdd} 6.301u 0)
vcode0 codes0 0 0
vcode1 codes1 0 0
vcode2 codes2 0 0
vcode3 codes3 0 0
vcode4 codes4 0 0
vcode5 codes5 0 0
vcode6 codes6 0 0
vcode7 codes7 0 0
vcode8 codes8 0 0
vcode9 codes9 0 pwl(0 0 0.3u {vdd})

venb_source enb_bench 0 pwl(0 0 0.3u {vdd} 5.8u {vdd} 5.801u 0)
vspan_source span_bench 0 pwl(0 0 5.8u 0 5.801u {vdd})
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

* With a 20 ns maximum step the release of the logic reset at about 0.7 us stopped the
* run at slow and fast ("timestep too small" at 2.5e-20 s, see doc/design_notes.rst), and
* 5 ns everywhere doubles the run. So the step is held to 5 ns only from 0.1 us before to
* 1.1 us after each PD release: the guard's corners, on a node of its own, fall every 5 ns
* there, and ngspice places a time point on each.
vguard_first guard_first 0 pulse(0 1 0.4u 5n 5n 0 10n 120)
rguard_first guard_first 0 1meg
vguard_second guard_second 0 pulse(0 1 6.2u 5n 5n 0 10n 120)
rguard_second guard_second 0 1meg
.tran 2n 11.1u 0 20n uic

* current after READY
.meas tran ready_at when v(ready)='vdd / 2' rise=1
.meas tran ivdd avg i(vsupply) from=4.8u to=5.3u
.meas tran ivdd_ua param='-ivdd * 1e6'

* READY must fall with PD and stay low while the logic rail is off
.meas tran ready_pd_max max v(ready) from=5.5u to=6.3u
.meas tran ready_pd_max_pct param='ready_pd_max / vdd * 100'

* second wake
.meas tran ready_again when v(ready)='vdd / 2' rise=2
.meas tran rewake_ready_us param='(ready_again - 6.3u) * 1e6'

* line at the second READY against its settled 2x level, in LSB of 586 uV
.meas tran line_at_ready find v(line) when v(ready)='vdd / 2' rise=2
.meas tran line_settled avg v(line) from=10.6u to=11.1u
.meas tran rewake_err_lsb param='abs(line_at_ready - line_settled) / (0.6 / 1024)'

* current after the second READY, channel B parked, 2x
.meas tran ivdd_enb_low avg i(vsupply) from=10.6u to=11.1u
.meas tran ivdd_enb_low_ua param='-ivdd_enb_low * 1e6'
.end
