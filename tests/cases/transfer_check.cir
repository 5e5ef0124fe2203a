Stand-in for the DAC in the transfer bench's convergence check
* Each code's output is code * 1 mV. Its last solve moves by MOVE from the one before,
* SWEEP_END cuts the sweep short where the test asks for it, and FIRST and LAST give the range
* of codes that the bench expects.
vsweep nsweep 0 0
bcode_map ncode 0 v = floor((v(nsweep) + 0.25) / 3)
bline line 0 v = v(ncode) * 1e-3 + (MOVE) * (v(nsweep) - 3 * floor((v(nsweep) + 0.25) / 3))
rline line 0 1k
rcode ncode 0 1k
.param first_code=FIRST last_code=LAST
.csparam first_code={first_code}
.csparam last_code={last_code}
.dc vsweep {3*first_code} SWEEP_END 1
