* Highest segment read 20 ns before each code change, in unity feedback
* The including deck also includes hold_codes.spice, which moves the codes.
vfeedback fb fbd 0

* KLU, as in the other transient benches: the fine sweep took 5.7 minutes at slow with it
* (see doc/design_notes.rst).
.option maxord=2 klu
* The including deck holds the line .tran 10n 32u 0 50n, whose maximum step measure.held
* shortens where a run stops at a code edge near 1e-20 s.
.control
* the first operating point from a 6 us transient with the supplies ramped over 2 us
optran 0 0 0 10n 6u 2u
save v(ncode) v(line)
run

* the table is withheld, so that the post script fails, if the run stopped early
let last_time = time[length(time) - 1]
if last_time < 31.9e-6
  echo error: the sweep stopped at $&last_time s
else
  linearize
  let code = vector(32)
  let vout = vector(32)
  let k = 0
  while k < 32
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
  wrdata fine.dat code vout
end
.endc
