Cruvia 2x loop gain into the line at codes 0, 512 and 1023, two injections
.include common/static.spice
.param span_mode=1

vcode ncode 0 0

* In 2x fbd sits on the divider, whose 50 kohm is not far below the 0.6 pF of pair gates
* on fb over the band that sets the margin, so one voltage injection would read the margin
* high. We take Middlebrook's two injections at the same point instead: the series voltage
* source gives Tv, the current source into fbd gives Ti, and
* T = (Tv Ti - 1) / (Tv + Ti + 2).
vinject fb fbd dc 0 ac 1
iinject 0 fbd dc 0 ac 0

* KLU, as in bench loop
.option klu

.control
* Each code's operating point comes from a 6 us transient with the supplies ramped over
* 2 us, as in bench loop.
optran 0 0 0 10n 6u 2u
save v(out) v(fb) v(fbd) i(vinject)
foreach code 0 512 1023
  alter vcode dc = $code

  * voltage injection
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 40 1k 1g
  let tv = -v(fbd) / v(fb)
  set voltage_plot = $curplot

  * current injection; the current into the amplifier side flows back through vinject
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 1k 1g
  let into_amplifier = -i(vinject)
  let ti = (1 - into_amplifier) / into_amplifier
  let gain = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let gain_db = vdb(gain)
  let phase = 180 / pi * cph(gain)
  meas ac ugf when gain_db = 0
  meas ac phase_at_ugf find phase when gain_db = 0
  let pm = 180 + phase_at_ugf
  let ugf_m = ugf / 1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf_m"

  * midscale response for the datasheet
  if $code = 512
    set wr_singlescale
    set wr_vecnames
    let freq = real(frequency)
    wrdata loop.dat freq gain_db phase
  end
end
.endc
.end
