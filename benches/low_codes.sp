Cruvia INL of codes 0 to 63 against the line through codes 0 and 1023
.include common/static.spice

* Codes 0 to 63 for 1 us each, then code 1023 for 3 us for the end of the line, as a
* transient read 20 ns before each change; see common/fine_sweep.spice for why not DC.
vcode ncode 0 pwl(0 0 1u 0 1.02u 1 2u 1 2.02u 2 3u 2 3.02u 3 4u 3 4.02u 4 5u 4 5.02u 5 6u 5
+ 6.02u 6 7u 6 7.02u 7 8u 7 8.02u 8 9u 8 9.02u 9 10u 9 10.02u 10 11u 10 11.02u 11
+ 12u 11 12.02u 12 13u 12 13.02u 13 14u 13 14.02u 14 15u 14 15.02u 15 16u 15
+ 16.02u 16 17u 16 17.02u 17 18u 17 18.02u 18 19u 18 19.02u 19 20u 19 20.02u 20
+ 21u 20 21.02u 21 22u 21 22.02u 22 23u 22 23.02u 23 24u 23 24.02u 24 25u 24
+ 25.02u 25 26u 25 26.02u 26 27u 26 27.02u 27 28u 27 28.02u 28 29u 28 29.02u 29
+ 30u 29 30.02u 30 31u 30 31.02u 31 32u 31 32.02u 32 33u 32 33.02u 33 34u 33
+ 34.02u 34 35u 34 35.02u 35 36u 35 36.02u 36 37u 36 37.02u 37 38u 37 38.02u 38
+ 39u 38 39.02u 39 40u 39 40.02u 40 41u 40 41.02u 41 42u 41 42.02u 42 43u 42
+ 43.02u 43 44u 43 44.02u 44 45u 44 45.02u 45 46u 45 46.02u 46 47u 46 47.02u 47
+ 48u 47 48.02u 48 49u 48 49.02u 49 50u 49 50.02u 50 51u 50 51.02u 51 52u 51
+ 52.02u 52 53u 52 53.02u 53 54u 53 54.02u 54 55u 54 55.02u 55 56u 55 56.02u 56
+ 57u 56 57.02u 57 58u 57 58.02u 58 59u 58 59.02u 59 60u 59 60.02u 60 61u 60
+ 61.02u 61 62u 61 62.02u 62 63u 62 63.02u 63 64u 63 64.02u 1023)
vfeedback fb out 0

.option maxord=2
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
