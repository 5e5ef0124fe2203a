Cruvia reference buffer: loop gain, noise, supply current and start-up
vdd vdd 0 {vdd}

* span logic and the unloaded copy on supplies of their own
vdd_span vdd_span 0 {vdd}
vdd_free vdd_free 0 {vdd}

vin in 0 dc 0.15 ac 0
vout out 0 0.75
vspan span 0 {vdd}
iibr ibr 0 1u

* The operating points take pdb's dc value (high). The transient starts in power-down
* and raises pdb at 0.2 us, with the bias sink already running.
vpdb pdb 0 dc {vdd} pwl(0 0 0.2u 0 0.201u {vdd})

* The sense gate draws no current, so one series voltage injection gives the loop gain.
xbuf vdd 0 in sense vb ibr son sonb refbuf
vinject sense vb dc 0 ac 0
xspan vdd_span 0 out fbd vb span pdb son sonb span

* no load, as with the foot switch open
vson_free son_free 0 {vdd}
vsonb_free sonb_free 0 0
iibr_free ibr_free 0 1u
xfree vdd_free 0 in sense_free vb_free ibr_free son_free sonb_free refbuf
vinject_free sense_free vb_free dc 0 ac 0

.control
set num_threads=1

* Worst cases gather in the const plot, which outlives each analysis's own plot. Each
* measure starts from a sentinel, because a failed measure keeps its old value.
let pm_worst = 360
let ugf_worst = 1e12
let ivdd_worst = 0
let vn_worst = 0
let vb_empty = 0
let vb_full = 0
let vb_middle = 0
foreach level 0.15 0.45 0.75
  alter vout dc = $level
  op
  if $level = 0.15
    let const.vb_empty = v(vb)
  end
  if $level = 0.75
    let const.vb_full = v(vb)
  end
  if $level = 0.45
    let const.vb_middle = v(vb)
  end
  let ivdd = -i(vdd)
  if ivdd > const.ivdd_worst
    let const.ivdd_worst = ivdd
  end

  * loop gain
  alter @vinject[acmag] = 1
  ac dec 40 1k 1g
  alter @vinject[acmag] = 0
  let gain = -v(vb) / v(sense)
  let gain_db = vdb(gain)
  let phase = 180 / pi * cph(gain)
  let ugf = -1
  let phase_at_ugf = 999
  meas ac ugf when gain_db = 0 fall = 1
  meas ac phase_at_ugf find phase when gain_db = 0 fall = 1
  if ugf < 0 or phase_at_ugf = 999
    echo "error: no unity-gain crossing at out = $level V"
  else
    let pm = 180 + phase_at_ugf
    echo "pm at $level V: $&pm degrees, ugf $&ugf Hz"
    if pm < const.pm_worst
      let const.pm_worst = pm
    end
    if ugf < const.ugf_worst
      let const.ugf_worst = ugf
    end
  end

  * output noise, 1 kHz to 1 MHz (onoise_total is already in V rms)
  alter vin ac = 1
  noise v(vb) vin dec 20 1k 1meg
  alter vin ac = 0
  let vn = onoise_total * 1e6
  echo "noise at $level V: $&vn uV"
  if vn > const.vn_worst
    let const.vn_worst = vn
  end
end

* no load
alter vout dc = 0.75
op
alter @vinject_free[acmag] = 1
ac dec 40 1k 1g
alter @vinject_free[acmag] = 0
let gain = -v(vb_free) / v(sense_free)
let gain_db = vdb(gain)
let phase = 180 / pi * cph(gain)
let ugf = -1
let phase_at_ugf = 999
meas ac ugf when gain_db = 0 fall = 1
meas ac phase_at_ugf find phase when gain_db = 0 fall = 1
if ugf < 0 or phase_at_ugf = 999
  echo "error: no unity-gain crossing without load"
else
  let pm_free = 180 + phase_at_ugf
  echo "refbuf_pm_free_deg = $&pm_free"
end

if const.pm_worst < 360
  let ugf_mhz = const.ugf_worst / 1e6
  echo "refbuf_pm_deg = $&const.pm_worst"
  echo "refbuf_ugf_mhz = $&ugf_mhz"
end
let load_uv = abs(const.vb_full - const.vb_empty) * 1e6
let ivdd_ua = const.ivdd_worst * 1e6
echo "refbuf_load_uv = $&load_uv"
* bow of VB against the divider current, which the 2x transfer takes with the sign reversed
let bow_uv = (const.vb_middle - (const.vb_empty + const.vb_full) / 2) * 1e6
echo "refbuf_bow_uv = $&bow_uv"
echo "refbuf_vn_uv = $&const.vn_worst"
echo "refbuf_ivdd_ua = $&ivdd_ua"

* off, bias sink still connected
alter vpdb dc = 0
op
let off_na = -i(vdd) * 1e9
echo "refbuf_off_na = $&off_na"

* start-up at out = 0.75 V, the largest divider current
tran 1n 4u 0 5n
let final = mean(vb[length(vb) - 50, length(vb) - 1])
let error = abs(vb - final)
let half = v(vdd)[0] / 2
let son_up = -1
let settled = -1
meas tran son_up when son = $&half rise = 1
meas tran settled when error = 100u cross = last
if son_up < 0 or settled < 0
  echo "error: start-up not measured"
else
  let start_us = (settled - son_up) * 1e6
  echo "refbuf_start_us = $&start_us"
end
.endc
.end
