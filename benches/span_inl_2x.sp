Cruvia span INL in 2x: codes 32 k and 1023, endpoint fit
.include common/static.spice
.param span_mode=1
vfeedback fb fbd 0

* Each code is held for 1 us after a move of 1 ps and read 20 ns before the next move. The
* 2x loop settles a 32-code step within 0.3 us. A move of 1 ps makes every bit change at
* once, so no passing code disturbs the string.
vcode ncode 0 pwl(0 0 1u 0 1.000001u 32 2u 32 2.000001u 64 3u 64 3.000001u 96 4u 96
+ 4.000001u 128 5u 128 5.000001u 160 6u 160 6.000001u 192 7u 192 7.000001u 224 8u 224
+ 8.000001u 256 9u 256 9.000001u 288 10u 288 10.000001u 320 11u 320 11.000001u 352 12u 352
+ 12.000001u 384 13u 384 13.000001u 416 14u 416 14.000001u 448 15u 448 15.000001u 480
+ 16u 480 16.000001u 512 17u 512 17.000001u 544 18u 544 18.000001u 576 19u 576
+ 19.000001u 608 20u 608 20.000001u 640 21u 640 21.000001u 672 22u 672 22.000001u 704
+ 23u 704 23.000001u 736 24u 736 24.000001u 768 25u 768 25.000001u 800 26u 800
+ 26.000001u 832 27u 832 27.000001u 864 28u 864 28.000001u 896 29u 896 29.000001u 928
+ 30u 928 30.000001u 960 31u 960 31.000001u 992 32u 992 32.000001u 1023)

* KLU, as in the other transient benches
.option maxord=2 klu
.tran 10n 33u 0 50n
.control
* the first operating point from a 6 us transient with the supplies ramped over 2 us
optran 0 0 0 10n 6u 2u
save v(ncode) v(line)
run

* the table is withheld, so that the post script fails, if the run stopped early
let last_time = time[length(time) - 1]
if last_time < 32.9e-6
  echo error: the sweep stopped at $&last_time s
else
  linearize
  let code = vector(33)
  let vout = vector(33)
  let k = 0
  while k < 33
    let code[k] = v(ncode)[100 * k + 98]
    let vout[k] = v(line)[100 * k + 98]
    let k = k + 1
  end
  set sampled = $curplot
  setplot new
  let index = {$sampled}.code
  let code = {$sampled}.code
  let vout = {$sampled}.vout
  set wr_singlescale
  set wr_vecnames
  wrdata span.dat code vout
end
.endc
.end
