Cruvia unity-gain loop gain into the line at codes 0, 512 and 1023
.include common/static.spice

vcode ncode 0 0

* The fb gates draw no current, so one series voltage injection gives the loop gain.
vinject fb fbd dc 0 ac 1

* KLU, as in the transient benches: at slow it gave the phase margin of Sparse (73.38
* degrees); see doc/design_notes.rst.
.option klu

.control
* Each code's operating point comes from a 6 us transient with the supplies ramped over
* 2 us. Newton from the previous code's solution has landed in a wrong state, and gmin and
* source stepping from scratch fail at the slow corner.
optran 0 0 0 10n 6u 2u
save v(out) v(fb)
foreach code 0 512 1023
  alter vcode dc = $code
  ac dec 40 1k 1g
  let gain = -v(out) / v(fb)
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
