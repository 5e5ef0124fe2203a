Cruvia amplifier loop bench: loop gain at three inputs and step settling
vdd vdd 0 {vdd}

* enables and bias currents
ven en 0 {vdd}
vpdb pdb 0 {vdd}
vpd pd 0 0
itail tail 0 1u
iib1 ib1 0 1u
iib2 ib2 0 1u

* every unit gate on one input, stepped 0.15 V to 0.45 V and back with 1 ns edges
vin in 0 dc 0.15 pwl(0 0.15 1u 0.15 1.001u 0.45 5u 0.45 5.001u 0.15)
rg0 in g0 1k
rg1 in g1 1k
rg2 in g2 1k
rg3 in g3 1k
rg4 in g4 1k
rg5 in g5 1k
rg6 in g6 1k
rg7 in g7 1k
rg8 in g8 1k
rg9 in g9 1k
rg10 in g10 1k
rg11 in g11 1k
rg12 in g12 1k
rg13 in g13 1k
rg14 in g14 1k
rg15 in g15 1k
rg16 in g16 1k
rg17 in g17 1k
rg18 in g18 1k
rg19 in g19 1k
rg20 in g20 1k
rg21 in g21 1k
rg22 in g22 1k
rg23 in g23 1k
rg24 in g24 1k
rg25 in g25 1k
rg26 in g26 1k
rg27 in g27 1k
rg28 in g28 1k
rg29 in g29 1k
rg30 in g30 1k
rg31 in g31 1k

* The fb gates draw no current, so one series voltage injection gives the loop gain.
vinject fb out dc 0 ac 1
xp vdd 0 tail fb x g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 pairs
xc vdd 0 x out ib1 ib2 en pd pdb 0 vdd classab
rline out line 1k
cline line 0 10p

.control
* loop gain at 0.15 V, 0.30 V and 0.45 V, worst phase margin
save out fb
let pm_worst = 360
let ugf_worst = 0
foreach level 0.15 0.3 0.45
  alter vin dc = $level
  ac dec 40 10 1g
  let loop = -v(out) / v(fb)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac ugf_hz when loop_db = 0 fall = 1
  meas ac phase_ugf find loop_phase when loop_db = 0 fall = 1
  let pm = 180 + phase_ugf
  let ugf = ugf_hz / 1e6
  let gain = loop_db[0]
  echo "level $level: pm $&pm deg, ugf $&ugf MHz, dc loop gain $&gain dB"
  if pm lt pm_worst
    let pm_worst = pm
    let ugf_worst = ugf
  end
end
echo "pm_deg = $&pm_worst"
echo "ugf_mhz = $&ugf_worst"

* steps at the load capacitor, rise at 1 us and fall at 5 us
alter vin dc = 0.15
save line
tran 2n 9u 0 2n
meas tran final_rise avg v(line) from = 4.6u to = 5u
meas tran final_fall avg v(line) from = 8.6u to = 9u
meas tran t20_rise when v(line) = 0.21 rise = 1
meas tran t80_rise when v(line) = 0.39 rise = 1
meas tran t80_fall when v(line) = 0.39 fall = 1
meas tran t20_fall when v(line) = 0.21 fall = 1

* slew as the mean slope from 20 % to 80 % of the step
let slew_rise = 0.18 / (t80_rise - t20_rise) / 1e6
let slew_fall = 0.18 / (t20_fall - t80_fall) / 1e6
let slew = slew_rise
if slew_fall lt slew_rise
  let slew = slew_fall
end
echo "slew_v_per_us = $&slew"

* settling ends at the last sample outside 293 uV of the final value
let t = time
let out_rise = (t gt 1e-6) * (t lt 5e-6) * (abs(v(line) - final_rise) gt 293e-6)
let out_fall = (t gt 5e-6) * (abs(v(line) - final_fall) gt 293e-6)
let settle_rise = (vecmax(out_rise * t) - 1e-6) * 1e6
let settle_fall = (vecmax(out_fall * t) - 5e-6) * 1e6
let settle = settle_rise
if settle_fall gt settle_rise
  let settle = settle_fall
end
echo "settle_rise_us = $&settle_rise"
echo "settle_fall_us = $&settle_fall"
echo "settle_us = $&settle"
.endc

.end
