Cruvia INL of codes 0 to 63 against the line through codes 0 and 1023
.include common/static.spice

* Codes 0 to 63 for 1 us each, then code 1023 for 3 us for the end of the line, as a
* transient read 20 ns before each change; see common/fine_sweep.spice for why not DC.
vcode ncode 0 pwl(0 0 1u 0 1.001u 1 2u 1 2.001u 2 3u 2 3.001u 3 4u 3 4.001u 4 5u 4 5.001u 5 6u 5
+ 6.001u 6 7u 6 7.001u 7 8u 7 8.001u 8 9u 8 9.001u 9 10u 9 10.001u 10 11u 10 11.001u 11
+ 12u 11 12.001u 12 13u 12 13.001u 13 14u 13 14.001u 14 15u 14 15.001u 15 16u 15
+ 16.001u 16 17u 16 17.001u 17 18u 17 18.001u 18 19u 18 19.001u 19 20u 19 20.001u 20
+ 21u 20 21.001u 21 22u 21 22.001u 22 23u 22 23.001u 23 24u 23 24.001u 24 25u 24
+ 25.001u 25 26u 25 26.001u 26 27u 26 27.001u 27 28u 27 28.001u 28 29u 28 29.001u 29
+ 30u 29 30.001u 30 31u 30 31.001u 31 32u 31 32.001u 32 33u 32 33.001u 33 34u 33
+ 34.001u 34 35u 34 35.001u 35 36u 35 36.001u 36 37u 36 37.001u 37 38u 37 38.001u 38
+ 39u 38 39.001u 39 40u 39 40.001u 40 41u 40 41.001u 41 42u 41 42.001u 42 43u 42
+ 43.001u 43 44u 43 44.001u 44 45u 44 45.001u 45 46u 45 46.001u 46 47u 46 47.001u 47
+ 48u 47 48.001u 48 49u 48 49.001u 49 50u 49 50.001u 50 51u 50 51.001u 51 52u 51
+ 52.001u 52 53u 52 53.001u 53 54u 53 54.001u 54 55u 54 55.001u 55 56u 55 56.001u 56
+ 57u 56 57.001u 57 58u 57 58.001u 58 59u 58 59.001u 59 60u 59 60.001u 60 61u 60
+ 61.001u 61 62u 61 62.001u 62 63u 62 63.001u 63 64u 63 64.001u 1023)
vfeedback fb out 0

.option maxord=2
.tran 10n 67u 0 50n
.control
optran 0 0 0 10n 6u 2u
save v(ncode) v(line)
run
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
.endc
.end
