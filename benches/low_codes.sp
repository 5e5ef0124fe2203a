Cruvia INL of codes 0 to 63 against the line through codes 0 and 1023
.include common/static.spice

* Codes 0 to 63 for 1 us each, then code 1023 for 3 us for the end of the line, as a
* transient read 20 ns before each change; see common/fine_sweep.spice for why not DC.
* The bits move to each code in 2 ns: with KLU, moves of 20 ns stopped every run at slow
* 6 ns into the step to code 32, the first tap change, at 50 and at 20 ns maximum steps.
* The move to 1023 takes 1 ps, so that bits 6 to 9 rise together: a ramp of ncode takes
* the decoder through the 960 codes between, and with KLU every run at fast stopped at its
* start (64 us) at 50, 20 and 10 ns maximum steps.
vcode ncode 0 pwl(0 0 1u 0 1.002u 1 2u 1 2.002u 2 3u 2 3.002u 3 4u 3 4.002u 4 5u 4 5.002u 5 6u 5
+ 6.002u 6 7u 6 7.002u 7 8u 7 8.002u 8 9u 8 9.002u 9 10u 9 10.002u 10 11u 10 11.002u 11
+ 12u 11 12.002u 12 13u 12 13.002u 13 14u 13 14.002u 14 15u 14 15.002u 15 16u 15
+ 16.002u 16 17u 16 17.002u 17 18u 17 18.002u 18 19u 18 19.002u 19 20u 19 20.002u 20
+ 21u 20 21.002u 21 22u 21 22.002u 22 23u 22 23.002u 23 24u 23 24.002u 24 25u 24
+ 25.002u 25 26u 25 26.002u 26 27u 26 27.002u 27 28u 27 28.002u 28 29u 28 29.002u 29
+ 30u 29 30.002u 30 31u 30 31.002u 31 32u 31 32.002u 32 33u 32 33.002u 33 34u 33
+ 34.002u 34 35u 34 35.002u 35 36u 35 36.002u 36 37u 36 37.002u 37 38u 37 38.002u 38
+ 39u 38 39.002u 39 40u 39 40.002u 40 41u 40 41.002u 41 42u 41 42.002u 42 43u 42
+ 43.002u 43 44u 43 44.002u 44 45u 44 45.002u 45 46u 45 46.002u 46 47u 46 47.002u 47
+ 48u 47 48.002u 48 49u 48 49.002u 49 50u 49 50.002u 50 51u 50 51.002u 51 52u 51
+ 52.002u 52 53u 52 53.002u 53 54u 53 54.002u 54 55u 54 55.002u 55 56u 55 56.002u 56
+ 57u 56 57.002u 57 58u 57 58.002u 58 59u 58 59.002u 59 60u 59 60.002u 60 61u 60
+ 61.002u 61 62u 61 62.002u 62 63u 62 63.002u 63 64u 63 64.000001u 1023)
vfeedback fb fbd 0

* measure.held runs this deck, and again at a 20 and a 10 ns maximum step where ngspice
* stops at a code edge near 1e-20 s (see doc/design_notes.rst).
* KLU: at slow the sweep took 13 minutes against 37 with Sparse on an idle machine, and
* gave the same figure (0.03308 LSB; see doc/design_notes.rst).
.option maxord=2 klu
.tran 10n 67u 0 50n
.control
optran 0 0 0 10n 6u 2u
save v(ncode) v(line)
run

* the table is withheld, so that the post script fails, if the run stopped early
let last_time = time[length(time) - 1]
if last_time < 66.9e-6
  echo error: the sweep stopped at $&last_time s
else
  linearize
  let code = vector(65)
  let vout = vector(65)
  let k = 0
  while k < 64
    let code[k] = v(ncode)[100 * k + 98]
    let vout[k] = v(line)[100 * k + 98]
    let k = k + 1
  end
  let code[64] = v(ncode)[6698]
  let vout[64] = v(line)[6698]
  set sampled = $curplot
  setplot new
  let index = {$sampled}.code
  let code = {$sampled}.code
  let vout = {$sampled}.vout
  set wr_singlescale
  set wr_vecnames
  wrdata low.dat code vout
end
.endc
.end
