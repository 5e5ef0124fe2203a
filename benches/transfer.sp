Cruvia 10-bit transfer
.include common/static.spice

* codes swept; measure.transfer_parts rewrites this line to run ranges of codes side by side
.param first_code=0 last_code=1023
.csparam first_code={first_code}
.csparam last_code={last_code}

* three solves a code, each from the one before; the control section below counts on three
vsweep nsweep 0 0
bcode_map ncode 0 v = floor((v(nsweep) + 0.25) / 3)
vfeedback fb fbd 0

* ngspice takes the first Newton iterate whose step is small as the solution, and on this
* circuit the steps scatter by millivolts: code 492 came out 1 LSB high that way at the
* configuration's reltol of 1e-4. With reltol 1e-6 and vntol 1e-8 every code's last solve
* moves by under 1 uV. A pivot threshold of 0.1 also settles the steps, but then the
* sweep stops at code 591. This deck runs no .noise, which KLU would break.
* rshunt puts 1 Tohm from every node to ground. With the span divider in the netlist the
* ranges stopped at codes 504 and 785 at typical, with the rppd model's vmax warnings and a
* singular matrix at the Miller node cz, whose only DC path is its rppd resistor. A fresh
* operating point at those codes failed too. With rshunt both ran through, and codes 0 to
* 255 moved by at most 0.3 uV (see doc/design_notes.rst).
.option klu reltol=1e-6 vntol=1e-8 rshunt=1e12

.dc vsweep {3*first_code} {3*last_code+2} 1
.control
save v(ncode) v(line)
run

* last solve of each code, and how far it moved from the one before
let solves = 3
let codes = floor(length(v(ncode)) / solves)
let code = vector(codes)
let vout = vector(codes)
let moved = vector(codes)
let k = 0
while k < codes
  let last = solves * k + solves - 1
  let code[k] = v(ncode)[last]
  let vout[k] = v(line)[last]
  let moved[k] = abs(v(line)[last] - v(line)[last - 1])
  let k = k + 1
end
let worst = vecmax(moved)
let worst_code = -1
let k = 0
while k < codes
  if moved[k] = worst
    let worst_code = code[k]
  end
  let k = k + 1
end

* The table is withheld, so that the post script fails, when the sweep stopped early or a
* code's output still moved by more than 3 uV (0.01 LSB) when solved again.
* csparam values can come back a hair off the integer, so compare with half a code to spare
* Where the sweep stopped early, the codes solved so far are kept in a table of their own
* if they passed the same check, and measure.transfer_parts resumes at the next code.
if codes < last_code - first_code + 0.5
  echo error: the sweep stopped after $&codes codes
  if codes > 0
    if worst <= 3e-6
      setplot new
      let index = dc1.code
      let code = dc1.code
      let vout = dc1.vout
      set wr_singlescale
      set wr_vecnames
      wrdata transfer_partial.dat code vout
    end
  end
else
  if worst > 3e-6
    echo error: code $&worst_code moved by $&worst V when solved again
  else
    echo transfer: the last solves moved by at most $&worst V, at code $&worst_code
    setplot new
    let index = dc1.code
    let code = dc1.code
    let vout = dc1.vout
    set wr_singlescale
    set wr_vecnames
    wrdata transfer.dat code vout
  end
end
.endc
.end
